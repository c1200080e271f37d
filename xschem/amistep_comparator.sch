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
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=refp}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=refn}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=clk}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=cmp}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=ibias}
T {PORTS} -420 -60 0 0 0.25 0.25 {}
T {INPUT COUPLING} 0 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 60 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=29 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 40 30 0 1 {name=l10 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 40 90 0 1 {name=l11 sig_type=std_logic lab=gp}
T {3.5 pF, 85 x the pair gate, 1.8% loss} 80 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 260 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=29 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 40 230 0 1 {name=l12 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 40 290 0 1 {name=l13 sig_type=std_logic lab=gn}
C {sky130_fd_pr/res_high_po.sym} 240 60 0 0 {name=R1
W=0.35
L=80
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 240 30 0 1 {name=l14 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 240 90 0 1 {name=l15 sig_type=std_logic lab=refn}
C {devices/lab_pin.sym} 220 60 0 0 {name=l16 sig_type=std_logic lab=vss}
T {80 kohm to refn} 280 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 240 260 0 0 {name=R2
W=0.35
L=80
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 240 230 0 1 {name=l17 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 240 290 0 1 {name=l18 sig_type=std_logic lab=refp}
C {devices/lab_pin.sym} 220 260 0 0 {name=l19 sig_type=std_logic lab=vss}
T {80 kohm to refp} 280 250 0 0 0.2 0.2 {}
T {PREAMP} 500 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 560 60 0 0 {name=R3
W=0.69
L=15
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 560 30 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 560 90 0 1 {name=l21 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 540 60 0 0 {name=l22 sig_type=std_logic lab=vss}
T {8 kohm, gain 7 with over 500 MHz} 600 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 760 60 0 0 {name=R4
W=0.69
L=15
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 760 30 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 90 0 1 {name=l24 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 740 60 0 0 {name=l25 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 560 260 0 0 {name=M1
L=0.34
W=24
nf=6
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
C {devices/lab_pin.sym} 580 230 0 1 {name=l26 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 540 260 0 0 {name=l27 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 580 290 0 1 {name=l28 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 580 260 0 1 {name=l29 sig_type=std_logic lab=tail}
T {8.2 um2, 1.9 mV sigma for the pair} 600 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 260 0 0 {name=M2
L=0.34
W=24
nf=6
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
C {devices/lab_pin.sym} 780 230 0 1 {name=l30 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 740 260 0 0 {name=l31 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 780 290 0 1 {name=l32 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 780 260 0 1 {name=l33 sig_type=std_logic lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 960 160 0 0 {name=M32
L=0.15
W=12.0
nf=3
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
C {devices/lab_pin.sym} 980 130 0 1 {name=l34 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 940 160 0 0 {name=l35 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 980 190 0 1 {name=l36 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 980 160 0 1 {name=l37 sig_type=std_logic lab=tail}
T {half-width overlap caps cancel the Miller Cgd} 1000 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 360 0 0 {name=M33
L=0.15
W=12.0
nf=3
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
C {devices/lab_pin.sym} 980 330 0 1 {name=l38 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 940 360 0 0 {name=l39 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 980 390 0 1 {name=l40 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 980 360 0 1 {name=l41 sig_type=std_logic lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 660 460 0 0 {name=M3
L=1
W=48
nf=12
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
C {devices/lab_pin.sym} 680 430 0 1 {name=l42 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 640 460 0 0 {name=l43 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 680 490 0 1 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 460 0 1 {name=l45 sig_type=std_logic lab=vss}
T {120 uA, 12 diode units} 700 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 460 0 0 {name=M4
L=1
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
C {devices/lab_pin.sym} 480 430 0 1 {name=l46 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 440 460 0 0 {name=l47 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 480 490 0 1 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 460 0 1 {name=l49 sig_type=std_logic lab=vss}
T {10 uA diode} 500 410 0 0 0.2 0.2 {}
T {STRONGARM LATCH} 1000 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 60 0 0 {name=M5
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
C {devices/lab_pin.sym} 1060 30 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 60 0 0 {name=l51 sig_type=std_logic lab=clki}
C {devices/lab_pin.sym} 1060 90 0 1 {name=l52 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 1060 60 0 1 {name=l53 sig_type=std_logic lab=vdd}
T {reset} 1080 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 60 0 0 {name=M7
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
C {devices/lab_pin.sym} 1180 30 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1140 60 0 0 {name=l55 sig_type=std_logic lab=clki}
C {devices/lab_pin.sym} 1180 90 0 1 {name=l56 sig_type=std_logic lab=la}
C {devices/lab_pin.sym} 1180 60 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1040 200 0 0 {name=M9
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
C {devices/lab_pin.sym} 1060 170 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l59 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l60 sig_type=std_logic lab=la}
C {devices/lab_pin.sym} 1060 200 0 1 {name=l61 sig_type=std_logic lab=vdd}
T {cross pair} 1080 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 340 0 0 {name=M11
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 310 0 1 {name=l62 sig_type=std_logic lab=la}
C {devices/lab_pin.sym} 1020 340 0 0 {name=l63 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 1060 370 0 1 {name=l64 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 1060 340 0 1 {name=l65 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 480 0 0 {name=M13
L=0.3
W=4
nf=2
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
C {devices/lab_pin.sym} 1060 450 0 1 {name=l66 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 1020 480 0 0 {name=l67 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1060 510 0 1 {name=l68 sig_type=std_logic lab=lt}
C {devices/lab_pin.sym} 1060 480 0 1 {name=l69 sig_type=std_logic lab=vss}
T {L 0.3 for matching} 1080 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 60 0 0 {name=M6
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
C {devices/lab_pin.sym} 1320 30 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 60 0 0 {name=l71 sig_type=std_logic lab=clki}
C {devices/lab_pin.sym} 1320 90 0 1 {name=l72 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1320 60 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1420 60 0 0 {name=M8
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
C {devices/lab_pin.sym} 1440 30 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1400 60 0 0 {name=l75 sig_type=std_logic lab=clki}
C {devices/lab_pin.sym} 1440 90 0 1 {name=l76 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 1440 60 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 200 0 0 {name=M10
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
C {devices/lab_pin.sym} 1320 170 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l79 sig_type=std_logic lab=la}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l80 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 1320 200 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 340 0 0 {name=M12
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 310 0 1 {name=l82 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 1280 340 0 0 {name=l83 sig_type=std_logic lab=la}
C {devices/lab_pin.sym} 1320 370 0 1 {name=l84 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1320 340 0 1 {name=l85 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 480 0 0 {name=M14
L=0.3
W=4
nf=2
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
C {devices/lab_pin.sym} 1320 450 0 1 {name=l86 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1280 480 0 0 {name=l87 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 1320 510 0 1 {name=l88 sig_type=std_logic lab=lt}
C {devices/lab_pin.sym} 1320 480 0 1 {name=l89 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1170 620 0 0 {name=M15
L=0.5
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
C {devices/lab_pin.sym} 1190 590 0 1 {name=l90 sig_type=std_logic lab=lt}
C {devices/lab_pin.sym} 1150 620 0 0 {name=l91 sig_type=std_logic lab=clki}
C {devices/lab_pin.sym} 1190 650 0 1 {name=l92 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1190 620 0 1 {name=l93 sig_type=std_logic lab=vss}
T {weak clocked tail keeps the inputs integrating} 1210 570 0 0 0.2 0.2 {}
T {CLOCK BUFFER} 1700 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1740 60 0 0 {name=M16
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
C {devices/lab_pin.sym} 1760 30 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1720 60 0 0 {name=l95 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1760 90 0 1 {name=l96 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 1760 60 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1740 160 0 0 {name=M17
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
C {devices/lab_pin.sym} 1760 130 0 1 {name=l98 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 1720 160 0 0 {name=l99 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1760 190 0 1 {name=l100 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1760 160 0 1 {name=l101 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1940 60 0 0 {name=M18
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
C {devices/lab_pin.sym} 1960 30 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1920 60 0 0 {name=l103 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 1960 90 0 1 {name=l104 sig_type=std_logic lab=clki}
C {devices/lab_pin.sym} 1960 60 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1940 160 0 0 {name=M19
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1960 130 0 1 {name=l106 sig_type=std_logic lab=clki}
C {devices/lab_pin.sym} 1920 160 0 0 {name=l107 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 1960 190 0 1 {name=l108 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1960 160 0 1 {name=l109 sig_type=std_logic lab=vss}
T {SR LATCH} 1700 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1740 400 0 0 {name=M34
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
C {devices/lab_pin.sym} 1760 370 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1720 400 0 0 {name=l111 sig_type=std_logic lab=la}
C {devices/lab_pin.sym} 1760 430 0 1 {name=l112 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 1760 400 0 1 {name=l113 sig_type=std_logic lab=vdd}
T {equal loads on la and lb whatever the state} 1780 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1740 520 0 0 {name=M35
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
C {devices/lab_pin.sym} 1760 490 0 1 {name=l114 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 1720 520 0 0 {name=l115 sig_type=std_logic lab=la}
C {devices/lab_pin.sym} 1760 550 0 1 {name=l116 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1760 520 0 1 {name=l117 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1940 400 0 0 {name=M36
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
C {devices/lab_pin.sym} 1960 370 0 1 {name=l118 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1920 400 0 0 {name=l119 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 1960 430 0 1 {name=l120 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 1960 400 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1940 520 0 0 {name=M37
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
C {devices/lab_pin.sym} 1960 490 0 1 {name=l122 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 1920 520 0 0 {name=l123 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 1960 550 0 1 {name=l124 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1960 520 0 1 {name=l125 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2140 400 0 0 {name=M20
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
C {devices/lab_pin.sym} 2160 370 0 1 {name=l126 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 400 0 0 {name=l127 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 2160 430 0 1 {name=l128 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 2160 400 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2140 520 0 0 {name=M21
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
C {devices/lab_pin.sym} 2160 490 0 1 {name=l130 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 2120 520 0 0 {name=l131 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2160 550 0 1 {name=l132 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2160 520 0 1 {name=l133 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2140 640 0 0 {name=M22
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
C {devices/lab_pin.sym} 2160 610 0 1 {name=l134 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2120 640 0 0 {name=l135 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 2160 670 0 1 {name=l136 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2160 640 0 1 {name=l137 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2260 640 0 0 {name=M23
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
C {devices/lab_pin.sym} 2280 610 0 1 {name=l138 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2240 640 0 0 {name=l139 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2280 670 0 1 {name=l140 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2280 640 0 1 {name=l141 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2440 400 0 0 {name=M24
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
C {devices/lab_pin.sym} 2460 370 0 1 {name=l142 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 400 0 0 {name=l143 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 2460 430 0 1 {name=l144 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 2460 400 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2440 520 0 0 {name=M25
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
C {devices/lab_pin.sym} 2460 490 0 1 {name=l146 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 2420 520 0 0 {name=l147 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2460 550 0 1 {name=l148 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2460 520 0 1 {name=l149 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2440 640 0 0 {name=M26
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
C {devices/lab_pin.sym} 2460 610 0 1 {name=l150 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2420 640 0 0 {name=l151 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 2460 670 0 1 {name=l152 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2460 640 0 1 {name=l153 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2560 640 0 0 {name=M27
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
C {devices/lab_pin.sym} 2580 610 0 1 {name=l154 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2540 640 0 0 {name=l155 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2580 670 0 1 {name=l156 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2580 640 0 1 {name=l157 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 400 0 0 {name=M28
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
C {devices/lab_pin.sym} 2820 370 0 1 {name=l158 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2780 400 0 0 {name=l159 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2820 430 0 1 {name=l160 sig_type=std_logic lab=cmp}
C {devices/lab_pin.sym} 2820 400 0 1 {name=l161 sig_type=std_logic lab=vdd}
T {CMP high when inp - inn > refp - refn} 2840 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 520 0 0 {name=M29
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
C {devices/lab_pin.sym} 2820 490 0 1 {name=l162 sig_type=std_logic lab=cmp}
C {devices/lab_pin.sym} 2780 520 0 0 {name=l163 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2820 550 0 1 {name=l164 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2820 520 0 1 {name=l165 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3000 400 0 0 {name=M30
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
C {devices/lab_pin.sym} 3020 370 0 1 {name=l166 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2980 400 0 0 {name=l167 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 3020 430 0 1 {name=l168 sig_type=std_logic lab=qd}
C {devices/lab_pin.sym} 3020 400 0 1 {name=l169 sig_type=std_logic lab=vdd}
T {load match on q} 3040 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 520 0 0 {name=M31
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
C {devices/lab_pin.sym} 3020 490 0 1 {name=l170 sig_type=std_logic lab=qd}
C {devices/lab_pin.sym} 2980 520 0 0 {name=l171 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 3020 550 0 1 {name=l172 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3020 520 0 1 {name=l173 sig_type=std_logic lab=vss}
