# CI time

The continuous mode, the hysteresis, the power-down and the repairs of the review added 25 rows of our own, most of them whole-circuit transients, and CI no longer meets its aim of 30 minutes. One run of .ci/run on a clean clone of commit b3075c4, 8 cores, 2026-12-26, took 70 min 59 s (exit 2, see below). The spec check of `signoff run signoff/sikomp.toml` took 3,602 s and its four planted faults 535 s, pytest 47 s. For its last 25 minutes two crossing runs (`python3 -m benches.crossings --only ...`, two jobs) shared the machine. The benches, timed from their run folders by benches/bench_times.py:

| Bench | Runs | Sum of run times (s) | Longest run (s) |
|---|---|---|---|
| alternation | 5 | 454 | 106 |
| calibration | 26 | 9769 | 417 |
| ct | 20 | 3177 | 181 |
| ct_noise | 10 | 61 | 8 |
| delay | 7 | 311 | 47 |
| drift | 3 | 1066 | 359 |
| flow | 1 | 76 | 76 |
| function | 5 | 3330 | 714 |
| gain | 10 | 35 | 4 |
| gain_trip | 10 | 255 | 32 |
| hysteresis | 5 | 683 | 292 |
| logic | 1 | 38 | 38 |
| noise | 10 | 38 | 5 |
| offset | 160 | 2240 | 25 |
| powerdown | 5 | 28 | 6 |
| recovery | 10 | 2143 | 238 |
| single_edge | 3 | 654 | 330 |
| supply | 1 | 400 | 400 |
| trim | 160 | 1268 | 14 |
| wakeup | 6 | 1837 | 339 |
| all | | 27862 | |

The run failed on the hysteresis and single_edge rows at slow_cold, where a DC sweep could not follow the loop across its fold (hysteresis-bench.md). The thresholds now come from slow transient ramps in one bench, which also counts the single_edge edges, so the single_edge bench and its 654 s are gone; the ramps took about 3.5 minutes a corner.

Against the run of be2d371 (11,403 s of bench time, 27 minutes), the new rows add about 13,000 s, and the clocked whole-circuit benches got slower by about a third (function 3,330 s against 2,090 s, a calibration run about 375 s against 253 s), from the output select's gates and the SR latch's buffers that switch every cycle. The largest additions are the calibrations with +-15 mV held (10 runs, about 3,800 s), the continuous rows on two mismatch samples with +-15 mV held (20 runs, 3,177 s) and the wake-up rows (6 runs, 1,837 s). The wake-up rows run in the continuous mode: in the clocked mode one run took 12 to 20 minutes, because the latch decides on every one of the 128 edges of the wait. What would bring CI back towards 30 minutes, not done here: one mismatch sample or one sign of the forced input for the continuous rows, and the forced calibrations at the corners where the trim step is largest and smallest only. Each drops coverage that the rows now have.

## Before the continuous mode

The trip searches start with the SR latch held low, which lets them run at 100 ps and the deck's reltol of 1e-4 instead of 20 ps and 1e-5. The calibration transients (calibration and drift benches) end 2 ns after DONE rises, and they and the function bench take steps of up to 500 ps outside the 2 ns decision windows (sr-latch-start.md, time-step.md). The offset bench searches next to the preamp's DC trip point (benches/offset.py): a DC sweep, then four halvings of +-4 mV instead of seven of +-32 mV, for the same 0.5 mV, with the old search as the fallback. Alone on the machine, one calibration run at slow_hot took 163 s for the transient and 23 s for the model's block runs and the residual search, against about 213 s and 100 s before, a drift sample 210 s against about 330 s, and an offset sample 7 s against about 15 s. At slow_hot, Vcm 0.35 V the four offset samples read -0.53, -1.29, -0.42 and 0.73 mV with the centred search against -0.75, -1.25, -0.25 and 0.75 mV on the old grid.

One run of .ci/run on a clean clone of commit be2d371, 8 cores and nothing else running, 2026-12-26, took 26 min 59 s and exited 0. The spec check of `signoff run signoff/sikomp.toml` took 1,484 s, and pytest 30 s. The benches, timed from their run folders by benches/bench_times.py:

| Bench | Runs | Sum of run times (s) | Longest run (s) |
|---|---|---|---|
| calibration | 16 | 4042 | 276 |
| delay | 5 | 217 | 44 |
| drift | 3 | 722 | 242 |
| flow | 1 | 93 | 93 |
| function | 5 | 2090 | 426 |
| gain | 10 | 23 | 3 |
| logic | 1 | 30 | 30 |
| noise | 10 | 26 | 3 |
| offset | 160 | 1462 | 14 |
| recovery | 10 | 1582 | 170 |
| supply | 1 | 236 | 236 |
| trim | 160 | 879 | 8 |
| all | | 11403 | |

The margin to 30 minutes is about 10%, as large as the spread between two runs of the same work on different machines (below). The recovery bench's rows come last in the configuration, so its ten runs of about 3 minutes start when the calibration runs end and make the tail of the spec check. What is left to cut would change a measurement, such as steps longer than 100 ps between the decisions of the recovery bench.

The run before it, of commit 1257c4d with the old offset search, took 28 min 57 s (spec check 1,596 s, bench total 12,326 s, offset 2,036 s). The one before that, of commit a5a3bc6 without the model's clocked share, took 32 min 1 s while another job kept two to three cores busy (spec check 1,772 s, bench total 13,668 s).

## Earlier runs

One run of .ci/run on a clean clone of commit 2bf1ec9, 8 cores and nothing else running, 2026-12-25, took 36 min 36 s of wall time and 268 min of CPU, over the 30 minutes that CI aims at. pytest took 32 s and the build of tables, sizes, cosim library, cell netlist and layout about a minute. The drawn blocks' own configurations took 20 to 60 s each. `signoff run signoff/sikomp.toml` spent 2,045 s in its spec check, which runs every bench, and 27 s on its two planted faults. The benches themselves, timed from their run folders by benches/bench_times.py (eight runs share the cores, so each run is slower than it would be alone), are below.

| Bench | Runs | Sum of run times (s) | Longest run (s) |
|---|---|---|---|
| calibration | 16 | 6062 | 403 |
| delay | 5 | 260 | 58 |
| drift | 3 | 1284 | 433 |
| flow | 1 | 105 | 105 |
| function | 5 | 2277 | 475 |
| gain | 10 | 30 | 5 |
| logic | 1 | 31 | 31 |
| noise | 10 | 34 | 4 |
| offset | 160 | 2569 | 24 |
| recovery | 10 | 1789 | 200 |
| supply | 1 | 264 | 264 |
| trim | 160 | 975 | 11 |
| all | | 15679 | |

The spec check kept 7.7 cores busy on average, so the time follows the bench total. Against the run before the model (11,609 s of bench time, 27 minutes), three parts add about 4,000 s:

| Addition | Bench time (s) |
|---|---|
| the model's block runs and the tighter searches in each calibration run (40 to 100 s a run) | about 1,500 |
| the drift bench: one calibration transient and three searches a sample, three samples | 1,284 |
| the logic through the OpenROAD flow | 105 |
| machine-to-machine spread of the rest | about 1,000 |

A looser reltol of 1e-3 for the calibration transient was tried on all 16 calibration runs and saved only 13% of the transient (210 to 240 s against 240 to 275 s), so it was not taken. What would bring CI back to 30 minutes, not done here: one search step fewer in the offset bench (its 0.5 mV resolution serves a 25 mV limit), a transient that stops once DONE rises, and a shorter decision read-out in the trip searches. Each changes a measurement and needs its own comparison against the present figures.

The next run, of commit 1fe5d7f with the same benches and figures, took 33 min 16 s with 14,292 s of bench time, so runs of the same work differ by about 10% between machines and loads.

The first run with the extracted core took 61.7 minutes; ci-time-extracted-core.md has why and what brought it down to 27 minutes before the model and the drift bench were added.
