v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -220 -360 0 0 0.2 0.2 {}
T {INPUT INVERTERS} -100 -200 0 0 0.4 0.4 {}
T {DECODE} 500 -200 0 0 0.4 0.4 {}
T {Every select is high for more gain. t and m are thermometers of code[4:3] and code[2:1].} 500 -160 0 0 0.2 0.2 {}
T {DRIVERS} 900 -200 0 0 0.4 0.4 {}
T {Sized for 500 fF of switch gates with edges under 1 ns at ss and 1.62 V.} 900 -160 0 0 0.2 0.2 {}
N 220 2160 220 2130 {lab=}
N 220 2280 220 2310 {lab=}
N 180 2160 160 2160 {lab=c0}
N 160 2160 160 2220 {lab=c0}
N 160 2220 160 2280 {lab=c0}
N 160 2280 180 2280 {lab=c0}
N 220 2190 220 2220 {lab=c0b}
N 220 2220 220 2250 {lab=c0b}
N 60 2220 160 2220 {lab=c0}
N 220 2220 310 2220 {lab=c0b}
N 310 2220 400 2220 {lab=c0b}
N 220 1520 220 1490 {lab=}
N 220 1640 220 1670 {lab=}
N 180 1520 160 1520 {lab=c1}
N 160 1520 160 1580 {lab=c1}
N 160 1580 160 1640 {lab=c1}
N 160 1640 180 1640 {lab=c1}
N 220 1550 220 1580 {lab=c1b}
N 220 1580 220 1610 {lab=c1b}
N 60 1580 160 1580 {lab=c1}
N 220 1580 440 1580 {lab=c1b}
N 220 1080 220 1050 {lab=}
N 220 1200 220 1230 {lab=}
N 180 1080 160 1080 {lab=c2}
N 160 1080 160 1140 {lab=c2}
N 160 1140 160 1200 {lab=c2}
N 160 1200 180 1200 {lab=c2}
N 220 1110 220 1140 {lab=c2b}
N 220 1140 220 1170 {lab=c2b}
N 60 1140 160 1140 {lab=c2}
N 220 1140 400 1140 {lab=c2b}
N 220 440 220 410 {lab=}
N 220 560 220 590 {lab=}
N 180 440 160 440 {lab=c3}
N 160 440 160 500 {lab=c3}
N 160 500 160 560 {lab=c3}
N 160 560 180 560 {lab=c3}
N 220 470 220 500 {lab=c3b}
N 220 500 220 530 {lab=c3b}
N 60 500 160 500 {lab=c3}
N 220 500 440 500 {lab=c3b}
N 220 0 220 -30 {lab=}
N 220 120 220 150 {lab=}
N 180 0 160 0 {lab=c4}
N 160 0 160 60 {lab=c4}
N 160 60 160 120 {lab=c4}
N 160 120 180 120 {lab=c4}
N 220 30 220 60 {lab=c4b}
N 220 60 220 90 {lab=c4b}
N 60 60 160 60 {lab=c4}
N 220 60 400 60 {lab=c4b}
N 620 0 620 -30 {lab=}
N 740 0 740 -30 {lab=}
N 620 200 620 230 {lab=}
N 620 30 620 60 {lab=t1_d}
N 620 60 620 90 {lab=t1_d}
N 620 60 740 60 {lab=t1_d}
N 740 60 740 30 {lab=t1_d}
N 620 150 620 160 {lab=t1_d_x}
N 620 160 620 170 {lab=t1_d_x}
N 580 0 560 0 {lab=c4b}
N 560 0 560 60 {lab=c4b}
N 560 60 560 120 {lab=c4b}
N 560 120 580 120 {lab=c4b}
N 400 60 560 60 {lab=c4b}
N 700 0 680 0 {lab=c3b}
N 680 0 680 -80 {lab=c3b}
N 680 -80 540 -80 {lab=c3b}
N 540 -80 540 200 {lab=c3b}
N 440 200 540 200 {lab=c3b}
N 540 200 580 200 {lab=c3b}
N 620 360 620 330 {lab=}
N 620 480 620 510 {lab=}
N 580 360 560 360 {lab=c4b}
N 560 360 560 420 {lab=c4b}
N 560 420 560 480 {lab=c4b}
N 560 480 580 480 {lab=c4b}
N 620 390 620 420 {lab=t2_d}
N 620 420 620 450 {lab=t2_d}
N 400 420 560 420 {lab=c4b}
N 620 680 620 650 {lab=}
N 620 880 620 910 {lab=}
N 740 880 740 910 {lab=}
N 620 710 620 720 {lab=t3_d_x}
N 620 720 620 730 {lab=t3_d_x}
N 620 790 620 820 {lab=t3_d}
N 620 820 620 850 {lab=t3_d}
N 620 820 740 820 {lab=t3_d}
N 740 820 740 850 {lab=t3_d}
N 580 680 560 680 {lab=c4b}
N 560 680 560 820 {lab=c4b}
N 560 820 560 880 {lab=c4b}
N 560 880 580 880 {lab=c4b}
N 400 820 560 820 {lab=c4b}
N 700 880 680 880 {lab=c3b}
N 680 880 680 940 {lab=c3b}
N 680 940 540 940 {lab=c3b}
N 540 940 540 760 {lab=c3b}
N 540 760 580 760 {lab=c3b}
N 440 940 540 940 {lab=c3b}
N 620 1080 620 1050 {lab=}
N 740 1080 740 1050 {lab=}
N 620 1280 620 1310 {lab=}
N 620 1110 620 1140 {lab=m1_d}
N 620 1140 620 1170 {lab=m1_d}
N 620 1140 740 1140 {lab=m1_d}
N 740 1140 740 1110 {lab=m1_d}
N 620 1230 620 1240 {lab=m1_d_x}
N 620 1240 620 1250 {lab=m1_d_x}
N 580 1080 560 1080 {lab=c2b}
N 560 1080 560 1140 {lab=c2b}
N 560 1140 560 1200 {lab=c2b}
N 560 1200 580 1200 {lab=c2b}
N 400 1140 560 1140 {lab=c2b}
N 700 1080 680 1080 {lab=c1b}
N 680 1080 680 1000 {lab=c1b}
N 680 1000 540 1000 {lab=c1b}
N 540 1000 540 1280 {lab=c1b}
N 440 1280 540 1280 {lab=c1b}
N 540 1280 580 1280 {lab=c1b}
N 620 1440 620 1410 {lab=}
N 620 1560 620 1590 {lab=}
N 580 1440 560 1440 {lab=c2b}
N 560 1440 560 1500 {lab=c2b}
N 560 1500 560 1560 {lab=c2b}
N 560 1560 580 1560 {lab=c2b}
N 620 1470 620 1500 {lab=m2_d}
N 620 1500 620 1530 {lab=m2_d}
N 400 1500 560 1500 {lab=c2b}
N 620 1760 620 1730 {lab=}
N 620 1960 620 1990 {lab=}
N 740 1960 740 1990 {lab=}
N 620 1790 620 1800 {lab=m3_d_x}
N 620 1800 620 1810 {lab=m3_d_x}
N 620 1870 620 1900 {lab=m3_d}
N 620 1900 620 1930 {lab=m3_d}
N 620 1900 740 1900 {lab=m3_d}
N 740 1900 740 1930 {lab=m3_d}
N 580 1760 560 1760 {lab=c2b}
N 560 1760 560 1900 {lab=c2b}
N 560 1900 560 1960 {lab=c2b}
N 560 1960 580 1960 {lab=c2b}
N 400 1900 560 1900 {lab=c2b}
N 700 1960 680 1960 {lab=c1b}
N 680 1960 680 2020 {lab=c1b}
N 680 2020 540 2020 {lab=c1b}
N 540 2020 540 1840 {lab=c1b}
N 540 1840 580 1840 {lab=c1b}
N 440 2020 540 2020 {lab=c1b}
N 620 2160 620 2130 {lab=}
N 620 2280 620 2310 {lab=}
N 580 2160 560 2160 {lab=c0b}
N 560 2160 560 2220 {lab=c0b}
N 560 2220 560 2280 {lab=c0b}
N 560 2280 580 2280 {lab=c0b}
N 620 2190 620 2220 {lab=f1_d}
N 620 2220 620 2250 {lab=f1_d}
N 400 2220 560 2220 {lab=c0b}
N 400 60 400 420 {lab=c4b}
N 400 420 400 440 {lab=c4b}
N 400 440 400 820 {lab=c4b}
N 440 200 440 500 {lab=c3b}
N 440 500 440 570 {lab=c3b}
N 440 570 440 940 {lab=c3b}
N 400 1140 400 1500 {lab=c2b}
N 400 1500 400 1520 {lab=c2b}
N 400 1520 400 1900 {lab=c2b}
N 440 1280 440 1580 {lab=c1b}
N 440 1580 440 1650 {lab=c1b}
N 440 1650 440 2020 {lab=c1b}
N 980 0 980 -30 {lab=}
N 980 120 980 150 {lab=}
N 940 0 920 0 {lab=t1_d}
N 920 0 920 60 {lab=t1_d}
N 920 60 920 120 {lab=t1_d}
N 920 120 940 120 {lab=t1_d}
N 980 30 980 60 {lab=t1_b}
N 980 60 980 90 {lab=t1_b}
N 740 60 830 60 {lab=t1_d}
N 830 60 920 60 {lab=t1_d}
N 1140 0 1140 -30 {lab=}
N 1140 120 1140 150 {lab=}
N 1100 0 1080 0 {lab=t1_b}
N 1080 0 1080 60 {lab=t1_b}
N 1080 60 1080 70 {lab=t1_b}
N 1080 70 1080 120 {lab=t1_b}
N 1080 120 1100 120 {lab=t1_b}
N 1140 30 1140 60 {lab=t1}
N 1140 60 1140 90 {lab=t1}
N 980 60 1080 60 {lab=t1_b}
N 1140 60 1260 60 {lab=t1}
N 980 360 980 330 {lab=}
N 980 480 980 510 {lab=}
N 940 360 920 360 {lab=t2_d}
N 920 360 920 420 {lab=t2_d}
N 920 420 920 480 {lab=t2_d}
N 920 480 940 480 {lab=t2_d}
N 980 390 980 420 {lab=t2_b}
N 980 420 980 450 {lab=t2_b}
N 620 420 770 420 {lab=t2_d}
N 770 420 920 420 {lab=t2_d}
N 1140 360 1140 330 {lab=}
N 1140 480 1140 510 {lab=}
N 1100 360 1080 360 {lab=t2_b}
N 1080 360 1080 420 {lab=t2_b}
N 1080 420 1080 430 {lab=t2_b}
N 1080 430 1080 480 {lab=t2_b}
N 1080 480 1100 480 {lab=t2_b}
N 1140 390 1140 420 {lab=t2}
N 1140 420 1140 450 {lab=t2}
N 980 420 1080 420 {lab=t2_b}
N 1140 420 1260 420 {lab=t2}
N 980 760 980 730 {lab=}
N 980 880 980 910 {lab=}
N 940 760 920 760 {lab=t3_d}
N 920 760 920 820 {lab=t3_d}
N 920 820 920 880 {lab=t3_d}
N 920 880 940 880 {lab=t3_d}
N 980 790 980 820 {lab=t3_b}
N 980 820 980 850 {lab=t3_b}
N 740 820 830 820 {lab=t3_d}
N 830 820 920 820 {lab=t3_d}
N 1140 760 1140 730 {lab=}
N 1140 880 1140 910 {lab=}
N 1100 760 1080 760 {lab=t3_b}
N 1080 760 1080 820 {lab=t3_b}
N 1080 820 1080 830 {lab=t3_b}
N 1080 830 1080 880 {lab=t3_b}
N 1080 880 1100 880 {lab=t3_b}
N 1140 790 1140 820 {lab=t3}
N 1140 820 1140 850 {lab=t3}
N 980 820 1080 820 {lab=t3_b}
N 1140 820 1260 820 {lab=t3}
N 980 1080 980 1050 {lab=}
N 980 1200 980 1230 {lab=}
N 940 1080 920 1080 {lab=m1_d}
N 920 1080 920 1140 {lab=m1_d}
N 920 1140 920 1200 {lab=m1_d}
N 920 1200 940 1200 {lab=m1_d}
N 980 1110 980 1140 {lab=m1_b}
N 980 1140 980 1170 {lab=m1_b}
N 740 1140 830 1140 {lab=m1_d}
N 830 1140 920 1140 {lab=m1_d}
N 1140 1080 1140 1050 {lab=}
N 1140 1200 1140 1230 {lab=}
N 1100 1080 1080 1080 {lab=m1_b}
N 1080 1080 1080 1140 {lab=m1_b}
N 1080 1140 1080 1150 {lab=m1_b}
N 1080 1150 1080 1200 {lab=m1_b}
N 1080 1200 1100 1200 {lab=m1_b}
N 1140 1110 1140 1140 {lab=m1}
N 1140 1140 1140 1170 {lab=m1}
N 980 1140 1080 1140 {lab=m1_b}
N 1140 1140 1260 1140 {lab=m1}
N 980 1440 980 1410 {lab=}
N 980 1560 980 1590 {lab=}
N 940 1440 920 1440 {lab=m2_d}
N 920 1440 920 1500 {lab=m2_d}
N 920 1500 920 1560 {lab=m2_d}
N 920 1560 940 1560 {lab=m2_d}
N 980 1470 980 1500 {lab=m2_b}
N 980 1500 980 1530 {lab=m2_b}
N 620 1500 770 1500 {lab=m2_d}
N 770 1500 920 1500 {lab=m2_d}
N 1140 1440 1140 1410 {lab=}
N 1140 1560 1140 1590 {lab=}
N 1100 1440 1080 1440 {lab=m2_b}
N 1080 1440 1080 1500 {lab=m2_b}
N 1080 1500 1080 1510 {lab=m2_b}
N 1080 1510 1080 1560 {lab=m2_b}
N 1080 1560 1100 1560 {lab=m2_b}
N 1140 1470 1140 1500 {lab=m2}
N 1140 1500 1140 1530 {lab=m2}
N 980 1500 1080 1500 {lab=m2_b}
N 1140 1500 1260 1500 {lab=m2}
N 980 1840 980 1810 {lab=}
N 980 1960 980 1990 {lab=}
N 940 1840 920 1840 {lab=m3_d}
N 920 1840 920 1900 {lab=m3_d}
N 920 1900 920 1960 {lab=m3_d}
N 920 1960 940 1960 {lab=m3_d}
N 980 1870 980 1900 {lab=m3_b}
N 980 1900 980 1930 {lab=m3_b}
N 740 1900 830 1900 {lab=m3_d}
N 830 1900 920 1900 {lab=m3_d}
N 1140 1840 1140 1810 {lab=}
N 1140 1960 1140 1990 {lab=}
N 1100 1840 1080 1840 {lab=m3_b}
N 1080 1840 1080 1900 {lab=m3_b}
N 1080 1900 1080 1910 {lab=m3_b}
N 1080 1910 1080 1960 {lab=m3_b}
N 1080 1960 1100 1960 {lab=m3_b}
N 1140 1870 1140 1900 {lab=m3}
N 1140 1900 1140 1930 {lab=m3}
N 980 1900 1080 1900 {lab=m3_b}
N 1140 1900 1260 1900 {lab=m3}
N 980 2160 980 2130 {lab=}
N 980 2280 980 2310 {lab=}
N 940 2160 920 2160 {lab=f1_d}
N 920 2160 920 2220 {lab=f1_d}
N 920 2220 920 2280 {lab=f1_d}
N 920 2280 940 2280 {lab=f1_d}
N 980 2190 980 2220 {lab=f1_b}
N 980 2220 980 2250 {lab=f1_b}
N 620 2220 770 2220 {lab=f1_d}
N 770 2220 920 2220 {lab=f1_d}
N 1140 2160 1140 2130 {lab=}
N 1140 2280 1140 2310 {lab=}
N 1100 2160 1080 2160 {lab=f1_b}
N 1080 2160 1080 2220 {lab=f1_b}
N 1080 2220 1080 2230 {lab=f1_b}
N 1080 2230 1080 2280 {lab=f1_b}
N 1080 2280 1100 2280 {lab=f1_b}
N 1140 2190 1140 2220 {lab=f1}
N 1140 2220 1140 2250 {lab=f1}
N 980 2220 1080 2220 {lab=f1_b}
N 1140 2220 1260 2220 {lab=f1}
C {devices/iopin.sym} -200 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -260 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 60 2220 0 0 {name=p3 lab=c0}
C {devices/ipin.sym} 60 1580 0 0 {name=p6 lab=c1}
C {devices/ipin.sym} 60 1140 0 0 {name=p9 lab=c2}
C {devices/ipin.sym} 60 500 0 0 {name=p12 lab=c3}
C {devices/ipin.sym} 60 60 0 0 {name=p15 lab=c4}
C {devices/opin.sym} 1260 60 0 0 {name=p44 lab=t1}
C {devices/opin.sym} 1260 420 0 0 {name=p49 lab=t2}
C {devices/opin.sym} 1260 820 0 0 {name=p54 lab=t3}
C {devices/opin.sym} 1260 1140 0 0 {name=p59 lab=m1}
C {devices/opin.sym} 1260 1500 0 0 {name=p64 lab=m2}
C {devices/opin.sym} 1260 1900 0 0 {name=p69 lab=m3}
C {devices/opin.sym} 1260 2220 0 0 {name=p74 lab=f1}
C {sky130_fd_pr/pfet_01v8.sym} 200 2160 0 0 {name=M1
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
C {sky130_fd_pr/nfet_01v8.sym} 200 2280 0 0 {name=M2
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
C {devices/lab_pin.sym} 220 2130 1 0 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 2310 1 1 {name=l5 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 1520 0 0 {name=M3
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
C {sky130_fd_pr/nfet_01v8.sym} 200 1640 0 0 {name=M4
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
C {devices/lab_pin.sym} 220 1490 1 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 1670 1 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 1080 0 0 {name=M5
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
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 0 {name=M6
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
C {devices/lab_pin.sym} 220 1050 1 0 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 1230 1 1 {name=l11 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 440 0 0 {name=M7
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
C {sky130_fd_pr/nfet_01v8.sym} 200 560 0 0 {name=M8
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
C {devices/lab_pin.sym} 220 410 1 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 590 1 1 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M9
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
C {sky130_fd_pr/nfet_01v8.sym} 200 120 0 0 {name=M10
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
C {devices/lab_pin.sym} 220 -30 1 0 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 150 1 1 {name=l17 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M11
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
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=M12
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
C {sky130_fd_pr/nfet_01v8.sym} 600 120 0 0 {name=M13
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
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M14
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
C {devices/lab_pin.sym} 620 -30 1 0 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 -30 1 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 120 0 1 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 230 1 1 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 360 0 0 {name=M15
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
C {sky130_fd_pr/nfet_01v8.sym} 600 480 0 0 {name=M16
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
C {devices/lab_pin.sym} 620 330 1 0 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 510 1 1 {name=l23 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 680 0 0 {name=M17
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
C {sky130_fd_pr/pfet_01v8.sym} 600 760 0 0 {name=M18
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
C {sky130_fd_pr/nfet_01v8.sym} 600 880 0 0 {name=M19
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
C {sky130_fd_pr/nfet_01v8.sym} 720 880 0 0 {name=M20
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
C {devices/lab_pin.sym} 620 650 1 0 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 760 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 910 1 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 910 1 1 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 1080 0 0 {name=M21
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
C {sky130_fd_pr/pfet_01v8.sym} 720 1080 0 0 {name=M22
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
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=M23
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
C {sky130_fd_pr/nfet_01v8.sym} 600 1280 0 0 {name=M24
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
C {devices/lab_pin.sym} 620 1050 1 0 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 1050 1 0 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 1310 1 1 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 1440 0 0 {name=M25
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
C {sky130_fd_pr/nfet_01v8.sym} 600 1560 0 0 {name=M26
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
C {devices/lab_pin.sym} 620 1410 1 0 {name=l32 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 1590 1 1 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 1760 0 0 {name=M27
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
C {sky130_fd_pr/pfet_01v8.sym} 600 1840 0 0 {name=M28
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
C {sky130_fd_pr/nfet_01v8.sym} 600 1960 0 0 {name=M29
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
C {sky130_fd_pr/nfet_01v8.sym} 720 1960 0 0 {name=M30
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
C {devices/lab_pin.sym} 620 1730 1 0 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 1840 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 1990 1 1 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 1990 1 1 {name=l37 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 2160 0 0 {name=M31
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
C {sky130_fd_pr/nfet_01v8.sym} 600 2280 0 0 {name=M32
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
C {devices/lab_pin.sym} 620 2130 1 0 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 2310 1 1 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=M33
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
C {sky130_fd_pr/nfet_01v8.sym} 960 120 0 0 {name=M34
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
C {devices/lab_pin.sym} 980 -30 1 0 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 150 1 1 {name=l41 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1120 0 0 0 {name=M35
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
C {sky130_fd_pr/nfet_01v8.sym} 1120 120 0 0 {name=M36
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
C {devices/lab_pin.sym} 1140 -30 1 0 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1140 150 1 1 {name=l43 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 360 0 0 {name=M37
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
C {sky130_fd_pr/nfet_01v8.sym} 960 480 0 0 {name=M38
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
C {devices/lab_pin.sym} 980 330 1 0 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 510 1 1 {name=l46 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1120 360 0 0 {name=M39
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
C {sky130_fd_pr/nfet_01v8.sym} 1120 480 0 0 {name=M40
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
C {devices/lab_pin.sym} 1140 330 1 0 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1140 510 1 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 760 0 0 {name=M41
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
C {sky130_fd_pr/nfet_01v8.sym} 960 880 0 0 {name=M42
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
C {devices/lab_pin.sym} 980 730 1 0 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 910 1 1 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1120 760 0 0 {name=M43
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
C {sky130_fd_pr/nfet_01v8.sym} 1120 880 0 0 {name=M44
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
C {devices/lab_pin.sym} 1140 730 1 0 {name=l52 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1140 910 1 1 {name=l53 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 1080 0 0 {name=M45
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
C {sky130_fd_pr/nfet_01v8.sym} 960 1200 0 0 {name=M46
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
C {devices/lab_pin.sym} 980 1050 1 0 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 1230 1 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1120 1080 0 0 {name=M47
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
C {sky130_fd_pr/nfet_01v8.sym} 1120 1200 0 0 {name=M48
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
C {devices/lab_pin.sym} 1140 1050 1 0 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1140 1230 1 1 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 1440 0 0 {name=M49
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
C {sky130_fd_pr/nfet_01v8.sym} 960 1560 0 0 {name=M50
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
C {devices/lab_pin.sym} 980 1410 1 0 {name=l60 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 1590 1 1 {name=l61 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1120 1440 0 0 {name=M51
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
C {sky130_fd_pr/nfet_01v8.sym} 1120 1560 0 0 {name=M52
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
C {devices/lab_pin.sym} 1140 1410 1 0 {name=l62 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1140 1590 1 1 {name=l63 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 1840 0 0 {name=M53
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
C {sky130_fd_pr/nfet_01v8.sym} 960 1960 0 0 {name=M54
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
C {devices/lab_pin.sym} 980 1810 1 0 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 1990 1 1 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1120 1840 0 0 {name=M55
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
C {sky130_fd_pr/nfet_01v8.sym} 1120 1960 0 0 {name=M56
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
C {devices/lab_pin.sym} 1140 1810 1 0 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1140 1990 1 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 2160 0 0 {name=M57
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
C {sky130_fd_pr/nfet_01v8.sym} 960 2280 0 0 {name=M58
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
C {devices/lab_pin.sym} 980 2130 1 0 {name=l70 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 2310 1 1 {name=l71 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1120 2160 0 0 {name=M59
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
C {sky130_fd_pr/nfet_01v8.sym} 1120 2280 0 0 {name=M60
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
C {devices/lab_pin.sym} 1140 2130 1 0 {name=l72 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1140 2310 1 1 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 310 2220 1 0 {name=l75 sig_type=std_logic lab=c0b}
C {devices/lab_wire.sym} 440 1650 0 1 {name=l76 sig_type=std_logic lab=c1b}
C {devices/lab_wire.sym} 400 1520 0 1 {name=l77 sig_type=std_logic lab=c2b}
C {devices/lab_wire.sym} 440 570 0 1 {name=l78 sig_type=std_logic lab=c3b}
C {devices/lab_wire.sym} 400 440 0 1 {name=l79 sig_type=std_logic lab=c4b}
C {devices/lab_wire.sym} 830 60 1 0 {name=l80 sig_type=std_logic lab=t1_d}
C {devices/lab_wire.sym} 620 160 0 1 {name=l81 sig_type=std_logic lab=t1_d_x}
C {devices/lab_wire.sym} 770 420 1 0 {name=l82 sig_type=std_logic lab=t2_d}
C {devices/lab_wire.sym} 620 720 0 1 {name=l83 sig_type=std_logic lab=t3_d_x}
C {devices/lab_wire.sym} 830 820 1 0 {name=l84 sig_type=std_logic lab=t3_d}
C {devices/lab_wire.sym} 830 1140 1 0 {name=l85 sig_type=std_logic lab=m1_d}
C {devices/lab_wire.sym} 620 1240 0 1 {name=l86 sig_type=std_logic lab=m1_d_x}
C {devices/lab_wire.sym} 770 1500 1 0 {name=l87 sig_type=std_logic lab=m2_d}
C {devices/lab_wire.sym} 620 1800 0 1 {name=l88 sig_type=std_logic lab=m3_d_x}
C {devices/lab_wire.sym} 830 1900 1 0 {name=l89 sig_type=std_logic lab=m3_d}
C {devices/lab_wire.sym} 770 2220 1 0 {name=l90 sig_type=std_logic lab=f1_d}
C {devices/lab_wire.sym} 1080 70 0 1 {name=l91 sig_type=std_logic lab=t1_b}
C {devices/lab_wire.sym} 1080 430 0 1 {name=l92 sig_type=std_logic lab=t2_b}
C {devices/lab_wire.sym} 1080 830 0 1 {name=l93 sig_type=std_logic lab=t3_b}
C {devices/lab_wire.sym} 1080 1150 0 1 {name=l94 sig_type=std_logic lab=m1_b}
C {devices/lab_wire.sym} 1080 1510 0 1 {name=l95 sig_type=std_logic lab=m2_b}
C {devices/lab_wire.sym} 1080 1910 0 1 {name=l96 sig_type=std_logic lab=m3_b}
C {devices/lab_wire.sym} 1080 2230 0 1 {name=l97 sig_type=std_logic lab=f1_b}
