* Sikomp preamp, sg13_lv_pmos only, every bulk on its own source
.subckt preamp vdd vss inp inn outp outn pbias
* tail: 8 copies of the reference diode, long L for a stiff 40 uA
XMTAIL tail pbias vdd vdd sg13_lv_pmos w=24.7u l=2u ng=5 m=8

* pair: gm/ID near 20 at 20 uA, W L of 29 um2 for matching
XMINP outn inp tail tail sg13_lv_pmos w=57.96u l=0.5u ng=12 m=1
XMINN outp inn tail tail sg13_lv_pmos w=57.96u l=0.5u ng=12 m=1

* loads: a quarter of the pair's W. The bleed and DAC take most of the branch current, so each load
* carries about 3.8 of its 20 uA and sits a little below the pair's density, with |Vgs| close to the pair's.
XMLOADP vss vss outp outp sg13_lv_pmos w=14.49u l=0.5u ng=3 m=1
XMLOADN vss vss outn outn sg13_lv_pmos w=14.49u l=0.5u ng=3 m=1

.ends preamp
