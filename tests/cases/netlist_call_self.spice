* Parser case: a subcircuit that calls itself
.subckt bad a b
XM1 a b b b sg13_lv_nmos w=1u l=0.13u
XU0 a b bad
.ends
