v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Common-mode loop bench: a 20 mV step on each loop's reference, with the top's loads} -600 -800 0 0 0.5 0.5 {}
C {bias.sym} -900 0 0 0 {name=xbias}
C {lab_pin.sym} -1000 -40 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -800 -60 0 1 {name=l2 lab=vcm}
C {lab_pin.sym} -800 -20 0 1 {name=l3 lab=vtg}
C {lab_pin.sym} -800 20 0 1 {name=l4 lab=vti}
C {lab_pin.sym} -800 60 0 1 {name=l5 lab=qb}
C {lab_pin.sym} -900 -100 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} -900 100 0 0 {name=l7 lab=GND}
C {gm_gyrator.sym} 0 0 0 0 {name=xfwd}
C {lab_pin.sym} -100 -60 0 0 {name=l8 lab=ap}
C {lab_pin.sym} -100 -20 0 0 {name=l9 lab=an}
C {lab_pin.sym} 100 -60 0 1 {name=l10 lab=bn}
C {lab_pin.sym} 100 -20 0 1 {name=l11 lab=bp}
C {lab_pin.sym} -100 20 0 0 {name=l12 lab=vtg}
C {lab_pin.sym} -100 60 0 0 {name=l13 lab=vlb}
C {lab_pin.sym} -100 100 0 0 {name=l14 lab=gcode[3:0]}
C {lab_pin.sym} 0 -120 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 0 160 0 0 {name=l16 lab=GND}
C {gm_gyrator.sym} 400 0 0 0 {name=xfb}
C {lab_pin.sym} 300 -60 0 0 {name=l17 lab=bp}
C {lab_pin.sym} 300 -20 0 0 {name=l18 lab=bn}
C {lab_pin.sym} 500 -60 0 1 {name=l19 lab=ap}
C {lab_pin.sym} 500 -20 0 1 {name=l20 lab=an}
C {lab_pin.sym} 300 20 0 0 {name=l21 lab=vtg}
C {lab_pin.sym} 300 60 0 0 {name=l22 lab=vla}
C {lab_pin.sym} 300 100 0 0 {name=l23 lab=gcode[3:0]}
C {lab_pin.sym} 400 -120 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 400 160 0 0 {name=l25 lab=GND}
C {gm_input.sym} 800 0 0 0 {name=xin}
C {lab_pin.sym} 700 -60 0 0 {name=l26 lab=vin}
C {lab_pin.sym} 700 -20 0 0 {name=l27 lab=vin}
C {lab_pin.sym} 900 -60 0 1 {name=l28 lab=ap}
C {lab_pin.sym} 900 -20 0 1 {name=l29 lab=an}
C {lab_pin.sym} 700 20 0 0 {name=l30 lab=vti}
C {lab_pin.sym} 700 60 0 0 {name=l31 lab=vla}
C {lab_pin.sym} 800 -120 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} 800 120 0 0 {name=l33 lab=GND}
C {cap_node_a.sym} 1200 0 0 0 {name=xca}
C {lab_pin.sym} 1120 -20 0 0 {name=l34 lab=ap}
C {lab_pin.sym} 1120 20 0 0 {name=l35 lab=an}
C {lab_pin.sym} 1200 80 0 0 {name=l36 lab=GND}
C {cap_node_b.sym} 1500 0 0 0 {name=xcb}
C {lab_pin.sym} 1420 -20 0 0 {name=l37 lab=bp}
C {lab_pin.sym} 1420 20 0 0 {name=l38 lab=bn}
C {lab_pin.sym} 1500 80 0 0 {name=l39 lab=GND}
C {negative_conductance.sym} 1800 0 0 0 {name=xnc}
C {lab_pin.sym} 1900 -20 0 1 {name=l40 lab=ap}
C {lab_pin.sym} 1900 20 0 1 {name=l41 lab=an}
C {lab_pin.sym} 1700 -20 0 0 {name=l42 lab=qcode[3:0]}
C {lab_pin.sym} 1700 20 0 0 {name=l43 lab=qb}
C {lab_pin.sym} 1800 80 0 0 {name=l44 lab=GND}
C {varactor_bank.sym} 2200 0 0 0 {name=xbank}
C {lab_pin.sym} 2300 -20 0 1 {name=l45 lab=ap}
C {lab_pin.sym} 2300 20 0 1 {name=l46 lab=an}
C {lab_pin.sym} 2100 0 0 0 {name=l47 lab=fcode[5:0]}
C {lab_pin.sym} 2200 -80 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 2200 80 0 0 {name=l49 lab=GND}
C {cmfb.sym} 0 500 0 0 {name=xcma}
C {lab_pin.sym} -100 440 0 0 {name=l50 lab=ap}
C {lab_pin.sym} -100 480 0 0 {name=l51 lab=an}
C {lab_pin.sym} -100 520 0 0 {name=l52 lab=vcm_a}
C {lab_pin.sym} -100 560 0 0 {name=l53 lab=vtg}
C {lab_pin.sym} 100 500 0 1 {name=l54 lab=vla_amp}
C {lab_pin.sym} 0 380 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 0 620 0 0 {name=l56 lab=GND}
C {cmfb.sym} 400 500 0 0 {name=xcmb}
C {lab_pin.sym} 300 440 0 0 {name=l57 lab=bp}
C {lab_pin.sym} 300 480 0 0 {name=l58 lab=bn}
C {lab_pin.sym} 300 520 0 0 {name=l59 lab=vcm_b}
C {lab_pin.sym} 300 560 0 0 {name=l60 lab=vtg}
C {lab_pin.sym} 500 500 0 1 {name=l61 lab=vlb_amp}
C {lab_pin.sym} 400 380 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 400 620 0 0 {name=l63 lab=GND}
C {vsource.sym} -600 -400 0 0 {name=Vdd value="1.8"}
C {lab_pin.sym} -600 -430 0 0 {name=l64 lab=vdd}
C {lab_pin.sym} -600 -370 0 0 {name=l65 lab=GND}
C {isource.sym} -700 -400 0 0 {name=Ibias value=10u}
C {lab_pin.sym} -700 -430 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} -700 -370 0 0 {name=l67 lab=ibias}
C {vcvs.sym} -500 -400 0 0 {name=Ein value=1}
C {lab_pin.sym} -500 -430 0 0 {name=l68 lab=vin}
C {lab_pin.sym} -500 -370 0 0 {name=l69 lab=GND}
C {lab_pin.sym} -540 -420 0 0 {name=l70 lab=vcm}
C {lab_pin.sym} -540 -380 0 0 {name=l71 lab=GND}
C {capa.sym} -400 -400 0 0 {name=Cload_p value=0.25p m=1}
C {lab_pin.sym} -400 -430 0 0 {name=l72 lab=ap}
C {lab_pin.sym} -400 -370 0 0 {name=l73 lab=GND}
C {capa.sym} -300 -400 0 0 {name=Cload_n value=0.25p m=1}
C {lab_pin.sym} -300 -430 0 0 {name=l74 lab=an}
C {lab_pin.sym} -300 -370 0 0 {name=l75 lab=GND}
C {vsource.sym} -200 -400 0 0 {name=Vstep_a value="pulse(0 0 1 1n 1n 1 2)"}
C {lab_pin.sym} -200 -430 0 0 {name=l76 lab=vcm_a}
C {lab_pin.sym} -200 -370 0 0 {name=l77 lab=vcm}
C {vsource.sym} -100 -400 0 0 {name=Vstep_b value="pulse(0 0 1 1n 1n 1 2)"}
C {lab_pin.sym} -100 -430 0 0 {name=l78 lab=vcm_b}
C {lab_pin.sym} -100 -370 0 0 {name=l79 lab=vcm}
C {vsource.sym} 0 -400 0 0 {name=Vloop_a value="DC 0 AC 0"}
C {lab_pin.sym} 0 -430 0 0 {name=l80 lab=vla}
C {lab_pin.sym} 0 -370 0 0 {name=l81 lab=vla_amp}
C {isource.sym} 100 -400 0 0 {name=Iloop_a value="DC 0 AC 0"}
C {lab_pin.sym} 100 -430 0 0 {name=l82 lab=GND}
C {lab_pin.sym} 100 -370 0 0 {name=l83 lab=vla}
C {vsource.sym} 200 -400 0 0 {name=Vloop_b value="DC 0 AC 0"}
C {lab_pin.sym} 200 -430 0 0 {name=l84 lab=vlb}
C {lab_pin.sym} 200 -370 0 0 {name=l85 lab=vlb_amp}
C {isource.sym} 300 -400 0 0 {name=Iloop_b value="DC 0 AC 0"}
C {lab_pin.sym} 300 -430 0 0 {name=l86 lab=GND}
C {lab_pin.sym} 300 -370 0 0 {name=l87 lab=vlb}
C {vcvs.sym} 400 -400 0 0 {name=Eg0 value="\{gcode_high\}"}
C {lab_pin.sym} 400 -430 0 0 {name=l88 lab=gcode[0]}
C {lab_pin.sym} 400 -370 0 0 {name=l89 lab=GND}
C {lab_pin.sym} 360 -420 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 360 -380 0 0 {name=l91 lab=GND}
C {vcvs.sym} 400 -600 0 0 {name=Eq0 value=0}
C {lab_pin.sym} 400 -630 0 0 {name=l92 lab=qcode[0]}
C {lab_pin.sym} 400 -570 0 0 {name=l93 lab=GND}
C {lab_pin.sym} 360 -620 0 0 {name=l94 lab=vdd}
C {lab_pin.sym} 360 -580 0 0 {name=l95 lab=GND}
C {vcvs.sym} 500 -400 0 0 {name=Eg1 value="\{gcode_high\}"}
C {lab_pin.sym} 500 -430 0 0 {name=l96 lab=gcode[1]}
C {lab_pin.sym} 500 -370 0 0 {name=l97 lab=GND}
C {lab_pin.sym} 460 -420 0 0 {name=l98 lab=vdd}
C {lab_pin.sym} 460 -380 0 0 {name=l99 lab=GND}
C {vcvs.sym} 500 -600 0 0 {name=Eq1 value=0}
C {lab_pin.sym} 500 -630 0 0 {name=l100 lab=qcode[1]}
C {lab_pin.sym} 500 -570 0 0 {name=l101 lab=GND}
C {lab_pin.sym} 460 -620 0 0 {name=l102 lab=vdd}
C {lab_pin.sym} 460 -580 0 0 {name=l103 lab=GND}
C {vcvs.sym} 600 -400 0 0 {name=Eg2 value="\{gcode_high\}"}
C {lab_pin.sym} 600 -430 0 0 {name=l104 lab=gcode[2]}
C {lab_pin.sym} 600 -370 0 0 {name=l105 lab=GND}
C {lab_pin.sym} 560 -420 0 0 {name=l106 lab=vdd}
C {lab_pin.sym} 560 -380 0 0 {name=l107 lab=GND}
C {vcvs.sym} 600 -600 0 0 {name=Eq2 value=0}
C {lab_pin.sym} 600 -630 0 0 {name=l108 lab=qcode[2]}
C {lab_pin.sym} 600 -570 0 0 {name=l109 lab=GND}
C {lab_pin.sym} 560 -620 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} 560 -580 0 0 {name=l111 lab=GND}
C {vcvs.sym} 700 -400 0 0 {name=Eg3 value="\{gcode_high\}"}
C {lab_pin.sym} 700 -430 0 0 {name=l112 lab=gcode[3]}
C {lab_pin.sym} 700 -370 0 0 {name=l113 lab=GND}
C {lab_pin.sym} 660 -420 0 0 {name=l114 lab=vdd}
C {lab_pin.sym} 660 -380 0 0 {name=l115 lab=GND}
C {vcvs.sym} 700 -600 0 0 {name=Eq3 value=0}
C {lab_pin.sym} 700 -630 0 0 {name=l116 lab=qcode[3]}
C {lab_pin.sym} 700 -570 0 0 {name=l117 lab=GND}
C {lab_pin.sym} 660 -620 0 0 {name=l118 lab=vdd}
C {lab_pin.sym} 660 -580 0 0 {name=l119 lab=GND}
C {vcvs.sym} 800 -400 0 0 {name=Ef0 value=0}
C {lab_pin.sym} 800 -430 0 0 {name=l120 lab=fcode[0]}
C {lab_pin.sym} 800 -370 0 0 {name=l121 lab=GND}
C {lab_pin.sym} 760 -420 0 0 {name=l122 lab=vdd}
C {lab_pin.sym} 760 -380 0 0 {name=l123 lab=GND}
C {vcvs.sym} 900 -400 0 0 {name=Ef1 value=0}
C {lab_pin.sym} 900 -430 0 0 {name=l124 lab=fcode[1]}
C {lab_pin.sym} 900 -370 0 0 {name=l125 lab=GND}
C {lab_pin.sym} 860 -420 0 0 {name=l126 lab=vdd}
C {lab_pin.sym} 860 -380 0 0 {name=l127 lab=GND}
C {vcvs.sym} 1000 -400 0 0 {name=Ef2 value=0}
C {lab_pin.sym} 1000 -430 0 0 {name=l128 lab=fcode[2]}
C {lab_pin.sym} 1000 -370 0 0 {name=l129 lab=GND}
C {lab_pin.sym} 960 -420 0 0 {name=l130 lab=vdd}
C {lab_pin.sym} 960 -380 0 0 {name=l131 lab=GND}
C {vcvs.sym} 1100 -400 0 0 {name=Ef3 value=0}
C {lab_pin.sym} 1100 -430 0 0 {name=l132 lab=fcode[3]}
C {lab_pin.sym} 1100 -370 0 0 {name=l133 lab=GND}
C {lab_pin.sym} 1060 -420 0 0 {name=l134 lab=vdd}
C {lab_pin.sym} 1060 -380 0 0 {name=l135 lab=GND}
C {vcvs.sym} 1200 -400 0 0 {name=Ef4 value=0}
C {lab_pin.sym} 1200 -430 0 0 {name=l136 lab=fcode[4]}
C {lab_pin.sym} 1200 -370 0 0 {name=l137 lab=GND}
C {lab_pin.sym} 1160 -420 0 0 {name=l138 lab=vdd}
C {lab_pin.sym} 1160 -380 0 0 {name=l139 lab=GND}
C {vcvs.sym} 1300 -400 0 0 {name=Ef5 value=0}
C {lab_pin.sym} 1300 -430 0 0 {name=l140 lab=fcode[5]}
C {lab_pin.sym} 1300 -370 0 0 {name=l141 lab=GND}
C {lab_pin.sym} 1260 -420 0 0 {name=l142 lab=vdd}
C {lab_pin.sym} 1260 -380 0 0 {name=l143 lab=GND}
C {code_shown.sym} -600 900 0 0 {name=control only_toplevel=false
value=".temp 27
.param vdd=1.8 gcode_high=0
* KLU, and a relative tolerance of 1e-5: at the default 1e-3 the settling time and overshoot move by up to 7 %
* with the starting point of the iterations
.option klu reltol=1e-5
* nodesets near the operating point at the three corners, so that every operating point converges without gmin
* stepping: load gates, the PMOS mirror gate, the pairs' source nodes and the slow path follow the supply
.param vload=\{0.67+0.43*(vdd-1.8)\} vmirror=\{0.65+0.42*(vdd-1.8)\} vpair=\{0.42+0.475*(vdd-1.8)\}
.param vslow=\{0.515+0.38*(vdd-1.8)\}
.nodeset v(ap)=\{2*vdd/3\} v(an)=\{2*vdd/3\} v(bp)=\{2*vdd/3\} v(bn)=\{2*vdd/3\} v(vcm)=\{2*vdd/3\}
.nodeset v(vla)=\{vload\} v(vlb)=\{vload\} v(vtg)=0.72 v(vti)=0.77 v(qb)=0.59
.nodeset v(xbias.pgate)=\{vmirror\} v(xbias.xg)=\{vpair\} v(xbias.xi)=\{vpair\}
.nodeset v(xcma.x)=1.12 v(xcmb.x)=1.12 v(xcma.sslow)=\{vslow\} v(xcmb.sslow)=\{vslow\}
.nodeset v(xcma.dsense)=\{vload\} v(xcmb.dsense)=\{vload\} v(xcma.y)=0.98 v(xcmb.y)=0.98
.nodeset v(xcma.sref)=\{vpair\} v(xcmb.sref)=\{vpair\} v(xcma.ssense)=\{vpair\} v(xcmb.ssense)=\{vpair\}
* gcode is 0 or 15 by the parameter gcode_high, so that the nodesets of the gyrators' switch nets follow it
.nodeset v(xfwd.xswitch0.gb)=\{vdd*(1-gcode_high)\} v(xfwd.vt0)=\{0.72*gcode_high\} v(xfwd.vl0)=\{vload*gcode_high+vdd*(1-gcode_high)\}
.nodeset v(xfwd.xswitch1.gb)=\{vdd*(1-gcode_high)\} v(xfwd.vt1)=\{0.72*gcode_high\} v(xfwd.vl1)=\{vload*gcode_high+vdd*(1-gcode_high)\}
.nodeset v(xfwd.xswitch2.gb)=\{vdd*(1-gcode_high)\} v(xfwd.vt2)=\{0.72*gcode_high\} v(xfwd.vl2)=\{vload*gcode_high+vdd*(1-gcode_high)\}
.nodeset v(xfwd.xswitch3.gb)=\{vdd*(1-gcode_high)\} v(xfwd.vt3)=\{0.72*gcode_high\} v(xfwd.vl3)=\{vload*gcode_high+vdd*(1-gcode_high)\}
.nodeset v(xfb.xswitch0.gb)=\{vdd*(1-gcode_high)\} v(xfb.vt0)=\{0.72*gcode_high\} v(xfb.vl0)=\{vload*gcode_high+vdd*(1-gcode_high)\}
.nodeset v(xfb.xswitch1.gb)=\{vdd*(1-gcode_high)\} v(xfb.vt1)=\{0.72*gcode_high\} v(xfb.vl1)=\{vload*gcode_high+vdd*(1-gcode_high)\}
.nodeset v(xfb.xswitch2.gb)=\{vdd*(1-gcode_high)\} v(xfb.vt2)=\{0.72*gcode_high\} v(xfb.vl2)=\{vload*gcode_high+vdd*(1-gcode_high)\}
.nodeset v(xfb.xswitch3.gb)=\{vdd*(1-gcode_high)\} v(xfb.vt3)=\{0.72*gcode_high\} v(xfb.vl3)=\{vload*gcode_high+vdd*(1-gcode_high)\}
* the varactor wells start low at every fcode
.nodeset v(xbank.w0)=0 v(xbank.w1)=0 v(xbank.w2)=0 v(xbank.w3)=0 v(xbank.w4)=0 v(xbank.w5)=0
.control
set num_threads=1
op
let vdd_v = v(vdd)
let vcm_v = v(vcm)
let cm_a_mv = 1000 * ((v(ap) + v(an)) / 2 - v(vcm))
let cm_b_mv = 1000 * ((v(bp) + v(bn)) / 2 - v(vcm))
let vload_a_v = v(vla)
let vload_b_v = v(vlb)
let idd_ua = -1e6 * i(vdd)
print vdd_v vcm_v cm_a_mv cm_b_mv vload_a_v vload_b_v idd_ua
alterparam gcode_high = 1
reset
alter @ef0[gain] = 0
alter @ef1[gain] = 0
alter @ef2[gain] = 0
alter @ef3[gain] = 0
alter @ef4[gain] = 0
alter @ef5[gain] = 0
* a 4 ns bound on the time step resolves the settling time to 0.5 % of the shortest, 0.8 us
alter @vstep_a[pulse] = [ 0 0.02 0.2u 1n 1n 10u 20u ]
alter @vstep_b[pulse] = [ 0 0 1 1n 1n 1 2 ]
tran 2n 4u 0 4n
let cm_a = (v(ap) + v(an)) / 2 - v(vcm)
set wr_singlescale
set wr_vecnames
wrdata step_a.data cm_a
alter @vstep_b[pulse] = [ 0 0.02 0.2u 1n 1n 10u 20u ]
alter @vstep_a[pulse] = [ 0 0 1 1n 1n 1 2 ]
tran 2n 4u 0 4n
let cm_b = (v(bp) + v(bn)) / 2 - v(vcm)
set wr_singlescale
set wr_vecnames
wrdata step_b.data cm_b
.endc"}
