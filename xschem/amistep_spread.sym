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
L 4 -70 -80 70 -80 {}
L 4 -70 80 70 80 {}
L 4 -70 -80 -70 80 {}
L 4 70 -80 70 80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
L 4 0 -100 0 -80 {}
T {vdd} 5 -78 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 4 0 80 0 100 {}
T {vss} 5 64 0 0 0.2 0.2 {}
B 5 -92.5 -62.5 -87.5 -57.5 {name=clk dir=in}
L 4 -90 -60 -70 -60 {}
T {clk} -65 -66 0 0 0.2 0.2 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=s0 dir=in}
L 4 -90 -40 -70 -40 {}
T {s0} -65 -46 0 0 0.2 0.2 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=s1 dir=in}
L 4 -90 -20 -70 -20 {}
T {s1} -65 -26 0 0 0.2 0.2 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=s2 dir=in}
L 4 -90 0 -70 0 {}
T {s2} -65 -6 0 0 0.2 0.2 {}
B 5 -92.5 17.5 -87.5 22.5 {name=s3 dir=in}
L 4 -90 20 -70 20 {}
T {s3} -65 14 0 0 0.2 0.2 {}
B 5 87.5 -62.5 92.5 -57.5 {name=clkd dir=out}
L 4 70 -60 90 -60 {}
T {clkd} 65 -66 0 1 0.2 0.2 {}
B 5 -92.5 57.5 -87.5 62.5 {name=ibias dir=in}
L 4 -90 60 -70 60 {}
T {ibias} -65 54 0 0 0.2 0.2 {}
T {@symname} -70 105 0 0 0.25 0.25 {}
T {@name} -70 -120 0 0 0.25 0.25 {}
