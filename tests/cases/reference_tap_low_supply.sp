reference tap case: the tap 0.2% below half of a 1.62 V supply, judged against the supply at the block
* expect tap_error_pct = -0.2
vsupply vdd 0 1.62
vtap tap 0 0.80838
