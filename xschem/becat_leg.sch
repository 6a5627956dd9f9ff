v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {poly on the pad side, so an off leg
passes overshoot to the upper drain only} 40 -260 0 0 0.2 0.2 {}
T {2 um fingers everywhere, one switch bin;
poly 2 um, the banks' own 2.5 um, one
width bias between main network and replica} 40 -200 0 0 0.2 0.2 {}
T {upper gate at vdd: source stops near
vdd - Vt when the pad overshoots} 60 -50 0 0 0.2 0.2 {}
T {lower device takes the code;
2 um fingers, in the kit's 1 to 3 um bin;
replica reaches 8x impedance by fewer
fingers, never narrower ones; fingers
as mult because the kit bins by
total width} 60 50 0 0 0.2 0.2 {}
T {source apart from the body, so the
replica has a vss bus of its own} 60 150 0 0 0.2 0.2 {}
N 0 -180 0 -130 {lab=pad}
N 0 -70 0 -30 {lab=drain}
N 0 30 0 70 {lab=middle}
N 0 130 0 170 {lab=source}
N -60 0 -20 0 {lab=vdd}
N 0 0 40 0 {lab=vss}
N 0 100 40 100 {lab=vss}
N -60 100 -20 100 {lab=gate}
C {sky130_fd_pr/res_generic_po.sym} 0 -100 0 0 {name=R1
W=width
L=length
model=res_generic_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} -20 0 0 0 {name=M1
L=0.15
W=2
nf=1
mult=fingers
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -20 100 0 0 {name=M2
L=0.15
W=2
nf=1
mult=fingers
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {iopin.sym} 0 -180 3 0 {name=p1 lab=pad}
C {ipin.sym} -60 100 0 0 {name=p2 lab=gate}
C {iopin.sym} -60 0 2 0 {name=p3 lab=vdd}
C {iopin.sym} 0 170 1 0 {name=p4 lab=source}
C {iopin.sym} 80 0 0 0 {name=p5 lab=vss}
C {lab_wire.sym} 0 -50 0 0 {name=l1 lab=drain}
C {lab_pin.sym} 40 0 2 0 {name=l3 lab=vss}
N 40 0 80 0 {lab=vss}
C {lab_pin.sym} 40 100 2 0 {name=l4 lab=vss}
C {lab_wire.sym} 0 50 0 0 {name=l2 lab=middle}
