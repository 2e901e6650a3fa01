v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Gyrator bench: node-A admittance at three codes} -600 -800 0 0 0.5 0.5 {}
C {gm_gyrator.sym} 0 0 0 0 {name=xfwd}
C {lab_pin.sym} -100 -60 0 0 {name=l1 lab=ap}
C {lab_pin.sym} -100 -20 0 0 {name=l2 lab=an}
C {lab_pin.sym} 100 -60 0 1 {name=l3 lab=bn}
C {lab_pin.sym} 100 -20 0 1 {name=l4 lab=bp}
C {lab_pin.sym} -100 20 0 0 {name=l5 lab=vt}
C {lab_pin.sym} -100 60 0 0 {name=l6 lab=vlb}
C {lab_pin.sym} -100 100 0 0 {name=l7 lab=gcode[3:0]}
C {lab_pin.sym} 0 -120 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 0 160 0 0 {name=l9 lab=GND}
C {gm_gyrator.sym} 400 0 0 0 {name=xfb}
C {lab_pin.sym} 300 -60 0 0 {name=l10 lab=bp}
C {lab_pin.sym} 300 -20 0 0 {name=l11 lab=bn}
C {lab_pin.sym} 500 -60 0 1 {name=l12 lab=ap}
C {lab_pin.sym} 500 -20 0 1 {name=l13 lab=an}
C {lab_pin.sym} 300 20 0 0 {name=l14 lab=vt}
C {lab_pin.sym} 300 60 0 0 {name=l15 lab=vla}
C {lab_pin.sym} 300 100 0 0 {name=l16 lab=gcode[3:0]}
C {lab_pin.sym} 400 -120 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 400 160 0 0 {name=l18 lab=GND}
C {cap_node_b.sym} 800 0 0 0 {name=xcb}
C {lab_pin.sym} 720 -20 0 0 {name=l19 lab=bp}
C {lab_pin.sym} 720 20 0 0 {name=l20 lab=bn}
C {lab_pin.sym} 800 80 0 0 {name=l21 lab=GND}
C {vsource.sym} -600 -400 0 0 {name=Vdd value="1.8"}
C {lab_pin.sym} -600 -430 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} -600 -370 0 0 {name=l23 lab=GND}
C {bias.sym} -900 0 0 0 {name=xbias}
C {lab_pin.sym} -1000 -40 0 0 {name=l24 lab=ibias}
C {lab_pin.sym} -800 -60 0 1 {name=l25 lab=vcmb}
C {lab_pin.sym} -800 -20 0 1 {name=l26 lab=vt}
C {lab_pin.sym} -800 20 0 1 {name=l27 lab=vti}
C {lab_pin.sym} -800 60 0 1 {name=l28 lab=qb}
C {lab_pin.sym} -900 -100 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} -900 100 0 0 {name=l30 lab=GND}
C {isource.sym} -700 -400 0 0 {name=Ibias value=10u}
C {lab_pin.sym} -700 -430 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} -700 -370 0 0 {name=l32 lab=ibias}
C {vcvs.sym} -500 -400 0 0 {name=Ecm value=1}
C {lab_pin.sym} -500 -430 0 0 {name=l33 lab=cm}
C {lab_pin.sym} -500 -370 0 0 {name=l34 lab=GND}
C {lab_pin.sym} -540 -420 0 0 {name=l35 lab=vcmb}
C {lab_pin.sym} -540 -380 0 0 {name=l36 lab=GND}
C {vsource.sym} -400 -400 0 0 {name=Vap value="0 ac 0.5"}
C {lab_pin.sym} -400 -430 0 0 {name=l37 lab=ap}
C {lab_pin.sym} -400 -370 0 0 {name=l38 lab=cm}
C {vsource.sym} -300 -400 0 0 {name=Van value="0 ac -0.5"}
C {lab_pin.sym} -300 -430 0 0 {name=l39 lab=an}
C {lab_pin.sym} -300 -370 0 0 {name=l40 lab=cm}
C {vcvs.sym} -200 -400 0 0 {name=Eg0 value=0}
C {lab_pin.sym} -200 -430 0 0 {name=l41 lab=gcode[0]}
C {lab_pin.sym} -200 -370 0 0 {name=l42 lab=GND}
C {lab_pin.sym} -240 -420 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} -240 -380 0 0 {name=l44 lab=GND}
C {vcvs.sym} -100 -400 0 0 {name=Eg1 value=0}
C {lab_pin.sym} -100 -430 0 0 {name=l45 lab=gcode[1]}
C {lab_pin.sym} -100 -370 0 0 {name=l46 lab=GND}
C {lab_pin.sym} -140 -420 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} -140 -380 0 0 {name=l48 lab=GND}
C {vcvs.sym} 0 -400 0 0 {name=Eg2 value=0}
C {lab_pin.sym} 0 -430 0 0 {name=l49 lab=gcode[2]}
C {lab_pin.sym} 0 -370 0 0 {name=l50 lab=GND}
C {lab_pin.sym} -40 -420 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} -40 -380 0 0 {name=l52 lab=GND}
C {vcvs.sym} 100 -400 0 0 {name=Eg3 value=0}
C {lab_pin.sym} 100 -430 0 0 {name=l53 lab=gcode[3]}
C {lab_pin.sym} 100 -370 0 0 {name=l54 lab=GND}
C {lab_pin.sym} 60 -420 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 60 -380 0 0 {name=l56 lab=GND}
C {bsource.sym} 0 300 0 0 {name=Bla VAR=V FUNC="0.6 + 1e6 * (i(Vap) + i(Van))" m=1}
C {lab_pin.sym} 0 270 0 0 {name=l57 lab=vla0}
C {lab_pin.sym} 0 330 0 0 {name=l58 lab=GND}
C {res.sym} 100 300 0 0 {name=Rla value=1k m=1}
C {lab_pin.sym} 100 270 0 0 {name=l59 lab=vla0}
C {lab_pin.sym} 100 330 0 0 {name=l60 lab=vla}
C {capa.sym} 200 300 0 0 {name=Cla value=1 m=1}
C {lab_pin.sym} 200 270 0 0 {name=l61 lab=vla}
C {lab_pin.sym} 200 330 0 0 {name=l62 lab=GND}
C {bsource.sym} 400 300 0 0 {name=Blb VAR=V FUNC="0.6 + 100 * ((v(bp) + v(bn)) / 2 - v(cm))" m=1}
C {lab_pin.sym} 400 270 0 0 {name=l63 lab=vlb0}
C {lab_pin.sym} 400 330 0 0 {name=l64 lab=GND}
C {res.sym} 500 300 0 0 {name=Rlb value=1k m=1}
C {lab_pin.sym} 500 270 0 0 {name=l65 lab=vlb0}
C {lab_pin.sym} 500 330 0 0 {name=l66 lab=vlb}
C {capa.sym} 600 300 0 0 {name=Clb value=1 m=1}
C {lab_pin.sym} 600 270 0 0 {name=l67 lab=vlb}
C {lab_pin.sym} 600 330 0 0 {name=l68 lab=GND}
C {capa.sym} 800 300 0 0 {name=Cgp value=1 m=1}
C {lab_pin.sym} 800 270 0 0 {name=l69 lab=bp}
C {lab_pin.sym} 800 330 0 0 {name=l70 lab=gp}
C {res.sym} 800 400 0 0 {name=Rgp value=1e12 m=1}
C {lab_pin.sym} 800 370 0 0 {name=l71 lab=gp}
C {lab_pin.sym} 800 430 0 0 {name=l72 lab=cm}
C {capa.sym} 900 300 0 0 {name=Cgn value=1 m=1}
C {lab_pin.sym} 900 270 0 0 {name=l73 lab=bn}
C {lab_pin.sym} 900 330 0 0 {name=l74 lab=gn}
C {res.sym} 900 400 0 0 {name=Rgn value=1e12 m=1}
C {lab_pin.sym} 900 370 0 0 {name=l75 lab=gn}
C {lab_pin.sym} 900 430 0 0 {name=l76 lab=cm}
C {code_shown.sym} -600 900 0 0 {name=control only_toplevel=false
value=".temp 27
.control
set num_threads=1
* gcode 0
alter @eg0[gain] = 0
alter @eg1[gain] = 0
alter @eg2[gain] = 0
alter @eg3[gain] = 0
alter rgp = 1e12
alter rgn = 1e12
op
* node A with node B free
ac lin 3 20meg 30meg
let ya = -i(vap) / v(ap)
let ya_re_us_20_g0 = 1e6 * real(ya[0])
let ya_re_us_25_g0 = 1e6 * real(ya[1])
let ya_re_us_30_g0 = 1e6 * real(ya[2])
print ya_re_us_20_g0 ya_re_us_25_g0 ya_re_us_30_g0
let ya_im_us_20_g0 = 1e6 * imag(ya[0])
let ya_im_us_25_g0 = 1e6 * imag(ya[1])
let ya_im_us_30_g0 = 1e6 * imag(ya[2])
print ya_im_us_20_g0 ya_im_us_25_g0 ya_im_us_30_g0
* node A with node B at AC ground
alter rgp = 1m
alter rgn = 1m
ac lin 3 20meg 30meg
let yp = -i(vap) / v(ap)
let yp_re_us_20_g0 = 1e6 * real(yp[0])
let yp_re_us_25_g0 = 1e6 * real(yp[1])
let yp_re_us_30_g0 = 1e6 * real(yp[2])
print yp_re_us_20_g0 yp_re_us_25_g0 yp_re_us_30_g0
let yp_im_us_20_g0 = 1e6 * imag(yp[0])
let yp_im_us_25_g0 = 1e6 * imag(yp[1])
let yp_im_us_30_g0 = 1e6 * imag(yp[2])
print yp_im_us_20_g0 yp_im_us_25_g0 yp_im_us_30_g0
* gcode 8
alter @eg0[gain] = 0
alter @eg1[gain] = 0
alter @eg2[gain] = 0
alter @eg3[gain] = 1
alter rgp = 1e12
alter rgn = 1e12
op
* node A with node B free
ac lin 3 20meg 30meg
let ya = -i(vap) / v(ap)
let ya_re_us_20_g8 = 1e6 * real(ya[0])
let ya_re_us_25_g8 = 1e6 * real(ya[1])
let ya_re_us_30_g8 = 1e6 * real(ya[2])
print ya_re_us_20_g8 ya_re_us_25_g8 ya_re_us_30_g8
let ya_im_us_20_g8 = 1e6 * imag(ya[0])
let ya_im_us_25_g8 = 1e6 * imag(ya[1])
let ya_im_us_30_g8 = 1e6 * imag(ya[2])
print ya_im_us_20_g8 ya_im_us_25_g8 ya_im_us_30_g8
* node A with node B at AC ground
alter rgp = 1m
alter rgn = 1m
ac lin 3 20meg 30meg
let yp = -i(vap) / v(ap)
let yp_re_us_20_g8 = 1e6 * real(yp[0])
let yp_re_us_25_g8 = 1e6 * real(yp[1])
let yp_re_us_30_g8 = 1e6 * real(yp[2])
print yp_re_us_20_g8 yp_re_us_25_g8 yp_re_us_30_g8
let yp_im_us_20_g8 = 1e6 * imag(yp[0])
let yp_im_us_25_g8 = 1e6 * imag(yp[1])
let yp_im_us_30_g8 = 1e6 * imag(yp[2])
print yp_im_us_20_g8 yp_im_us_25_g8 yp_im_us_30_g8
* gcode 15
alter @eg0[gain] = 1
alter @eg1[gain] = 1
alter @eg2[gain] = 1
alter @eg3[gain] = 1
alter rgp = 1e12
alter rgn = 1e12
op
* node A with node B free
ac lin 3 20meg 30meg
let ya = -i(vap) / v(ap)
let ya_re_us_20_g15 = 1e6 * real(ya[0])
let ya_re_us_25_g15 = 1e6 * real(ya[1])
let ya_re_us_30_g15 = 1e6 * real(ya[2])
print ya_re_us_20_g15 ya_re_us_25_g15 ya_re_us_30_g15
let ya_im_us_20_g15 = 1e6 * imag(ya[0])
let ya_im_us_25_g15 = 1e6 * imag(ya[1])
let ya_im_us_30_g15 = 1e6 * imag(ya[2])
print ya_im_us_20_g15 ya_im_us_25_g15 ya_im_us_30_g15
* node A with node B at AC ground
alter rgp = 1m
alter rgn = 1m
ac lin 3 20meg 30meg
let yp = -i(vap) / v(ap)
let yp_re_us_20_g15 = 1e6 * real(yp[0])
let yp_re_us_25_g15 = 1e6 * real(yp[1])
let yp_re_us_30_g15 = 1e6 * real(yp[2])
print yp_re_us_20_g15 yp_re_us_25_g15 yp_re_us_30_g15
let yp_im_us_20_g15 = 1e6 * imag(yp[0])
let yp_im_us_25_g15 = 1e6 * imag(yp[1])
let yp_im_us_30_g15 = 1e6 * imag(yp[2])
print yp_im_us_20_g15 yp_im_us_25_g15 yp_im_us_30_g15
.endc"}
