v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -80 80 80 {fill=false}
B 5 -102.5 -42.5 -97.5 -37.5 {name=ibias dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=vcm dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=vtail_gyrator dir=out}
B 5 97.5 17.5 102.5 22.5 {name=vtail_input dir=out}
B 5 97.5 57.5 102.5 62.5 {name=qbias dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 4 -100 -40 -80 -40 {}
T {ibias} -75 -46 0 0 0.2 0.2 {}
L 4 80 -60 100 -60 {}
T {vcm} 75 -66 0 1 0.2 0.2 {}
L 4 80 -20 100 -20 {}
T {vtail_gyrator} 75 -26 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
T {vtail_input} 75 14 0 1 0.2 0.2 {}
L 4 80 60 100 60 {}
T {qbias} 75 54 0 1 0.2 0.2 {}
L 4 0 -100 0 -80 {}
T {vdd} 5 -96 0 0 0.2 0.2 {}
L 4 0 80 0 100 {}
T {vss} 5 64 0 0 0.2 0.2 {}
T {@symname} -80 -120 0 0 0.25 0.25 {}
T {@name} 85 -100 0 0 0.2 0.2 {}
