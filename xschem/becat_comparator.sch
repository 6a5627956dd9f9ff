v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {copy of the tap's network, so the kick of the
firing latch is common mode: 2.3 kohm of
res_high_po at the tap's W = 2.85 um, its 2.5 kohm
less zq's 0.2 kohm; 1.59 pF, its 1.47 pF MIM and
the 0.12 pF of its resistors to substrate} -880 -460 0 0 0.2 0.2 {}
T {input pair 64 um2, 8 fingers of 8/1 a side:
0.6 mV pair sigma (3.4 mV um per device, x sqrt 2);
32 um2 drawn read 3.8 mV in one of 12 samples} -560 -80 0 0 0.2 0.2 {}
T {nmos latch 1 um2: 6.1 mV pair sigma,
0.062 of it reaches the input: 0.38 mV} -560 -200 0 0 0.2 0.2 {}
T {pmos latch: under 0.01 of its
8.3 mV reaches the input} -560 -330 0 0 0.2 0.2 {}
T {tail 4/0.5: off while compare is low, no static
current; decision in 1.3 ns at tt and 2.0 ns at
ss_cold with 1 mV of overdrive} 60 110 0 0 0.2 0.2 {}
T {reset to vdd while compare is low} 440 -420 0 0 0.2 0.2 {}
T {two inverters give each latch node the same load
whatever the held decision; a nand input straight
on it loads it by its state, 3.3 mV of hysteresis;
hvt pull-ups: at L = 0.15 um a plain pfet leaks
52 nA at ff_hot} 880 -480 0 0 0.2 0.2 {}
T {nand sr latch: holds the decision through
reset until the logic samples it} 1520 -440 0 0 0.2 0.2 {}
N -700 -330 -700 -350 {lab=plus}
N -700 -270 -700 -250 {lab=plus_gate}
N -720 -300 -740 -300 {lab=vss}
N -700 -130 -700 -150 {lab=plus_gate}
N -700 -70 -700 -50 {lab=vss}
N -220 -300 -240 -300 {lab=latch_minus}
N -180 -300 -160 -300 {lab=vdd}
N -180 -330 -180 -350 {lab=vdd}
N 220 -300 240 -300 {lab=latch_plus}
N 180 -300 160 -300 {lab=vdd}
N 180 -330 180 -350 {lab=vdd}
N -220 -180 -240 -180 {lab=latch_minus}
N -180 -180 -160 -180 {lab=vss}
N 220 -180 240 -180 {lab=latch_plus}
N 180 -180 160 -180 {lab=vss}
N -180 -270 -180 -210 {lab=latch_plus}
N 180 -270 180 -210 {lab=latch_minus}
N -220 -60 -240 -60 {lab=plus_gate}
N -180 -60 -160 -60 {lab=vss}
N 220 -60 240 -60 {lab=minus}
N 180 -60 160 -60 {lab=vss}
N -180 -150 -180 -90 {lab=drain_plus}
N 180 -150 180 -90 {lab=drain_minus}
N -40 60 -60 60 {lab=compare}
N 0 60 20 60 {lab=vss}
N 0 90 0 110 {lab=vss}
N -180 -30 -180 0 {lab=tail}
N 180 -30 180 0 {lab=tail}
N -180 0 180 0 {lab=tail}
N 0 0 0 30 {lab=tail}
N 460 -300 440 -300 {lab=compare}
N 500 -300 520 -300 {lab=vdd}
N 500 -330 500 -350 {lab=vdd}
N 500 -270 500 -250 {lab=latch_plus}
N 680 -300 660 -300 {lab=compare}
N 720 -300 740 -300 {lab=vdd}
N 720 -330 720 -350 {lab=vdd}
N 720 -270 720 -250 {lab=latch_minus}
N 460 -120 440 -120 {lab=compare}
N 500 -120 520 -120 {lab=vdd}
N 500 -150 500 -170 {lab=vdd}
N 500 -90 500 -70 {lab=drain_plus}
N 680 -120 660 -120 {lab=compare}
N 720 -120 740 -120 {lab=vdd}
N 720 -150 720 -170 {lab=vdd}
N 720 -90 720 -70 {lab=drain_minus}
N 920 -300 900 -300 {lab=latch_plus}
N 960 -300 980 -300 {lab=vdd}
N 960 -330 960 -350 {lab=vdd}
N 920 -200 900 -200 {lab=latch_plus}
N 960 -200 980 -200 {lab=vss}
N 960 -170 960 -150 {lab=vss}
N 960 -270 960 -230 {lab=fired_plus}
N 1160 -300 1140 -300 {lab=fired_plus}
N 1200 -300 1220 -300 {lab=vdd}
N 1200 -330 1200 -350 {lab=vdd}
N 1160 -200 1140 -200 {lab=fired_plus}
N 1200 -200 1220 -200 {lab=vss}
N 1200 -170 1200 -150 {lab=vss}
N 1200 -270 1200 -230 {lab=set_low}
N 920 -60 900 -60 {lab=latch_minus}
N 960 -60 980 -60 {lab=vdd}
N 960 -90 960 -110 {lab=vdd}
N 920 40 900 40 {lab=latch_minus}
N 960 40 980 40 {lab=vss}
N 960 70 960 90 {lab=vss}
N 960 -30 960 10 {lab=fired_minus}
N 1160 -60 1140 -60 {lab=fired_minus}
N 1200 -60 1220 -60 {lab=vdd}
N 1200 -90 1200 -110 {lab=vdd}
N 1160 40 1140 40 {lab=fired_minus}
N 1200 40 1220 40 {lab=vss}
N 1200 70 1200 90 {lab=vss}
N 1200 -30 1200 10 {lab=reset_low}
N 1540 -300 1520 -300 {lab=set_low}
N 1580 -300 1600 -300 {lab=vdd}
N 1580 -330 1580 -350 {lab=vdd}
N 1780 -300 1760 -300 {lab=not_decision}
N 1820 -300 1840 -300 {lab=vdd}
N 1820 -330 1820 -350 {lab=vdd}
N 1540 -200 1520 -200 {lab=set_low}
N 1580 -200 1600 -200 {lab=vss}
N 1540 -100 1520 -100 {lab=not_decision}
N 1580 -100 1600 -100 {lab=vss}
N 1580 -70 1580 -50 {lab=vss}
N 1580 -270 1580 -230 {lab=decision}
N 1820 -270 1820 -250 {lab=decision}
N 1580 -250 1820 -250 {lab=decision}
N 1580 -170 1580 -130 {lab=stack_set}
N 1540 100 1520 100 {lab=reset_low}
N 1580 100 1600 100 {lab=vdd}
N 1580 70 1580 50 {lab=vdd}
N 1780 100 1760 100 {lab=decision}
N 1820 100 1840 100 {lab=vdd}
N 1820 70 1820 50 {lab=vdd}
N 1540 200 1520 200 {lab=reset_low}
N 1580 200 1600 200 {lab=vss}
N 1540 300 1520 300 {lab=decision}
N 1580 300 1600 300 {lab=vss}
N 1580 330 1580 350 {lab=vss}
N 1580 130 1580 170 {lab=not_decision}
N 1820 130 1820 150 {lab=not_decision}
N 1580 150 1820 150 {lab=not_decision}
N 1580 230 1580 270 {lab=stack_reset}
C {ipin.sym} -900 -760 0 0 {name=p1 lab=plus}
C {ipin.sym} -900 -720 0 0 {name=p2 lab=minus}
C {ipin.sym} -900 -680 0 0 {name=p3 lab=compare}
C {opin.sym} -900 -640 0 0 {name=p4 lab=decision}
C {iopin.sym} -900 -600 0 0 {name=p5 lab=vdd}
C {iopin.sym} -900 -560 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} -700 -300 0 0 {name=R1
L=18.9
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} -700 -350 2 0 {name=l1 sig_type=std_logic lab=plus}
C {lab_pin.sym} -700 -250 2 0 {name=l2 sig_type=std_logic lab=plus_gate}
C {lab_pin.sym} -740 -300 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -700 -100 0 0 {name=C1 model=cap_mim_m3_1 W=27 L=29.2 MF=1 spiceprefix=X}
C {lab_pin.sym} -700 -150 2 0 {name=l4 sig_type=std_logic lab=plus_gate}
C {lab_pin.sym} -700 -50 2 0 {name=l5 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -200 -300 0 0 {name=M6
L=0.5
W=2
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} -240 -300 0 0 {name=l6 sig_type=std_logic lab=latch_minus}
C {lab_pin.sym} -160 -300 2 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 -350 2 0 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 1 {name=M7
L=0.5
W=2
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 240 -300 2 0 {name=l9 sig_type=std_logic lab=latch_plus}
C {lab_pin.sym} 160 -300 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -350 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -200 -180 0 0 {name=M4
L=0.5
W=2
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -240 -180 0 0 {name=l12 sig_type=std_logic lab=latch_minus}
C {lab_pin.sym} -160 -180 2 0 {name=l13 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -180 0 1 {name=M5
L=0.5
W=2
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 240 -180 2 0 {name=l14 sig_type=std_logic lab=latch_plus}
C {lab_pin.sym} 160 -180 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 -240 2 0 {name=l16 sig_type=std_logic lab=latch_plus}
C {lab_pin.sym} 180 -240 0 0 {name=l17 sig_type=std_logic lab=latch_minus}
C {sky130_fd_pr/nfet_01v8.sym} -200 -60 0 0 {name=M2
L=1
W=64
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -240 -60 0 0 {name=l18 sig_type=std_logic lab=plus_gate}
C {lab_pin.sym} -160 -60 2 0 {name=l19 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -60 0 1 {name=M3
L=1
W=64
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 240 -60 2 0 {name=l20 sig_type=std_logic lab=minus}
C {lab_pin.sym} 160 -60 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 -120 2 0 {name=l22 sig_type=std_logic lab=drain_plus}
C {lab_pin.sym} 180 -120 0 0 {name=l23 sig_type=std_logic lab=drain_minus}
C {sky130_fd_pr/nfet_01v8.sym} -20 60 0 0 {name=M1
L=0.5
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
spiceprefix=X}
C {lab_pin.sym} -60 60 0 0 {name=l24 sig_type=std_logic lab=compare}
C {lab_pin.sym} 20 60 2 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 110 2 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 0 2 0 {name=l27 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 480 -300 0 0 {name=M8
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
spiceprefix=X}
C {lab_pin.sym} 440 -300 0 0 {name=l28 sig_type=std_logic lab=compare}
C {lab_pin.sym} 520 -300 2 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 -350 2 0 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 -250 2 0 {name=l31 sig_type=std_logic lab=latch_plus}
C {sky130_fd_pr/pfet_01v8.sym} 700 -300 0 0 {name=M9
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
spiceprefix=X}
C {lab_pin.sym} 660 -300 0 0 {name=l32 sig_type=std_logic lab=compare}
C {lab_pin.sym} 740 -300 2 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -350 2 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -250 2 0 {name=l35 sig_type=std_logic lab=latch_minus}
C {sky130_fd_pr/pfet_01v8.sym} 480 -120 0 0 {name=M10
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
spiceprefix=X}
C {lab_pin.sym} 440 -120 0 0 {name=l36 sig_type=std_logic lab=compare}
C {lab_pin.sym} 520 -120 2 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 -170 2 0 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 -70 2 0 {name=l39 sig_type=std_logic lab=drain_plus}
C {sky130_fd_pr/pfet_01v8.sym} 700 -120 0 0 {name=M11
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
spiceprefix=X}
C {lab_pin.sym} 660 -120 0 0 {name=l40 sig_type=std_logic lab=compare}
C {lab_pin.sym} 740 -120 2 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -170 2 0 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -70 2 0 {name=l43 sig_type=std_logic lab=drain_minus}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 940 -300 0 0 {name=M12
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
model=pfet_01v8_hvt
spiceprefix=X}
C {lab_pin.sym} 900 -300 0 0 {name=l44 sig_type=std_logic lab=latch_plus}
C {lab_pin.sym} 980 -300 2 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 -350 2 0 {name=l46 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 940 -200 0 0 {name=M13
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
spiceprefix=X}
C {lab_pin.sym} 900 -200 0 0 {name=l47 sig_type=std_logic lab=latch_plus}
C {lab_pin.sym} 980 -200 2 0 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 -150 2 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 -250 2 0 {name=l50 sig_type=std_logic lab=fired_plus}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1180 -300 0 0 {name=M14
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
model=pfet_01v8_hvt
spiceprefix=X}
C {lab_pin.sym} 1140 -300 0 0 {name=l51 sig_type=std_logic lab=fired_plus}
C {lab_pin.sym} 1220 -300 2 0 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 -350 2 0 {name=l53 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1180 -200 0 0 {name=M15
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
spiceprefix=X}
C {lab_pin.sym} 1140 -200 0 0 {name=l54 sig_type=std_logic lab=fired_plus}
C {lab_pin.sym} 1220 -200 2 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 -150 2 0 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 -250 2 0 {name=l57 sig_type=std_logic lab=set_low}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 940 -60 0 0 {name=M16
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
model=pfet_01v8_hvt
spiceprefix=X}
C {lab_pin.sym} 900 -60 0 0 {name=l58 sig_type=std_logic lab=latch_minus}
C {lab_pin.sym} 980 -60 2 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 -110 2 0 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 940 40 0 0 {name=M17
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
spiceprefix=X}
C {lab_pin.sym} 900 40 0 0 {name=l61 sig_type=std_logic lab=latch_minus}
C {lab_pin.sym} 980 40 2 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 90 2 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 -10 2 0 {name=l64 sig_type=std_logic lab=fired_minus}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1180 -60 0 0 {name=M18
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
model=pfet_01v8_hvt
spiceprefix=X}
C {lab_pin.sym} 1140 -60 0 0 {name=l65 sig_type=std_logic lab=fired_minus}
C {lab_pin.sym} 1220 -60 2 0 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 -110 2 0 {name=l67 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1180 40 0 0 {name=M19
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
spiceprefix=X}
C {lab_pin.sym} 1140 40 0 0 {name=l68 sig_type=std_logic lab=fired_minus}
C {lab_pin.sym} 1220 40 2 0 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 90 2 0 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 -10 2 0 {name=l71 sig_type=std_logic lab=reset_low}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1560 -300 0 0 {name=M20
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
model=pfet_01v8_hvt
spiceprefix=X}
C {lab_pin.sym} 1520 -300 0 0 {name=l72 sig_type=std_logic lab=set_low}
C {lab_pin.sym} 1600 -300 2 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 -350 2 0 {name=l74 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 -300 0 0 {name=M21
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
model=pfet_01v8_hvt
spiceprefix=X}
C {lab_pin.sym} 1760 -300 0 0 {name=l75 sig_type=std_logic lab=not_decision}
C {lab_pin.sym} 1840 -300 2 0 {name=l76 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 -350 2 0 {name=l77 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -200 0 0 {name=M22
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
C {lab_pin.sym} 1520 -200 0 0 {name=l78 sig_type=std_logic lab=set_low}
C {lab_pin.sym} 1600 -200 2 0 {name=l79 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -100 0 0 {name=M23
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
C {lab_pin.sym} 1520 -100 0 0 {name=l80 sig_type=std_logic lab=not_decision}
C {lab_pin.sym} 1600 -100 2 0 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 -50 2 0 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 -250 2 0 {name=l83 sig_type=std_logic lab=decision}
C {lab_pin.sym} 1580 -150 2 0 {name=l84 sig_type=std_logic lab=stack_set}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1560 100 0 0 {name=M24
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
model=pfet_01v8_hvt
spiceprefix=X}
C {lab_pin.sym} 1520 100 0 0 {name=l85 sig_type=std_logic lab=reset_low}
C {lab_pin.sym} 1600 100 2 0 {name=l86 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 50 2 0 {name=l87 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 100 0 0 {name=M25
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
model=pfet_01v8_hvt
spiceprefix=X}
C {lab_pin.sym} 1760 100 0 0 {name=l88 sig_type=std_logic lab=decision}
C {lab_pin.sym} 1840 100 2 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 50 2 0 {name=l90 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 200 0 0 {name=M26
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
C {lab_pin.sym} 1520 200 0 0 {name=l91 sig_type=std_logic lab=reset_low}
C {lab_pin.sym} 1600 200 2 0 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 300 0 0 {name=M27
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
C {lab_pin.sym} 1520 300 0 0 {name=l93 sig_type=std_logic lab=decision}
C {lab_pin.sym} 1600 300 2 0 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 350 2 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 150 2 0 {name=l96 sig_type=std_logic lab=not_decision}
C {lab_pin.sym} 1580 250 2 0 {name=l97 sig_type=std_logic lab=stack_reset}
