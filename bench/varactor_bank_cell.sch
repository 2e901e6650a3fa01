v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Varactor bank cell bench: differential C and Q against fcode at both supply ends} -600 -600 0 0 0.5 0.5 {}
C {varactor_bank.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} 100 -20 0 1 {name=l1 lab=ap}
C {lab_pin.sym} 100 20 0 1 {name=l2 lab=an}
C {lab_pin.sym} -100 0 0 0 {name=l3 lab=fcode[5:0]}
C {lab_pin.sym} 0 -80 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} 0 80 0 0 {name=l5 lab=GND}
C {vsource.sym} -600 -300 0 0 {name=Vdd value=1.8}
C {lab_pin.sym} -600 -330 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} -600 -270 0 0 {name=l7 lab=GND}
C {vcvs.sym} -480 -300 0 0 {name=Ecm value=0.66666667}
C {lab_pin.sym} -480 -330 0 0 {name=l8 lab=cm}
C {lab_pin.sym} -480 -270 0 0 {name=l9 lab=GND}
C {lab_pin.sym} -520 -320 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} -520 -280 0 0 {name=l11 lab=GND}
C {vsource.sym} 300 -300 0 0 {name=Vap value="0 ac 0.5"}
C {lab_pin.sym} 300 -330 0 0 {name=l12 lab=ap}
C {lab_pin.sym} 300 -270 0 0 {name=l13 lab=cm}
C {vsource.sym} 400 -300 0 0 {name=Van value="0 ac -0.5"}
C {lab_pin.sym} 400 -330 0 0 {name=l14 lab=an}
C {lab_pin.sym} 400 -270 0 0 {name=l15 lab=cm}
C {vsource.sym} -500 200 0 0 {name=Vf0 value=0}
C {lab_pin.sym} -500 170 0 0 {name=l16 lab=fcode[0]}
C {lab_pin.sym} -500 230 0 0 {name=l17 lab=GND}
C {vsource.sym} -400 200 0 0 {name=Vf1 value=0}
C {lab_pin.sym} -400 170 0 0 {name=l18 lab=fcode[1]}
C {lab_pin.sym} -400 230 0 0 {name=l19 lab=GND}
C {vsource.sym} -300 200 0 0 {name=Vf2 value=0}
C {lab_pin.sym} -300 170 0 0 {name=l20 lab=fcode[2]}
C {lab_pin.sym} -300 230 0 0 {name=l21 lab=GND}
C {vsource.sym} -200 200 0 0 {name=Vf3 value=0}
C {lab_pin.sym} -200 170 0 0 {name=l22 lab=fcode[3]}
C {lab_pin.sym} -200 230 0 0 {name=l23 lab=GND}
C {vsource.sym} -100 200 0 0 {name=Vf4 value=0}
C {lab_pin.sym} -100 170 0 0 {name=l24 lab=fcode[4]}
C {lab_pin.sym} -100 230 0 0 {name=l25 lab=GND}
C {vsource.sym} 0 200 0 0 {name=Vf5 value=0}
C {lab_pin.sym} 0 170 0 0 {name=l26 lab=fcode[5]}
C {lab_pin.sym} 0 230 0 0 {name=l27 lab=GND}
C {code_shown.sym} -600 400 0 0 {name=control only_toplevel=false
value=".temp 27
* the wells start low at every code: from there the first Newton iteration converges at fast_cold too
.nodeset v(xdut.w0)=0 v(xdut.w1)=0 v(xdut.w2)=0 v(xdut.w3)=0 v(xdut.w4)=0 v(xdut.w5)=0
.control
set num_threads=1
let omega = 2 * pi * 25e6
* Each supply end in turn, with node A at 2/3 of it
foreach tag 162 198
  let supply = $tag / 100
  alter vdd dc = $&supply
  let code = 0
  while code < 64
    let level0 = supply * (code % 2)
    let level1 = supply * (floor(code / 2) % 2)
    let level2 = supply * (floor(code / 4) % 2)
    let level3 = supply * (floor(code / 8) % 2)
    let level4 = supply * (floor(code / 16) % 2)
    let level5 = supply * (floor(code / 32) % 2)
    alter vf0 dc = $&level0
    alter vf1 dc = $&level1
    alter vf2 dc = $&level2
    alter vf3 dc = $&level3
    alter vf4 dc = $&level4
    alter vf5 dc = $&level5
    ac lin 1 25meg 25meg
    let y = -i(vap) / (v(ap) - v(an))
    let cdiff = 1e15 * imag(y) / omega
    let q = imag(y) / real(y)
    echo \\"cdiff_ff_v\{$tag\}_f\{$&code\} = $&cdiff\\"
    echo \\"q_v\{$tag\}_f\{$&code\} = $&q\\"
    destroy
    let code = code + 1
  end
end
.endc"}
