v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -100 80 140 {fill=false}
B 5 -102.5 -62.5 -97.5 -57.5 {name=inp dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=inn dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=outp dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=outn dir=out}
B 5 -102.5 17.5 -97.5 22.5 {name=vtail dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=vload dir=in}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -102.5 97.5 -97.5 102.5 {name=enable dir=in}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
L 4 -100 -60 -80 -60 {}
T {inp} -75 -66 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
T {inn} -75 -26 0 0 0.2 0.2 {}
L 4 80 -60 100 -60 {}
T {outp} 75 -66 0 1 0.2 0.2 {}
L 4 80 -20 100 -20 {}
T {outn} 75 -26 0 1 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {vtail} -75 14 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
T {vload} -75 54 0 0 0.2 0.2 {}
L 4 0 -120 0 -100 {}
T {vdd} 5 -96 0 0 0.2 0.2 {}
L 4 -100 100 -80 100 {}
T {enable} -75 94 0 0 0.2 0.2 {}
L 4 0 140 0 160 {}
T {vss} 5 124 0 0 0.2 0.2 {}
T {@symname} -80 -140 0 0 0.25 0.25 {}
T {@name} 85 -120 0 0 0.2 0.2 {}
