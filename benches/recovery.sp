Sikomp overdrive recovery: a large input held from the operating point, then 5 mV of the other sign
.include $ROOT/benches/blocks.spice
.include $ROOT/benches/fixture.spice
.option method=gear reltol=1e-4
* mid common mode where a row names none
.param vcm=0.25

* trim code from a parameter, half unit on outp
.param code=32
Vtrim5 trim5 0 {(floor(code/32)-2*floor(code/64))*vdd}
Vtrim4 trim4 0 {(floor(code/16)-2*floor(code/32))*vdd}
Vtrim3 trim3 0 {(floor(code/8)-2*floor(code/16))*vdd}
Vtrim2 trim2 0 {(floor(code/4)-2*floor(code/8))*vdd}
Vtrim1 trim1 0 {(floor(code/2)-2*floor(code/4))*vdd}
Vtrim0 trim0 0 {(code-2*floor(code/2))*vdd}
Vhalf half 0 0

* The input sits at the code's trip point plus a large value from the operating point on,
* and steps 1 ns after the edge at 30 ns to 5 mV on the other side. The edge at 50 ns decides it.
.param trip=0 large=-0.1
.param small={-0.005*sgn(large)}
Vcm cm 0 {vcm}
Vvid vid 0 dc {trip+large} ac 1 pwl(0 {trip+large} 31n {trip+large} 31.05n {trip+small} 200n {trip+small})
Einp srcp cm vid 0 0.5
Einn srcn cm vid 0 -0.5

* 50 MHz clock, first rising edge at 10 ns
Vclk clksrc 0 pulse(0 {vdd} 10n 50p 50p 9.95n 20n)

.control
foreach code 0 32 63
  alterparam code = $code
  alterparam large = 0
  alterparam trip = 0
  reset
  dc vvid -0.1 0.1 0.0005
  let vout = v(xdut.outp) - v(xdut.outn)
  meas dc trip_v when vout=0
  echo "trip_code{$code}_v = $&trip_v"
  set tripv = "$&trip_v"
  alterparam trip = $tripv
  reset
  ac lin 1 1k 1k
  let gain_trip = db(v(xdut.outp) - v(xdut.outn))
  echo "gain_trip_code{$code}_db = $&gain_trip"
  foreach large -0.1 -0.3 0.1 0.3
    alterparam large = $large
    reset
    tran 10p 111n 0 100p
    let vdiff = v(xdut.outp) - v(xdut.outn)
    wrdata recovery_{$code}_{$large}.txt vdiff v(out) v(xdut.nbias) v(clk)
  end
end
.endc
.end
