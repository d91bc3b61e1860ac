# Sweep range and leakage in the gm/ID tables

## Weak inversion below VGS = 0

With the gate swept from 0 V, the long sg13_lv_nmos (L of 1 and 2 um) at 85 C was already at 2 nA/um at the first point, and its gm/ID peak sat on the edge of the sweep. The slope factor taken from that peak, and every inversion coefficient derived from it, would then depend on where the sweep happened to start. The gate is now swept from -0.3 V (VSG for the PMOS), which puts the peak inside the sweep at every L and temperature.

## Leakage points

Far below threshold the channel current reported by PSP changes sign, and gm/ID at those points takes values such as -3e4 /V. Points whose gm/ID lies outside 0 to 1/UT are dropped from the tables, because no channel can be steeper than 1/UT. A curve with fewer than half of its points left raises an error instead of writing a table.

## Narrow devices

The sweeps use one finger of 5 um. A 0.5 um wide sg13_lv_nmos at L 0.13 um carries 6.8 uA in the cross-coupled pair run where the 5 um table predicts 10.9 uA at the same bias. The latch is therefore sized in its own transient runs, and the sizing script takes its devices as given. The trim DAC unit (1.02 um wide) is sized from the tables and should be checked in simulation. The DAC ratios do not suffer, because the NMOS diode is made of the same units.
