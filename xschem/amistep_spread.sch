v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -420 -360 0 0 0.2 0.2 {}
T {s3 is the MSB; the select changes only while clk is low} -420 -220 0 0 0.2 0.2 {}
T {BIAS} -200 -200 0 0 0.4 0.4 {}
T {ibias 10 uA from amistep_bias lands on the diode M1; M2 copies it into the pfet diode M3,} -200 -160 0 0 0.2 0.2 {}
T {and M4 (4 units) sources 40 uA into the ramp. L 2 keeps the copies within a few % over the ramp's swing.} -200 -140 0 0 0.2 0.2 {}
T {diode, 4/2} -60 250 0 0 0.2 0.2 {}
T {1:1 copy, 4/2} 160 250 0 0 0.2 0.2 {}
T {diode 8/2} 250 30 0 0 0.2 0.2 {}
T {4 units of 8/2: 40 uA} 470 30 0 0 0.2 0.2 {}
T {into the ramp} 470 50 0 0 0.2 0.2 {}
T {206 fF, holds pd against the} 320 240 0 0 0.2 0.2 {}
T {ramp's kick through M4's Cgd} 320 260 0 0 0.2 0.2 {}
T {CLOCK BUFFER} -200 420 0 0 0.4 0.4 {}
T {rst is clk inverted with three stages, so the ramp is released after clkp is high.} -200 460 0 0 0.2 0.2 {}
T {1/0.5, light on clk} -40 720 0 0 0.2 0.2 {}
T {2/1} 140 720 0 0 0.2 0.2 {}
T {2/1, drives the reset gate} 300 720 0 0 0.2 0.2 {}
T {RAMP AND CAPACITOR BANK} 700 -200 0 0 0.4 0.4 {}
T {While clk is low, M11 holds the ramp at vss. From clk rising, 40 uA charges C2 plus each bank unit whose} 700 -160 0 0 0.2 0.2 {}
T {switch is on, so the ramp reaches the detector's threshold V in C V / I: 0.61 ns a unit at tt.} 700 -140 0 0 0.2 0.2 {}
T {Every bank unit is the same C and switch, so the charge the parasitics take scales with the bit.} 700 -120 0 0 0.2 0.2 {}
T {reset, 2/0.15: ramp at} 740 170 0 0 0.2 0.2 {}
T {tens of mV with 40 uA} 740 190 0 0 0.2 0.2 {}
T {fixed part, sets} 900 170 0 0 0.2 0.2 {}
T {delay(0) near 1.5 ns} 900 190 0 0 0.2 0.2 {}
T {bit 0: 1 unit} 1100 260 0 0 0.2 0.2 {}
T {bit 1: 2 units} 1300 260 0 0 0.2 0.2 {}
T {bit 2: 4 units} 1500 260 0 0 0.2 0.2 {}
T {bit 3: 8 units} 1700 260 0 0 0.2 0.2 {}
T {unit: 3.44 x 3.44 um MIM (about 28 fF at tt), top plate on the ramp, bottom plate on its own 1/0.15 switch} 1040 300 0 0 0.2 0.2 {}
T {(a 1 kohm class switch keeps the unit's RC to tens of ps). An off unit's bottom plate floats above vss} 1040 320 0 0 0.2 0.2 {}
T {with the ramp, so its switch stays off; nothing moves when a switch changes with the ramp held at vss.} 1040 340 0 0 0.2 0.2 {}
T {DETECTOR AND OUTPUT} 2200 -200 0 0 0.4 0.4 {}
T {M16/M17 trips as the ramp rises through its threshold. The strong pfet puts the threshold near} 2200 -160 0 0 0.2 0.2 {}
T {vdd - |Vtp|, which falls at ss and 1.62 V where the MIM caps are high, and so offsets part of them.} 2200 -140 0 0 0.2 0.2 {}
T {clkd = ramp detected AND clkp, so clkd falls with clk, whatever the ramp, and is low whenever clk is low.} 2200 -120 0 0 0.2 0.2 {}
T {4/0.42, threshold} 2260 200 0 0 0.2 0.2 {}
T {1/0.5, sharpens} 2440 200 0 0 0.2 0.2 {}
T {NAND, 1/1 each} 2800 290 0 0 0.2 0.2 {}
T {2/1, edges near 0.1 ns} 3040 150 0 0 0.2 0.2 {}
T {into the comparator's clk} 3040 170 0 0 0.2 0.2 {}
N -160 120 20 120 {lab=ibias}
N 20 120 20 150 {lab=ibias}
N -20 180 -40 180 {lab=ibias}
N -40 180 -40 120 {lab=ibias}
N 180 180 140 180 {lab=ibias}
N 140 180 140 120 {lab=ibias}
N 20 120 140 120 {lab=ibias}
N 20 180 20 210 {lab=}
N 20 210 20 240 {lab=}
N 220 180 220 210 {lab=}
N 220 210 220 240 {lab=}
N 220 70 220 150 {lab=pd}
N 220 40 220 10 {lab=}
N 220 10 220 -20 {lab=}
N 180 40 140 40 {lab=pd}
N 140 40 140 100 {lab=pd}
N 140 100 220 100 {lab=pd}
N 220 100 360 100 {lab=pd}
N 360 100 360 40 {lab=pd}
N 360 40 400 40 {lab=pd}
N 440 40 440 10 {lab=}
N 440 10 440 -20 {lab=}
N 440 70 440 130 {lab=ramp}
N 300 100 300 190 {lab=pd}
N 300 250 300 280 {lab=}
N 20 560 20 530 {lab=}
N 20 530 20 500 {lab=}
N 20 680 20 710 {lab=}
N 20 710 20 740 {lab=}
N -20 560 -40 560 {lab=clk}
N -40 560 -40 620 {lab=clk}
N -40 620 -40 680 {lab=clk}
N -40 680 -20 680 {lab=clk}
N 20 590 20 620 {lab=clkn}
N 20 620 20 650 {lab=clkn}
N 20 620 60 620 {lab=clkn}
N -200 620 -40 620 {lab=clk}
N 180 560 180 530 {lab=}
N 180 530 180 500 {lab=}
N 180 680 180 710 {lab=}
N 180 710 180 740 {lab=}
N 140 560 120 560 {lab=clkn}
N 120 560 120 620 {lab=clkn}
N 120 620 120 680 {lab=clkn}
N 120 680 140 680 {lab=clkn}
N 180 590 180 620 {lab=clkp}
N 180 620 180 650 {lab=clkp}
N 180 620 220 620 {lab=clkp}
N 60 620 120 620 {lab=clkn}
N 340 560 340 530 {lab=}
N 340 530 340 500 {lab=}
N 340 680 340 710 {lab=}
N 340 710 340 740 {lab=}
N 300 560 280 560 {lab=clkp}
N 280 560 280 620 {lab=clkp}
N 280 620 280 680 {lab=clkp}
N 280 680 300 680 {lab=clkp}
N 340 590 340 620 {lab=rst}
N 340 620 340 650 {lab=rst}
N 340 620 380 620 {lab=rst}
N 220 620 280 620 {lab=clkp}
N 210 620 210 760 {lab=clkp}
N 380 620 420 620 {lab=rst}
N 700 0 2000 0 {lab=ramp}
N 800 60 800 0 {lab=ramp}
N 800 90 800 120 {lab=}
N 800 120 800 150 {lab=}
N 760 90 730 90 {lab=rst}
N 940 30 940 0 {lab=ramp}
N 940 90 940 120 {lab=}
N 1140 30 1140 0 {lab=ramp}
N 1140 90 1140 150 {lab=b0}
N 1140 180 1140 210 {lab=}
N 1140 210 1140 240 {lab=}
N 1040 180 1100 180 {lab=s0}
N 1340 30 1340 0 {lab=ramp}
N 1340 90 1340 150 {lab=b1}
N 1340 180 1340 210 {lab=}
N 1340 210 1340 240 {lab=}
N 1240 180 1300 180 {lab=s1}
N 1540 30 1540 0 {lab=ramp}
N 1540 90 1540 150 {lab=b2}
N 1540 180 1540 210 {lab=}
N 1540 210 1540 240 {lab=}
N 1440 180 1500 180 {lab=s2}
N 1740 30 1740 0 {lab=ramp}
N 1740 90 1740 150 {lab=b3}
N 1740 180 1740 210 {lab=}
N 1740 210 1740 240 {lab=}
N 1640 180 1700 180 {lab=s3}
N 2320 40 2320 10 {lab=}
N 2320 10 2320 -20 {lab=}
N 2320 160 2320 190 {lab=}
N 2320 190 2320 220 {lab=}
N 2280 40 2260 40 {lab=ramp}
N 2260 40 2260 100 {lab=ramp}
N 2260 100 2260 160 {lab=ramp}
N 2260 160 2280 160 {lab=ramp}
N 2320 70 2320 100 {lab=x1}
N 2320 100 2320 130 {lab=x1}
N 2320 100 2360 100 {lab=x1}
N 2000 0 2000 100 {lab=ramp}
N 2000 100 2260 100 {lab=ramp}
N 2500 40 2500 10 {lab=}
N 2500 10 2500 -20 {lab=}
N 2500 160 2500 190 {lab=}
N 2500 190 2500 220 {lab=}
N 2460 40 2440 40 {lab=x1}
N 2440 40 2440 100 {lab=x1}
N 2440 100 2440 160 {lab=x1}
N 2440 160 2460 160 {lab=x1}
N 2500 70 2500 100 {lab=x2}
N 2500 100 2500 130 {lab=x2}
N 2500 100 2540 100 {lab=x2}
N 2360 100 2440 100 {lab=x1}
N 2780 -20 2780 -50 {lab=}
N 2780 -50 2780 -80 {lab=}
N 2920 -20 2920 -50 {lab=}
N 2920 -50 2920 -80 {lab=}
N 2920 220 2920 250 {lab=}
N 2920 250 2920 280 {lab=}
N 2780 10 2780 50 {lab=y}
N 2780 50 2920 50 {lab=y}
N 2920 10 2920 50 {lab=y}
N 2920 50 2920 90 {lab=y}
N 2920 150 2920 190 {lab=na}
N 2540 100 2700 100 {lab=x2}
N 2700 100 2700 -20 {lab=x2}
N 2700 -20 2740 -20 {lab=x2}
N 2700 100 2700 120 {lab=x2}
N 2700 120 2880 120 {lab=x2}
N 2880 -20 2860 -20 {lab=clkp}
N 2880 220 2860 220 {lab=clkp}
N 3100 -10 3100 -40 {lab=}
N 3100 -40 3100 -70 {lab=}
N 3100 110 3100 140 {lab=}
N 3100 140 3100 170 {lab=}
N 3060 -10 3040 -10 {lab=y}
N 3040 -10 3040 50 {lab=y}
N 3040 50 3040 110 {lab=y}
N 3040 110 3060 110 {lab=y}
N 3100 20 3100 50 {lab=clkd}
N 3100 50 3100 80 {lab=clkd}
N 3100 50 3140 50 {lab=clkd}
N 2920 50 3040 50 {lab=y}
N 3140 50 3180 50 {lab=clkd}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -260 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -160 120 0 0 {name=p9 lab=ibias}
C {sky130_fd_pr/nfet_01v8.sym} 0 180 0 0 {name=M1
L=2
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
C {sky130_fd_pr/nfet_01v8.sym} 200 180 0 0 {name=M2
L=2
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
C {devices/lab_pin.sym} 20 240 1 1 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 240 1 1 {name=l2 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 40 0 0 {name=M3
L=2
W=8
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
C {devices/lab_pin.sym} 220 -20 1 0 {name=l3 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 420 40 0 0 {name=M4[3:0]
L=2
W=8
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
C {devices/lab_pin.sym} 440 -20 1 0 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 130 3 0 {name=l5 sig_type=std_logic lab=ramp}
C {devices/lab_wire.sym} 300 100 1 0 {name=l6 sig_type=std_logic lab=pd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 220 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 280 1 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/ipin.sym} -200 620 0 0 {name=p3 lab=clk}
C {sky130_fd_pr/pfet_01v8.sym} 0 560 0 0 {name=M5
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
C {sky130_fd_pr/nfet_01v8.sym} 0 680 0 0 {name=M6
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
C {devices/lab_pin.sym} 20 500 1 0 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 740 1 1 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 160 560 0 0 {name=M7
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
C {sky130_fd_pr/nfet_01v8.sym} 160 680 0 0 {name=M8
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
C {devices/lab_pin.sym} 180 500 1 0 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 740 1 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 90 620 1 0 {name=l12 sig_type=std_logic lab=clkn}
C {sky130_fd_pr/pfet_01v8.sym} 320 560 0 0 {name=M9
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
C {sky130_fd_pr/nfet_01v8.sym} 320 680 0 0 {name=M10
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
C {devices/lab_pin.sym} 340 500 1 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 740 1 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 210 760 3 1 {name=l15 sig_type=std_logic lab=clkp}
C {devices/lab_pin.sym} 420 620 0 1 {name=l16 sig_type=std_logic lab=rst}
C {devices/lab_wire.sym} 1000 0 3 0 {name=l17 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 700 0 0 0 {name=l18 sig_type=std_logic lab=ramp}
C {sky130_fd_pr/nfet_01v8.sym} 780 90 0 0 {name=M11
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
C {devices/lab_pin.sym} 800 150 1 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 730 90 0 0 {name=l20 sig_type=std_logic lab=rst}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 60 0 0 {name=C2 model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 940 120 1 1 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 60 0 0 {name=C3 model=cap_mim_m3_1 W=3.44 L=3.44 MF=1 spiceprefix=X}
C {devices/lab_wire.sym} 1140 120 3 1 {name=l22 sig_type=std_logic lab=b0}
C {sky130_fd_pr/nfet_01v8.sym} 1120 180 0 0 {name=M12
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
C {devices/lab_pin.sym} 1140 240 1 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/ipin.sym} 1040 180 0 0 {name=p4 lab=s0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 60 0 0 {name=C4[1:0] model=cap_mim_m3_1 W=3.44 L=3.44 MF=1 spiceprefix=X}
C {devices/lab_wire.sym} 1340 120 3 1 {name=l24 sig_type=std_logic lab=b1}
C {sky130_fd_pr/nfet_01v8.sym} 1320 180 0 0 {name=M13[1:0]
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
C {devices/lab_pin.sym} 1340 240 1 1 {name=l25 sig_type=std_logic lab=vss}
C {devices/ipin.sym} 1240 180 0 0 {name=p5 lab=s1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 60 0 0 {name=C5[3:0] model=cap_mim_m3_1 W=3.44 L=3.44 MF=1 spiceprefix=X}
C {devices/lab_wire.sym} 1540 120 3 1 {name=l26 sig_type=std_logic lab=b2}
C {sky130_fd_pr/nfet_01v8.sym} 1520 180 0 0 {name=M14[3:0]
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
C {devices/lab_pin.sym} 1540 240 1 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/ipin.sym} 1440 180 0 0 {name=p6 lab=s2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 60 0 0 {name=C6[7:0] model=cap_mim_m3_1 W=3.44 L=3.44 MF=1 spiceprefix=X}
C {devices/lab_wire.sym} 1740 120 3 1 {name=l28 sig_type=std_logic lab=b3}
C {sky130_fd_pr/nfet_01v8.sym} 1720 180 0 0 {name=M15[7:0]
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
C {devices/lab_pin.sym} 1740 240 1 1 {name=l29 sig_type=std_logic lab=vss}
C {devices/ipin.sym} 1640 180 0 0 {name=p7 lab=s3}
C {sky130_fd_pr/pfet_01v8.sym} 2300 40 0 0 {name=M16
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
C {sky130_fd_pr/nfet_01v8.sym} 2300 160 0 0 {name=M17
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 2320 -20 1 0 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2320 220 1 1 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2480 40 0 0 {name=M18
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
C {sky130_fd_pr/nfet_01v8.sym} 2480 160 0 0 {name=M19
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
C {devices/lab_pin.sym} 2500 -20 1 0 {name=l32 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2500 220 1 1 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 2360 100 3 0 {name=l34 sig_type=std_logic lab=x1}
C {sky130_fd_pr/pfet_01v8.sym} 2760 -20 0 0 {name=M20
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
C {sky130_fd_pr/pfet_01v8.sym} 2900 -20 0 0 {name=M21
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
C {sky130_fd_pr/nfet_01v8.sym} 2900 120 0 0 {name=M22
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
C {sky130_fd_pr/nfet_01v8.sym} 2900 220 0 0 {name=M23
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
C {devices/lab_pin.sym} 2780 -80 1 0 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2920 -80 1 0 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2920 280 1 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2920 120 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 2920 170 0 1 {name=l39 sig_type=std_logic lab=na}
C {devices/lab_wire.sym} 2700 60 3 0 {name=l40 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 2860 -20 0 0 {name=l41 sig_type=std_logic lab=clkp}
C {devices/lab_pin.sym} 2860 220 0 0 {name=l42 sig_type=std_logic lab=clkp}
C {sky130_fd_pr/pfet_01v8.sym} 3080 -10 0 0 {name=M24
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
C {sky130_fd_pr/nfet_01v8.sym} 3080 110 0 0 {name=M25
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
C {devices/lab_pin.sym} 3100 -70 1 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3100 170 1 1 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 2960 50 3 0 {name=l45 sig_type=std_logic lab=y}
C {devices/opin.sym} 3180 50 0 0 {name=p8 lab=clkd}
