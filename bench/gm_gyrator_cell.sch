v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Gyrator transconductor cell bench, biased from the bias cell} -600 -800 0 0 0.5 0.5 {}
C {gm_gyrator.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -100 -60 0 0 {name=l1 lab=inp}
C {lab_pin.sym} -100 -20 0 0 {name=l2 lab=inn}
C {lab_pin.sym} 100 -60 0 1 {name=l3 lab=outp}
C {lab_pin.sym} 100 -20 0 1 {name=l4 lab=outn}
C {lab_pin.sym} -100 20 0 0 {name=l5 lab=vt}
C {lab_pin.sym} -100 60 0 0 {name=l6 lab=vload}
C {lab_pin.sym} -100 100 0 0 {name=l7 lab=gcode[3:0]}
C {lab_pin.sym} 0 -120 0 0 {name=l8 lab=vdut}
C {lab_pin.sym} 0 160 0 0 {name=l9 lab=GND}
C {bias.sym} -600 0 0 0 {name=xbias}
C {lab_pin.sym} -700 -40 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} -500 -60 0 1 {name=l11 lab=vcmb}
C {lab_pin.sym} -500 -20 0 1 {name=l12 lab=vt}
C {lab_pin.sym} -500 20 0 1 {name=l13 lab=vti}
C {lab_pin.sym} -500 60 0 1 {name=l14 lab=qb}
C {lab_pin.sym} -600 -100 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} -600 100 0 0 {name=l16 lab=GND}
C {vsource.sym} -600 -400 0 0 {name=Vdd value="1.8"}
C {lab_pin.sym} -600 -430 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} -600 -370 0 0 {name=l18 lab=GND}
C {vsource.sym} -700 -400 0 0 {name=Vdut value="0"}
C {lab_pin.sym} -700 -430 0 0 {name=l19 lab=vdut}
C {lab_pin.sym} -700 -370 0 0 {name=l20 lab=vdd}
C {isource.sym} -800 -400 0 0 {name=Ibias value=10u}
C {lab_pin.sym} -800 -430 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} -800 -370 0 0 {name=l22 lab=ibias}
C {vcvs.sym} -500 -400 0 0 {name=Ecm value=1}
C {lab_pin.sym} -500 -430 0 0 {name=l23 lab=cm}
C {lab_pin.sym} -500 -370 0 0 {name=l24 lab=GND}
C {lab_pin.sym} -540 -420 0 0 {name=l25 lab=vcmb}
C {lab_pin.sym} -540 -380 0 0 {name=l26 lab=GND}
C {vsource.sym} -400 -400 0 0 {name=Vip value="0 ac 0.5"}
C {lab_pin.sym} -400 -430 0 0 {name=l27 lab=inp}
C {lab_pin.sym} -400 -370 0 0 {name=l28 lab=cm}
C {vsource.sym} -300 -400 0 0 {name=Vin value="0 ac -0.5"}
C {lab_pin.sym} -300 -430 0 0 {name=l29 lab=inn}
C {lab_pin.sym} -300 -370 0 0 {name=l30 lab=cm}
C {vsource.sym} 300 -400 0 0 {name=Vop value="0 ac 0"}
C {lab_pin.sym} 300 -430 0 0 {name=l31 lab=outp}
C {lab_pin.sym} 300 -370 0 0 {name=l32 lab=cm}
C {vsource.sym} 400 -400 0 0 {name=Von value="0 ac 0"}
C {lab_pin.sym} 400 -430 0 0 {name=l33 lab=outn}
C {lab_pin.sym} 400 -370 0 0 {name=l34 lab=cm}
C {vcvs.sym} -200 -400 0 0 {name=Eg0 value=0}
C {lab_pin.sym} -200 -430 0 0 {name=l35 lab=gcode[0]}
C {lab_pin.sym} -200 -370 0 0 {name=l36 lab=GND}
C {lab_pin.sym} -240 -420 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} -240 -380 0 0 {name=l38 lab=GND}
C {vcvs.sym} -100 -400 0 0 {name=Eg1 value=0}
C {lab_pin.sym} -100 -430 0 0 {name=l39 lab=gcode[1]}
C {lab_pin.sym} -100 -370 0 0 {name=l40 lab=GND}
C {lab_pin.sym} -140 -420 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} -140 -380 0 0 {name=l42 lab=GND}
C {vcvs.sym} 0 -400 0 0 {name=Eg2 value=0}
C {lab_pin.sym} 0 -430 0 0 {name=l43 lab=gcode[2]}
C {lab_pin.sym} 0 -370 0 0 {name=l44 lab=GND}
C {lab_pin.sym} -40 -420 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} -40 -380 0 0 {name=l46 lab=GND}
C {vcvs.sym} 100 -400 0 0 {name=Eg3 value=0}
C {lab_pin.sym} 100 -430 0 0 {name=l47 lab=gcode[3]}
C {lab_pin.sym} 100 -370 0 0 {name=l48 lab=GND}
C {lab_pin.sym} 60 -420 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 60 -380 0 0 {name=l50 lab=GND}
C {bsource.sym} 300 200 0 0 {name=Bload VAR=V FUNC="0.6 + 1e6 * (i(Vop) + i(Von))" m=1}
C {lab_pin.sym} 300 170 0 0 {name=l51 lab=vl0}
C {lab_pin.sym} 300 230 0 0 {name=l52 lab=GND}
C {res.sym} 400 200 0 0 {name=Rf value=1k m=1}
C {lab_pin.sym} 400 170 0 0 {name=l53 lab=vl0}
C {lab_pin.sym} 400 230 0 0 {name=l54 lab=vload}
C {capa.sym} 500 200 0 0 {name=Cf value=1 m=1}
C {lab_pin.sym} 500 170 0 0 {name=l55 lab=vload}
C {lab_pin.sym} 500 230 0 0 {name=l56 lab=GND}
C {code_shown.sym} -600 900 0 0 {name=control only_toplevel=false
value=".temp 27
.control
set num_threads=1
* gcode 0
alter @eg0[gain] = 0
alter @eg1[gain] = 0
alter @eg2[gain] = 0
alter @eg3[gain] = 0
alter @vip[acmag] = 0.5
alter @vin[acmag] = -0.5
alter @vop[acmag] = 0
alter @von[acmag] = 0
op
let slice_ua_g0 = -1e6 * i(vdut) / 8
print slice_ua_g0
* y21 and y11: differential input, outputs held
ac lin 1 25meg 25meg
let y21 = -i(vop) / v(inp)
let y11 = -i(vip) / v(inp)
let y21_mag_us_g0 = 1e6 * mag(y21)
let y21_phase_deg_g0 = 180 / pi * ph(y21)
let y11_c_ff_g0 = 1e15 * imag(y11) / (2 * pi * 25e6)
print y21_mag_us_g0 y21_phase_deg_g0 y11_c_ff_g0
* y22: differential output, inputs held
alter @vip[acmag] = 0
alter @vin[acmag] = 0
alter @vop[acmag] = 0.5
alter @von[acmag] = -0.5
ac lin 1 25meg 25meg
let y22 = -i(vop) / v(outp)
let y22_re_us_g0 = 1e6 * real(y22)
let y22_c_ff_g0 = 1e15 * imag(y22) / (2 * pi * 25e6)
print y22_re_us_g0 y22_c_ff_g0
* gcode 8
alter @eg0[gain] = 0
alter @eg1[gain] = 0
alter @eg2[gain] = 0
alter @eg3[gain] = 1
alter @vip[acmag] = 0.5
alter @vin[acmag] = -0.5
alter @vop[acmag] = 0
alter @von[acmag] = 0
op
let slice_ua_g8 = -1e6 * i(vdut) / 16
print slice_ua_g8
* y21 and y11: differential input, outputs held
ac lin 1 25meg 25meg
let y21 = -i(vop) / v(inp)
let y11 = -i(vip) / v(inp)
let y21_mag_us_g8 = 1e6 * mag(y21)
let y21_phase_deg_g8 = 180 / pi * ph(y21)
let y11_c_ff_g8 = 1e15 * imag(y11) / (2 * pi * 25e6)
print y21_mag_us_g8 y21_phase_deg_g8 y11_c_ff_g8
* y22: differential output, inputs held
alter @vip[acmag] = 0
alter @vin[acmag] = 0
alter @vop[acmag] = 0.5
alter @von[acmag] = -0.5
ac lin 1 25meg 25meg
let y22 = -i(vop) / v(outp)
let y22_re_us_g8 = 1e6 * real(y22)
let y22_c_ff_g8 = 1e15 * imag(y22) / (2 * pi * 25e6)
print y22_re_us_g8 y22_c_ff_g8
* gcode 15
alter @eg0[gain] = 1
alter @eg1[gain] = 1
alter @eg2[gain] = 1
alter @eg3[gain] = 1
alter @vip[acmag] = 0.5
alter @vin[acmag] = -0.5
alter @vop[acmag] = 0
alter @von[acmag] = 0
op
let slice_ua_g15 = -1e6 * i(vdut) / 23
print slice_ua_g15
* y21 and y11: differential input, outputs held
ac lin 1 25meg 25meg
let y21 = -i(vop) / v(inp)
let y11 = -i(vip) / v(inp)
let y21_mag_us_g15 = 1e6 * mag(y21)
let y21_phase_deg_g15 = 180 / pi * ph(y21)
let y11_c_ff_g15 = 1e15 * imag(y11) / (2 * pi * 25e6)
print y21_mag_us_g15 y21_phase_deg_g15 y11_c_ff_g15
* y22: differential output, inputs held
alter @vip[acmag] = 0
alter @vin[acmag] = 0
alter @vop[acmag] = 0.5
alter @von[acmag] = -0.5
ac lin 1 25meg 25meg
let y22 = -i(vop) / v(outp)
let y22_re_us_g15 = 1e6 * real(y22)
let y22_c_ff_g15 = 1e15 * imag(y22) / (2 * pi * 25e6)
print y22_re_us_g15 y22_c_ff_g15
.endc"}
