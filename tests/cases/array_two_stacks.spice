.subckt becat_array pad zq low high vdd vss vss_replica
xlow_segment0 pad low_1 sky130_fd_pr__res_generic_po w=2 l=60
xlow low_1 low vdd vss vss becat_leg length=60 fingers=3
xhigh zq high vdd vss_replica vss becat_leg length=60 fingers=5
.ends
