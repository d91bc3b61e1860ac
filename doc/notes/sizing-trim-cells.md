# Sizing of the trim DAC cells

The trim DAC is now built from cells. A unit cell (trimunit) holds one 1.02 um x 8 um sink and its own pair of minimum-size switches, a half cell (trimhalf) holds a 0.51 um sink and the same switches, and trimdac itself holds the two bleed sinks (24 units each since the hysteresis cells took 16 of the 64 bleed units), the bit drivers, the group drivers and the calls of the cells. Bit k calls trimunit 2^k times (XU5_0 to XU5_31 for the MSB) and the half input calls trimhalf once (XUH). The sizing script lists each of the three subcircuits as its own block, and writes the expected calls of trimdac into build/sizes.json next to the device sizes.

| Block | Devices | Calls |
|---|---|---|
| trimunit | XMUNIT, XMSWN, XMSWP | |
| trimhalf | XMHALF, XMSWN, XMSWP | |
| trimhyst | XMUNIT, XMSWN, XMSWP, XMDUMN, XMDUMP | |
| trimdac | XMBLEEDP, XMBLEEDN, XMINV{P,N}k, XMBUF{P,N}k for k = 5 to 0 and H, the ct inverter and the group drivers | 63 x trimunit, 1 x trimhalf, 16 x trimhyst |

XMNDIODE in bias stays at 20 units of the same sink.

## Failure

After the DAC was split into cells, the sizing test failed on trimdac. The script still listed one sink per bit (XMBIT5 with m = 32 and so on) and one switch pair per bit, and neither exists in the netlist any more. The parser also had a gap. It read only lines that name sg13_lv_nmos or sg13_lv_pmos and skipped every other X line without a word, so a device with a misspelt model (sg13_lv_nmso) vanished from the comparison instead of failing it.

## Fix

The script now sizes the unit and half cells as blocks of their own and lists only the bleed and drivers in trimdac. The parser accepts an X line without a kit model only when its last word is a subcircuit defined in the same file or in circuits/ and it carries no parameter. It records such a line as a call, and raises for every other X line, for a call with a size on it and for a subcircuit that calls itself. The test compares the calls of trimdac with the script's list, so a dropped or swapped cell fails as a changed size does.
