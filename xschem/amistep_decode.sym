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
B 5 -92.5 -62.5 -87.5 -57.5 {name=c0 dir=in}
L 4 -90 -60 -70 -60 {}
T {c0} -65 -66 0 0 0.2 0.2 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=c1 dir=in}
L 4 -90 -40 -70 -40 {}
T {c1} -65 -46 0 0 0.2 0.2 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=c2 dir=in}
L 4 -90 -20 -70 -20 {}
T {c2} -65 -26 0 0 0.2 0.2 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=c3 dir=in}
L 4 -90 0 -70 0 {}
T {c3} -65 -6 0 0 0.2 0.2 {}
B 5 -92.5 17.5 -87.5 22.5 {name=c4 dir=in}
L 4 -90 20 -70 20 {}
T {c4} -65 14 0 0 0.2 0.2 {}
B 5 87.5 -62.5 92.5 -57.5 {name=t1 dir=out}
L 4 70 -60 90 -60 {}
T {t1} 65 -66 0 1 0.2 0.2 {}
B 5 87.5 -42.5 92.5 -37.5 {name=t2 dir=out}
L 4 70 -40 90 -40 {}
T {t2} 65 -46 0 1 0.2 0.2 {}
B 5 87.5 -22.5 92.5 -17.5 {name=t3 dir=out}
L 4 70 -20 90 -20 {}
T {t3} 65 -26 0 1 0.2 0.2 {}
B 5 87.5 -2.5 92.5 2.5 {name=m1 dir=out}
L 4 70 0 90 0 {}
T {m1} 65 -6 0 1 0.2 0.2 {}
B 5 87.5 17.5 92.5 22.5 {name=m2 dir=out}
L 4 70 20 90 20 {}
T {m2} 65 14 0 1 0.2 0.2 {}
B 5 87.5 37.5 92.5 42.5 {name=m3 dir=out}
L 4 70 40 90 40 {}
T {m3} 65 34 0 1 0.2 0.2 {}
B 5 87.5 57.5 92.5 62.5 {name=f1 dir=out}
L 4 70 60 90 60 {}
T {f1} 65 54 0 1 0.2 0.2 {}
T {@symname} -70 105 0 0 0.25 0.25 {}
T {@name} -70 -120 0 0 0.25 0.25 {}
