* CT amp held off: its current and output in clocked mode and in power-down, on the core at the reset code
* Run with: python3 -m benches.dev.run benches/dev/ctamp_off.sp --corner NAME

.param vcm=0.25
.option method=gear reltol=1e-4

* supplies, reference and balanced inputs as the fixture has them, the CT amp on its own supply
Vsupply vdd 0 {vdd}
Vctamp vddct 0 {vdd}
Iref irefsrc 0 5u
Ciref irefsrc 0 1p
Riref iref irefsrc 1k
Vcm cm 0 {vcm}
Rinp inp cm 1k
Rinn inn cm 1k

* core with the CT amp's enable low, en high (clocked mode) until the control section lowers it
Ven en 0 {vdd}
Von on 0 0
Xbias vdd 0 iref nbias en bias
Xpreamp vdd 0 inp inn outp outn iref preamp
Xclamp vdd 0 outp outn iref clamp
Xtrimdac vdd 0 outp outn nbias vdd 0 0 0 0 0 0 ct 0 0 0 trimdac
Xlatch vdd 0 0 outp outn sn rn latch
Xctamp vddct 0 outp outn iref on ct ctamp
Cct ct 0 30f

.control
op
let clocked_ctamp_na = -1e9 * i(vctamp)
let clocked_ct_v = v(ct)
echo "clocked_ctamp_na = $&clocked_ctamp_na"
echo "clocked_ct_v = $&clocked_ct_v"

* power-down: en low and IREF off
alter ven dc = 0
alter iref dc = 0
op
let powerdown_ctamp_na = -1e9 * i(vctamp)
let powerdown_ct_v = v(ct)
let powerdown_pbias_v = v(iref)
echo "powerdown_ctamp_na = $&powerdown_ctamp_na"
echo "powerdown_ct_v = $&powerdown_ct_v"
echo "powerdown_pbias_v = $&powerdown_pbias_v"
print v(xctamp.x) v(xctamp.y) v(xctamp.z) v(xctamp.bias) v(xctamp.drainp) v(xctamp.mirror)
.endc
.end
