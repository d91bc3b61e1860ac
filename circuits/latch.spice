* StrongARM latch with an sg13_lv_nmos input pair

.subckt latch vdd vss clk inp inn sn rn

* clocked tail
* 3 um so its drop stays small beside a pair Vgs of only 0.3 to 0.5 V
Xtail tail clk vss vss sg13_lv_nmos w=3u l=0.13u ng=2

* input pair
* L of 0.5 um puts the threshold near its long-channel low, where current per width is flat from 0.5 to 1 um.
* W of 6 um keeps each input near 9.5 fF in precharge and below 40 fF once decided, for the preamp's settling.
Xinp drainp inp tail vss sg13_lv_nmos w=6u l=0.5u ng=2
Xinn drainn inn tail vss sg13_lv_nmos w=6u l=0.5u ng=2

* cross-coupled pair
* 1 um each, since regeneration is paced by the pair current and wider devices only load sn and rn
Xcrossnp sn rn drainp vss sg13_lv_nmos w=1u l=0.13u ng=1
Xcrossnn rn sn drainn vss sg13_lv_nmos w=1u l=0.13u ng=1
Xcrosspp sn rn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xcrosspn rn sn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* precharge
* 0.3 um resets every node well within the 10 ns low phase and adds little drain capacitance.
* The pair drains are precharged too, so no memory of the last decision is left there.
Xprechargesp sn clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
Xprechargesn rn clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
Xprechargedp drainp clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
Xprechargedn drainn clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1


.ends latch
