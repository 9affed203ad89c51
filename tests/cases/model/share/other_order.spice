* the same cells as cells.spice in another order, with one more that nothing calls
.subckt mid A B
x1 A B
+ leaf
.ends mid
.subckt spare A B
R1 A B 5k
.ends spare
.param kshare=1
.subckt leaf A B
R1 A B 2k
.ends leaf
