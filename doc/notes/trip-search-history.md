# Trip search: the previous decision moves the trip point

The first trip search clocked the comparator twice per bisection step and read the second decision. At typical with seed 3 and Vcm 0.15 V it gave 1.38 mV, against 1.08 mV when each step took a single decision from precharge (benches/offset.py, 20 ps step). The difference is the memory of the latch: kickback from one decision is still on the preamp outputs at the next edge (the preamp's time constant is about 1.6 ns, the half period 10 ns), so a decision pulls the next one towards itself or away from it.

Every trip search now takes one decision per step, from a defined precharge state. The SR latch's start state was left to the operating point until sr-latch-start.md, which sets it low. The offset bench uses a 100 ps time step (0.08 mV from the 20 ps result, well inside the 25 mV limit) and the residual after calibration a 20 ps step. A slow ramp up and down in continuous operation gave the same residual within 0.05 mV at typical with seed 1 (1.675 against 1.628 mV at code 31), and showed a hysteresis of -0.15 to -0.25 mV over the first sign-off run. The ramp took 4.8 us of simulated time per sample against 0.36 us for the search, so the search is what the bench runs.
