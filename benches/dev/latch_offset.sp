* latch decision at one static differential input, for an offset search
* Run with: python3 -m benches.dev.run benches/dev/latch_offset.sp --corner NAME [name=value ...]

.param vcm=0.35 vin=0 held=0
.option method=gear reltol=1e-4

* supplies
Vsupply vdd 0 {vdd}
Vground vss 0 0

* clock, rising at 5 and 25 ns
Vclock clocksource 0 pulse(0 {vdd} 5n 50p 50p 9.95n 20n)
Rclock clocksource clk 1k

* inputs
Vinp sourcep 0 {vcm+vin/2}
Vinn sourcen 0 {vcm-vin/2}
Rinp sourcep inp 1k
Rinn sourcen inn 1k

* device under test, SR latch as its load
Xlatch vdd vss clk inp inn sn rn latch
Xsrlatch vdd vss sn rn q qb srlatch
Cload q 0 5f

* held state of the SR latch before the first strobe
.ic v(q)={held*vdd} v(qb)={(1-held)*vdd} v(sn)={vdd} v(rn)={vdd}

.control
save v(sn) v(rn)
tran 5p 40n
let split = v(rn)-v(sn)

* positive when sn has fallen, that is when the latch saw inp above inn
meas tran first find split at=14n
meas tran second find split at=34n
let decision_first = first
let decision_second = second
print decision_first decision_second
.endc
.end
