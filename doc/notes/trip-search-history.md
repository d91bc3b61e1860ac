# Trip search: the previous decision moves the trip point

The first trip search clocked the comparator twice per bisection step and read the second decision. At typical with seed 3 and Vcm 0.15 V it gave 1.38 mV, against 1.08 mV when each step took a single decision from precharge (benches/offset.py, 20 ps step). The difference is the memory of the latch: kickback from one decision is still on the preamp outputs at the next edge (the preamp's time constant is about 1.6 ns, the half period 10 ns), so a decision pulls the next one towards itself or away from it.

The offset bench now takes one decision per step, from a defined precharge state, and uses a 0.1 ns step (0.08 mV from the 20 ps result, well inside the 25 mV limit). The residual after calibration is taken differently, from a slow ramp up and then down in continuous operation, and is the mean of the two trip points. The difference of the two is printed as hysteresis_mv.
