Sikomp preamp gain, latch in precharge and trim DAC at the reset code as its load
.include $ROOT/benches/blocks.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/reset_code.spice
.option method=gear reltol=1e-4
* mid common mode where a row names none
.param vcm=0.25

* inputs around vcm from one differential source
Vcm cm 0 {vcm}
Vvid vid 0 dc 0 ac 1
Einp srcp cm vid 0 0.5
Einn srcn cm vid 0 -0.5

* clock held low: the latch precharges and loads the preamp
Vclk clksrc 0 0

.control
op
let vsd_inp = v(xdut.xpreamp.tail) - v(xdut.outn)
echo "vsd_inp = $&vsd_inp"
echo "output_cm = $&v(xdut.outp)"
ac dec 20 1k 10g
let gain = db(v(xdut.outp) - v(xdut.outn))
meas ac gain_db find gain at=1k
meas ac bandwidth_hz when gain=gain_db-3
.endc
.end
