v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {enable buffer; hvt pull-ups, so
it leaks pA while off} -20 -260 0 0 0.2 0.2 {}
T {M3 charges the 1 pF gate of M6; the tap
settles to 0.1% in 45 ns or less, 300 ns allowed} -20 320 0 0 0.2 0.2 {}
T {upper switch: 3.9 ohm at ss 1.62 V, under 0.1%
of a half; no leakage in power-down
because M7 holds both its ends at vdd;
drawn as one row of 60 fingers of 20 um} 360 -470 0 0 0.2 0.2 {}
T {halves of 3 x 15 kohm in parallel, 1110 um2 each;
W = 2.85 um is one of the kit's drawn widths;
tap mismatch 3 sigma about 0.1% of vdd/2;
0.18 mA at tt 1.8 V; drawn in one row as
dummy R1 R4 R5 R2 R3 R6 dummy, tap at the top} 900 -260 0 0 0.2 0.2 {}
T {lower switch: 3.7 ohm at ss_hot 1.62 V;
L = 0.25 um leaks 3 nA at ff_hot, about
an eighth of an equal switch at 0.15 um;
drawn as one row of 24 fingers of 20 um} 360 260 0 0 0.2 0.2 {}
T {keeper: holds the tap at vdd while off,
the level of zq in power-down; long
so its off current stays under 1 pA;
W = 1 takes two straps over its diffusion,
L = 1.2 keeps W/L of the first 0.42 / 0.5} 1160 -420 0 0 0.2 0.2 {}
T {1.47 pF (1.30 to 1.66 pF over corners)
takes the comparator kickback; the
comparator copies it on the zq side} 1160 40 0 0 0.2 0.2 {}
N 120 -120 150 -120 {lab=vdd}
N 120 -20 150 -20 {lab=vss}
N 120 160 150 160 {lab=vdd}
N 120 260 150 260 {lab=vss}
N 500 -320 530 -320 {lab=vdd}
N 500 180 530 180 {lab=vss}
N 1100 -340 1130 -340 {lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 -120 0 0 {name=M1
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
model=pfet_01v8_hvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 -20 0 0 {name=M2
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
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 160 0 0 {name=M3
L=0.15
W=4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 260 0 0 {name=M4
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
C {sky130_fd_pr/pfet_01v8.sym} 480 -320 0 0 {name=M5
L=0.15
W=1200
nf=60
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 600 -180 0 0 {name=R1
W=2.85
L=130
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 720 -180 0 0 {name=R2
W=2.85
L=130
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 840 -180 0 0 {name=R3
W=2.85
L=130
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 600 20 0 0 {name=R4
W=2.85
L=130
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 720 20 0 0 {name=R5
W=2.85
L=130
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 840 20 0 0 {name=R6
W=2.85
L=130
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 480 180 0 0 {name=M6
L=0.25
W=480
nf=24
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -340 0 0 {name=M7
L=1.2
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 80 0 0 {name=C1 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {ipin.sym} -140 -440 0 0 {name=p1 lab=enable}
C {iopin.sym} -140 -400 0 0 {name=p2 lab=tap}
C {iopin.sym} -140 -360 0 0 {name=p3 lab=vdd}
C {iopin.sym} -140 -320 0 0 {name=p4 lab=vss}
C {lab_pin.sym} 120 -90 2 0 {name=l1 sig_type=std_logic lab=disable}
C {lab_pin.sym} 120 -150 2 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 -120 0 0 {name=l3 sig_type=std_logic lab=enable}
C {lab_pin.sym} 150 -120 2 0 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 -50 2 0 {name=l5 sig_type=std_logic lab=disable}
C {lab_pin.sym} 120 10 2 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 -20 0 0 {name=l7 sig_type=std_logic lab=enable}
C {lab_pin.sym} 150 -20 2 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 190 2 0 {name=l9 sig_type=std_logic lab=enabled}
C {lab_pin.sym} 120 130 2 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 160 0 0 {name=l11 sig_type=std_logic lab=disable}
C {lab_pin.sym} 150 160 2 0 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 230 2 0 {name=l13 sig_type=std_logic lab=enabled}
C {lab_pin.sym} 120 290 2 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 260 0 0 {name=l15 sig_type=std_logic lab=disable}
C {lab_pin.sym} 150 260 2 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 -290 2 0 {name=l17 sig_type=std_logic lab=top}
C {lab_pin.sym} 500 -350 2 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 -320 0 0 {name=l19 sig_type=std_logic lab=disable}
C {lab_pin.sym} 530 -320 2 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 -210 3 0 {name=l21 sig_type=std_logic lab=top}
C {lab_pin.sym} 600 -150 1 0 {name=l22 sig_type=std_logic lab=tap}
C {lab_pin.sym} 580 -180 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 -210 3 0 {name=l24 sig_type=std_logic lab=top}
C {lab_pin.sym} 720 -150 1 0 {name=l25 sig_type=std_logic lab=tap}
C {lab_pin.sym} 700 -180 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 -210 3 0 {name=l27 sig_type=std_logic lab=top}
C {lab_pin.sym} 840 -150 1 0 {name=l28 sig_type=std_logic lab=tap}
C {lab_pin.sym} 820 -180 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 -10 3 0 {name=l30 sig_type=std_logic lab=tap}
C {lab_pin.sym} 600 50 1 0 {name=l31 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 580 20 0 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 -10 3 0 {name=l33 sig_type=std_logic lab=tap}
C {lab_pin.sym} 720 50 1 0 {name=l34 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 700 20 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 -10 3 0 {name=l36 sig_type=std_logic lab=tap}
C {lab_pin.sym} 840 50 1 0 {name=l37 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 820 20 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 150 2 0 {name=l39 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 500 210 2 0 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 180 0 0 {name=l41 sig_type=std_logic lab=enabled}
C {lab_pin.sym} 530 180 2 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 -310 2 0 {name=l43 sig_type=std_logic lab=tap}
C {lab_pin.sym} 1100 -370 2 0 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 -340 0 0 {name=l45 sig_type=std_logic lab=enabled}
C {lab_pin.sym} 1130 -340 2 0 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 50 3 0 {name=l47 sig_type=std_logic lab=tap}
C {lab_pin.sym} 1100 110 1 0 {name=l48 sig_type=std_logic lab=vss}
