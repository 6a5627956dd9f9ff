* two main base units, a replica base string, bank units, a replica leg and a dummy
.subckt becat_array pad zq base bank5 trial5 replica vdd vss vss_replica
X0 pad d0 sky130_fd_pr__res_generic_po w=2 l=58.46
X1 d0 vdd m0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X2 m0 vdd d0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X3 m0 base vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X4 d1 pad sky130_fd_pr__res_generic_po w=2 l=58.46
X5 m1 vdd d1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X6 vss base m1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X7 zq r1 sky130_fd_pr__res_generic_po w=2 l=58.46
X8 r2 r1 sky130_fd_pr__res_generic_po w=2 l=58.46
X9 r2 d2 sky130_fd_pr__res_generic_po w=2 l=58.46
X10 d2 vdd m2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X11 m2 replica vss_replica vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X12 pad d3 sky130_fd_pr__res_generic_po w=2 l=55.274
X13 d3 vdd m3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X14 m3 bank5 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X15 zq t1 sky130_fd_pr__res_generic_po w=2 l=55.274
X16 t1 d4 sky130_fd_pr__res_generic_po w=2 l=55.274
X17 d4 vdd m4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X18 m4 trial5 vss_replica vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X19 zq l1 sky130_fd_pr__res_generic_po w=2 l=133.483
X20 l1 d5 sky130_fd_pr__res_generic_po w=2 l=133.483
X21 d5 vdd m5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X22 m5 replica vss_replica vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X23 vss vss sky130_fd_pr__res_generic_po w=2 l=58.46
Cw0 pad vss 1.2e-15
.ends
