* a level above the netlist's cells (not in the netlist): its include is kept and hashed
.subckt level A B
x1 A B leaf
.ends level
