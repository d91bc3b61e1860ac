* Sikomp trim DAC: 63 steered units, a half unit and the bleed sinks
.subckt trimdac vdd vss outp outn nbias trim5 trim4 trim3 trim2 trim1 trim0 half
* bleed: 29 units a side, so each load keeps a quarter of its branch current at mid code
XMBLEEDP outp nbias vss vss sg13_lv_nmos w=1.02u l=8u ng=1 m=29
XMBLEEDN outn nbias vss vss sg13_lv_nmos w=1.02u l=8u ng=1 m=29

* units: 0.25 uA each, long L for matching and output resistance
XMBIT5 unit5 nbias vss vss sg13_lv_nmos w=1.02u l=8u ng=1 m=32
XMBIT4 unit4 nbias vss vss sg13_lv_nmos w=1.02u l=8u ng=1 m=16
XMBIT3 unit3 nbias vss vss sg13_lv_nmos w=1.02u l=8u ng=1 m=8
XMBIT2 unit2 nbias vss vss sg13_lv_nmos w=1.02u l=8u ng=1 m=4
XMBIT1 unit1 nbias vss vss sg13_lv_nmos w=1.02u l=8u ng=1 m=2
XMBIT0 unit0 nbias vss vss sg13_lv_nmos w=1.02u l=8u ng=1 m=1
* half unit: half the width of a unit at the same L
XMHALF unith nbias vss vss sg13_lv_nmos w=0.51u l=8u ng=1 m=1

* steering: a set bit sinks from outn, a clear bit from outp
XMSWN5 outn trimd5 unit5 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMSWP5 outp trimb5 unit5 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMSWN4 outn trimd4 unit4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMSWP4 outp trimb4 unit4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMSWN3 outn trimd3 unit3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMSWP3 outp trimb3 unit3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMSWN2 outn trimd2 unit2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMSWP2 outp trimb2 unit2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMSWN1 outn trimd1 unit1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMSWP1 outp trimb1 unit1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMSWN0 outn trimd0 unit0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMSWP0 outp trimb0 unit0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMSWNH outn halfd unith vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMSWPH outp halfb unith vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* local drivers: two inverters a bit, so both switch gates see real gates and not the bit line
XMINVP5 trimb5 trim5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMINVN5 trimb5 trim5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMBUFP5 trimd5 trimb5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMBUFN5 trimd5 trimb5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMINVP4 trimb4 trim4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMINVN4 trimb4 trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMBUFP4 trimd4 trimb4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMBUFN4 trimd4 trimb4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMINVP3 trimb3 trim3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMINVN3 trimb3 trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMBUFP3 trimd3 trimb3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMBUFN3 trimd3 trimb3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMINVP2 trimb2 trim2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMINVN2 trimb2 trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMBUFP2 trimd2 trimb2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMBUFN2 trimd2 trimb2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMINVP1 trimb1 trim1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMINVN1 trimb1 trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMBUFP1 trimd1 trimb1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMBUFN1 trimd1 trimb1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMINVP0 trimb0 trim0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMINVN0 trimb0 trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMBUFP0 trimd0 trimb0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMBUFN0 trimd0 trimb0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMINVPH halfb half vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMINVNH halfb half vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMBUFPH halfd halfb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMBUFNH halfd halfb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* estimated wire loads
CWOUTP outp vss 8f
CWOUTN outn vss 8f
CWNBIAS nbias vss 10f
CWUNIT5 unit5 vss 3f
CWUNIT4 unit4 vss 2f
CWUNIT3 unit3 vss 1f
CWUNIT2 unit2 vss 1f
CWUNIT1 unit1 vss 1f
CWUNIT0 unit0 vss 1f
CWUNITH unith vss 1f
.ends trimdac
