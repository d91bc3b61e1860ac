* StrongARM latch, sg13_lv_nmos input pair

.subckt latch vdd vss clk inp inn sn rn

* clocked tail
* wide and short so it takes little of the pair's low Vgs
Xtail tail clk vss vss sg13_lv_nmos w=3u l=0.13u ng=2

* input pair
* L of 0.5 um sits at the low threshold of the reverse short-channel bump, and W of 4 um keeps the gate near 20 fF for the preamp
Xinp drainp inp tail vss sg13_lv_nmos w=6u l=0.5u ng=2
Xinn drainn inn tail vss sg13_lv_nmos w=6u l=0.5u ng=2

* cross-coupled pair
Xcrossnp sn rn drainp vss sg13_lv_nmos w=1u l=0.13u ng=1
Xcrossnn rn sn drainn vss sg13_lv_nmos w=1u l=0.13u ng=1
Xcrosspp sn rn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xcrosspn rn sn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* precharge
* minimum-ish, since a half period of 10 ns leaves ample time and their drains load the fast nodes
Xprechargesp sn clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
Xprechargesn rn clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
Xprechargedp drainp clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
Xprechargedn drainn clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* estimated wire loads
Cwiresn sn vss 2f
Cwirern rn vss 2f
Cwiredp drainp vss 1f
Cwiredn drainn vss 1f
Cwiretail tail vss 1f

.ends latch
