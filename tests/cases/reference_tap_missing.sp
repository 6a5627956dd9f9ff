reference tap case: no tap net
* expect failure
vsupply vdd 0 1.8
rload vdd 0 1k
