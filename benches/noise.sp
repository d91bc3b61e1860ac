Sikomp input-referred noise estimate: preamp output noise over the gain at 1 kHz, latch in precharge as its load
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
ac lin 1 1k 1k
let gain_1k = mag(v(xdut.outp) - v(xdut.outn))
echo "gain_1k = $&gain_1k"
noise v(xdut.outp, xdut.outn) vvid dec 20 1k 10g
setplot noise1
wrdata output_noise.txt onoise_spectrum
setplot noise2
echo "output_rms_ngspice_v = $&onoise_total"
.endc
.end
