* Parser case: device at top level
XM1 a b c c sg13_lv_nmos w=1u l=0.13u
