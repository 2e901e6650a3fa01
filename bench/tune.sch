v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {resonator.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -120 -100 0 0 {name=l1 lab=inp}
C {lab_pin.sym} -120 -60 0 0 {name=l2 lab=inn}
C {lab_pin.sym} -120 -20 0 0 {name=l3 lab=ibias}
C {lab_pin.sym} -120 20 0 0 {name=l4 lab=fcode[5:0]}
C {lab_pin.sym} -120 60 0 0 {name=l5 lab=gcode[3:0]}
C {lab_pin.sym} -120 100 0 0 {name=l6 lab=qcode[3:0]}
C {lab_pin.sym} 120 -100 0 1 {name=l7 lab=outp}
C {lab_pin.sym} 120 -60 0 1 {name=l8 lab=outn}
C {lab_pin.sym} 120 -20 0 1 {name=l9 lab=vcm}
C {lab_pin.sym} 0 -160 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 0 160 0 0 {name=l11 lab=GND}
C {vsource.sym} -600 -400 0 0 {name=Vdd value="\{vdd\}"}
C {lab_pin.sym} -600 -430 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} -600 -370 0 0 {name=l13 lab=GND}
C {isource.sym} -700 -400 0 0 {name=Ibias value=10u}
C {lab_pin.sym} -700 -430 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} -700 -370 0 0 {name=l15 lab=ibias}
C {vcvs.sym} -500 -400 0 0 {name=Ecm value=1}
C {lab_pin.sym} -500 -430 0 0 {name=l16 lab=vin_cm}
C {lab_pin.sym} -500 -370 0 0 {name=l17 lab=GND}
C {lab_pin.sym} -540 -420 0 0 {name=l18 lab=vcm}
C {lab_pin.sym} -540 -380 0 0 {name=l19 lab=GND}
C {vsource.sym} -800 -400 0 0 {name=Vd value="DC 0 AC 1"}
C {lab_pin.sym} -800 -430 0 0 {name=l20 lab=vd}
C {lab_pin.sym} -800 -370 0 0 {name=l21 lab=GND}
C {vcvs.sym} -400 -400 0 0 {name=Einp value=0.5}
C {lab_pin.sym} -400 -430 0 0 {name=l22 lab=inp}
C {lab_pin.sym} -400 -370 0 0 {name=l23 lab=vin_cm}
C {lab_pin.sym} -440 -420 0 0 {name=l24 lab=vd}
C {lab_pin.sym} -440 -380 0 0 {name=l25 lab=GND}
C {vcvs.sym} -300 -400 0 0 {name=Einn value=-0.5}
C {lab_pin.sym} -300 -430 0 0 {name=l26 lab=inn}
C {lab_pin.sym} -300 -370 0 0 {name=l27 lab=vin_cm}
C {lab_pin.sym} -340 -420 0 0 {name=l28 lab=vd}
C {lab_pin.sym} -340 -380 0 0 {name=l29 lab=GND}
C {capa.sym} -200 -400 0 0 {name=Cload_p value=0.25p}
C {lab_pin.sym} -200 -430 0 0 {name=l30 lab=outp}
C {lab_pin.sym} -200 -370 0 0 {name=l31 lab=GND}
C {capa.sym} -100 -400 0 0 {name=Cload_n value=0.25p}
C {lab_pin.sym} -100 -430 0 0 {name=l32 lab=outn}
C {lab_pin.sym} -100 -370 0 0 {name=l33 lab=GND}
C {vcvs.sym} 0 -600 0 0 {name=Eg0 value="\{g0\}"}
C {lab_pin.sym} 0 -630 0 0 {name=l34 lab=gcode[0]}
C {lab_pin.sym} 0 -570 0 0 {name=l35 lab=GND}
C {lab_pin.sym} -40 -620 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} -40 -580 0 0 {name=l37 lab=GND}
C {vcvs.sym} 100 -600 0 0 {name=Eg1 value="\{g1\}"}
C {lab_pin.sym} 100 -630 0 0 {name=l38 lab=gcode[1]}
C {lab_pin.sym} 100 -570 0 0 {name=l39 lab=GND}
C {lab_pin.sym} 60 -620 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} 60 -580 0 0 {name=l41 lab=GND}
C {vcvs.sym} 200 -600 0 0 {name=Eg2 value="\{g2\}"}
C {lab_pin.sym} 200 -630 0 0 {name=l42 lab=gcode[2]}
C {lab_pin.sym} 200 -570 0 0 {name=l43 lab=GND}
C {lab_pin.sym} 160 -620 0 0 {name=l44 lab=vdd}
C {lab_pin.sym} 160 -580 0 0 {name=l45 lab=GND}
C {vcvs.sym} 300 -600 0 0 {name=Eg3 value="\{g3\}"}
C {lab_pin.sym} 300 -630 0 0 {name=l46 lab=gcode[3]}
C {lab_pin.sym} 300 -570 0 0 {name=l47 lab=GND}
C {lab_pin.sym} 260 -620 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 260 -580 0 0 {name=l49 lab=GND}
C {vcvs.sym} 400 -600 0 0 {name=Ef0 value=0}
C {lab_pin.sym} 400 -630 0 0 {name=l50 lab=fcode[0]}
C {lab_pin.sym} 400 -570 0 0 {name=l51 lab=GND}
C {lab_pin.sym} 360 -620 0 0 {name=l52 lab=vdd}
C {lab_pin.sym} 360 -580 0 0 {name=l53 lab=GND}
C {vcvs.sym} 500 -600 0 0 {name=Ef1 value=0}
C {lab_pin.sym} 500 -630 0 0 {name=l54 lab=fcode[1]}
C {lab_pin.sym} 500 -570 0 0 {name=l55 lab=GND}
C {lab_pin.sym} 460 -620 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} 460 -580 0 0 {name=l57 lab=GND}
C {vcvs.sym} 600 -600 0 0 {name=Ef2 value=0}
C {lab_pin.sym} 600 -630 0 0 {name=l58 lab=fcode[2]}
C {lab_pin.sym} 600 -570 0 0 {name=l59 lab=GND}
C {lab_pin.sym} 560 -620 0 0 {name=l60 lab=vdd}
C {lab_pin.sym} 560 -580 0 0 {name=l61 lab=GND}
C {vcvs.sym} 700 -600 0 0 {name=Ef3 value=0}
C {lab_pin.sym} 700 -630 0 0 {name=l62 lab=fcode[3]}
C {lab_pin.sym} 700 -570 0 0 {name=l63 lab=GND}
C {lab_pin.sym} 660 -620 0 0 {name=l64 lab=vdd}
C {lab_pin.sym} 660 -580 0 0 {name=l65 lab=GND}
C {vcvs.sym} 800 -600 0 0 {name=Ef4 value=0}
C {lab_pin.sym} 800 -630 0 0 {name=l66 lab=fcode[4]}
C {lab_pin.sym} 800 -570 0 0 {name=l67 lab=GND}
C {lab_pin.sym} 760 -620 0 0 {name=l68 lab=vdd}
C {lab_pin.sym} 760 -580 0 0 {name=l69 lab=GND}
C {vcvs.sym} 900 -600 0 0 {name=Ef5 value=0}
C {lab_pin.sym} 900 -630 0 0 {name=l70 lab=fcode[5]}
C {lab_pin.sym} 900 -570 0 0 {name=l71 lab=GND}
C {lab_pin.sym} 860 -620 0 0 {name=l72 lab=vdd}
C {lab_pin.sym} 860 -580 0 0 {name=l73 lab=GND}
C {vcvs.sym} 1000 -600 0 0 {name=Eq0 value=0}
C {lab_pin.sym} 1000 -630 0 0 {name=l74 lab=qcode[0]}
C {lab_pin.sym} 1000 -570 0 0 {name=l75 lab=GND}
C {lab_pin.sym} 960 -620 0 0 {name=l76 lab=vdd}
C {lab_pin.sym} 960 -580 0 0 {name=l77 lab=GND}
C {vcvs.sym} 1100 -600 0 0 {name=Eq1 value=0}
C {lab_pin.sym} 1100 -630 0 0 {name=l78 lab=qcode[1]}
C {lab_pin.sym} 1100 -570 0 0 {name=l79 lab=GND}
C {lab_pin.sym} 1060 -620 0 0 {name=l80 lab=vdd}
C {lab_pin.sym} 1060 -580 0 0 {name=l81 lab=GND}
C {vcvs.sym} 1200 -600 0 0 {name=Eq2 value=0}
C {lab_pin.sym} 1200 -630 0 0 {name=l82 lab=qcode[2]}
C {lab_pin.sym} 1200 -570 0 0 {name=l83 lab=GND}
C {lab_pin.sym} 1160 -620 0 0 {name=l84 lab=vdd}
C {lab_pin.sym} 1160 -580 0 0 {name=l85 lab=GND}
C {vcvs.sym} 1300 -600 0 0 {name=Eq3 value=0}
C {lab_pin.sym} 1300 -630 0 0 {name=l86 lab=qcode[3]}
C {lab_pin.sym} 1300 -570 0 0 {name=l87 lab=GND}
C {lab_pin.sym} 1260 -620 0 0 {name=l88 lab=vdd}
C {lab_pin.sym} 1260 -580 0 0 {name=l89 lab=GND}
C {code_shown.sym} -600 900 0 0 {name=control only_toplevel=false
value=".param vdd=1.8
* where gmin stepping is still needed, finer steps keep it from driving the kit varactor's charge expression out of
* range (design review J2)
.option gmin=1e-15 gminfactor=1.1
* KLU factors the matrix several times faster than Sparse 1.3 and gives the same figures (the trim step and
* solver study); the bench command reruns the deck on Sparse 1.3 where KLU stops at a time step too small
.option klu
* nodesets come from the sawband bench command, which solves the block's operating point from the tables at the run's
* process, temperature and supply; gcode is set by the parameters g0 to g3, so that the nodesets of the
* gyrators' switch nets follow the code
.param g0=0 g1=0 g2=0 g3=0
.control
set fi = 0
set qi = 0
set wr_singlescale
set wr_vecnames
set appendwrite
* check the operating point: both common modes near vcm, both load gates away from the rails
op
let vdd_v = v(vdd)
let vcm_v = v(vcm)
let cm_a_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))
let cm_b_mv = 1000 * ((v(xdut.bp) + v(xdut.bn)) / 2 - v(vcm))
let vload_a_v = v(xdut.vla)
let vload_b_v = v(xdut.vlb)
let idd_ua = -1e6 * i(vdd)
print vdd_v vcm_v cm_a_mv cm_b_mv vload_a_v vload_b_v idd_ua
* sign of the transfer well below resonance at the first operating point; every gcode's fresh operating point
* must keep it, or it is a false one
ac lin 1 2e6 2e6
let kr = imag(v(outp) - v(outn))
let ks = kr / abs(kr)
set ksign = $&ks
set flips = 0
destroy all
* every gcode at both fcode ends; the fcodes between them where the gcode's range meets 20 to 30 MHz,
* since codes inside a range that lies wholly outside the band bear on none of the figures
set fguess = 1.5e7
set gi = 0
while $gi < 16
let bit = floor($gi / 1) - 2 * floor($gi / 2)
alterparam g0 = $&bit
let bit = floor($gi / 2) - 2 * floor($gi / 4)
alterparam g1 = $&bit
let bit = floor($gi / 4) - 2 * floor($gi / 8)
alterparam g2 = $&bit
let bit = floor($gi / 8) - 2 * floor($gi / 16)
alterparam g3 = $&bit
reset
let bit = floor($fi / 1) - 2 * floor($fi / 2)
alter @ef0[gain] = $&bit
let bit = floor($fi / 2) - 2 * floor($fi / 4)
alter @ef1[gain] = $&bit
let bit = floor($fi / 4) - 2 * floor($fi / 8)
alter @ef2[gain] = $&bit
let bit = floor($fi / 8) - 2 * floor($fi / 16)
alter @ef3[gain] = $&bit
let bit = floor($fi / 16) - 2 * floor($fi / 32)
alter @ef4[gain] = $&bit
let bit = floor($fi / 32) - 2 * floor($fi / 64)
alter @ef5[gain] = $&bit
let bit = floor($qi / 1) - 2 * floor($qi / 2)
alter @eq0[gain] = $&bit
let bit = floor($qi / 2) - 2 * floor($qi / 4)
alter @eq1[gain] = $&bit
let bit = floor($qi / 4) - 2 * floor($qi / 8)
alter @eq2[gain] = $&bit
let bit = floor($qi / 8) - 2 * floor($qi / 16)
alter @eq3[gain] = $&bit
* sign of Im(H) at 2 MHz at this gcode; one point is a scalar, so it takes no index
ac lin 1 2e6 2e6
let hr = imag(v(outp) - v(outn))
if hr * $ksign < 0
let nflips = $flips + 1
set flips = $&nflips
end
destroy all
set fi = 0
let bit = floor($fi / 1) - 2 * floor($fi / 2)
alter @ef0[gain] = $&bit
let bit = floor($fi / 2) - 2 * floor($fi / 4)
alter @ef1[gain] = $&bit
let bit = floor($fi / 4) - 2 * floor($fi / 8)
alter @ef2[gain] = $&bit
let bit = floor($fi / 8) - 2 * floor($fi / 16)
alter @ef3[gain] = $&bit
let bit = floor($fi / 16) - 2 * floor($fi / 32)
alter @ef4[gain] = $&bit
let bit = floor($fi / 32) - 2 * floor($fi / 64)
alter @ef5[gain] = $&bit
let fa = $fguess * 0.97
let fb = $fguess * 1.03
ac lin 13 $&fa $&fb
let hi = imag(v(outp) - v(outn))
if hi[0] * hi[12] > 0
destroy all
ac dec 100 4e6 120e6
let hi = imag(v(outp) - v(outn))
meas ac fwide when hi=0 cross=1
set fwide = \\\"$&fwide\\\"
destroy all
let fa = $fwide * 0.97
let fb = $fwide * 1.03
ac lin 13 $&fa $&fb
let hi = imag(v(outp) - v(outn))
end
meas ac fnear when hi=0 cross=1
let h = v(outp) - v(outn)
let gcol = real(frequency) * 0 + $gi
let fcol = real(frequency) * 0 + $fi
wrdata tune.data gcol fcol h
set fguess = \\\"$&fnear\\\"
destroy all
set ftop = $fguess
let fstart = $ftop * 0.82
set fguess = $&fstart
set fi = 63
let bit = floor($fi / 1) - 2 * floor($fi / 2)
alter @ef0[gain] = $&bit
let bit = floor($fi / 2) - 2 * floor($fi / 4)
alter @ef1[gain] = $&bit
let bit = floor($fi / 4) - 2 * floor($fi / 8)
alter @ef2[gain] = $&bit
let bit = floor($fi / 8) - 2 * floor($fi / 16)
alter @ef3[gain] = $&bit
let bit = floor($fi / 16) - 2 * floor($fi / 32)
alter @ef4[gain] = $&bit
let bit = floor($fi / 32) - 2 * floor($fi / 64)
alter @ef5[gain] = $&bit
let fa = $fguess * 0.97
let fb = $fguess * 1.03
ac lin 13 $&fa $&fb
let hi = imag(v(outp) - v(outn))
if hi[0] * hi[12] > 0
destroy all
ac dec 100 4e6 120e6
let hi = imag(v(outp) - v(outn))
meas ac fwide when hi=0 cross=1
set fwide = \\\"$&fwide\\\"
destroy all
let fa = $fwide * 0.97
let fb = $fwide * 1.03
ac lin 13 $&fa $&fb
let hi = imag(v(outp) - v(outn))
end
meas ac fnear when hi=0 cross=1
let h = v(outp) - v(outn)
let gcol = real(frequency) * 0 + $gi
let fcol = real(frequency) * 0 + $fi
wrdata tune.data gcol fcol h
set fguess = \\\"$&fnear\\\"
destroy all
set fbot = $fguess
if $ftop >= 19.8e6
if $fbot <= 30.3e6
set fguess = $ftop
set fi = 1
while $fi < 63
let bit = floor($fi / 1) - 2 * floor($fi / 2)
alter @ef0[gain] = $&bit
let bit = floor($fi / 2) - 2 * floor($fi / 4)
alter @ef1[gain] = $&bit
let bit = floor($fi / 4) - 2 * floor($fi / 8)
alter @ef2[gain] = $&bit
let bit = floor($fi / 8) - 2 * floor($fi / 16)
alter @ef3[gain] = $&bit
let bit = floor($fi / 16) - 2 * floor($fi / 32)
alter @ef4[gain] = $&bit
let bit = floor($fi / 32) - 2 * floor($fi / 64)
alter @ef5[gain] = $&bit
let fa = $fguess * 0.97
let fb = $fguess * 1.03
ac lin 13 $&fa $&fb
let hi = imag(v(outp) - v(outn))
if hi[0] * hi[12] > 0
destroy all
ac dec 100 4e6 120e6
let hi = imag(v(outp) - v(outn))
meas ac fwide when hi=0 cross=1
set fwide = \\\"$&fwide\\\"
destroy all
let fa = $fwide * 0.97
let fb = $fwide * 1.03
ac lin 13 $&fa $&fb
let hi = imag(v(outp) - v(outn))
end
meas ac fnear when hi=0 cross=1
let h = v(outp) - v(outn)
let gcol = real(frequency) * 0 + $gi
let fcol = real(frequency) * 0 + $fi
wrdata tune.data gcol fcol h
set fguess = \\\"$&fnear\\\"
destroy all
let next = $fi + 1
set fi = $&next
end
end
end
let fstart = $ftop * 1.04
set fguess = $&fstart
let next = $gi + 1
set gi = $&next
end
* operating points of the gcode sweep whose Im(H) at 2 MHz has the other sign than the first
let search_flips = $flips
print search_flips
.endc"}
