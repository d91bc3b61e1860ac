Sikomp preamp gain, latch in precharge and trim DAC at the reset code as its load
.include $ROOT/circuits/sikomp.spice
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
let vsd_inn = v(xdut.xpreamp.tail) - v(xdut.outp)
let vdsat_inp = @n.xdut.xpreamp.xminp.nsg13_lv_pmos[vdss]
let vdsat_inn = @n.xdut.xpreamp.xminn.nsg13_lv_pmos[vdss]
let headroom_inp = vsd_inp - abs(vdsat_inp)
let headroom_inn = vsd_inn - abs(vdsat_inn)
echo "vsd_inp = $&vsd_inp"
echo "vsd_minus_vdsat_inp = $&headroom_inp"
echo "vsd_minus_vdsat_inn = $&headroom_inn"
echo "output_cm = $&v(xdut.outp)"
ac dec 20 1k 10g
let gain = db(v(xdut.outp) - v(xdut.outn))
meas ac gain_db find gain at=1k
meas ac bandwidth_hz when gain=gain_db-3
.endc
.end
