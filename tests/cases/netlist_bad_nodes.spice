* Parser case: a node is missing
.subckt bad a b c
XM1 a b c sg13_lv_nmos w=1u l=0.13u
.ends
