* latch and SR latch decision, delay, supply and kickback
* Run with: python3 -m benches.dev.run benches/dev/latch_decision.sp --corner NAME [name=value ...]

.param vcm=0.35 vdiff=20m rsource=1k csource=0
.option method=gear reltol=1e-4

* supplies
Vsupply vdd 0 {vdd}
Vlogic vddlogic 0 {vdd}
Vground vss 0 0

* clock, 50 MHz, rising at 5, 25, 45 and 65 ns
Vclock clocksource 0 pulse(0 {vdd} 5n 50p 50p 9.95n 20n)
Rclock clocksource clk 1k

* inputs, sign + - + - in the four cycles, switched while clk is low
Vinp sourcep 0 pwl(0 {vcm+vdiff/2} 15n {vcm+vdiff/2} 15.05n {vcm-vdiff/2} 35n {vcm-vdiff/2} 35.05n {vcm+vdiff/2}
+ 55n {vcm+vdiff/2} 55.05n {vcm-vdiff/2})
Vinn sourcen 0 pwl(0 {vcm-vdiff/2} 15n {vcm-vdiff/2} 15.05n {vcm+vdiff/2} 35n {vcm+vdiff/2} 35.05n {vcm-vdiff/2}
+ 55n {vcm-vdiff/2} 55.05n {vcm+vdiff/2})
Rinp sourcep inp {rsource}
Rinn sourcen inn {rsource}
Csourcep inp 0 {csource}
Csourcen inn 0 {csource}

* device under test
Xlatch vdd vss clk inp inn sn rn latch
Xsrlatch vdd vss sn rn q qb srlatch

* q load, a logic input of inverter size and 5 fF
Xloadn qload q vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
Xloadp qload q vddlogic vddlogic sg13_lv_pmos w=1.12u l=0.13u ng=1
Cload q 0 5f

.ic v(q)=0 v(qb)={vdd} v(sn)={vdd} v(rn)={vdd}

.control
save v(vdd) v(clk) v(q) v(qb) v(sn) v(rn) v(inp) v(inn) v(sourcep) v(sourcen) vsupply#branch
tran 5p 85n
let half = v(vdd)[0]/2

* delay from clk to the rising output of each cycle
meas tran delay1 trig v(clk) val=$&half rise=1 targ v(q) val=$&half rise=1
meas tran delay2 trig v(clk) val=$&half rise=2 targ v(qb) val=$&half rise=1
meas tran delay3 trig v(clk) val=$&half rise=3 targ v(q) val=$&half rise=2
meas tran delay4 trig v(clk) val=$&half rise=4 targ v(qb) val=$&half rise=2

* q late in each evaluation
meas tran q1 find v(q) at=14n
meas tran q2 find v(q) at=34n
meas tran q3 find v(q) at=54n
meas tran q4 find v(q) at=74n

* supply over four whole periods
meas tran supply avg vsupply#branch from=5n to=85n

* kickback at the latch inputs against their sources
let kickp = v(inp)-v(sourcep)
let kickd = v(inp)-v(inn)-v(sourcep)+v(sourcen)
meas tran kickp_max max kickp from=5n to=85n
meas tran kickp_min min kickp from=5n to=85n
meas tran kickd_max max kickd from=5n to=85n
meas tran kickd_min min kickd from=5n to=85n

* what is left of the kickback just before the next strobe
meas tran residue2 find kickd at=24.9n
meas tran residue3 find kickd at=44.9n
meas tran residue4 find kickd at=64.9n

let delay_plus_ns = 1e9*(delay1+delay3)/2
let delay_minus_ns = 1e9*(delay2+delay4)/2
let delay_ns = max(delay_plus_ns, delay_minus_ns)
let q_plus = min(q1, q3)
let q_minus = max(q2, q4)
let supply_ua = -1e6*supply
let kick_cm_mv = 1e3*max(abs(kickp_max), abs(kickp_min))
let kick_diff_mv = 1e3*max(abs(kickd_max), abs(kickd_min))
let right_plus = q_plus gt 1.8*half
let right_minus = q_minus lt 0.2*half
let decisions_right = right_plus and right_minus
let kick_residue_uv = 1e6*max(abs(residue2), max(abs(residue3), abs(residue4)))
print decisions_right delay_plus_ns delay_minus_ns delay_ns q_plus q_minus supply_ua kick_cm_mv kick_diff_mv kick_residue_uv
.endc
.end
