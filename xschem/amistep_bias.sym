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
L 4 -70 -60 70 -60 {}
L 4 -70 80 70 80 {}
L 4 -70 -60 -70 80 {}
L 4 70 -60 70 80 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
L 4 0 -80 0 -60 {}
T {vdd} 5 -58 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 4 0 80 0 100 {}
T {vss} 5 64 0 0 0.2 0.2 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=iref dir=in}
L 4 -90 -40 -70 -40 {}
T {iref} -65 -46 0 0 0.2 0.2 {}
B 5 87.5 -42.5 92.5 -37.5 {name=ib_coarse dir=out}
L 4 70 -40 90 -40 {}
T {ib_coarse} 65 -46 0 1 0.2 0.2 {}
B 5 87.5 -22.5 92.5 -17.5 {name=ib_medium dir=out}
L 4 70 -20 90 -20 {}
T {ib_medium} 65 -26 0 1 0.2 0.2 {}
B 5 87.5 -2.5 92.5 2.5 {name=ib_fine dir=out}
L 4 70 0 90 0 {}
T {ib_fine} 65 -6 0 1 0.2 0.2 {}
B 5 87.5 17.5 92.5 22.5 {name=ib_buffer dir=out}
L 4 70 20 90 20 {}
T {ib_buffer} 65 14 0 1 0.2 0.2 {}
B 5 87.5 37.5 92.5 42.5 {name=ib_comparator dir=out}
L 4 70 40 90 40 {}
T {ib_comparator} 65 34 0 1 0.2 0.2 {}
B 5 87.5 57.5 92.5 62.5 {name=ib_spread dir=out}
L 4 70 60 90 60 {}
T {ib_spread} 65 54 0 1 0.2 0.2 {}
T {@symname} -70 105 0 0 0.25 0.25 {}
T {@name} -70 -100 0 0 0.25 0.25 {}
