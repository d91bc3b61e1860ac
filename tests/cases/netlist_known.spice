* Parser case: two subcircuits with every accepted way of writing a size
.subckt pair vdd out inp inn tail
XM1 out inp tail vdd sg13_lv_pmos w=12u l=500n ng=4 m=1
XM2 out inn tail vdd sg13_lv_pmos
+ w=12e-6 l=0.5u ng=4 ; same device as XM1
XM3 tail bias vdd vdd sg13_lv_pmos w=2.5u l=2u m=8 $ tail
R1 out 0 10k
.ends pair

.subckt sink out bias vss
* bias units
XMUNIT out bias vss vss sg13_lv_nmos w=0.68u l=2u
XMBIG out bias vss vss SG13_LV_NMOS W=680n L=2000n NG=2 M=32
.ends

XTOP a b c d e pair
