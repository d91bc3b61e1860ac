* latch input capacitance seen by the preamp, in precharge and once decided
* Run with the corner header of sikomp.spice's header() placed after this title line, in a folder that holds circuits/.

.param vcm=0.35 clock=0
.include circuits/latch.spice
.include circuits/srlatch.spice

Vsupply vdd 0 {vdd}
Vclock clk 0 {clock}
Vinp inp 0 dc {vcm} ac 1
Vinn inn 0 dc {vcm}
Xlatch vdd 0 clk inp inn sn rn latch
Xsrlatch vdd 0 sn rn q qb srlatch

* With clock at vdd the operating point is a decided latch, whose pair drains have both fallen to the tail.
.control
ac lin 1 100meg 100meg
let input_capacitance_ff = 1e15*abs(imag(vinp#branch))/(2*pi*100e6)
print input_capacitance_ff
.endc
.end
