* CT amp trip point, offset at its input and supply current near the trip, on the preamp at the reset code
* Run with: python3 -m benches.dev.run benches/dev/ctamp_trip.sp --corner NAME [name=value ...]

.param vcm=0.25
.option method=gear reltol=1e-4

* supplies and reference as the fixture has them, the CT amp on its own supply
Vsupply vdd 0 {vdd}
Vctamp vddct 0 {vdd}
Iref irefsrc 0 5u
Ciref irefsrc 0 1p
Riref iref irefsrc 1k

* inputs through 1 kohm from one differential source
Vcm cm 0 {vcm}
Vvid vid 0 0
Einp srcp cm vid 0 0.5
Einn srcn cm vid 0 -0.5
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
dc vvid -6m 6m 2u
let half_supply = v(vdd)[0] / 2
meas dc trip when v(ct)=half_supply cross=1
let diff = v(outp) - v(outn)
meas dc ct_offset find diff when v(ct)=half_supply cross=1
let current = -i(vctamp)
meas dc peak max current
meas dc far_low find current at=-5m
meas dc far_high find current at=5m

* the output inverter conducts only within a few uV of the trip, so the peak 10 uV away is given apart
let away = abs(v(vid) - trip) gt 1e-5
let outside = current * away
meas dc near max outside

* x where ct switches, the first inverter's threshold
meas dc x_trip find v(xctamp.x) when v(ct)=half_supply cross=1
let trip_mv = 1e3 * trip
let ct_input_offset_mv = 1e3 * ct_offset
let ctamp_peak_ua = 1e6 * peak
let ctamp_far_ua = 1e6 * max(far_low, far_high)
let ctamp_near_trip_ua = 1e6 * near
echo "trip_mv = $&trip_mv"
echo "ct_input_offset_mv = $&ct_input_offset_mv"
echo "ctamp_peak_ua = $&ctamp_peak_ua"
echo "ctamp_far_ua = $&ctamp_far_ua"
echo "ctamp_near_trip_ua = $&ctamp_near_trip_ua"
echo "x_at_trip_v = $&x_trip"
.endc
.end
