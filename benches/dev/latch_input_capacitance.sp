* latch input capacitance seen by the preamp, in precharge and once decided
* Run with: python3 -m benches.dev.run benches/dev/latch_input_capacitance.sp --corner NAME [name=value ...]

.param vcm=0.35 clock=0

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
