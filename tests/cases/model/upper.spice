* a level above the leaf cells (not in the netlist): the deck's include is kept
.subckt upper A B
x1 A B leaf
.ends upper
