* Parser case: fractional multiplier
.subckt bad a b c
XM1 a b c c sg13_lv_nmos w=1u l=0.13u m=2.5
.ends
