* Parser case: the same instance twice
.subckt bad a b c
XM1 a b c c sg13_lv_nmos w=1u l=0.13u
XM1 a b c c sg13_lv_nmos w=2u l=0.13u
.ends
