* NAND SR latch, holds the decision between strobes

.subckt srlatch vdd vss sn rn q qb

* q = NAND(sn, qb)
* the fed-back input sits next to the output because it arrives last
Xpullupsq q sn vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
Xpullupfq q qb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
Xpulldownfq q qb stackq vss sg13_lv_nmos w=1u l=0.13u ng=1
Xpulldownsq stackq sn vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* qb = NAND(rn, q)
Xpullupsqb qb rn vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
Xpullupfqb qb q vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
Xpulldownfqb qb q stackqb vss sg13_lv_nmos w=1u l=0.13u ng=1
Xpulldownsqb stackqb rn vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* estimated wire loads
Cwireq q vss 2f
Cwireqb qb vss 2f
Cwirestackq stackq vss 0.5f
Cwirestackqb stackqb vss 0.5f

.ends srlatch
