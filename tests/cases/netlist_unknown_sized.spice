* Parser case: a model the parser does not read, with sizes
.subckt bad a b c
XM1 a b c c sg13_hv_nmos w=1u l=0.45u
.ends
