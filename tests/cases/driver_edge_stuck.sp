driver edge case: bank5 falls only to 20% of the supply, so its fall has no 10% crossing
* expect failure
vlogic logic 0 1.8
vbase base 0 pwl(0 0 10n 0 12n 1.8 30n 1.8 31.5n 0)
vbank bank5 0 pwl(0 0 50n 0 54n 1.8 70n 1.8 71n 0.36)
