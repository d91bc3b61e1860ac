* Parser case: unreadable width
.subckt bad a b c
XM1 a b c c sg13_lv_nmos w=1.2x l=0.13u
.ends
