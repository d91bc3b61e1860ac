* CT amp delay: a differential input held at before, stepped to after at 100 ns, through the preamp
* Run with: python3 -m benches.dev.run benches/dev/ctamp_step.sp --corner NAME before=-0.1 after=0.01

.param vcm=0.25 before=-0.1 after=0.01
.option method=gear reltol=1e-4

* supplies and reference as the fixture has them, the CT amp on its own supply
Vsupply vdd 0 {vdd}
Vctamp vddct 0 {vdd}
Iref irefsrc 0 5u
Ciref irefsrc 0 1p
Riref iref irefsrc 1k

* inputs through 1 kohm with a 50 ps step
Vinp srcp 0 pwl(0 {vcm+before/2} 100n {vcm+before/2} 100.05n {vcm+after/2})
Vinn srcn 0 pwl(0 {vcm-before/2} 100n {vcm-before/2} 100.05n {vcm-after/2})
Rinp inp srcp 1k
Rinn inn srcn 1k

* comparator core in continuous mode: latch held in precharge, trim at 100000, groups balanced
Xbias vdd 0 iref nbias vdd bias
Xpreamp vdd 0 inp inn outp outn iref preamp
Xclamp vdd 0 outp outn iref clamp
Xtrimdac vdd 0 outp outn nbias vdd 0 0 0 0 0 0 ct 0 0 0 trimdac
Xlatch vdd 0 0 outp outn sn rn latch
Xctamp vddct 0 outp outn iref vdd ct ctamp
* ct's estimated load beyond the DAC's group drivers
Cct ct 0 30f

.control
save v(vdd) v(ct) v(outp) v(outn) i(vctamp)
tran 0.1n 400n 0 0.5n
let half_supply = v(vdd)[0] / 2
let low = 0.1 * v(vdd)[0]
let high = 0.9 * v(vdd)[0]
meas tran crossing when v(ct)=half_supply td=100n cross=1
let delay_ns = 1e9 * (crossing - 100.025e-9)
echo "delay_ns = $&delay_ns"

* edge of ct, whichever way it went
meas tran final_ct find v(ct) at=399n
if final_ct > half_supply
  meas tran edge trig v(ct) val=low td=100n rise=1 targ v(ct) val=high td=100n rise=1
else
  meas tran edge trig v(ct) val=high td=100n fall=1 targ v(ct) val=low td=100n fall=1
end
let edge_ns = 1e9 * edge
echo "edge_ns = $&edge_ns"

* CT amp current before the step and at the end
meas tran held avg i(vctamp) from=80n to=100n
meas tran settled avg i(vctamp) from=380n to=400n
let held_ua = -1e6 * held
let settled_ua = -1e6 * settled
echo "held_ua = $&held_ua"
echo "settled_ua = $&settled_ua"
.endc
.end
