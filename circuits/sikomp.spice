* Sikomp analog top: bias, preamp, output clamp, trim DAC, StrongARM latch, SR latch, CT amp and
* output select

.subckt sikomp_analog vdd vss inp inn clk iref en mode out trim5 trim4 trim3 trim2 trim1 trim0 half group2
+ group1 group0
Xbias vdd vss iref nbias en bias
Xpreamp vdd vss inp inn outp outn iref preamp
Xclamp vdd vss outp outn iref clamp
Xtrimdac vdd vss outp outn nbias trim5 trim4 trim3 trim2 trim1 trim0 half ct group2 group1 group0 trimdac
Xctamp vdd vss outp outn iref cton ct ctamp
Xlatch vdd vss latchclk outp outn sn rn latch
Xsrlatch vdd vss sn rn q qb srlatch
Xoutsel vdd vss clk en mode q ct latchclk out cton outsel

* estimated wire loads between blocks
* Floorplan: the trim DAC (92 x 70 um) with the preamp (38 x 33 um) beside its output pins, the latch,
* the CT amp and the output select in a column next to the preamp, the bias and its 15 pF of MIM
* capacitors along the top. Each route is its length at about 0.1 fF/um of Metal2 or Metal3.
* outp and outn: preamp to the DAC's pins, 40 um, and on to the latch and the CT amp, 60 um more
Cwireoutp outp vss 10f
Cwireoutn outn vss 10f
* the bias lines run to every block, 150 to 200 um each
Cwirepbias iref vss 15f
Cwirenbias nbias vss 20f
* CT amp to the DAC's group drivers and the output select
Cwirect ct vss 8f
* short routes in the latch column
Cwiresn sn vss 2f
Cwirern rn vss 2f
Cwireq q vss 2f
Cwirelatchclk latchclk vss 3f
Cwirecton cton vss 3f
.ends sikomp_analog
