Sikomp overdrive recovery: a large input held from the operating point, then 5 mV of the other sign
.include $ROOT/benches/blocks.spice
.include $ROOT/benches/fixture.spice
.option method=gear reltol=1e-4
* mid common mode where a row names none
.param vcm=0.25

* trim code and input set by alter in the control section, which needs no reset
Vtrim5 trim5 0 0
Vtrim4 trim4 0 0
Vtrim3 trim3 0 0
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0
Vhalf half 0 0
Vgroup2 group2 0 0
Vgroup1 group1 0 0
Vgroup0 group0 0 0

* The input sits at the code's trip point plus a large value from the operating point on,
* and steps 1 ns after the first edge (10 ns) to 5 mV on the other side. The edge at 30 ns decides it.
Vcm cm 0 {vcm}
Vvid vid 0 dc 0 ac 1 pwl(0 0 200n 0)
Einp srcp cm vid 0 0.5
Einn srcn cm vid 0 -0.5

* 50 MHz clock, first rising edge at 10 ns
Vclk clksrc 0 pulse(0 {vdd} 10n 50p 50p 9.95n 20n)

.control
op
set supply = "$&v(vdd)"
foreach code 0 32 63
  let bit5 = $supply * (floor($code/32) - 2*floor($code/64))
  let bit4 = $supply * (floor($code/16) - 2*floor($code/32))
  let bit3 = $supply * (floor($code/8) - 2*floor($code/16))
  let bit2 = $supply * (floor($code/4) - 2*floor($code/8))
  let bit1 = $supply * (floor($code/2) - 2*floor($code/4))
  let bit0 = $supply * ($code - 2*floor($code/2))
  alter vtrim5 dc = $&bit5
  alter vtrim4 dc = $&bit4
  alter vtrim3 dc = $&bit3
  alter vtrim2 dc = $&bit2
  alter vtrim1 dc = $&bit1
  alter vtrim0 dc = $&bit0
  set window = "-0.02 0.02"
  if $code = 0
    set window = "0.012 0.1"
  end
  if $code = 63
    set window = "-0.1 -0.012"
  end
  dc vvid $window 0.001
  let vout = v(xdut.outp) - v(xdut.outn)
  meas dc trip_v when vout=0
  echo "trip_code{$code}_v = $&trip_v"
  set tripv = "$&trip_v"
  alter vvid dc = $tripv
  ac lin 1 1k 1k
  let gain_trip = db(v(xdut.outp) - v(xdut.outn))
  echo "gain_trip_code{$code}_db = $&gain_trip"
  foreach large -0.1 -0.3 0.1 0.3
    let held = $tripv + $large
    let small = $tripv - 0.005 * $large / abs($large)
    alter vvid dc = $&held
    alter @vvid[pwl] = [ 0 $&held 11e-9 $&held 11.05e-9 $&small 200e-9 $&small ]
    tran 10p 91n 0 100p
    let vdiff = v(xdut.outp) - v(xdut.outn)
    wrdata recovery_{$code}_{$large}.txt vdiff v(out) v(xdut.nbias) v(clk)
  end
end
.endc
.end
