# CI time with the extracted core

The first CI run with all three core blocks extracted took 61.7 minutes on 8 cores, against 25.7 minutes for the schematic. Its sign-off spent 3,560 s of wall time and 27,500 s of bench time (calibration 10,100 s, offset 8,300 s, trim 3,150 s, function 2,550 s, recovery 2,550 s).

Two causes added up. The extracted netlists hold one device per finger (72 in the preamp and 336 in the trim DAC, 58 of them dummies) and 865 capacitors, where the schematic has a handful of multi-finger instances, so a 200 ns slice of the calibration took 46 s against 25 s on the schematic. And every step of the trip searches called `reset`, which re-reads the circuit, about 1.6 s each on the extracted core. Eight runs sharing the machine also ran about 1.4 times slower than one alone.

The searches were reworked without changing what they measure:

| Bench | Change | Figures before and after (same samples) |
|---|---|---|
| offset | sources set by alter, one edge at 2 ns read at 6 ns, +-32 mV in 7 halvings (0.5 mV) | typical samples 1 and 2: -0.47 and -0.78 mV, both |
| residual (calibration) | the same, +-2.5 mV in 7 halvings (0.04 mV) at 20 ps | typical: 0.238, 0.844, 0.250 and 0.868 mV before, 0.254, 0.840, 0.254 and 0.879 mV after |
| trim | codes set by alter, 1 mV points in a window around each trip point | fast_cold Vcm 0.35 V sample 1: 34.638 mV before, 34.636 mV after |
| recovery | codes and input set by alter, step after the first edge, the same 76 ns from step to final value | skewed_hot: 58.41 and 33.69% before, 58.42 and 33.81% after |
| delay | largest step 20 ps instead of the 10 ps that the deck's print step set | slow_hot Vcm 0.15 V: 0.9814 ns before, 0.9811 ns after |

| calibration search | a bench source with a breakpoint every 50 ps for 2 ns after each rising edge, so the step stays at 50 ps where the latch decides and may reach 200 ps elsewhere; stop at edge 65 | typical: the same codes, half states and residuals in all four runs |
| function | stimulus from edge 65, the first after the longest allowed search | |

The calibration run is bound by the truncation error at reltol 1e-4 more than by its step limit: the breakpoint windows saved only about 25%. A looser reltol of 1e-3 halved the time but was not taken, because that tolerance was set to stop "timestep too small" failures and its effect on the votes near the final code was not measured.
