* test netlist for tests/test_model.py: leaf and integ1 flat (as extracted), cellb hierarchical
.subckt leaf A B
X0 A xota_vbn sg13_hv_nmos w=1u l=1u
X1 xota_vbn B cap_cmim l=9u w=9u
.ends leaf
.subckt cellb A B
xota A B leaf
.ends cellb
.subckt integ1 INP INN
X46 xnet_tp xnet_bp0 cap_cmim l=23.5u w=23.5u
X47 xnet_tp xnet_bp1 cap_cmim l=23.5u w=23.5u
X48 xnet_tp xnet_bp2 cap_cmim l=23.5u w=23.5u
X49 xnet_tn xnet_bn0 cap_cmim l=23.5u w=23.5u
X50 xnet_tn xnet_bn1 cap_cmim l=23.5u w=23.5u
X51 xnet_tn xnet_bn2 cap_cmim l=23.5u w=23.5u
X52 INP xota_vbn xota_cmc INN sg13_hv_nmos w=1u l=1u
.ends integ1
