v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias cell bench: every tail at the node voltage of the top} -600 -800 0 0 0.5 0.5 {}
C {bias.sym} -600 0 0 0 {name=xdut}
C {lab_pin.sym} -700 -40 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -500 -60 0 1 {name=l2 lab=vcm}
C {lab_pin.sym} -500 -20 0 1 {name=l3 lab=vtg}
C {lab_pin.sym} -500 20 0 1 {name=l4 lab=vti}
C {lab_pin.sym} -500 60 0 1 {name=l5 lab=qb}
C {lab_pin.sym} -600 -100 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} -600 100 0 0 {name=l7 lab=GND}
C {vsource.sym} -600 -400 0 0 {name=Vdd value="1.8"}
C {lab_pin.sym} -600 -430 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} -600 -370 0 0 {name=l9 lab=GND}
C {isource.sym} -700 -400 0 0 {name=Ibias value=10u}
C {lab_pin.sym} -700 -430 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} -700 -370 0 0 {name=l11 lab=ibias}
C {vcvs.sym} -500 -400 0 0 {name=Ecm value=1}
C {lab_pin.sym} -500 -430 0 0 {name=l12 lab=cm}
C {lab_pin.sym} -500 -370 0 0 {name=l13 lab=GND}
C {lab_pin.sym} -540 -420 0 0 {name=l14 lab=vcm}
C {lab_pin.sym} -540 -380 0 0 {name=l15 lab=GND}
C {vsource.sym} -400 -400 0 0 {name=Vng value="0"}
C {lab_pin.sym} -400 -430 0 0 {name=l16 lab=ng}
C {lab_pin.sym} -400 -370 0 0 {name=l17 lab=cm}
C {vsource.sym} -300 -400 0 0 {name=Vni value="0"}
C {lab_pin.sym} -300 -430 0 0 {name=l18 lab=ni}
C {lab_pin.sym} -300 -370 0 0 {name=l19 lab=cm}
C {vsource.sym} -200 -400 0 0 {name=Vnq value="0"}
C {lab_pin.sym} -200 -430 0 0 {name=l20 lab=nq}
C {lab_pin.sym} -200 -370 0 0 {name=l21 lab=cm}
C {gm_gyrator.sym} 0 0 0 0 {name=xgyrator}
C {lab_pin.sym} -100 -60 0 0 {name=l22 lab=ng}
C {lab_pin.sym} -100 -20 0 0 {name=l23 lab=ng}
C {lab_pin.sym} 100 -60 0 1 {name=l24 lab=ng}
C {lab_pin.sym} 100 -20 0 1 {name=l25 lab=ng}
C {lab_pin.sym} -100 20 0 0 {name=l26 lab=vtg}
C {lab_pin.sym} -100 60 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} -100 100 0 0 {name=l28 lab=gcode[3:0]}
C {lab_pin.sym} 0 -120 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 0 160 0 0 {name=l30 lab=GND}
C {vcvs.sym} -100 -400 0 0 {name=Eg0 value=0}
C {lab_pin.sym} -100 -430 0 0 {name=l31 lab=gcode[0]}
C {lab_pin.sym} -100 -370 0 0 {name=l32 lab=GND}
C {lab_pin.sym} -140 -420 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} -140 -380 0 0 {name=l34 lab=GND}
C {vcvs.sym} 0 -400 0 0 {name=Eg1 value=0}
C {lab_pin.sym} 0 -430 0 0 {name=l35 lab=gcode[1]}
C {lab_pin.sym} 0 -370 0 0 {name=l36 lab=GND}
C {lab_pin.sym} -40 -420 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} -40 -380 0 0 {name=l38 lab=GND}
C {vcvs.sym} 100 -400 0 0 {name=Eg2 value=0}
C {lab_pin.sym} 100 -430 0 0 {name=l39 lab=gcode[2]}
C {lab_pin.sym} 100 -370 0 0 {name=l40 lab=GND}
C {lab_pin.sym} 60 -420 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 60 -380 0 0 {name=l42 lab=GND}
C {vcvs.sym} 200 -400 0 0 {name=Eg3 value=0}
C {lab_pin.sym} 200 -430 0 0 {name=l43 lab=gcode[3]}
C {lab_pin.sym} 200 -370 0 0 {name=l44 lab=GND}
C {lab_pin.sym} 160 -420 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 160 -380 0 0 {name=l46 lab=GND}
C {gm_input.sym} 400 0 0 0 {name=xinput}
C {lab_pin.sym} 300 -60 0 0 {name=l47 lab=ni}
C {lab_pin.sym} 300 -20 0 0 {name=l48 lab=ni}
C {lab_pin.sym} 500 -60 0 1 {name=l49 lab=ni}
C {lab_pin.sym} 500 -20 0 1 {name=l50 lab=ni}
C {lab_pin.sym} 300 20 0 0 {name=l51 lab=vti}
C {lab_pin.sym} 300 60 0 0 {name=l52 lab=vdd}
C {lab_pin.sym} 400 -120 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 400 120 0 0 {name=l54 lab=GND}
C {negative_conductance.sym} 800 0 0 0 {name=xpair}
C {lab_pin.sym} 900 -20 0 1 {name=l55 lab=nq}
C {lab_pin.sym} 900 20 0 1 {name=l56 lab=nq}
C {lab_pin.sym} 700 -20 0 0 {name=l57 lab=qcode[3:0]}
C {lab_pin.sym} 700 20 0 0 {name=l58 lab=qb}
C {lab_pin.sym} 800 80 0 0 {name=l59 lab=GND}
C {vcvs.sym} 300 -400 0 0 {name=Eq0 value=1}
C {lab_pin.sym} 300 -430 0 0 {name=l60 lab=qcode[0]}
C {lab_pin.sym} 300 -370 0 0 {name=l61 lab=GND}
C {lab_pin.sym} 260 -420 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 260 -380 0 0 {name=l63 lab=GND}
C {vcvs.sym} 400 -400 0 0 {name=Eq1 value=1}
C {lab_pin.sym} 400 -430 0 0 {name=l64 lab=qcode[1]}
C {lab_pin.sym} 400 -370 0 0 {name=l65 lab=GND}
C {lab_pin.sym} 360 -420 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 360 -380 0 0 {name=l67 lab=GND}
C {vcvs.sym} 500 -400 0 0 {name=Eq2 value=1}
C {lab_pin.sym} 500 -430 0 0 {name=l68 lab=qcode[2]}
C {lab_pin.sym} 500 -370 0 0 {name=l69 lab=GND}
C {lab_pin.sym} 460 -420 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 460 -380 0 0 {name=l71 lab=GND}
C {vcvs.sym} 600 -400 0 0 {name=Eq3 value=1}
C {lab_pin.sym} 600 -430 0 0 {name=l72 lab=qcode[3]}
C {lab_pin.sym} 600 -370 0 0 {name=l73 lab=GND}
C {lab_pin.sym} 560 -420 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 560 -380 0 0 {name=l75 lab=GND}
C {code_shown.sym} -600 900 0 0 {name=control only_toplevel=false
value=".temp 27
.control
set num_threads=1
op
let vcm_v = v(vcm)
let vtail_gyrator_v = v(vtg)
let vtail_input_v = v(vti)
let qbias_v = v(qb)
let slice_ua = -1e6 * i(vng) / 8
let input_tail_ua = -1e6 * i(vni)
let dac_unit_na = -1e9 * i(vnq) / 15
let idd_ua = -1e6 * i(vdd)
print vcm_v vtail_gyrator_v vtail_input_v qbias_v slice_ua input_tail_ua dac_unit_na idd_ua
.endc"}
