* Parser case: a call of a known subcircuit that carries a size
.subckt cell a b
XM1 a b b b sg13_lv_nmos w=1u l=0.13u
.ends
.subckt bad a b
XU0 a b w=2u cell
.ends
