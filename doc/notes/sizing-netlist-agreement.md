# Sizing script and circuits

The sizing script (design/size.py) prints every device of bias, preamp, trimunit, trimhalf, trimdac, latch and srlatch, and the sizing test compares its output with the circuits device by device. Bias, preamp and trim DAC are sized from the gm/ID tables and the targets in design/targets.toml. The latch and SR latch are sized by transient simulation of the latch itself, so their sizes are typed into the targets as given, and the script only checks them against the process minima and looks up the regeneration time constant of the cross-coupled pair in the delay table.

## Failure

The circuits and the script differed in four blocks. The pair, loads and mirrors in the circuits were rounded values (50 um with 10 fingers against 57.96 um with 12). The trim DAC unit in the circuit was at L = 8 um for matching, while the tables stopped at 2 um. The circuit had 29 bleed units a side against the script's 28. The second inverter of each DAC bit (XMBUFP, XMBUFN) was missing from the script. The latch had new instance names and sizes from its own runs, while the script still picked a cross-coupled pair from the delay table.

## Fix

The tables now reach L = 4 and 8 um for both devices. The DAC unit is sized at L = 8 um and gm/ID = 15, which gives 1.02 um (the half unit 0.51 um), and the bleed is 29 units a side. The preamp and mirror sizes are the script's. The circuits carry exactly these values. The latch and SR latch devices are listed by instance name in the targets.

The gain figures printed by the script now use the load current left at mid code (4.81 uA with 29 bleed units), not the quarter of the branch the loads are sized for. Before this, the bleed count did not enter any prediction.

## Checks after the change

The gain and trim benches were rerun with `signoff sim signoff/sikomp.toml gain --corner slow_hot`, the same at fast_cold, and `signoff sim signoff/sikomp.toml trim --corner fast_cold --samples 2 --at vcm=0.15`.

| Figure | Corner | Vcm 0.15 V | Vcm 0.35 V | Old sizes at 0.15 V |
|---|---|---|---|---|
| gain_db | slow_hot | 10.95 | 12.22 | 10.84 |
| gain_db | fast_cold | 11.39 | 12.38 | 11.26 |
| reach_mv (2 samples) | fast_cold | 35.64 to 35.65 | | 37.39 to 37.44 |

No device had to keep its old size.

## Limits of the latch figures

The delay table holds cross-coupled inverter pairs with the PMOS as wide as the NMOS, a PMOS L of 0.13 um and 5 fF on each node. The script interpolates its tau in log W and raises for a pair outside the table, including one with unequal NMOS and PMOS widths. This tau is far shorter than the StrongARM's own (about 44 ps against the 294 ps target at 25 C) because the latch nodes carry the input pair's drains and the precharge devices, so the decision delay is judged by the delay bench and not by this figure.
