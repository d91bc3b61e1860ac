* Sikomp analog top: bias, preamp, output clamp, trim DAC, StrongARM latch and SR latch

.subckt sikomp_analog vdd vss inp inn clk iref out outb trim5 trim4 trim3 trim2 trim1 trim0 half
Xbias vdd vss iref nbias bias
Xpreamp vdd vss inp inn outp outn iref preamp
Xclamp vdd vss outp outn iref clamp
Xtrimdac vdd vss outp outn nbias trim5 trim4 trim3 trim2 trim1 trim0 half trimdac
Xlatch vdd vss clk outp outn sn rn latch
Xsrlatch vdd vss sn rn out outb srlatch
.ends sikomp_analog
