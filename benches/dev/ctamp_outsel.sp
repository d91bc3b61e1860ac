* Output select: latch clock delay and edge, runt test with en and mode changed while clk is high, output multiplexer
* Run with: python3 -m benches.dev.run benches/dev/ctamp_outsel.sp --corner NAME

.option method=gear reltol=1e-4

Vsupply vdd 0 {vdd}

* clock through 1 kohm as the fixture has it, rising at 5 ns and every 20 ns, 50 ps edges
Vclock clksrc 0 pulse(0 {vdd} 5n 50p 50p 9.95n 20n)
Rclock clksrc clk 1k

* register bits and decisions, each change 50 ps long
* en falls at 30 ns and 175 ns (clk high, then low) and rises at 70 ns (clk high)
* mode rises at 110 ns and falls at 150 ns, both with clk high
Ven en 0 pwl(0 {vdd} 30n {vdd} 30.05n 0 70n 0 70.05n {vdd} 175n {vdd} 175.05n 0)
Vmode mode 0 pwl(0 0 110n 0 110.05n {vdd} 150n {vdd} 150.05n 0)
Vq q 0 pwl(0 {vdd} 90n {vdd} 90.05n 0 140n 0 140.05n {vdd})
Vct ct 0 pwl(0 0 120n 0 120.05n {vdd} 135n {vdd} 135.05n 0 140n 0 140.05n {vdd})

* output select loaded by the StrongARM's clock input, the CT amp's enable and the logic's input
Xoutsel vdd 0 clk en mode q ct latchclk out cton outsel
Xlatch vdd 0 latchclk vdd 0 sn rn latch
Xctamp vdd 0 vdd vdd vdd cton ctload ctamp
XMLOGICP logicin out vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMLOGICN logicin out 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Cout out 0 5f

.control
save v(vdd) v(clk) v(latchclk) v(out) v(cton) v(q) v(ct)
tran 10p 200n 0 20p
let half_supply = v(vdd)[0] / 2
let low = 0.1 * v(vdd)[0]
let high = 0.9 * v(vdd)[0]

* delay from the clk pin and edge of the latch clock, first cycle
meas tran clock_rise trig v(clk) val=half_supply rise=1 targ v(latchclk) val=half_supply rise=1
meas tran clock_fall trig v(clk) val=half_supply fall=1 targ v(latchclk) val=half_supply fall=1
meas tran edge_rise trig v(latchclk) val=low rise=1 targ v(latchclk) val=high rise=1
meas tran edge_fall trig v(latchclk) val=high fall=1 targ v(latchclk) val=low fall=1
let clk_to_latchclk_ps = 1e12 * clock_rise
let clk_to_latchclk_fall_ps = 1e12 * clock_fall
let latchclk_rise_ps = 1e12 * edge_rise
let latchclk_fall_ps = 1e12 * edge_fall
echo "clk_to_latchclk_ps = $&clk_to_latchclk_ps"
echo "clk_to_latchclk_fall_ps = $&clk_to_latchclk_fall_ps"
echo "latchclk_rise_ps = $&latchclk_rise_ps"
echo "latchclk_fall_ps = $&latchclk_fall_ps"

* latch clock high time in each clock cycle, from its integral
meas tran area1 integ v(latchclk) from=4n to=19n
meas tran area2 integ v(latchclk) from=24n to=39n
meas tran area3 integ v(latchclk) from=44n to=59n
meas tran area4 integ v(latchclk) from=64n to=79n
meas tran area5 integ v(latchclk) from=84n to=99n
meas tran area6 integ v(latchclk) from=104n to=119n
meas tran area7 integ v(latchclk) from=124n to=139n
meas tran area8 integ v(latchclk) from=144n to=159n
meas tran area9 integ v(latchclk) from=164n to=179n
meas tran area10 integ v(latchclk) from=184n to=199n
compose fulls values $&area1 $&area2 $&area5 $&area6 $&area9
let full = 1e9 * vecmin(fulls) / v(vdd)[0]
compose nones values $&area3 $&area4 $&area7 $&area8 $&area10
let none = 1e9 * vecmax(nones) / v(vdd)[0]
* The full pulses must be close to the 10 ns high phase, and the cycles without a pulse near zero.
echo "shortest_pulse_ns = $&full"
echo "longest_runt_ns = $&none"

* output and enable against their expected values, sampled in each state
meas tran sample0 find v(out) at=20n
meas tran sample1 find v(out) at=50n
meas tran sample2 find v(out) at=80n
meas tran sample3 find v(out) at=100n
meas tran sample4 find v(out) at=115n
meas tran sample5 find v(out) at=130n
meas tran sample6 find v(out) at=138n
meas tran sample7 find v(out) at=145n
meas tran sample8 find v(out) at=160n
meas tran sample9 find v(out) at=190n
meas tran sample10 find v(cton) at=20n
meas tran sample11 find v(cton) at=50n
meas tran sample12 find v(cton) at=130n
meas tran sample13 find v(cton) at=160n
let wrong = 0
if sample0 < half_supply
  let wrong = wrong + 1
end
if sample1 > half_supply
  let wrong = wrong + 1
end
if sample2 < half_supply
  let wrong = wrong + 1
end
if sample3 > half_supply
  let wrong = wrong + 1
end
if sample4 > half_supply
  let wrong = wrong + 1
end
if sample5 < half_supply
  let wrong = wrong + 1
end
if sample6 > half_supply
  let wrong = wrong + 1
end
if sample7 < half_supply
  let wrong = wrong + 1
end
if sample8 < half_supply
  let wrong = wrong + 1
end
if sample9 > half_supply
  let wrong = wrong + 1
end
if sample10 > half_supply
  let wrong = wrong + 1
end
if sample11 > half_supply
  let wrong = wrong + 1
end
if sample12 < half_supply
  let wrong = wrong + 1
end
if sample13 > half_supply
  let wrong = wrong + 1
end
echo "wrong_outputs = $&wrong"

* out's delay from q and ct
meas tran q_to_out trig v(q) val=half_supply fall=1 targ v(out) val=half_supply fall=2
meas tran ct_to_out trig v(ct) val=half_supply rise=1 targ v(out) val=half_supply rise=2
let q_to_out_ps = 1e12 * q_to_out
let ct_to_out_ps = 1e12 * ct_to_out
echo "q_to_out_ps = $&q_to_out_ps"
echo "ct_to_out_ps = $&ct_to_out_ps"
.endc
.end
