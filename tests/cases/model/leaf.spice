* a leaf cell that the test netlist (cells.spice) holds: the deck's copy is dropped
.subckt leaf A B
r1 A B 1k
.ends leaf
