* Parser case: a parameter expression cannot be compared with the sizes
.subckt bad a b c
XM1 a b c c sg13_lv_nmos w={wpair} l=0.13u
.ends
