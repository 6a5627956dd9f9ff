* three fingers of one stack, one drawn the other way round, and a lone one
.subckt pair pad gate vss
X0 middle gate vss vss sky130_fd_pr__nfet_01v8 ad=0.35 pd=2.35 as=0.35 ps=2.35 w=2 l=0.15
X1 middle gate vss vss sky130_fd_pr__nfet_01v8 ad=0.35 pd=2.35 as=0.65 ps=3.65 w=2 l=0.15
X2 vss gate middle vss sky130_fd_pr__nfet_01v8 ad=0.95 pd=4.95 as=0.35 ps=2.35 w=2 l=0.15
X3 middle other vss vss sky130_fd_pr__nfet_01v8 ad=0.35 pd=2.35 as=0.35 ps=2.35 w=2 l=0.15
X4 pad middle sky130_fd_pr__res_generic_po w=2 l=50
C0 middle vss 1.5f
.ends pair
