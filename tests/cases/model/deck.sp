deck for tests/test_model.py (column.model.compose_deck): a cell of the netlist, a level above
.include leaf.spice
.include upper.spice
.param vddd=1.2
x1 a b
+ leaf
x2 c d cellb
xi1 p q integ1
e1 p 0 vol='v(x1.xota.vbn) + v(x2.xota.vbn)'
r1 x1.xnet.missing 0 1k
.control
echo "x = 1"
.endc
.end
