driver edge case: no bank5 net
* expect failure
vlogic logic 0 1.8
vbase base 0 pwl(0 0 10n 0 12n 1.8 30n 1.8 31.5n 0)
