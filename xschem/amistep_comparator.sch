v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -420 -360 0 0 0.2 0.2 {}
T {INPUT COUPLING} -60 20 0 0 0.4 0.4 {}
T {3.5 pF, 85 x the pair gate, 1.8% loss} -60 90 0 0 0.2 0.2 {}
T {80 kohm to refn} 20 330 0 0 0.2 0.2 {}
T {80 kohm to refp} 470 330 0 0 0.2 0.2 {}
T {PREAMP} 160 -100 0 0 0.4 0.4 {}
T {8 kohm, gain 7 with over 500 MHz} 250 40 0 0 0.2 0.2 {}
T {8.2 um2, 1.9 mV sigma for the pair} 100 140 0 0 0.2 0.2 {}
T {120 uA, 12 diode units} 320 360 0 0 0.2 0.2 {}
T {10 uA diode} 0 600 0 0 0.2 0.2 {}
T {half-width overlap caps cancel the Miller Cgd} 200 930 0 0 0.2 0.2 {}
T {STRONGARM LATCH} 760 -100 0 0 0.4 0.4 {}
T {reset} 700 200 0 0 0.2 0.2 {}
T {cross pair} 940 200 0 0 0.2 0.2 {}
T {L 0.3 for matching} 940 560 0 0 0.2 0.2 {}
T {weak clocked tail keeps the inputs integrating} 1020 630 0 0 0.2 0.2 {}
T {CLOCK BUFFER} 1380 -300 0 0 0.4 0.4 {}
T {SR LATCH} 1380 100 0 0 0.4 0.4 {}
T {equal loads on la and lb whatever the state} 1380 860 0 0 0.2 0.2 {}
T {CMP high when inp - inn > refp - refn} 1940 880 0 0 0.2 0.2 {}
T {load match on q} 1940 240 0 0 0.2 0.2 {}
N -60 200 50 200 {lab=inp}
N 660 200 550 200 {lab=inn}
N 140 200 140 230 {lab=gp}
N 460 200 460 230 {lab=gn}
N 110 200 140 200 {lab=gp}
N 140 200 150 200 {lab=gp}
N 150 200 180 200 {lab=gp}
N 490 200 460 200 {lab=gn}
N 460 200 450 200 {lab=gn}
N 450 200 420 200 {lab=gn}
N 220 130 220 140 {lab=dp}
N 220 140 220 170 {lab=dp}
N 380 130 380 160 {lab=dn}
N 380 160 380 170 {lab=dn}
N 220 200 220 230 {lab=}
N 380 200 380 230 {lab=}
N 220 230 220 260 {lab=tail}
N 220 260 300 260 {lab=tail}
N 300 260 310 260 {lab=tail}
N 310 260 380 260 {lab=tail}
N 380 260 380 230 {lab=tail}
N 300 260 300 290 {lab=tail}
N 300 320 300 350 {lab=}
N 200 480 160 480 {lab=ibias}
N 160 480 100 480 {lab=ibias}
N 100 480 100 510 {lab=ibias}
N 140 540 160 540 {lab=ibias}
N 160 540 240 540 {lab=ibias}
N 240 540 240 320 {lab=ibias}
N 240 320 260 320 {lab=ibias}
N 160 540 160 480 {lab=}
N 100 540 100 570 {lab=}
N 280 830 320 830 {lab=dn}
N 320 830 320 860 {lab=dn}
N 320 860 320 890 {lab=dn}
N 320 890 280 890 {lab=dn}
N 460 830 500 830 {lab=dp}
N 500 830 500 860 {lab=dp}
N 500 860 500 890 {lab=dp}
N 500 890 460 890 {lab=dp}
N 380 160 600 160 {lab=dn}
N 600 160 600 330 {lab=dn}
N 600 330 600 500 {lab=dn}
N 600 500 880 500 {lab=dn}
N 220 140 640 140 {lab=dp}
N 640 140 640 430 {lab=dp}
N 640 430 640 720 {lab=dp}
N 640 720 1160 720 {lab=dp}
N 1160 720 1160 500 {lab=dp}
N 1160 500 1120 500 {lab=dp}
N 920 310 920 350 {lab=la}
N 920 350 920 370 {lab=la}
N 1080 310 1080 330 {lab=lb}
N 1080 330 1080 370 {lab=lb}
N 920 430 920 470 {lab=xa}
N 1080 430 1080 470 {lab=xb}
N 920 530 920 560 {lab=lt}
N 920 560 1000 560 {lab=lt}
N 1000 560 1010 560 {lab=lt}
N 1010 560 1080 560 {lab=lt}
N 1080 560 1080 530 {lab=lt}
N 1000 560 1000 590 {lab=lt}
N 880 280 860 280 {lab=lb}
N 860 280 860 330 {lab=lb}
N 860 330 860 400 {lab=lb}
N 860 400 880 400 {lab=lb}
N 1120 280 1140 280 {lab=la}
N 1140 280 1140 350 {lab=la}
N 1140 350 1140 400 {lab=la}
N 1140 400 1120 400 {lab=la}
N 1080 330 970 330 {lab=lb}
N 970 330 860 330 {lab=lb}
N 920 350 1140 350 {lab=la}
N 780 310 920 310 {lab=la}
N 780 430 850 430 {lab=xa}
N 850 430 920 430 {lab=xa}
N 1220 310 1080 310 {lab=lb}
N 1220 430 1150 430 {lab=xb}
N 1150 430 1080 430 {lab=xb}
N 920 280 920 250 {lab=}
N 1080 280 1080 250 {lab=}
N 780 280 780 250 {lab=}
N 780 400 780 370 {lab=}
N 1220 280 1220 250 {lab=}
N 1220 400 1220 370 {lab=}
N 1000 620 1000 650 {lab=}
N 1500 -220 1500 -250 {lab=}
N 1500 -100 1500 -70 {lab=}
N 1460 -220 1440 -220 {lab=clk}
N 1440 -220 1440 -160 {lab=clk}
N 1440 -160 1440 -100 {lab=clk}
N 1440 -100 1460 -100 {lab=clk}
N 1500 -190 1500 -160 {lab=clkb}
N 1500 -160 1500 -130 {lab=clkb}
N 1500 -160 1540 -160 {lab=clkb}
N 1380 -160 1440 -160 {lab=clk}
N 1660 -220 1660 -250 {lab=}
N 1660 -100 1660 -70 {lab=}
N 1620 -220 1600 -220 {lab=clkb}
N 1600 -220 1600 -160 {lab=clkb}
N 1600 -160 1600 -150 {lab=clkb}
N 1600 -150 1600 -100 {lab=clkb}
N 1600 -100 1620 -100 {lab=clkb}
N 1660 -190 1660 -160 {lab=clki}
N 1660 -160 1660 -130 {lab=clki}
N 1660 -160 1700 -160 {lab=clki}
N 1540 -160 1600 -160 {lab=clkb}
N 1500 180 1500 150 {lab=}
N 1500 300 1500 330 {lab=}
N 1460 180 1440 180 {lab=lb}
N 1440 180 1440 240 {lab=lb}
N 1440 240 1440 300 {lab=lb}
N 1440 300 1460 300 {lab=lb}
N 1500 210 1500 240 {lab=sb}
N 1500 240 1500 270 {lab=sb}
N 1500 240 1540 240 {lab=sb}
N 1220 310 1410 310 {lab=lb}
N 1410 310 1410 240 {lab=lb}
N 1410 240 1440 240 {lab=lb}
N 1500 620 1500 590 {lab=}
N 1500 740 1500 770 {lab=}
N 1460 620 1440 620 {lab=la}
N 1440 620 1440 680 {lab=la}
N 1440 680 1440 740 {lab=la}
N 1440 740 1460 740 {lab=la}
N 1500 650 1500 680 {lab=sa}
N 1500 680 1500 710 {lab=sa}
N 1500 680 1540 680 {lab=sa}
N 1140 350 1380 350 {lab=la}
N 1380 350 1380 510 {lab=la}
N 1380 510 1380 680 {lab=la}
N 1380 680 1440 680 {lab=la}
N 1660 210 1660 220 {lab=n0}
N 1660 220 1660 240 {lab=n0}
N 1660 610 1660 620 {lab=n1}
N 1660 620 1660 640 {lab=n1}
N 1660 300 1660 330 {lab=q}
N 1660 330 1660 350 {lab=q}
N 1660 330 1740 330 {lab=q}
N 1740 330 1740 350 {lab=q}
N 1660 700 1660 730 {lab=qb}
N 1660 730 1660 750 {lab=qb}
N 1660 730 1740 730 {lab=qb}
N 1740 730 1740 750 {lab=qb}
N 1660 180 1660 150 {lab=}
N 1660 580 1660 550 {lab=}
N 1660 380 1660 410 {lab=}
N 1660 780 1660 810 {lab=}
N 1740 380 1740 410 {lab=}
N 1740 780 1740 810 {lab=}
N 1540 240 1580 240 {lab=sb}
N 1620 180 1580 180 {lab=sb}
N 1580 180 1580 240 {lab=sb}
N 1580 240 1580 280 {lab=sb}
N 1580 280 1580 380 {lab=sb}
N 1580 380 1620 380 {lab=sb}
N 1540 680 1580 680 {lab=sa}
N 1620 580 1580 580 {lab=sa}
N 1580 580 1580 680 {lab=sa}
N 1580 680 1580 690 {lab=sa}
N 1580 690 1580 780 {lab=sa}
N 1580 780 1620 780 {lab=sa}
N 1740 330 1820 330 {lab=q}
N 1820 330 1860 330 {lab=q}
N 1740 730 1840 730 {lab=qb}
N 1840 730 1860 730 {lab=qb}
N 1820 330 1820 460 {lab=q}
N 1820 460 1820 550 {lab=q}
N 1820 550 1820 780 {lab=q}
N 1820 780 1780 780 {lab=q}
N 1620 670 1600 670 {lab=q}
N 1600 670 1600 460 {lab=q}
N 1600 460 1820 460 {lab=q}
N 1620 270 1600 270 {lab=qb}
N 1600 270 1600 420 {lab=qb}
N 1600 420 1800 420 {lab=qb}
N 1800 420 1840 420 {lab=qb}
N 1840 420 1840 570 {lab=qb}
N 1840 570 1840 730 {lab=qb}
N 1800 420 1800 380 {lab=qb}
N 1800 380 1780 380 {lab=qb}
N 1980 270 1980 240 {lab=}
N 1980 390 1980 420 {lab=}
N 1940 270 1920 270 {lab=q}
N 1920 270 1920 330 {lab=q}
N 1920 330 1920 390 {lab=q}
N 1920 390 1940 390 {lab=q}
N 1980 300 1980 330 {lab=qd}
N 1980 330 1980 360 {lab=qd}
N 1980 330 2020 330 {lab=qd}
N 1860 330 1920 330 {lab=q}
N 1980 670 1980 640 {lab=}
N 1980 790 1980 820 {lab=}
N 1940 670 1920 670 {lab=qb}
N 1920 670 1920 730 {lab=qb}
N 1920 730 1920 790 {lab=qb}
N 1920 790 1940 790 {lab=qb}
N 1980 700 1980 730 {lab=cmp}
N 1980 730 1980 760 {lab=cmp}
N 1980 730 2020 730 {lab=cmp}
N 1860 730 1920 730 {lab=qb}
N 2020 730 2080 730 {lab=cmp}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -260 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -60 200 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} 660 200 0 1 {name=p4 lab=inn}
C {devices/ipin.sym} -400 -220 0 0 {name=p5 lab=refp}
C {devices/ipin.sym} -400 -180 0 0 {name=p6 lab=refn}
C {devices/ipin.sym} 1380 -160 0 0 {name=p7 lab=clk}
C {devices/opin.sym} 2080 730 0 0 {name=p8 lab=cmp}
C {devices/ipin.sym} 200 480 0 0 {name=p9 lab=ibias}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 200 3 0 {name=C1 model=cap_mim_m3_1 W=30 L=29 MF=2 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 200 1 0 {name=C2 model=cap_mim_m3_1 W=30 L=29 MF=2 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 140 260 0 1 {name=R1
W=0.35
L=80
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 460 260 0 0 {name=R2
W=0.35
L=80
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 140 290 1 1 {name=l10 sig_type=std_logic lab=refn}
C {devices/lab_pin.sym} 460 290 1 1 {name=l11 sig_type=std_logic lab=refp}
C {devices/lab_pin.sym} 160 260 0 1 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 260 0 0 {name=l13 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M1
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
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 1 {name=M2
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
C {sky130_fd_pr/res_high_po.sym} 220 100 0 0 {name=R3
W=0.69
L=15
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 380 100 0 1 {name=R4
W=0.69
L=15
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 280 320 0 0 {name=M3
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
C {sky130_fd_pr/nfet_01v8.sym} 120 540 0 1 {name=M4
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
C {devices/lab_pin.sym} 220 70 1 0 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 70 1 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 100 0 0 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 100 0 1 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 300 350 1 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 100 570 1 1 {name=l19 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 860 0 0 {name=M32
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
C {sky130_fd_pr/nfet_01v8.sym} 440 860 0 0 {name=M33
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
C {devices/lab_pin.sym} 240 860 0 0 {name=l20 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 320 860 0 1 {name=l21 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 280 860 0 0 {name=l22 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 420 860 0 0 {name=l23 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 500 860 0 1 {name=l24 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 460 860 0 0 {name=l25 sig_type=std_logic lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=M13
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
C {sky130_fd_pr/nfet_01v8.sym} 1100 500 0 1 {name=M14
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
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=M11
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
C {sky130_fd_pr/nfet_01v8.sym} 1100 400 0 1 {name=M12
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
C {sky130_fd_pr/pfet_01v8.sym} 900 280 0 0 {name=M9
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
C {sky130_fd_pr/pfet_01v8.sym} 1100 280 0 1 {name=M10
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
C {sky130_fd_pr/pfet_01v8.sym} 760 280 0 0 {name=M7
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
C {sky130_fd_pr/pfet_01v8.sym} 760 400 0 0 {name=M5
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
C {sky130_fd_pr/pfet_01v8.sym} 1240 280 0 1 {name=M8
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
C {sky130_fd_pr/pfet_01v8.sym} 1240 400 0 1 {name=M6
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
C {sky130_fd_pr/nfet_01v8.sym} 980 620 0 0 {name=M15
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
C {devices/lab_pin.sym} 920 250 1 0 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 250 1 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 250 1 0 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 370 1 0 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 250 1 0 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 370 1 0 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 280 0 0 {name=l32 sig_type=std_logic lab=clki}
C {devices/lab_pin.sym} 740 400 0 0 {name=l33 sig_type=std_logic lab=clki}
C {devices/lab_pin.sym} 1260 280 0 1 {name=l34 sig_type=std_logic lab=clki}
C {devices/lab_pin.sym} 1260 400 0 1 {name=l35 sig_type=std_logic lab=clki}
C {devices/lab_pin.sym} 920 400 0 1 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 500 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 500 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 960 620 0 0 {name=l40 sig_type=std_logic lab=clki}
C {devices/lab_pin.sym} 1000 650 1 1 {name=l41 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -220 0 0 {name=M16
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
C {sky130_fd_pr/nfet_01v8.sym} 1480 -100 0 0 {name=M17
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
C {devices/lab_pin.sym} 1500 -250 1 0 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1500 -70 1 1 {name=l43 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -220 0 0 {name=M18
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
C {sky130_fd_pr/nfet_01v8.sym} 1640 -100 0 0 {name=M19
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
C {devices/lab_pin.sym} 1660 -250 1 0 {name=l44 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1660 -70 1 1 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 -160 0 1 {name=l46 sig_type=std_logic lab=clki}
C {sky130_fd_pr/pfet_01v8.sym} 1480 180 0 0 {name=M36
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
C {sky130_fd_pr/nfet_01v8.sym} 1480 300 0 0 {name=M37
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
C {devices/lab_pin.sym} 1500 150 1 0 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1500 330 1 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1480 620 0 0 {name=M34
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
C {sky130_fd_pr/nfet_01v8.sym} 1480 740 0 0 {name=M35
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
C {devices/lab_pin.sym} 1500 590 1 0 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1500 770 1 1 {name=l50 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1640 180 0 0 {name=M20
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
C {sky130_fd_pr/pfet_01v8.sym} 1640 270 0 0 {name=M21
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
C {sky130_fd_pr/nfet_01v8.sym} 1640 380 0 0 {name=M22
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
C {sky130_fd_pr/nfet_01v8.sym} 1760 380 0 1 {name=M23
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
C {sky130_fd_pr/pfet_01v8.sym} 1640 580 0 0 {name=M24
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
C {sky130_fd_pr/pfet_01v8.sym} 1640 670 0 0 {name=M25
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
C {sky130_fd_pr/nfet_01v8.sym} 1640 780 0 0 {name=M26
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
C {sky130_fd_pr/nfet_01v8.sym} 1760 780 0 1 {name=M27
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
C {devices/lab_pin.sym} 1660 150 1 0 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1660 550 1 0 {name=l52 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1660 270 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1660 670 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1660 410 1 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1660 810 1 1 {name=l56 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1740 410 1 1 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1740 810 1 1 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1960 270 0 0 {name=M30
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
C {sky130_fd_pr/nfet_01v8.sym} 1960 390 0 0 {name=M31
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
C {devices/lab_pin.sym} 1980 240 1 0 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 420 1 1 {name=l60 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l61 sig_type=std_logic lab=qd}
C {sky130_fd_pr/pfet_01v8.sym} 1960 670 0 0 {name=M28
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
C {sky130_fd_pr/nfet_01v8.sym} 1960 790 0 0 {name=M29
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
C {devices/lab_pin.sym} 1980 640 1 0 {name=l62 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 820 1 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 150 200 1 0 {name=l64 sig_type=std_logic lab=gp}
C {devices/lab_wire.sym} 450 200 1 0 {name=l65 sig_type=std_logic lab=gn}
C {devices/lab_wire.sym} 640 430 0 1 {name=l66 sig_type=std_logic lab=dp}
C {devices/lab_wire.sym} 600 330 0 1 {name=l67 sig_type=std_logic lab=dn}
C {devices/lab_wire.sym} 310 260 1 0 {name=l68 sig_type=std_logic lab=tail}
C {devices/lab_wire.sym} 1380 510 0 1 {name=l69 sig_type=std_logic lab=la}
C {devices/lab_wire.sym} 970 330 1 0 {name=l70 sig_type=std_logic lab=lb}
C {devices/lab_wire.sym} 850 430 1 0 {name=l71 sig_type=std_logic lab=xa}
C {devices/lab_wire.sym} 1150 430 1 0 {name=l72 sig_type=std_logic lab=xb}
C {devices/lab_wire.sym} 1010 560 1 0 {name=l73 sig_type=std_logic lab=lt}
C {devices/lab_wire.sym} 1600 -150 0 1 {name=l74 sig_type=std_logic lab=clkb}
C {devices/lab_wire.sym} 1580 280 0 1 {name=l75 sig_type=std_logic lab=sb}
C {devices/lab_wire.sym} 1580 690 0 1 {name=l76 sig_type=std_logic lab=sa}
C {devices/lab_wire.sym} 1660 220 0 1 {name=l77 sig_type=std_logic lab=n0}
C {devices/lab_wire.sym} 1660 620 0 1 {name=l78 sig_type=std_logic lab=n1}
C {devices/lab_wire.sym} 1820 550 0 1 {name=l79 sig_type=std_logic lab=q}
C {devices/lab_wire.sym} 1840 570 0 1 {name=l80 sig_type=std_logic lab=qb}
