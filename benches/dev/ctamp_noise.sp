* Input-referred noise in continuous mode: noise at the CT amp's high-impedance node over the gain to it, at the trip point
* Run with: python3 -m benches.dev.run benches/dev/ctamp_noise.sp --corner NAME trip=VALUE (trip_mv of ctamp_trip.sp, in V)
* An estimate from .noise: the output density at x is integrated over 1 kHz to 10 GHz, which converges because x has
* a pole of a few MHz.

.param vcm=0.25 trip=0
.option method=gear reltol=1e-4

* supplies and reference as the fixture has them
Vsupply vdd 0 {vdd}
Iref irefsrc 0 5u
Ciref irefsrc 0 1p
Riref iref irefsrc 1k

* inputs through 1 kohm from one differential source resting on the trip point
Vcm cm 0 {vcm}
Vvid vid 0 dc {trip} ac 1
Einp srcp cm vid 0 0.5
Einn srcn cm vid 0 -0.5
Rinp inp srcp 1k
Rinn inn srcn 1k

* comparator core in continuous mode
Xbias vdd 0 iref nbias vdd bias
Xpreamp vdd 0 inp inn outp outn iref preamp
Xclamp vdd 0 outp outn iref clamp
Xtrimdac vdd 0 outp outn nbias vdd 0 0 0 0 0 0 ct 0 0 0 trimdac
Xlatch vdd 0 0 outp outn sn rn latch
Xctamp vdd 0 outp outn iref vdd ct ctamp
Cct ct 0 30f

.control
op
let x_v = v(xctamp.x)
echo "x_v = $&x_v"
ac lin 1 1k 1k
let gain_x = mag(v(xctamp.x))
let gain_preamp = mag(v(outp) - v(outn))
echo "gain_x = $&gain_x"
echo "gain_preamp = $&gain_preamp"
set gain = "$&gain_x"
noise v(xctamp.x) vvid dec 20 1k 10g
setplot noise2
let noise_uv = 1e6 * onoise_total / $gain
echo "noise_uv = $&noise_uv"
.endc
.end
