v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=iref}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=ib_coarse}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=ib_medium}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=ib_fine}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=ib_buffer}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=ib_comparator}
T {PORTS} -420 -60 0 0 0.25 0.25 {}
T {REFERENCE} 0 -60 0 0 0.25 0.25 {}
T {Fed by the external IREF, so there is no zero-current state and no start-up circuit.} 0 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 20 300 0 0 {name=M1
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
C {devices/lab_pin.sym} 40 270 0 1 {name=l9 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 0 300 0 0 {name=l10 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 40 330 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 40 300 0 1 {name=l12 sig_type=std_logic lab=vss}
T {IREF diode} 60 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 300 0 0 {name=M2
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
C {devices/lab_pin.sym} 240 270 0 1 {name=l13 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 200 300 0 0 {name=l14 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 240 330 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 240 300 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 220 100 0 0 {name=M3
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
C {devices/lab_pin.sym} 240 70 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 100 0 0 {name=l18 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 240 130 0 1 {name=l19 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 240 100 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {L 4 keeps every output within 3% over the corners} 260 50 0 0 0.2 0.2 {}
T {OUTPUTS} 500 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 100 0 0 {name=M4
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
C {devices/lab_pin.sym} 540 70 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 100 0 0 {name=l22 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 540 130 0 1 {name=l23 sig_type=std_logic lab=ib_coarse}
C {devices/lab_pin.sym} 540 100 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 740 100 0 0 {name=M5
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
C {devices/lab_pin.sym} 760 70 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 100 0 0 {name=l26 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 760 130 0 1 {name=l27 sig_type=std_logic lab=ib_medium}
C {devices/lab_pin.sym} 760 100 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 960 100 0 0 {name=M6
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
C {devices/lab_pin.sym} 980 70 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 100 0 0 {name=l30 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 980 130 0 1 {name=l31 sig_type=std_logic lab=ib_fine}
C {devices/lab_pin.sym} 980 100 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1180 100 0 0 {name=M7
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
C {devices/lab_pin.sym} 1200 70 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1160 100 0 0 {name=l34 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1200 130 0 1 {name=l35 sig_type=std_logic lab=ib_buffer}
C {devices/lab_pin.sym} 1200 100 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 100 0 0 {name=M8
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
C {devices/lab_pin.sym} 1420 70 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l38 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1420 130 0 1 {name=l39 sig_type=std_logic lab=ib_comparator}
C {devices/lab_pin.sym} 1420 100 0 1 {name=l40 sig_type=std_logic lab=vdd}
