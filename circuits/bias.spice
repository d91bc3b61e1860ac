* Sikomp bias mirror
.subckt bias vdd vss pbias nbias
* pbias is also the IREF pin: the bench sinks 5 uA from it through 1 kohm
XMREF pbias pbias vdd vdd sg13_lv_pmos w=24.7u l=2u ng=5 m=1
XMCOPY nbias pbias vdd vdd sg13_lv_pmos w=24.7u l=2u ng=5 m=1
XMNDIODE nbias nbias vss vss sg13_lv_nmos w=1.02u l=8u ng=1 m=20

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
.ends bias
