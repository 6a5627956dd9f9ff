driver edge case: linear ramps of known 10 to 90% times, the base's fall slowest
* expect base_edge_rise_ns = 0.8
* expect base_edge_fall_ns = 4
* expect bank_edge_rise_ns = 2.4
* expect bank_edge_fall_ns = 1.6
* expect edge_ns = 4
vlogic logic 0 1.62
vbase base 0 pwl(0 0 10n 0 11n 1.62 30n 1.62 35n 0)
vbank bank5 0 pwl(0 0 50n 0 53n 1.62 70n 1.62 72n 0)
