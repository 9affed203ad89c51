* test netlist for the shared block runs (tests/test_model_share.py): mid calls leaf, unused is
* called by nothing, and a top-level line that every run keeps
.param kshare=1
.subckt unused A B
R1 A B 1k
.ends unused
.subckt leaf A B
R1 A B 2k
.ends leaf
.subckt mid A B
x1 A B
+ leaf
.ends mid
