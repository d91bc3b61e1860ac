* Parser case: a call and a device with the same name
.subckt cell a b
XM1 a b b b sg13_lv_nmos w=1u l=0.13u
.ends
.subckt bad a b
XM1 a b b b sg13_lv_nmos w=1u l=0.13u
XM1 a b cell
.ends
