* a block whose port list runs over two lines, and one with a parameter
.subckt trimdac vdd vss outp outn nbias trim5 trim4 trim3 trim2 trim1 trim0
+ half ct group2 group1 group0
XMBLEED outp nbias vss vss sg13_lv_nmos w=1.02u l=8u ng=1 m=24
.ends trimdac

.SUBCKT Bias vdd vss pbias nbias en ratio=8
.ends
