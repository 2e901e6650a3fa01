v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1400 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -1400 -360 0 0 {name=p2 lab=inn}
C {opin.sym} -1400 -320 0 0 {name=p3 lab=outp}
C {opin.sym} -1400 -280 0 0 {name=p4 lab=outn}
C {opin.sym} -1400 -240 0 0 {name=p5 lab=vcm}
C {ipin.sym} -1400 -200 0 0 {name=p6 lab=ibias}
C {ipin.sym} -1400 -160 0 0 {name=p7 lab=fcode[5:0]}
C {ipin.sym} -1400 -120 0 0 {name=p8 lab=gcode[3:0]}
C {ipin.sym} -1400 -80 0 0 {name=p9 lab=qcode[3:0]}
C {iopin.sym} -1400 -40 0 0 {name=p10 lab=vdd}
C {iopin.sym} -1400 0 0 0 {name=p11 lab=vss}
C {bias.sym} -900 0 0 0 {name=xbias}
C {lab_pin.sym} -1000 -40 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -800 -60 0 1 {name=l2 lab=vcm}
C {lab_pin.sym} -800 -20 0 1 {name=l3 lab=vtg}
C {lab_pin.sym} -800 20 0 1 {name=l4 lab=vti}
C {lab_pin.sym} -800 60 0 1 {name=l5 lab=qb}
C {lab_pin.sym} -900 -100 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} -900 100 0 0 {name=l7 lab=vss}
C {gm_gyrator.sym} 0 0 0 0 {name=xfwd}
C {lab_pin.sym} -100 -60 0 0 {name=l8 lab=outp}
C {lab_pin.sym} -100 -20 0 0 {name=l9 lab=outn}
C {lab_pin.sym} -100 20 0 0 {name=l10 lab=vtg}
C {lab_pin.sym} -100 60 0 0 {name=l11 lab=vlb}
C {lab_pin.sym} -100 100 0 0 {name=l12 lab=gcode[3:0]}
C {lab_pin.sym} 100 -60 0 1 {name=l13 lab=bn}
C {lab_pin.sym} 100 -20 0 1 {name=l14 lab=bp}
C {lab_pin.sym} 0 -120 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 0 160 0 0 {name=l16 lab=vss}
C {gm_gyrator.sym} 400 0 0 0 {name=xfb}
C {lab_pin.sym} 300 -60 0 0 {name=l17 lab=bp}
C {lab_pin.sym} 300 -20 0 0 {name=l18 lab=bn}
C {lab_pin.sym} 300 20 0 0 {name=l19 lab=vtg}
C {lab_pin.sym} 300 60 0 0 {name=l20 lab=vla}
C {lab_pin.sym} 300 100 0 0 {name=l21 lab=gcode[3:0]}
C {lab_pin.sym} 500 -60 0 1 {name=l22 lab=outp}
C {lab_pin.sym} 500 -20 0 1 {name=l23 lab=outn}
C {lab_pin.sym} 400 -120 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 400 160 0 0 {name=l25 lab=vss}
C {gm_input.sym} 800 0 0 0 {name=xin}
C {lab_pin.sym} 700 -60 0 0 {name=l26 lab=inp}
C {lab_pin.sym} 700 -20 0 0 {name=l27 lab=inn}
C {lab_pin.sym} 700 20 0 0 {name=l28 lab=vti}
C {lab_pin.sym} 700 60 0 0 {name=l29 lab=vla}
C {lab_pin.sym} 900 -60 0 1 {name=l30 lab=outp}
C {lab_pin.sym} 900 -20 0 1 {name=l31 lab=outn}
C {lab_pin.sym} 800 -120 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} 800 120 0 0 {name=l33 lab=vss}
C {cap_node_a.sym} 1200 0 0 0 {name=xca}
C {lab_pin.sym} 1120 -20 0 0 {name=l34 lab=outp}
C {lab_pin.sym} 1120 20 0 0 {name=l35 lab=outn}
C {lab_pin.sym} 1200 80 0 0 {name=l36 lab=vss}
C {cap_node_b.sym} 1500 0 0 0 {name=xcb}
C {lab_pin.sym} 1420 -20 0 0 {name=l37 lab=bp}
C {lab_pin.sym} 1420 20 0 0 {name=l38 lab=bn}
C {lab_pin.sym} 1500 80 0 0 {name=l39 lab=vss}
C {negative_conductance.sym} 1800 0 0 0 {name=xnc}
C {lab_pin.sym} 1700 -20 0 0 {name=l40 lab=qcode[3:0]}
C {lab_pin.sym} 1700 20 0 0 {name=l41 lab=qb}
C {lab_pin.sym} 1900 -20 0 1 {name=l42 lab=outp}
C {lab_pin.sym} 1900 20 0 1 {name=l43 lab=outn}
C {lab_pin.sym} 1800 80 0 0 {name=l44 lab=vss}
C {varactor_bank.sym} 2200 0 0 0 {name=xbank}
C {lab_pin.sym} 2100 0 0 0 {name=l45 lab=fcode[5:0]}
C {lab_pin.sym} 2300 -20 0 1 {name=l46 lab=outp}
C {lab_pin.sym} 2300 20 0 1 {name=l47 lab=outn}
C {lab_pin.sym} 2200 -80 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 2200 80 0 0 {name=l49 lab=vss}
C {cmfb.sym} 0 500 0 0 {name=xcma}
C {lab_pin.sym} -100 440 0 0 {name=l50 lab=outp}
C {lab_pin.sym} -100 480 0 0 {name=l51 lab=outn}
C {lab_pin.sym} -100 520 0 0 {name=l52 lab=vcm}
C {lab_pin.sym} -100 560 0 0 {name=l53 lab=vtg}
C {lab_pin.sym} 100 500 0 1 {name=l54 lab=vla}
C {lab_pin.sym} 0 380 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 0 620 0 0 {name=l56 lab=vss}
C {cmfb.sym} 400 500 0 0 {name=xcmb}
C {lab_pin.sym} 300 440 0 0 {name=l57 lab=bp}
C {lab_pin.sym} 300 480 0 0 {name=l58 lab=bn}
C {lab_pin.sym} 300 520 0 0 {name=l59 lab=vcm}
C {lab_pin.sym} 300 560 0 0 {name=l60 lab=vtg}
C {lab_pin.sym} 500 500 0 1 {name=l61 lab=vlb}
C {lab_pin.sym} 400 380 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 400 620 0 0 {name=l63 lab=vss}
