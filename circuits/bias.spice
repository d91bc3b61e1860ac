* Sikomp bias mirror
.subckt bias vdd vss pbias nbias en
* pbias is also the IREF pin: the bench sinks 5 uA from it through 1 kohm
XMREF pbias pbias vdd vdd sg13_lv_pmos w=24.7u l=2u ng=5 m=1
XMCOPY nbias pbias vdd vdd sg13_lv_pmos w=24.7u l=2u ng=5 m=1
XMNDIODE nbias nbias vss vss sg13_lv_nmos w=1.02u l=8u ng=1 m=20

* power-down: pbias to vdd and nbias to vss while en is low
* L of 0.5 um keeps the off switches' leakage into the 5 uA lines far below 0.1%
XMOFFP pbias en vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1
XMOFFN nbias en_b vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1
XMENINVP en_b en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMENINVN en_b en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* decoupling
* A step of the preamp's tail node kicks pbias through the tail's gate-drain capacitance, and a
* starved output kicks nbias through the sinks'. Both nodes settle over 100 ns or more, so the MIM
* capacitors shrink the kick rather than shorten it: 5 pF on pbias, 10 pF on nbias.
XCPBIAS vdd pbias cap_cmim w=58u l=58u
XCNBIAS1 nbias vss cap_cmim w=58u l=58u
XCNBIAS2 nbias vss cap_cmim w=58u l=58u

* estimated wire loads
CWPBIAS pbias vss 5f
CWNBIAS nbias vss 5f
CWENB en_b vss 1f
.ends bias
