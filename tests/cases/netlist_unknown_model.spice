* Parser case: a misspelt model and no sizes, which is neither a kit MOS nor a known subcircuit
.subckt bad a b c
XM1 a b c c sg13_lv_nmso
.ends
