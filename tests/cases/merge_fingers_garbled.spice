.subckt pair pad gate vss
X0 middle gate vss vss sky130_fd_pr__nfet_01v8 ad=0.35 pd 2.35 as=0.35 ps=2.35 w=2 l=0.15
.ends pair
