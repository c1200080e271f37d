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
L 4 -70 -70 70 -70 {}
L 4 -70 70 70 70 {}
L 4 -70 -70 -70 70 {}
L 4 70 -70 70 70 {}
B 5 -2.5 -92.5 2.5 -87.5 {name=vdd dir=inout}
L 4 0 -90 0 -70 {}
T {vdd} 5 -68 0 0 0.2 0.2 {}
B 5 -2.5 87.5 2.5 92.5 {name=vss dir=inout}
L 4 0 70 0 90 {}
T {vss} 5 54 0 0 0.2 0.2 {}
B 5 -92.5 -52.5 -87.5 -47.5 {name=inp dir=in}
L 4 -90 -50 -70 -50 {}
T {inp} -65 -56 0 0 0.2 0.2 {}
B 5 -92.5 -32.5 -87.5 -27.5 {name=inn dir=in}
L 4 -90 -30 -70 -30 {}
T {inn} -65 -36 0 0 0.2 0.2 {}
B 5 -92.5 -12.5 -87.5 -7.5 {name=refp dir=in}
L 4 -90 -10 -70 -10 {}
T {refp} -65 -16 0 0 0.2 0.2 {}
B 5 -92.5 7.5 -87.5 12.5 {name=refn dir=in}
L 4 -90 10 -70 10 {}
T {refn} -65 4 0 0 0.2 0.2 {}
B 5 -92.5 27.5 -87.5 32.5 {name=clk dir=in}
L 4 -90 30 -70 30 {}
T {clk} -65 24 0 0 0.2 0.2 {}
B 5 87.5 -52.5 92.5 -47.5 {name=cmp dir=out}
L 4 70 -50 90 -50 {}
T {cmp} 65 -56 0 1 0.2 0.2 {}
B 5 -92.5 47.5 -87.5 52.5 {name=ibias dir=in}
L 4 -90 50 -70 50 {}
T {ibias} -65 44 0 0 0.2 0.2 {}
T {@symname} -70 95 0 0 0.25 0.25 {}
T {@name} -70 -110 0 0 0.25 0.25 {}
