# CI time

One run of .ci/run on a clean clone, 8 cores, 2026-12-25, took 25 min 42 s of wall time and 177 min of CPU. pytest took 30 s and the build of tables, cosim library and cell netlist about a minute. `signoff run signoff/sikomp.toml` gave SIGNOFF OPEN, and report.json gives 1,488 s for its spec check, which runs every bench. The benches themselves, timed from their run folders by benches/bench_times.py (eight runs share the cores, so each run is slower than it would be alone), are below.

| Bench | Runs | Sum of run times (s) | Longest run (s) |
|---|---|---|---|
| calibration | 16 | 3366 | 239 |
| delay | 5 | 156 | 35 |
| function | 4 | 773 | 199 |
| gain | 8 | 10 | 2 |
| logic | 1 | 25 | 25 |
| noise | 8 | 14 | 2 |
| offset | 160 | 4712 | 45 |
| supply | 1 | 184 | 184 |
| trim | 160 | 1412 | 14 |
| all | | 10652 | |

The plan's estimate was about 7,650 CPU seconds. The offset bench costs most, 160 trip searches of 12 decisions each. The calibration bench is next, because its whole search runs at a 50 ps step and its residual search at 20 ps (time-step.md). No planted faults run yet, and they will add the reruns of their rows.
