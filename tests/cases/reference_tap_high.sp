reference tap case: the tap 1% above half of a 1.8 V supply
* expect tap_error_pct = 1.0
vsupply vdd 0 1.8
vtap tap 0 0.909
