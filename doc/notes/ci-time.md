# CI time

The trip searches now start with the SR latch held low, which lets them run at 100 ps and the deck's reltol of 1e-4 instead of 20 ps and 1e-5, and the calibration transients (calibration and drift benches) end 2 ns after DONE rises and take steps of up to 500 ps outside the 2 ns decision windows (sr-latch-start.md, time-step.md). Alone on the machine, one calibration run at slow_hot then took 163 s for the transient and 23 s for the model's block runs and the residual search, against about 213 s and 100 s before, a drift sample 210 s against about 330 s, and an offset sample 11 s against about 15 s.

The first whole run with these changes, `.ci/run` on a clean clone of commit a5a3bc6 on 2026-12-26, took 32 min 1 s and exited 0. Another job kept two to three of the eight cores busy for the whole run, so every bench ran slower than it would have alone. The spec check of `signoff run signoff/sikomp.toml` took 1,772 s, against 2,045 s in the run of 2bf1ec9 below, and pytest 32 s.

| Bench | Runs | Sum of run times (s) | Longest run (s) |
|---|---|---|---|
| calibration | 16 | 4426 | 296 |
| delay | 5 | 243 | 50 |
| drift | 3 | 878 | 299 |
| flow | 1 | 127 | 127 |
| function | 5 | 2540 | 511 |
| gain | 10 | 25 | 3 |
| logic | 1 | 32 | 32 |
| noise | 10 | 28 | 4 |
| offset | 160 | 2229 | 20 |
| recovery | 10 | 1851 | 219 |
| supply | 1 | 280 | 280 |
| trim | 160 | 1010 | 10 |
| all | | 13668 | |

The unchanged recovery bench took 1,851 s against 1,560 to 1,789 s in the earlier runs, which puts the slowdown from the other job at about 20%.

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
