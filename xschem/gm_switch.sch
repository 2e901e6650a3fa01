v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Gyrator slice switch: one gcode bit} -160 -360 0 0 0.5 0.5 {}
T {Sizes are written by sawband annotate from design/resonator.toml} -160 -320 0 0 0.25 0.25 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=gcode}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=vtail}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=vload}
C {opin.sym} 700 -200 0 0 {name=p4 lab=vt}
C {opin.sym} 700 -160 0 0 {name=p5 lab=vl}
C {iopin.sym} 700 -280 0 0 {name=p6 lab=vdd}
C {iopin.sym} 700 -240 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -200 0 0 0 {name=Minv_p
L=0.15
W=1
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
C {lab_pin.sym} -180 30 0 1 {name=l1 lab=gb}
C {lab_pin.sym} -220 0 0 0 {name=l2 lab=gcode}
C {lab_pin.sym} -180 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -180 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -200 120 0 0 {name=Minv_n
L=0.15
W=1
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
C {lab_pin.sym} -180 90 0 1 {name=l5 lab=gb}
C {lab_pin.sym} -220 120 0 0 {name=l6 lab=gcode}
C {lab_pin.sym} -180 150 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -180 120 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mtail_on_n
L=0.15
W=1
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
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=vt}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=gcode}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=vtail}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 120 0 0 {name=Mtail_on_p
L=0.15
W=1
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
C {lab_pin.sym} 20 150 0 1 {name=l13 lab=vt}
C {lab_pin.sym} -20 120 0 0 {name=l14 lab=gb}
C {lab_pin.sym} 20 90 0 1 {name=l15 lab=vtail}
C {lab_pin.sym} 20 120 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=Mtail_off
L=0.15
W=1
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
C {lab_pin.sym} 20 210 0 1 {name=l17 lab=vt}
C {lab_pin.sym} -20 240 0 0 {name=l18 lab=gb}
C {lab_pin.sym} 20 270 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 240 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=Mload_on_n
L=0.15
W=1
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
C {lab_pin.sym} 320 -30 0 1 {name=l21 lab=vl}
C {lab_pin.sym} 280 0 0 0 {name=l22 lab=gcode}
C {lab_pin.sym} 320 30 0 1 {name=l23 lab=vload}
C {lab_pin.sym} 320 0 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 120 0 0 {name=Mload_on_p
L=0.15
W=1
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
C {lab_pin.sym} 320 150 0 1 {name=l25 lab=vl}
C {lab_pin.sym} 280 120 0 0 {name=l26 lab=gb}
C {lab_pin.sym} 320 90 0 1 {name=l27 lab=vload}
C {lab_pin.sym} 320 120 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 240 0 0 {name=Mload_off
L=0.15
W=1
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
C {lab_pin.sym} 320 270 0 1 {name=l29 lab=vl}
C {lab_pin.sym} 280 240 0 0 {name=l30 lab=gcode}
C {lab_pin.sym} 320 210 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 320 240 0 1 {name=l32 lab=vdd}
