v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -60 80 60 {fill=false}
B 5 -102.5 -42.5 -97.5 -37.5 {name=gcode dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=vtail dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=vload dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=vt dir=out}
B 5 97.5 17.5 102.5 22.5 {name=vl dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 4 -100 -40 -80 -40 {}
T {gcode} -75 -46 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
T {vtail} -75 -6 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
T {vload} -75 34 0 0 0.2 0.2 {}
L 4 80 -20 100 -20 {}
T {vt} 75 -26 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
T {vl} 75 14 0 1 0.2 0.2 {}
L 4 0 -80 0 -60 {}
T {vdd} 5 -76 0 0 0.2 0.2 {}
L 4 0 60 0 80 {}
T {vss} 5 44 0 0 0.2 0.2 {}
T {@symname} -80 -100 0 0 0.25 0.25 {}
T {@name} 85 -80 0 0 0.2 0.2 {}
