* Sikomp bias mirror
.subckt bias vdd vss pbias nbias
* pbias is also the IREF pin: the bench sinks 5 uA from it through 1 kohm
XMREF pbias pbias vdd vdd sg13_lv_pmos w=24.7u l=2u ng=5 m=1
XMCOPY nbias pbias vdd vdd sg13_lv_pmos w=24.7u l=2u ng=5 m=1
XMNDIODE nbias nbias vss vss sg13_lv_nmos w=1.02u l=8u ng=1 m=20

* estimated wire loads
CWPBIAS pbias vss 5f
CWNBIAS nbias vss 5f
.ends bias
