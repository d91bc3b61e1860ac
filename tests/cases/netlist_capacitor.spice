* Parser case: kit MIM capacitors beside a MOS
.subckt decoupled vdd bias vss
XMREF bias bias vdd vdd sg13_lv_pmos w=4.94u l=2u ng=1
XC1 vdd bias cap_cmim w=58u l=30u
XC2 bias vss CAP_CMIM W=58e-6 L=58u
.ends decoupled
