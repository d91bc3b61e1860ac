# CI time

One run of .ci/run on a clean clone, 8 cores, 2026-12-25, took 27 min 15 s of wall time and 197 min of CPU, with the preamp, latch and trim DAC extracted in every bench. pytest took 25 s and the build of tables, sizes, cosim library, cell netlist and layout about a minute. The three drawn blocks took 20 to 40 s each (DRC 7 to 10 s). `signoff run signoff/sikomp.toml` gave SIGNOFF OPEN, with 1,534 s for its spec check, which runs every bench. The benches themselves, timed from their run folders by benches/bench_times.py (eight runs share the cores, so each run is slower than it would be alone), are below.

| Bench | Runs | Sum of run times (s) | Longest run (s) |
|---|---|---|---|
| calibration | 16 | 4424 | 288 |
| delay | 5 | 206 | 42 |
| function | 5 | 2048 | 422 |
| gain | 10 | 21 | 3 |
| logic | 1 | 28 | 28 |
| noise | 10 | 25 | 3 |
| offset | 160 | 2219 | 17 |
| recovery | 10 | 1605 | 182 |
| supply | 1 | 228 | 228 |
| trim | 160 | 805 | 8 |
| all | | 11609 | |

The first run with the extracted core took 61.7 minutes; ci-time-extracted-core.md has why and what brought it down. The planted fault of signoff/sikomp.toml reruns preamp_gain at five corners and two common modes (7 s).
