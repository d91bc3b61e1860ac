* Sikomp preamp output clamp: NMOS followers biased from a replica of the load
.subckt clamp vdd vss outp outn pbias

* replica feed
* one finger of the reference diode, so 1 uA, about a quarter of a load's current
XMFEED gate pbias vdd vdd sg13_lv_pmos w=4.94u l=2u ng=1 m=1

* replica
* The load's own finger, four of them at a quarter of the load's current, sits about 60 mV
* below the outputs. The diode on top is the clamp device, so the followers leak about 5% of a
* load's current at the quiescent point and take over below it.
XMREPN gate gate replica vss sg13_lv_nmos w=8u l=0.5u ng=1 m=1
XMREPP vss vss replica replica sg13_lv_pmos w=19.32u l=0.5u ng=4 m=1

* followers
* 8 um keeps the follower in moderate inversion at the 24 uA that the sinks draw at code 0, which
* holds a starved output 150 to 200 mV below its quiescent level. L of 0.5 um for the low threshold.
XMCLAMPP vdd gate outp vss sg13_lv_nmos w=8u l=0.5u ng=1 m=1
XMCLAMPN vdd gate outn vss sg13_lv_nmos w=8u l=0.5u ng=1 m=1

* estimated wire loads
CWGATE gate vss 2f
CWREPLICA replica vss 1f
.ends clamp
