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
L 4 -120 -120 120 -120 {}
L 4 120 -120 120 140 {}
L 4 120 140 -120 140 {}
L 4 -120 140 -120 -120 {}
L 7 -140 -100 -120 -100 {}
L 7 -140 -60 -120 -60 {}
L 7 -140 -20 -120 -20 {}
L 7 -140 20 -120 20 {}
L 7 -140 60 -120 60 {}
L 7 -140 100 -120 100 {}
L 7 -140 120 -120 120 {}
L 7 120 -100 140 -100 {}
L 7 120 -60 140 -60 {}
L 7 120 -20 140 -20 {}
B 5 -142.5 -102.5 -137.5 -97.5 {name=vdd dir=inout}
B 5 -142.5 -62.5 -137.5 -57.5 {name=vss dir=inout}
B 5 -142.5 -22.5 -137.5 -17.5 {name=inp dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=inn dir=in}
B 5 137.5 -102.5 142.5 -97.5 {name=outp dir=out}
B 5 137.5 -62.5 142.5 -57.5 {name=outn dir=out}
B 5 -142.5 57.5 -137.5 62.5 {name=ibias dir=in}
B 5 137.5 -22.5 142.5 -17.5 {name=t1 dir=in}
B 5 -142.5 97.5 -137.5 102.5 {name=t2 dir=in}
B 5 -142.5 117.5 -137.5 122.5 {name=t3 dir=in}
T {vdd} -115 -107 0 0 0.2 0.2 {}
T {vss} -115 -67 0 0 0.2 0.2 {}
T {inp} -115 -27 0 0 0.2 0.2 {}
T {inn} -115 13 0 0 0.2 0.2 {}
T {ibias} -115 53 0 0 0.2 0.2 {}
T {t2} -115 93 0 0 0.2 0.2 {}
T {t3} -115 113 0 0 0.2 0.2 {}
T {outp} 80 -107 0 0 0.2 0.2 {}
T {outn} 80 -67 0 0 0.2 0.2 {}
T {t1} 95 -27 0 0 0.2 0.2 {}
T {@symname} -60 -10 0 0 0.3 0.3 {}
T {@name} 0 -145 0 0 0.2 0.2 {}
