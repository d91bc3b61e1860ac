# Drift bench

The drift bench (benches/drift.py) serves the stretch row offset_drift. It calibrates from reset at 25 C with the logic in the loop, in the same whole-circuit transient as the calibration bench, and reads the final trim code and half state. It then drives that code and half state from sources and finds the trip point at 25, -40 and 85 C with the residual's bisection (one decision per step, 20 ps largest step, reltol 1e-5). The search covers +-10 mV in nine halvings, which leaves 0.04 mV, as the residual search does. drift_mv is the larger of the two changes from the 25 C trip point.

Every search runs on the same netlist and with the same seed, so it sees the calibration's mismatch sample. The calibration deck's header is also set to 25 C, so the bench measures from 25 C at any corner.

## Temperature inside one session

ngspice 45 with the kit's OSDI models follows `option temp=T` given in the control block before an analysis. We checked this against separate decks that differ only in their `.temp` line (typical, seed 2, code 31, half 0, Vcm 0.25 V):

| Netlist | 25 C | -40 C | 85 C |
|---|---|---|---|
| schematic, separate decks | 2.2031 mV | 1.7969 mV | 2.3594 mV |
| schematic, one session | 2.2031 mV | 1.7969 mV | 2.3594 mV |
| extracted core, separate decks | 0.1992 mV | -0.1289 mV | 0.3398 mV |
| extracted core, one session | 0.1992 mV | -0.1289 mV | 0.3398 mV |

The operating points (differential output, one output and the supply current) agreed to ten digits at all three temperatures, and going back to 25 C gave the first values again. The bench therefore runs the three searches in one session. This saves parsing the extracted core twice, about 4 s of 118 s per sample.

A trip point at an end of the window prints a warning line and is searched again, once, over +-40 mV in eleven halvings, in its own deck at that temperature. A trip point beyond that fails the bench.

## Header without a common mode

The offset_drift row names no common mode, so the header that the sign-off tool writes for it has no `.param vcm`. The swept inputs of sikomp/bench.py refer to `{vcm}` and would fail there on an undefined parameter. The bench writes the common mode as a number instead (0.25 V, the bench default), the same value that the calibration transient uses.

## Results

Typical corner, Vcm 0.25 V, extracted preamp, latch and trim DAC with the other blocks as schematics. The sign-off tool labels the figures as schematic because of those blocks.

| Sample | Code | Half | Trip at 25 C | Trip at -40 C | Trip at 85 C | Drift |
|---|---|---|---|---|---|---|
| 1 | 31 | 1 | 0.2539 mV | 0.1758 mV | 0.0195 mV | 0.2344 mV |
| 2 | 30 | 1 | 0.8398 mV | 0.6055 mV | 0.9961 mV | 0.2344 mV |
| 3 | 32 | 1 | -0.6055 mV | -0.4883 mV | -0.9570 mV | 0.3516 mV |

These came from `signoff sim` with the searches at the deck's reltol of 1e-4 and the SR latch at its metastable operating point, which moved single decisions near the trip point (sr-latch-start.md). With the SR latch started low, the searches at 100 ps and the calibration transient ending 2 ns after DONE, the same command gave codes 31, 30 and 32 (half unit on), trip points of 0.020, 0.645 and -0.840 mV at 25 C, and drifts of 0.000, 0.234 and 0.156 mV. Each sample then took 171 to 176 s for the calibration transient and 35 to 37 s for the three searches.

The row (at most 1 mV) is met by all three samples in both runs.

These samples need little trim (codes 30 to 32), so the trim current contributes little to the drift, and what is left is mostly the offset's own change with temperature. The trim weight Iu/gm_in moves by about 20% over temperature (Design review, the trim weight case), smaller at -40 C and larger at 85 C. A sample with about 6 mV to trim would therefore drift by about 1.2 mV and miss the row. Three samples do not show how often that happens.
