* Sikomp output select: latch clock gate, output multiplexer and the CT amp's enable

.subckt outsel vdd vss clk en mode q ct latchclk out cton

* register bits inverted
* en and mode are static bits, so these gates are minimum devices
XMENBP enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMENBN enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMMODEBP modeb mode vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMMODEBN modeb mode vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* CT amp enable, cton = NOR(enb, modeb)
* PMOS twice the NMOS width for the two in series, all small: cton only changes with a register bit
XMCTONP1 ctonstack enb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMCTONP2 cton modeb ctonstack vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMCTONN1 cton enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMCTONN2 cton modeb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* latch clock enable, gate = NOR(enb, mode), sized as cton's gate
XMGATEP1 gatestack enb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMGATEP2 gate mode gatestack vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMGATEN1 gate enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMGATEN2 gate mode vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* enable latch, transparent while clk is low
* It closes on the rising edge of clk, so an en or mode change with clk high waits for the next
* low phase and never cuts or starts a latch clock pulse. Minimum devices: it has the whole low
* phase to settle.
XMCLKBP clkb clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMCLKBN clkb clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPASSP1 passp gate vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMPASSP2 heldb clk passp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMPASSN2 heldb clkb passn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPASSN1 passn gate vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMHELDP held heldb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMHELDN held heldb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMKEEPP1 keepp held vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMKEEPP2 heldb clkb keepp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMKEEPN2 heldb clk keepn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMKEEPN1 keepn held vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* latch clock, NAND(clk, held) then the driver
* 1.5 um NAND devices drive the driver's gates within about 30 ps
XMCLKNANDP1 clkn clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XMCLKNANDP2 clkn held vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XMCLKNANDN1 clkn clk clkstack vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMCLKNANDN2 clkstack held vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
* the StrongARM's tail (3 um) and precharge gates (4 x 0.3 um) are about 8 fF, edges of 40 ps
* (typical) to 60 ps (slow_hot)
XMCLKP latchclk clkn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1
XMCLKN latchclk clkn vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1

* output multiplexer, aoi = NOT((mode AND ct) OR (modeb AND q))
* 1 um devices, so q and ct reach out within 0.15 to 0.25 ns
XMAOIP1 aoistack mode vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMAOIP2 aoistack ct vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMAOIP3 aoi modeb aoistack vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMAOIP4 aoi q aoistack vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMAOIN1 aoi mode aoict vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMAOIN2 aoict ct vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMAOIN3 aoi modeb aoiq vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMAOIN4 aoiq q vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* out = NOR(aoi, enb), held low in power-down
* 1.5 um PMOS in series drive the logic input and 5 fF within about 0.2 ns
XMOUTP1 outstack enb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XMOUTP2 out aoi outstack vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XMOUTN1 out aoi vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMOUTN2 out enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* estimated wire loads
CWENB enb vss 1f
CWMODEB modeb vss 1f
CWCTON cton vss 1f
CWGATE gate vss 0.5f
CWCLKB clkb vss 1f
CWHELD held vss 0.5f
CWHELDB heldb vss 0.5f
CWCLKN clkn vss 1f
CWLATCHCLK latchclk vss 2f
CWAOI aoi vss 1f
CWOUT out vss 2f
.ends outsel
