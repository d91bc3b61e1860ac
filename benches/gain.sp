Sikomp preamp gain, latch in precharge and trim DAC at the reset code as its load
.include $ROOT/circuits/sikomp.spice
.option method=gear reltol=1e-4
* mid common mode where a row names none
.param vcm=0.25

* supply, reference and inputs
Vdd vdd 0 {vdd}
Iref irefsrc 0 5u
* output capacitance of the reference source
Ciref irefsrc 0 1p
Riref iref irefsrc 1k
Vcm cm 0 {vcm}
Vvid vid 0 dc 0 ac 1
Einp srcp cm vid 0 0.5
Einn srcn cm vid 0 -0.5
Rinp inp srcp 1k
Rinn inn srcn 1k
Vclk clksrc 0 0
Rclk clk clksrc 1k

* reset code 100000, half unit on outp
Vtrim5 trim5 0 {vdd}
Vtrim4 trim4 0 0
Vtrim3 trim3 0 0
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0
Vhalf half 0 0

Xdut vdd 0 inp inn clk iref out outb trim5 trim4 trim3 trim2 trim1 trim0 half sikomp_analog
Cout out 0 5f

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
