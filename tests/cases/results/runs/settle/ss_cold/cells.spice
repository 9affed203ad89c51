* ota1
.subckt ota1 a b
.ends
