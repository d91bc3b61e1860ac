* NAND SR latch that holds the decision between strobes, behind a buffer on each input

.subckt srlatch vdd vss sn rn q qb

* input buffers
* The StrongARM's sn and rn see only the first inverter's gate, whatever state the latch holds. Fed
* straight into the NANDs they saw the NAND stack in one state and not the other, which moved the trip
* point by about 0.25 mV with the previous decision.
* 0.5 um NMOS and 1 um PMOS load each node less than the 1 um and 1.5 um NAND inputs did.
Xbufinsn snb sn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xbufinsnn snb sn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xbufoutsn snd snb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xbufoutsnn snd snb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xbufinrn rnb rn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xbufinrnn rnb rn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xbufoutrn rnd rnb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xbufoutrnn rnd rnb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* q = NAND(snd, qb)
* pull-ups of 1.5 um drive q into the output select and 5 fF within about 0.25 ns
* pull-downs of 1 um, two in series, switch the held state back at a similar rate
* The fed-back input sits next to the output because it arrives last.
Xpullupsq q snd vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
Xpullupfq q qb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
Xpulldownfq q qb stackq vss sg13_lv_nmos w=1u l=0.13u ng=1
Xpulldownsq stackq snd vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* qb = NAND(rnd, q)
* sized as the q gate
Xpullupsqb qb rnd vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
Xpullupfqb qb q vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
Xpulldownfqb qb q stackqb vss sg13_lv_nmos w=1u l=0.13u ng=1
Xpulldownsqb stackqb rnd vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* estimated wire loads
Cwiresnb snb vss 0.5f
Cwirernb rnb vss 0.5f
Cwiresnd snd vss 1f
Cwirernd rnd vss 1f
Cwireq q vss 2f
Cwireqb qb vss 2f
Cwirestackq stackq vss 0.5f
Cwirestackqb stackqb vss 0.5f

.ends srlatch
