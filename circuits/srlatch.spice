* NAND SR latch that holds the decision between strobes

.subckt srlatch vdd vss sn rn q qb

* q = NAND(sn, qb)
* pull-ups of 1.5 um drive q into the logic input and 5 fF within about 0.25 ns
* pull-downs of 1 um, two in series, switch the held state back at a similar rate
* The fed-back input sits next to the output because it arrives last.
Xpullupsq q sn vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
Xpullupfq q qb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
Xpulldownfq q qb stackq vss sg13_lv_nmos w=1u l=0.13u ng=1
Xpulldownsq stackq sn vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* qb = NAND(rn, q)
* sized as the q gate, so sn and rn see equal loads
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
