Sikomp decision delay at 5 mV overdrive, from the clock pin to OUT, both directions
.include $ROOT/benches/blocks.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/reset_code.spice
.option method=gear reltol=1e-4
* mid common mode where a row names none
.param vcm=0.25

* inputs around vcm from one differential source
Vcm cm 0 {vcm}
Vvid vid 0 pwl(0 -5m 11n -5m 11.1n 5m 51n 5m 51.1n -5m)
Einp srcp cm vid 0 0.5
Einn srcn cm vid 0 -0.5

* 50 MHz clock
Vclk clksrc 0 pulse(0 {vdd} 10n 50p 50p 9.95n 20n)

.control
tran 10p 90n 0 20p
let vmid = v(vdd)[0] / 2
meas tran delay_rise_s trig v(clk) val=$&vmid rise=1 td=29n targ v(out) val=$&vmid rise=1 td=29n
meas tran delay_fall_s trig v(clk) val=$&vmid rise=1 td=69n targ v(out) val=$&vmid fall=1 td=69n
let rise_ns = delay_rise_s * 1e9
let fall_ns = delay_fall_s * 1e9
echo "delay_rise_ns = $&rise_ns"
echo "delay_fall_ns = $&fall_ns"
.endc
.end
