v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias: reference mirrors, tail replicas and the common-mode reference} -200 -560 0 0 0.5 0.5 {}
T {Sizes are written by sawband annotate from design/resonator.toml} -200 -520 0 0 0.25 0.25 {}
C {ipin.sym} -400 -440 0 0 {name=p1 lab=ibias}
C {opin.sym} -400 -400 0 0 {name=p2 lab=vcm}
C {opin.sym} -400 -360 0 0 {name=p3 lab=vtail_gyrator}
C {opin.sym} -400 -320 0 0 {name=p4 lab=vtail_input}
C {opin.sym} -400 -280 0 0 {name=p5 lab=qbias}
C {iopin.sym} -400 -240 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -200 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=Mref
L=4
W=2
nf=1
mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 230 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=Msink
L=4
W=2
nf=1
mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 170 0 1 {name=l5 lab=pgate}
C {lab_pin.sym} 180 200 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 220 230 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 220 200 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=Mmirror
L=2
W=4
nf=1
mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -130 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 180 -100 0 0 {name=l10 lab=pgate}
C {lab_pin.sym} 220 -70 0 1 {name=l11 lab=pgate}
C {lab_pin.sym} 220 -100 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=Msrc_gyrator
L=2
W=4
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -130 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 380 -100 0 0 {name=l14 lab=pgate}
C {lab_pin.sym} 420 -70 0 1 {name=l15 lab=vtail_gyrator}
C {lab_pin.sym} 420 -100 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=Msrc_input
L=2
W=4
nf=1
mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -130 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 580 -100 0 0 {name=l18 lab=pgate}
C {lab_pin.sym} 620 -70 0 1 {name=l19 lab=vtail_input}
C {lab_pin.sym} 620 -100 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -100 0 0 {name=Msrc_qbias
L=2
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 -130 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 980 -100 0 0 {name=l26 lab=pgate}
C {lab_pin.sym} 1020 -70 0 1 {name=l27 lab=qbias}
C {lab_pin.sym} 1020 -100 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=Mrep_pair
L=0.5
W=1
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 70 0 1 {name=l29 lab=vtail_gyrator}
C {lab_pin.sym} 380 100 0 0 {name=l30 lab=vcm}
C {lab_pin.sym} 420 130 0 1 {name=l31 lab=xg}
C {lab_pin.sym} 420 100 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 250 0 0 {name=Mrep_tail
L=1
W=1.5
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 220 0 1 {name=l33 lab=xg}
C {lab_pin.sym} 380 250 0 0 {name=l34 lab=vtail_gyrator}
C {lab_pin.sym} 420 280 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 420 250 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=Mrep_input_pair
L=1
W=5
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 70 0 1 {name=l37 lab=vtail_input}
C {lab_pin.sym} 580 100 0 0 {name=l38 lab=vcm}
C {lab_pin.sym} 620 130 0 1 {name=l39 lab=xi}
C {lab_pin.sym} 620 100 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 250 0 0 {name=Mrep_input_tail
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 220 0 1 {name=l41 lab=xi}
C {lab_pin.sym} 580 250 0 0 {name=l42 lab=vtail_input}
C {lab_pin.sym} 620 280 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 620 250 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=Mqref
L=4
W=1
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 70 0 1 {name=l49 lab=qbias}
C {lab_pin.sym} 980 100 0 0 {name=l50 lab=qbias}
C {lab_pin.sym} 1020 130 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1020 100 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1200 400 0 0 {name=Rvcm_top0
L=11.4
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 370 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} 1200 430 0 1 {name=l101 lab=t1}
C {lab_pin.sym} 1180 400 0 0 {name=l102 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1300 400 0 0 {name=Rvcm_top1
L=11.4
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 1300 370 0 1 {name=l103 lab=t1}
C {lab_pin.sym} 1300 430 0 1 {name=l104 lab=t2}
C {lab_pin.sym} 1280 400 0 0 {name=l105 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1400 400 0 0 {name=Rvcm_top2
L=11.4
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 370 0 1 {name=l106 lab=t2}
C {lab_pin.sym} 1400 430 0 1 {name=l107 lab=t3}
C {lab_pin.sym} 1380 400 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1500 400 0 0 {name=Rvcm_top3
L=11.4
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 1500 370 0 1 {name=l109 lab=t3}
C {lab_pin.sym} 1500 430 0 1 {name=l110 lab=vcm}
C {lab_pin.sym} 1480 400 0 0 {name=l111 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1600 400 0 0 {name=Rvcm_bottom0
L=11.4
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 370 0 1 {name=l112 lab=vcm}
C {lab_pin.sym} 1600 430 0 1 {name=l113 lab=b1}
C {lab_pin.sym} 1580 400 0 0 {name=l114 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1700 400 0 0 {name=Rvcm_bottom1
L=11.4
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 1700 370 0 1 {name=l115 lab=b1}
C {lab_pin.sym} 1700 430 0 1 {name=l116 lab=b2}
C {lab_pin.sym} 1680 400 0 0 {name=l117 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1800 400 0 0 {name=Rvcm_bottom2
L=11.4
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 370 0 1 {name=l118 lab=b2}
C {lab_pin.sym} 1800 430 0 1 {name=l119 lab=b3}
C {lab_pin.sym} 1780 400 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1900 400 0 0 {name=Rvcm_bottom3
L=11.4
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 1900 370 0 1 {name=l121 lab=b3}
C {lab_pin.sym} 1900 430 0 1 {name=l122 lab=b4}
C {lab_pin.sym} 1880 400 0 0 {name=l123 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 2000 400 0 0 {name=Rvcm_bottom4
L=11.4
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 2000 370 0 1 {name=l124 lab=b4}
C {lab_pin.sym} 2000 430 0 1 {name=l125 lab=b5}
C {lab_pin.sym} 1980 400 0 0 {name=l126 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 2100 400 0 0 {name=Rvcm_bottom5
L=11.4
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 2100 370 0 1 {name=l127 lab=b5}
C {lab_pin.sym} 2100 430 0 1 {name=l128 lab=b6}
C {lab_pin.sym} 2080 400 0 0 {name=l129 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 2200 400 0 0 {name=Rvcm_bottom6
L=11.4
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 2200 370 0 1 {name=l130 lab=b6}
C {lab_pin.sym} 2200 430 0 1 {name=l131 lab=b7}
C {lab_pin.sym} 2180 400 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 2300 400 0 0 {name=Rvcm_bottom7
L=11.4
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 2300 370 0 1 {name=l133 lab=b7}
C {lab_pin.sym} 2300 430 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 2280 400 0 0 {name=l135 lab=vss}
T {vcm is 2/3 vdd from a divider of like units, so the resistor's corner and temperature coefficient cancel} 1200 480 0 0 0.2 0.2 {}
