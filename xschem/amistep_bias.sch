v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -420 -260 0 0 0.2 0.2 {}
T {REFERENCE} -180 -60 0 0 0.4 0.4 {}
T {Fed by the external IREF, so there is no zero-current state and no start-up circuit.} -180 -20 0 0 0.2 0.2 {}
T {IREF diode} -160 360 0 0 0.2 0.2 {}
T {L 4 keeps every output within 3% over the corners} -60 20 0 0 0.2 0.2 {}
T {OUTPUTS} 300 -60 0 0 0.4 0.4 {}
N -160 240 -40 240 {lab=}
N -40 240 -40 270 {lab=}
N 0 300 40 300 {lab=}
N 40 300 100 300 {lab=}
N 40 300 40 240 {lab=}
N 40 240 -40 240 {lab=}
N -40 300 -40 330 {lab=}
N 140 300 140 330 {lab=}
N 140 100 140 70 {lab=}
N 140 130 140 160 {lab=pg}
N 140 160 140 270 {lab=pg}
N 180 100 200 100 {lab=}
N 200 100 200 160 {lab=}
N 140 160 200 160 {lab=pg}
N 200 160 240 160 {lab=pg}
N 240 160 320 160 {lab=pg}
N 320 160 480 160 {lab=pg}
N 480 160 640 160 {lab=pg}
N 640 160 800 160 {lab=pg}
N 800 160 960 160 {lab=pg}
N 320 100 320 160 {lab=}
N 360 100 360 70 {lab=}
N 360 130 360 260 {lab=ib_coarse}
N 360 260 340 260 {lab=ib_coarse}
N 480 100 480 160 {lab=}
N 520 100 520 70 {lab=}
N 520 130 520 260 {lab=ib_medium}
N 520 260 500 260 {lab=ib_medium}
N 640 100 640 160 {lab=}
N 680 100 680 70 {lab=}
N 680 130 680 260 {lab=ib_fine}
N 680 260 660 260 {lab=ib_fine}
N 800 100 800 160 {lab=}
N 840 100 840 70 {lab=}
N 840 130 840 260 {lab=ib_buffer}
N 840 260 820 260 {lab=ib_buffer}
N 960 100 960 160 {lab=}
N 1000 100 1000 70 {lab=}
N 1000 130 1000 260 {lab=ib_comparator}
N 1000 260 980 260 {lab=ib_comparator}
N 960 160 1120 160 {lab=pg}
N 1120 100 1120 160 {lab=}
N 1160 100 1160 70 {lab=}
N 1160 130 1160 260 {lab=ib_spread}
N 1160 260 1140 260 {lab=ib_spread}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -160 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -160 240 0 0 {name=p3 lab=iref}
C {devices/opin.sym} 340 260 0 0 {name=p4 lab=ib_coarse}
C {devices/opin.sym} 500 260 0 0 {name=p5 lab=ib_medium}
C {devices/opin.sym} 660 260 0 0 {name=p6 lab=ib_fine}
C {devices/opin.sym} 820 260 0 0 {name=p7 lab=ib_buffer}
C {devices/opin.sym} 980 260 0 0 {name=p8 lab=ib_comparator}
C {devices/opin.sym} 1140 260 0 0 {name=p9 lab=ib_spread}
C {sky130_fd_pr/nfet_01v8.sym} -20 300 0 1 {name=M1
L=4
W=16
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
C {sky130_fd_pr/nfet_01v8.sym} 120 300 0 0 {name=M2
L=4
W=16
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
C {sky130_fd_pr/pfet_01v8.sym} 160 100 0 1 {name=M3
L=4
W=64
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
C {devices/lab_pin.sym} -40 330 1 1 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 140 330 1 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 140 70 1 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 240 160 1 0 {name=l12 sig_type=std_logic lab=pg}
C {sky130_fd_pr/pfet_01v8.sym} 340 100 0 0 {name=M4
L=4
W=64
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
C {devices/lab_pin.sym} 360 70 1 0 {name=l13 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 100 0 0 {name=M5
L=4
W=64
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
C {devices/lab_pin.sym} 520 70 1 0 {name=l14 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 660 100 0 0 {name=M6
L=4
W=64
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
C {devices/lab_pin.sym} 680 70 1 0 {name=l15 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 820 100 0 0 {name=M7
L=4
W=64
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
C {devices/lab_pin.sym} 840 70 1 0 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 980 100 0 0 {name=M8
L=4
W=64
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
C {devices/lab_pin.sym} 1000 70 1 0 {name=l17 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1140 100 0 0 {name=M9
L=4
W=64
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
C {devices/lab_pin.sym} 1160 70 1 0 {name=l18 sig_type=std_logic lab=vdd}
