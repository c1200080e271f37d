v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=c0}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=c1}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=c2}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=c3}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=c4}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=t1}
C {devices/opin.sym} -400 320 0 0 {name=p9 lab=t2}
C {devices/opin.sym} -400 360 0 0 {name=p10 lab=t3}
C {devices/opin.sym} -400 400 0 0 {name=p11 lab=m1}
C {devices/opin.sym} -400 440 0 0 {name=p12 lab=m2}
C {devices/opin.sym} -400 480 0 0 {name=p13 lab=m3}
C {devices/opin.sym} -400 520 0 0 {name=p14 lab=f1}
T {PORTS} -420 -60 0 0 0.25 0.25 {}
T {INPUT INVERTERS} 0 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 20 40 0 0 {name=M1
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 40 10 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 40 0 0 {name=l16 sig_type=std_logic lab=c0}
C {devices/lab_pin.sym} 40 70 0 1 {name=l17 sig_type=std_logic lab=c0b}
C {devices/lab_pin.sym} 40 40 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 20 160 0 0 {name=M2
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 40 130 0 1 {name=l19 sig_type=std_logic lab=c0b}
C {devices/lab_pin.sym} 0 160 0 0 {name=l20 sig_type=std_logic lab=c0}
C {devices/lab_pin.sym} 40 190 0 1 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 40 160 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 220 40 0 0 {name=M3
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 240 10 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 40 0 0 {name=l24 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 240 70 0 1 {name=l25 sig_type=std_logic lab=c1b}
C {devices/lab_pin.sym} 240 40 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 220 160 0 0 {name=M4
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 240 130 0 1 {name=l27 sig_type=std_logic lab=c1b}
C {devices/lab_pin.sym} 200 160 0 0 {name=l28 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 240 190 0 1 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 240 160 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 420 40 0 0 {name=M5
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 440 10 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 40 0 0 {name=l32 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 440 70 0 1 {name=l33 sig_type=std_logic lab=c2b}
C {devices/lab_pin.sym} 440 40 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 160 0 0 {name=M6
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 440 130 0 1 {name=l35 sig_type=std_logic lab=c2b}
C {devices/lab_pin.sym} 400 160 0 0 {name=l36 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 440 190 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 160 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 620 40 0 0 {name=M7
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 10 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 40 0 0 {name=l40 sig_type=std_logic lab=c3}
C {devices/lab_pin.sym} 640 70 0 1 {name=l41 sig_type=std_logic lab=c3b}
C {devices/lab_pin.sym} 640 40 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 620 160 0 0 {name=M8
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 640 130 0 1 {name=l43 sig_type=std_logic lab=c3b}
C {devices/lab_pin.sym} 600 160 0 0 {name=l44 sig_type=std_logic lab=c3}
C {devices/lab_pin.sym} 640 190 0 1 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 160 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 820 40 0 0 {name=M9
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 840 10 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 40 0 0 {name=l48 sig_type=std_logic lab=c4}
C {devices/lab_pin.sym} 840 70 0 1 {name=l49 sig_type=std_logic lab=c4b}
C {devices/lab_pin.sym} 840 40 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 820 160 0 0 {name=M10
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 840 130 0 1 {name=l51 sig_type=std_logic lab=c4b}
C {devices/lab_pin.sym} 800 160 0 0 {name=l52 sig_type=std_logic lab=c4}
C {devices/lab_pin.sym} 840 190 0 1 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 840 160 0 1 {name=l54 sig_type=std_logic lab=vss}
T {DECODE} 0 300 0 0 0.25 0.25 {}
T {Every select is high for more gain. t and m are thermometers of code[4:3] and code[2:1].} 0 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 20 420 0 0 {name=M11
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 40 390 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 420 0 0 {name=l56 sig_type=std_logic lab=c4b}
C {devices/lab_pin.sym} 40 450 0 1 {name=l57 sig_type=std_logic lab=t1_d}
C {devices/lab_pin.sym} 40 420 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 140 420 0 0 {name=M12
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 160 390 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 420 0 0 {name=l60 sig_type=std_logic lab=c3b}
C {devices/lab_pin.sym} 160 450 0 1 {name=l61 sig_type=std_logic lab=t1_d}
C {devices/lab_pin.sym} 160 420 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 20 540 0 0 {name=M13
L=0.15
W=1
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
C {devices/lab_pin.sym} 40 510 0 1 {name=l63 sig_type=std_logic lab=t1_d}
C {devices/lab_pin.sym} 0 540 0 0 {name=l64 sig_type=std_logic lab=c4b}
C {devices/lab_pin.sym} 40 570 0 1 {name=l65 sig_type=std_logic lab=t1_d_x}
C {devices/lab_pin.sym} 40 540 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 20 640 0 0 {name=M14
L=0.15
W=1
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
C {devices/lab_pin.sym} 40 610 0 1 {name=l67 sig_type=std_logic lab=t1_d_x}
C {devices/lab_pin.sym} 0 640 0 0 {name=l68 sig_type=std_logic lab=c3b}
C {devices/lab_pin.sym} 40 670 0 1 {name=l69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 40 640 0 1 {name=l70 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 320 420 0 0 {name=M15
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 340 390 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 420 0 0 {name=l72 sig_type=std_logic lab=c4b}
C {devices/lab_pin.sym} 340 450 0 1 {name=l73 sig_type=std_logic lab=t2_d}
C {devices/lab_pin.sym} 340 420 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 320 540 0 0 {name=M16
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 340 510 0 1 {name=l75 sig_type=std_logic lab=t2_d}
C {devices/lab_pin.sym} 300 540 0 0 {name=l76 sig_type=std_logic lab=c4b}
C {devices/lab_pin.sym} 340 570 0 1 {name=l77 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 540 0 1 {name=l78 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 420 0 0 {name=M17
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 390 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 420 0 0 {name=l80 sig_type=std_logic lab=c4b}
C {devices/lab_pin.sym} 540 450 0 1 {name=l81 sig_type=std_logic lab=t3_d_x}
C {devices/lab_pin.sym} 540 420 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 520 0 0 {name=M18
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 490 0 1 {name=l83 sig_type=std_logic lab=t3_d_x}
C {devices/lab_pin.sym} 500 520 0 0 {name=l84 sig_type=std_logic lab=c3b}
C {devices/lab_pin.sym} 540 550 0 1 {name=l85 sig_type=std_logic lab=t3_d}
C {devices/lab_pin.sym} 540 520 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 640 0 0 {name=M19
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 540 610 0 1 {name=l87 sig_type=std_logic lab=t3_d}
C {devices/lab_pin.sym} 500 640 0 0 {name=l88 sig_type=std_logic lab=c4b}
C {devices/lab_pin.sym} 540 670 0 1 {name=l89 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 640 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 640 0 0 {name=M20
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 660 610 0 1 {name=l91 sig_type=std_logic lab=t3_d}
C {devices/lab_pin.sym} 620 640 0 0 {name=l92 sig_type=std_logic lab=c3b}
C {devices/lab_pin.sym} 660 670 0 1 {name=l93 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 640 0 1 {name=l94 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 820 420 0 0 {name=M21
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 840 390 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 420 0 0 {name=l96 sig_type=std_logic lab=c2b}
C {devices/lab_pin.sym} 840 450 0 1 {name=l97 sig_type=std_logic lab=m1_d}
C {devices/lab_pin.sym} 840 420 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 940 420 0 0 {name=M22
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 960 390 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 420 0 0 {name=l100 sig_type=std_logic lab=c1b}
C {devices/lab_pin.sym} 960 450 0 1 {name=l101 sig_type=std_logic lab=m1_d}
C {devices/lab_pin.sym} 960 420 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 820 540 0 0 {name=M23
L=0.15
W=1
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
C {devices/lab_pin.sym} 840 510 0 1 {name=l103 sig_type=std_logic lab=m1_d}
C {devices/lab_pin.sym} 800 540 0 0 {name=l104 sig_type=std_logic lab=c2b}
C {devices/lab_pin.sym} 840 570 0 1 {name=l105 sig_type=std_logic lab=m1_d_x}
C {devices/lab_pin.sym} 840 540 0 1 {name=l106 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 820 640 0 0 {name=M24
L=0.15
W=1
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
C {devices/lab_pin.sym} 840 610 0 1 {name=l107 sig_type=std_logic lab=m1_d_x}
C {devices/lab_pin.sym} 800 640 0 0 {name=l108 sig_type=std_logic lab=c1b}
C {devices/lab_pin.sym} 840 670 0 1 {name=l109 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 840 640 0 1 {name=l110 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1120 420 0 0 {name=M25
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 390 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 420 0 0 {name=l112 sig_type=std_logic lab=c2b}
C {devices/lab_pin.sym} 1140 450 0 1 {name=l113 sig_type=std_logic lab=m2_d}
C {devices/lab_pin.sym} 1140 420 0 1 {name=l114 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1120 540 0 0 {name=M26
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 1140 510 0 1 {name=l115 sig_type=std_logic lab=m2_d}
C {devices/lab_pin.sym} 1100 540 0 0 {name=l116 sig_type=std_logic lab=c2b}
C {devices/lab_pin.sym} 1140 570 0 1 {name=l117 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1140 540 0 1 {name=l118 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1320 420 0 0 {name=M27
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1340 390 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 420 0 0 {name=l120 sig_type=std_logic lab=c2b}
C {devices/lab_pin.sym} 1340 450 0 1 {name=l121 sig_type=std_logic lab=m3_d_x}
C {devices/lab_pin.sym} 1340 420 0 1 {name=l122 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1320 520 0 0 {name=M28
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1340 490 0 1 {name=l123 sig_type=std_logic lab=m3_d_x}
C {devices/lab_pin.sym} 1300 520 0 0 {name=l124 sig_type=std_logic lab=c1b}
C {devices/lab_pin.sym} 1340 550 0 1 {name=l125 sig_type=std_logic lab=m3_d}
C {devices/lab_pin.sym} 1340 520 0 1 {name=l126 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1320 640 0 0 {name=M29
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 1340 610 0 1 {name=l127 sig_type=std_logic lab=m3_d}
C {devices/lab_pin.sym} 1300 640 0 0 {name=l128 sig_type=std_logic lab=c2b}
C {devices/lab_pin.sym} 1340 670 0 1 {name=l129 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1340 640 0 1 {name=l130 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 640 0 0 {name=M30
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 1460 610 0 1 {name=l131 sig_type=std_logic lab=m3_d}
C {devices/lab_pin.sym} 1420 640 0 0 {name=l132 sig_type=std_logic lab=c1b}
C {devices/lab_pin.sym} 1460 670 0 1 {name=l133 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 640 0 1 {name=l134 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1620 420 0 0 {name=M31
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1640 390 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1600 420 0 0 {name=l136 sig_type=std_logic lab=c0b}
C {devices/lab_pin.sym} 1640 450 0 1 {name=l137 sig_type=std_logic lab=f1_d}
C {devices/lab_pin.sym} 1640 420 0 1 {name=l138 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1620 540 0 0 {name=M32
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 1640 510 0 1 {name=l139 sig_type=std_logic lab=f1_d}
C {devices/lab_pin.sym} 1600 540 0 0 {name=l140 sig_type=std_logic lab=c0b}
C {devices/lab_pin.sym} 1640 570 0 1 {name=l141 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1640 540 0 1 {name=l142 sig_type=std_logic lab=vss}
T {DRIVERS} 0 760 0 0 0.25 0.25 {}
T {Sized for 500 fF of switch gates with edges under 1 ns at ss and 1.62 V.} 0 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 20 880 0 0 {name=M33
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 40 850 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 880 0 0 {name=l144 sig_type=std_logic lab=t1_d}
C {devices/lab_pin.sym} 40 910 0 1 {name=l145 sig_type=std_logic lab=t1_b}
C {devices/lab_pin.sym} 40 880 0 1 {name=l146 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 20 1000 0 0 {name=M34
L=0.15
W=1.5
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
C {devices/lab_pin.sym} 40 970 0 1 {name=l147 sig_type=std_logic lab=t1_b}
C {devices/lab_pin.sym} 0 1000 0 0 {name=l148 sig_type=std_logic lab=t1_d}
C {devices/lab_pin.sym} 40 1030 0 1 {name=l149 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 40 1000 0 1 {name=l150 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 20 1120 0 0 {name=M35
L=0.15
W=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 40 1090 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 1120 0 0 {name=l152 sig_type=std_logic lab=t1_b}
C {devices/lab_pin.sym} 40 1150 0 1 {name=l153 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 40 1120 0 1 {name=l154 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 20 1240 0 0 {name=M36
L=0.15
W=4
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
C {devices/lab_pin.sym} 40 1210 0 1 {name=l155 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 0 1240 0 0 {name=l156 sig_type=std_logic lab=t1_b}
C {devices/lab_pin.sym} 40 1270 0 1 {name=l157 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 40 1240 0 1 {name=l158 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 280 880 0 0 {name=M37
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 300 850 0 1 {name=l159 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 260 880 0 0 {name=l160 sig_type=std_logic lab=t2_d}
C {devices/lab_pin.sym} 300 910 0 1 {name=l161 sig_type=std_logic lab=t2_b}
C {devices/lab_pin.sym} 300 880 0 1 {name=l162 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 280 1000 0 0 {name=M38
L=0.15
W=1.5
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
C {devices/lab_pin.sym} 300 970 0 1 {name=l163 sig_type=std_logic lab=t2_b}
C {devices/lab_pin.sym} 260 1000 0 0 {name=l164 sig_type=std_logic lab=t2_d}
C {devices/lab_pin.sym} 300 1030 0 1 {name=l165 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 300 1000 0 1 {name=l166 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 280 1120 0 0 {name=M39
L=0.15
W=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 300 1090 0 1 {name=l167 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 260 1120 0 0 {name=l168 sig_type=std_logic lab=t2_b}
C {devices/lab_pin.sym} 300 1150 0 1 {name=l169 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 300 1120 0 1 {name=l170 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 280 1240 0 0 {name=M40
L=0.15
W=4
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
C {devices/lab_pin.sym} 300 1210 0 1 {name=l171 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 260 1240 0 0 {name=l172 sig_type=std_logic lab=t2_b}
C {devices/lab_pin.sym} 300 1270 0 1 {name=l173 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 300 1240 0 1 {name=l174 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 540 880 0 0 {name=M41
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 560 850 0 1 {name=l175 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 880 0 0 {name=l176 sig_type=std_logic lab=t3_d}
C {devices/lab_pin.sym} 560 910 0 1 {name=l177 sig_type=std_logic lab=t3_b}
C {devices/lab_pin.sym} 560 880 0 1 {name=l178 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 540 1000 0 0 {name=M42
L=0.15
W=1.5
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
C {devices/lab_pin.sym} 560 970 0 1 {name=l179 sig_type=std_logic lab=t3_b}
C {devices/lab_pin.sym} 520 1000 0 0 {name=l180 sig_type=std_logic lab=t3_d}
C {devices/lab_pin.sym} 560 1030 0 1 {name=l181 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 560 1000 0 1 {name=l182 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 540 1120 0 0 {name=M43
L=0.15
W=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 560 1090 0 1 {name=l183 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 1120 0 0 {name=l184 sig_type=std_logic lab=t3_b}
C {devices/lab_pin.sym} 560 1150 0 1 {name=l185 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 560 1120 0 1 {name=l186 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 540 1240 0 0 {name=M44
L=0.15
W=4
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
C {devices/lab_pin.sym} 560 1210 0 1 {name=l187 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 520 1240 0 0 {name=l188 sig_type=std_logic lab=t3_b}
C {devices/lab_pin.sym} 560 1270 0 1 {name=l189 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 560 1240 0 1 {name=l190 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 880 0 0 {name=M45
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 850 0 1 {name=l191 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 880 0 0 {name=l192 sig_type=std_logic lab=m1_d}
C {devices/lab_pin.sym} 820 910 0 1 {name=l193 sig_type=std_logic lab=m1_b}
C {devices/lab_pin.sym} 820 880 0 1 {name=l194 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=M46
L=0.15
W=1.5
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
C {devices/lab_pin.sym} 820 970 0 1 {name=l195 sig_type=std_logic lab=m1_b}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l196 sig_type=std_logic lab=m1_d}
C {devices/lab_pin.sym} 820 1030 0 1 {name=l197 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 1000 0 1 {name=l198 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 1120 0 0 {name=M47
L=0.15
W=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 1090 0 1 {name=l199 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 1120 0 0 {name=l200 sig_type=std_logic lab=m1_b}
C {devices/lab_pin.sym} 820 1150 0 1 {name=l201 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 820 1120 0 1 {name=l202 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 1240 0 0 {name=M48
L=0.15
W=4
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
C {devices/lab_pin.sym} 820 1210 0 1 {name=l203 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 780 1240 0 0 {name=l204 sig_type=std_logic lab=m1_b}
C {devices/lab_pin.sym} 820 1270 0 1 {name=l205 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 1240 0 1 {name=l206 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1060 880 0 0 {name=M49
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 850 0 1 {name=l207 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1040 880 0 0 {name=l208 sig_type=std_logic lab=m2_d}
C {devices/lab_pin.sym} 1080 910 0 1 {name=l209 sig_type=std_logic lab=m2_b}
C {devices/lab_pin.sym} 1080 880 0 1 {name=l210 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1060 1000 0 0 {name=M50
L=0.15
W=1.5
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
C {devices/lab_pin.sym} 1080 970 0 1 {name=l211 sig_type=std_logic lab=m2_b}
C {devices/lab_pin.sym} 1040 1000 0 0 {name=l212 sig_type=std_logic lab=m2_d}
C {devices/lab_pin.sym} 1080 1030 0 1 {name=l213 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 1000 0 1 {name=l214 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1060 1120 0 0 {name=M51
L=0.15
W=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 1090 0 1 {name=l215 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1040 1120 0 0 {name=l216 sig_type=std_logic lab=m2_b}
C {devices/lab_pin.sym} 1080 1150 0 1 {name=l217 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 1080 1120 0 1 {name=l218 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1060 1240 0 0 {name=M52
L=0.15
W=4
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
C {devices/lab_pin.sym} 1080 1210 0 1 {name=l219 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 1040 1240 0 0 {name=l220 sig_type=std_logic lab=m2_b}
C {devices/lab_pin.sym} 1080 1270 0 1 {name=l221 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 1240 0 1 {name=l222 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1320 880 0 0 {name=M53
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1340 850 0 1 {name=l223 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 880 0 0 {name=l224 sig_type=std_logic lab=m3_d}
C {devices/lab_pin.sym} 1340 910 0 1 {name=l225 sig_type=std_logic lab=m3_b}
C {devices/lab_pin.sym} 1340 880 0 1 {name=l226 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1320 1000 0 0 {name=M54
L=0.15
W=1.5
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
C {devices/lab_pin.sym} 1340 970 0 1 {name=l227 sig_type=std_logic lab=m3_b}
C {devices/lab_pin.sym} 1300 1000 0 0 {name=l228 sig_type=std_logic lab=m3_d}
C {devices/lab_pin.sym} 1340 1030 0 1 {name=l229 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1340 1000 0 1 {name=l230 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1320 1120 0 0 {name=M55
L=0.15
W=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1340 1090 0 1 {name=l231 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 1120 0 0 {name=l232 sig_type=std_logic lab=m3_b}
C {devices/lab_pin.sym} 1340 1150 0 1 {name=l233 sig_type=std_logic lab=m3}
C {devices/lab_pin.sym} 1340 1120 0 1 {name=l234 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1320 1240 0 0 {name=M56
L=0.15
W=4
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
C {devices/lab_pin.sym} 1340 1210 0 1 {name=l235 sig_type=std_logic lab=m3}
C {devices/lab_pin.sym} 1300 1240 0 0 {name=l236 sig_type=std_logic lab=m3_b}
C {devices/lab_pin.sym} 1340 1270 0 1 {name=l237 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1340 1240 0 1 {name=l238 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1580 880 0 0 {name=M57
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1600 850 0 1 {name=l239 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1560 880 0 0 {name=l240 sig_type=std_logic lab=f1_d}
C {devices/lab_pin.sym} 1600 910 0 1 {name=l241 sig_type=std_logic lab=f1_b}
C {devices/lab_pin.sym} 1600 880 0 1 {name=l242 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1580 1000 0 0 {name=M58
L=0.15
W=1.5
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
C {devices/lab_pin.sym} 1600 970 0 1 {name=l243 sig_type=std_logic lab=f1_b}
C {devices/lab_pin.sym} 1560 1000 0 0 {name=l244 sig_type=std_logic lab=f1_d}
C {devices/lab_pin.sym} 1600 1030 0 1 {name=l245 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1600 1000 0 1 {name=l246 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1580 1120 0 0 {name=M59
L=0.15
W=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1600 1090 0 1 {name=l247 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1560 1120 0 0 {name=l248 sig_type=std_logic lab=f1_b}
C {devices/lab_pin.sym} 1600 1150 0 1 {name=l249 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 1600 1120 0 1 {name=l250 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1580 1240 0 0 {name=M60
L=0.15
W=4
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
C {devices/lab_pin.sym} 1600 1210 0 1 {name=l251 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 1560 1240 0 0 {name=l252 sig_type=std_logic lab=f1_b}
C {devices/lab_pin.sym} 1600 1270 0 1 {name=l253 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1600 1240 0 1 {name=l254 sig_type=std_logic lab=vss}
