v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -40 70 -40 {}
L 4 -70 40 70 40 {}
L 4 -70 -40 -70 40 {}
L 4 70 -40 70 40 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
L 4 0 -60 0 -40 {}
T {vdd} 5 -38 0 0 0.2 0.2 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
L 4 0 40 0 60 {}
T {vss} 5 24 0 0 0.2 0.2 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=inp dir=in}
L 4 -90 -20 -70 -20 {}
T {inp} -65 -26 0 0 0.2 0.2 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=inn dir=in}
L 4 -90 0 -70 0 {}
T {inn} -65 -6 0 0 0.2 0.2 {}
B 5 87.5 -22.5 92.5 -17.5 {name=outp dir=out}
L 4 70 -20 90 -20 {}
T {outp} 65 -26 0 1 0.2 0.2 {}
B 5 87.5 -2.5 92.5 2.5 {name=outn dir=out}
L 4 70 0 90 0 {}
T {outn} 65 -6 0 1 0.2 0.2 {}
B 5 -92.5 17.5 -87.5 22.5 {name=ibias dir=in}
L 4 -90 20 -70 20 {}
T {ibias} -65 14 0 0 0.2 0.2 {}
T {@symname} -70 65 0 0 0.25 0.25 {}
T {@name} -70 -80 0 0 0.25 0.25 {}
