v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=ibias}
T {PORTS} -420 -60 0 0 0.25 0.25 {}
T {INPUT COUPLING} 0 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 60 0 0 {name=C1 model=cap_mim_m3_1 W=26 L=26 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 40 30 0 1 {name=l8 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 40 90 0 1 {name=l9 sig_type=std_logic lab=gp}
T {corner 1.5 MHz with R_b} 80 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 240 60 0 0 {name=R1
W=0.35
L=80
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 240 30 0 1 {name=l10 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 240 90 0 1 {name=l11 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 220 60 0 0 {name=l12 sig_type=std_logic lab=vss}
T {R_b 80 kohm} 280 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 280 0 0 {name=C2 model=cap_mim_m3_1 W=26 L=26 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 40 250 0 1 {name=l13 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 40 310 0 1 {name=l14 sig_type=std_logic lab=gn}
C {sky130_fd_pr/res_high_po.sym} 240 280 0 0 {name=R2
W=0.35
L=80
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 240 250 0 1 {name=l15 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 240 310 0 1 {name=l16 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 220 280 0 0 {name=l17 sig_type=std_logic lab=vss}
T {GATE BIAS} 0 440 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 40 540 0 0 {name=R3
W=0.35
L=35
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 40 510 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 40 570 0 1 {name=l19 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 20 540 0 0 {name=l20 sig_type=std_logic lab=vss}
T {10 uA drop, vb near vdd - 0.35 V} 80 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 20 700 0 0 {name=M1
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 40 670 0 1 {name=l21 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 0 700 0 0 {name=l22 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 40 730 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 40 700 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 240 700 0 0 {name=M2
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 260 670 0 1 {name=l25 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 220 700 0 0 {name=l26 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 260 730 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 700 0 1 {name=l28 sig_type=std_logic lab=vss}
T {10 uA diode} 280 650 0 0 0.2 0.2 {}
T {FOLLOWERS} 540 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 100 0 0 {name=M3
L=0.25
W=64
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 70 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 100 0 0 {name=l30 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 580 130 0 1 {name=l31 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 580 100 0 1 {name=l32 sig_type=std_logic lab=outp}
T {body on source (isolated p-well), L 0.25 for low gds when hot} 600 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 300 0 0 {name=M5
L=1
W=50
nf=25
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 270 0 1 {name=l33 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 540 300 0 0 {name=l34 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 580 330 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 300 0 1 {name=l36 sig_type=std_logic lab=vss}
T {250 uA, 25 diode units} 600 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 100 0 0 {name=M4
L=0.25
W=64
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 880 70 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 840 100 0 0 {name=l38 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 880 130 0 1 {name=l39 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 880 100 0 1 {name=l40 sig_type=std_logic lab=outn}
C {sky130_fd_pr/nfet_01v8.sym} 860 300 0 0 {name=M6
L=1
W=50
nf=25
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 880 270 0 1 {name=l41 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 840 300 0 0 {name=l42 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 880 330 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 300 0 1 {name=l44 sig_type=std_logic lab=vss}
