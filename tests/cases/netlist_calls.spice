* Parser case: calls of a subcircuit defined later in the file and of one defined in circuits/
.subckt row outp outn nbias on onb vss vdd clk sn rn
XU0 outp outn nbias on onb vss cell
XU1 outp outn nbias on onb vss
+ CELL
XMBLEED outp nbias vss vss sg13_lv_nmos w=1u l=8u m=4
XLATCH vdd vss clk outp outn sn rn latch
.ends row

.subckt cell outp outn nbias on onb vss
XMUNIT unit nbias vss vss sg13_lv_nmos w=1u l=8u
XMSWN outn on unit vss sg13_lv_nmos w=0.3u l=0.13u
XMSWP outp onb unit vss sg13_lv_nmos w=0.3u l=0.13u
.ends cell
