v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {one fixed cell: nfet 1 um and pfet_01v8_hvt 3 um
at L = 0.15 um in both stages; 3:1 keeps the
rising edge (leg on) about twice the falling one} -20 -260 0 0 0.2 0.2 {}
T {hvt pull-ups: held low at ff_hot a driver
leaks under 0.1 nA, where pfet_01v8 at
L = 0.15 um leaks 30 to 55 nA/um} 300 -260 0 0 0.2 0.2 {}
T {first stage drives the second alone,
a fanout of 1} -20 120 0 0 0.2 0.2 {}
T {second stage: bank5's 96 switch gates of
2 um and their drawn wiring, 10-90% edge
2.0 ns at tt, 3.1 ns at ss_cold (limit 10 ns);
a heavier net gets more instances} 300 120 0 0 0.2 0.2 {}
N 120 -30 120 -40 {lab=middle}
N 120 -60 150 -60 {lab=vdd}
N 120 10 120 20 {lab=middle}
N 120 40 150 40 {lab=vss}
N 120 -30 120 10 {lab=middle}
N 420 -30 420 -40 {lab=output}
N 420 -60 450 -60 {lab=vdd}
N 420 10 420 20 {lab=output}
N 420 40 450 40 {lab=vss}
N 420 -30 420 10 {lab=output}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 -60 0 0 {name=M1
L=0.15
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 40 0 0 {name=M2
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
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 -60 0 0 {name=M3
L=0.15
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 40 0 0 {name=M4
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
spiceprefix=X}
C {ipin.sym} -140 -200 0 0 {name=p1 lab=input}
C {opin.sym} -100 -160 0 0 {name=p2 lab=output}
C {iopin.sym} -140 -120 0 0 {name=p3 lab=vdd}
C {iopin.sym} -140 -80 0 0 {name=p4 lab=vss}
C {lab_pin.sym} 120 -90 2 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 -60 0 0 {name=l2 sig_type=std_logic lab=input}
C {lab_pin.sym} 150 -60 2 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 70 2 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 40 0 0 {name=l5 sig_type=std_logic lab=input}
C {lab_pin.sym} 150 40 2 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 -10 2 0 {name=l7 sig_type=std_logic lab=middle}
C {lab_pin.sym} 420 -90 2 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -60 0 0 {name=l9 sig_type=std_logic lab=middle}
C {lab_pin.sym} 450 -60 2 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 70 2 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 40 0 0 {name=l12 sig_type=std_logic lab=middle}
C {lab_pin.sym} 450 40 2 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -10 2 0 {name=l14 sig_type=std_logic lab=output}
