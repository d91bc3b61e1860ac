# CT amp and output select

The CT amp (`circuits/ctamp.spice`) is the continuous second stage on the preamp outputs. An sg13_lv_nmos pair on its own weak-inversion tail feeds small diode-connected PMOS loads. Copies of the loads, one of them folded through an NMOS mirror, drive the high-impedance node x, which falls when outp is above outn. Three inverters follow: the first two have their pull-ups starved at 1 uA from pbias, and the third drives ct, so ct is high when outp is above outn. While `on` is low the bias feeds are cut, the loads and x are pulled to vdd and ct sits at 0, with no current and no floating node, also in power-down where pbias is at vdd.

The tail's Vds is what the preamp's output common mode V_oc leaves after the pair's Vgs, only 0.09 to 0.17 V. So the tail is biased by a replica: one finger of the pair, with its gate on a replica of V_oc (a preamp load finger at the load's density, fed 1 uA), stacked on one finger of the tail, fed 0.5 uA. The replica tail sees the tail's own Vds, so the tail holds 2.1 to 2.4 uA at every corner even where PSP puts it at the edge of saturation.

The output select (`circuits/outsel.spice`) is built from transistor gates. A latch that is transparent while clk is low holds en AND NOT mode, and latchclk is clk AND that held enable, as in a clock-gating cell. out = en AND (mode ? ct : q) comes from an AOI22 and a NOR with NOT en, and cton = en AND mode.

## Ports

| Block | Port | Meaning |
|---|---|---|
| ctamp | outp, outn | preamp outputs |
| ctamp | pbias | the IREF pin, gate of the bias mirror's PMOS diode (one finger of it gives 1 uA) |
| ctamp | on | 1 runs the amplifier, 0 holds it off with ct at 0 |
| ctamp | ct | 1 when outp is above outn |
| outsel | clk, en, mode | CLK pin and the register bits |
| outsel | q, ct | the SR latch's and the CT amp's decisions |
| outsel | latchclk | the StrongARM's clock, clk AND en AND NOT mode |
| outsel | out | en AND (mode ? ct : q) |
| outsel | cton | en AND mode |

## Headroom

`python3 -m benches.ctamp_headroom --corner all` runs the CT amp on the preamp, clamp, bias, trim DAC at its reset code and a precharged latch, with balanced inputs at Vcm 0.25 V, and prints the table below. With `--corner NAME`, or under sign-off, it prints `name = number` lines for one corner. The margins are the PSP operating-point values `@n.xctamp.xmtail.nsg13_lv_nmos[vds]` less `[vdss]`. In weak inversion vdss is about 4 UT (0.09 V at -40 C, 0.13 V at 85 C) whatever the density, so a Vds above 0.1 V can still read as a small negative margin when hot. The input capacitance comes from a second CT amp on sources at the first one's input voltages, driven differentially at 10 MHz, with `on` high and then low.

Schematic, Vcm 0.25 V, reset code:

| Condition | V_oc (V) | Tail Vds (V) | Tail Vds - Vdsat (V) | Pair Vds - Vdsat (V) | Tail (uA) | CT amp (uA) | Input C on / off (fF) |
|---|---|---|---|---|---|---|---|
| typical (tt, 25 C, 1.2 V) | 0.381 | 0.150 | 0.039 | 0.482 | 2.18 | 6.32 | 18.4 / 10.8 |
| slow_cold (ss, -40 C, 1.08 V) | 0.459 | 0.121 | 0.033 | 0.347 | 2.09 | 5.85 | 19.4 / 10.5 |
| slow_hot (ss, 85 C, 1.08 V) | 0.386 | 0.155 | 0.025 | 0.322 | 2.15 | 6.13 | 18.0 / 10.6 |
| fast_cold (ff, -40 C, 1.32 V) | 0.369 | 0.134 | 0.045 | 0.665 | 2.24 | 6.68 | 19.1 / 10.9 |
| skewed_hot (sf, 85 C, 1.08 V) | 0.318 | 0.120 | -0.011 | 0.429 | 2.26 | 6.46 | 18.1 / 10.8 |
| ff, 85 C, 1.32 V | 0.293 | 0.167 | 0.035 | 0.642 | 2.43 | 7.19 | 18.2 / 11.1 |
| fast_hot (ff, 85 C, 1.08 V) | 0.292 | 0.159 | 0.027 | 0.411 | 2.40 | 7.01 | 18.6 / 11.2 |
| skewed_cold (sf, -40 C, 1.08 V) | 0.393 | 0.086 | -0.002 | 0.450 | 2.18 | 6.16 | 19.4 / 10.7 |

ss -40 C 1.08 V is slow_cold and sf 85 C 1.08 V is skewed_hot. The tail keeps 0.12 V or more at every corner of the specification and at ff 85 C. It does not at skewed_cold (sf, -40 C), a crossing, where it has 0.086 V and sits at its PSP Vdsat; the replica still holds its current at 2.18 uA. At skewed_hot it has 0.12 V, 11 mV under PSP's Vdsat, again with the current held.

## Results

Schematic, design decks in `benches/dev/` (ctamp_trip.sp, ctamp_step.sp, ctamp_noise.sp, ctamp_off.sp, ctamp_wake.sp), Vcm 0.25 V, trim at its reset code, 30 fF on ct besides the DAC's group drivers. The delay runs from the 50 ps input step at the 1 kohm sources to ct at half supply. The 1 mV steps go to the trip point plus or minus 1 mV.

| Corner | 10 mV after -100 mV / -10 after +100 | 1 mV after -100 mV / -1 after +100 | Trip point | Offset at the CT input | Noise |
|---|---|---|---|---|---|
| typical | 12.5 / 11.3 ns | 26.4 / 23.9 ns | -0.81 mV | -2.00 mV | 104 uV |
| slow_cold | 10.2 / 9.8 ns | 22.4 / 19.9 ns | -0.58 mV | -1.18 mV | 82 uV |
| slow_hot | 13.2 / 13.2 ns | 28.8 / 26.5 ns | -1.18 mV | -3.22 mV | 123 uV |
| fast_cold | 11.1 / 9.2 ns | 23.2 / 21.2 ns | -0.47 mV | -0.91 mV | 84 uV |
| skewed_hot | 13.3 / 13.1 ns | 28.4 / 26.7 ns | -1.11 mV | -2.88 mV | 125 uV |

The offset at the CT input is systematic (nominal models). It comes from x's resting level, above the first inverter's threshold near 0.37 V, over the first stage's gain of about 25, and it is -0.2 to -0.8 mV at the comparator input. The trip point also holds the preamp's own offset at the reset code. The noise is the output noise at x, integrated from 1 kHz to 10 GHz, over the gain from the comparator input to x (87 to 132), with the input at the trip point. The pole at x (a few MHz) filters the preamp's wideband noise, so this is below the preamp's own estimate.

ct's 10 to 90% edge is 0.36 to 1.2 ns. The CT amp draws 5.8 to 6.3 uA with the input far from the trip point. Near the trip point the two starved inverters add at most 1 uA each. Within a few uV of the trip point the output inverter conducts as well, and a DC sweep in 2 uV steps gives a peak of 10.3 uA at typical (8.1 uA 10 uV away), 6.6 uA at slow_cold, 8.4 uA at slow_hot and 21.9 uA at fast_cold. Held off it draws 5.6 nA in clocked mode and 3.2 nA in power-down (typical), with ct at 0. After `on` rises, ct follows a 5 mV input within 35 ns at typical and 49 ns at slow_cold.

The output select, from `benches/dev/ctamp_outsel.sp` (clk through 1 kohm, latchclk loaded by the StrongARM, out by a logic input and 5 fF):

| Corner | clk to latchclk, rise / fall | latchclk edge, rise / fall | q to out |
|---|---|---|---|
| typical | 74 / 85 ps | 40 / 36 ps | 145 ps |
| slow_cold | 114 / 129 ps | 54 / 50 ps | 223 ps |
| slow_hot | 111 / 127 ps | 59 / 55 ps | 225 ps |
| fast_cold | 54 / 60 ps | 29 / 25 ps | 96 ps |
| skewed_hot | 93 / 98 ps | 49 / 44 ps | 174 ps |

The deck changes en and mode with clk high (en falling, en rising, mode rising, mode falling) and en once with clk low. Every latch clock pulse that should be there is 10.0 ns wide and every other cycle has none (the largest stray integral is under 0.1 ps of high time), so no runt appears at any corner run. out and cton take their expected values in all 14 samples.
