driver edge case: linear ramps of known 10 to 90% times, the bank's rise slowest
* expect base_edge_rise_ns = 1.6
* expect base_edge_fall_ns = 1.2
* expect bank_edge_rise_ns = 3.2
* expect bank_edge_fall_ns = 0.8
* expect edge_ns = 3.2
vlogic logic 0 1.8
vbase base 0 pwl(0 0 10n 0 12n 1.8 30n 1.8 31.5n 0)
vbank bank5 0 pwl(0 0 50n 0 54n 1.8 70n 1.8 71n 0)
