* CT amp start: on rises at 100 ns with a differential input of vin held, time until ct is high
* Run with: python3 -m benches.dev.run benches/dev/ctamp_wake.sp --corner NAME [vin=...]

.param vcm=0.25 vin=5m
.option method=gear reltol=1e-4

* supplies and reference as the fixture has them
Vsupply vdd 0 {vdd}
Iref irefsrc 0 5u
Ciref irefsrc 0 1p
Riref iref irefsrc 1k

* inputs through 1 kohm
Vinp srcp 0 {vcm+vin/2}
Vinn srcn 0 {vcm-vin/2}
Rinp inp srcp 1k
Rinn inn srcn 1k

* core, the CT amp's enable rising at 100 ns with 50 ps edges
Von on 0 pwl(0 0 100n 0 100.05n {vdd})
Xbias vdd 0 iref nbias vdd bias
Xpreamp vdd 0 inp inn outp outn iref preamp
Xclamp vdd 0 outp outn iref clamp
Xtrimdac vdd 0 outp outn nbias vdd 0 0 0 0 0 0 ct 0 0 0 trimdac
Xlatch vdd 0 0 outp outn sn rn latch
Xctamp vdd 0 outp outn iref on ct ctamp
Cct ct 0 30f

.control
save v(vdd) v(ct) v(xctamp.bias)
tran 0.1n 600n 0 1n
let half_supply = v(vdd)[0] / 2
meas tran ct_high when v(ct)=half_supply rise=1
let wake_ns = 1e9 * (ct_high - 100.025e-9)
echo "wake_ns = $&wake_ns"
meas tran bias_end find v(xctamp.bias) at=599n
meas tran bias_start when v(xctamp.bias)=bias_end*0.95 rise=1
let bias_95_ns = 1e9 * (bias_start - 100.025e-9)
echo "bias_95_ns = $&bias_95_ns"
.endc
.end
