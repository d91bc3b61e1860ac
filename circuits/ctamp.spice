* Sikomp continuous-time amplifier on the preamp outputs

.subckt ctamp vdd vss outp outn pbias on ct

* enable
* Every switch and the enable inverter are minimum devices: they carry at most a bias current.
XMONP onb on vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMONN onb on vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* common-mode replica: one finger of the reference (1 uA) into a preamp load finger at the load's
* density, which sits at the preamp's output common mode
XMCMFEED common pbias vdd vdd sg13_lv_pmos w=4.94u l=2u ng=1 m=1
XMCMSW commonfeed onb common vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMCMLOAD vss vss commonfeed commonfeed sg13_lv_pmos w=3.81u l=0.5u ng=1 m=1

* tail bias: one finger of the pair and one of the tail at their own density, fed half a reference finger
* The replica tail sees the tail's own Vds, so the tail holds 2 uA where the common mode leaves it at the
* edge of saturation. A plain diode at Vds 0.3 V gave it 15% less at -40 C through DIBL.
XMFEED feed pbias vdd vdd sg13_lv_pmos w=2.47u l=2u ng=1 m=1
XMFEEDSW bias onb feed vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMREPPAIR bias commonfeed replica vss sg13_lv_nmos w=3.5u l=0.5u ng=1 m=1
XMREPTAIL replica bias vss vss sg13_lv_nmos w=5u l=1u ng=1 m=1
XMBIASOFF bias onb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* tail
* 0.1 uA/um keeps it in weak inversion, where Vdsat is only about 4 UT
XMTAIL tail bias vss vss sg13_lv_nmos w=20u l=1u ng=4 m=1

* pair
* 7 um at 1 uA each sits deep in weak inversion, so its Vgs leaves the tail its Vds out of the
* preamp's output common mode. Its load on each preamp output is 18 to 19.5 fF, Miller share included.
* L of 0.5 um for the low long-channel threshold.
XMINP drainp outp tail vss sg13_lv_nmos w=7u l=0.5u ng=2 m=1
XMINN drainn outn tail vss sg13_lv_nmos w=7u l=0.5u ng=2 m=1

* diode loads
* The pair sees a gain of about two into them, so its gate-drain capacitance adds only a few fF of
* Miller share. Small and dense, 1 um at L 0.5 um, to keep the drains of their copies on x small:
* x must swing rail to rail on about 0.1 uA at 1 mV of overdrive.
XMLOADP drainp drainp vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1
XMLOADN drainn drainn vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1

* output branches: copies of the loads, the outp side folded through an NMOS mirror, so x falls
* when outp is above outn. The mirror is the loads' size, for the same reason.
XMCOPYP mirror drainp vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1
XMCOPYN x drainn vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1
XMMIRROR mirror mirror vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XMSINK x mirror vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1

* held off: loads and copies off, x high, so y is low, z high and ct low
XMOFFP drainp on vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMOFFN drainn on vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMOFFX x on vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1

* first inverter, pull-up starved at 1 uA
* x rests near this inverter's threshold when the comparator input sits at the trip point, so the
* starving source bounds its current there. The NMOS at L 0.5 um sets the threshold near 0.37 V.
XMSTARVE starve pbias vdd vdd sg13_lv_pmos w=4.94u l=2u ng=1 m=1
XMUP y x starve vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMDOWN y x vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1

* second inverter, pull-up starved at 1 uA like the first
* y still passes its threshold slowly near the trip point, and the starving bounds that current too.
* Both starving sources hang on pbias, whose 5 pF takes their kicks, not on the tail's bias.
XMSTARVE2 starve2 pbias vdd vdd sg13_lv_pmos w=4.94u l=2u ng=1 m=1
XMUP2 z y starve2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMDOWN2 z y vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* Half a microamp more pull-up while ct is low holds z where it went. This gives a few uV of
* hysteresis at the comparator input, so z and ct snap through mid-rail on a slow input instead of
* resting there in the output inverter's crowbar current.
XMHOLDSTARVE hold pbias vdd vdd sg13_lv_pmos w=2.47u l=2u ng=1 m=1
XMHOLD starve2 ct hold vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
* in power-down pbias is at vdd and the starving sources are off
XMOFFZ z on vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1

* output inverter, drives the hysteresis group drivers and about 30 fF with edges of 0.5 to 1.2 ns,
* paced by z. Larger devices only raise the crowbar current near the trip point.
XMOUTP ct z vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMOUTN ct z vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* estimated wire loads
CWCOMMON commonfeed vss 1f
CWBIAS bias vss 2f
CWREPLICA replica vss 1f
CWTAIL tail vss 1f
CWDRAINP drainp vss 1f
CWDRAINN drainn vss 1f
CWMIRROR mirror vss 1f
CWX x vss 1f
CWY y vss 1f
CWZ z vss 1f
CWHOLD hold vss 0.5f
CWCT ct vss 2f
.ends ctamp
