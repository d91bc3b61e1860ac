# Hysteresis bench

benches/hysteresis.py takes the thresholds of the continuous mode from slow transient ramps, with the trim code at 32 and the group enables from sources. A first session fits the model's DC weights and finds the trip point with the groups off by a DC sweep, which has no loop to follow. The model's width then places a ramp for each HYST: from below both thresholds, a quick move to 1.5 mV under the estimated rising threshold, 1 mV/us through it, a quick move to 1.5 mV above the estimated falling threshold and 1 mV/us down through it. The thresholds are the inputs at which ct crosses mid-supply, the width is their difference and the centre their mean less the trip point. At 1 mV/us the CT path's delay of up to 35 ns moves each threshold outward by under 0.04 mV. The same ramps count the OUT edges of the single_edge row. The model's width is the group's units times the mean unit current over gm_in.

The thresholds are read on ct, not on OUT, and the supply current with the input resting on the trip point is averaged in a 300 ns transient from the fixture's initial condition: a DC solution may leave the SR latch at its metastable point, and OUT passes through the output select, whose gates also see q (powerdown-operating-point.md).

## Failures

The first version took the thresholds from DC sweeps up and down, which follow the two branches of the loop because each point starts from the solution of the one before. Where the branch it is on ends, the solver must find the other one from a point that no longer exists. At slow_cold on the extracted core, after the trim DAC's output Metal1 was cut, the HYST 1 sweep stopped there (gmin and source stepping failed at 1.7 mV), although the same sweep had passed on the earlier layout and at every other corner. More solver iterations did not help, and a shunt of 1e12 ohm on every node passed only after three failed stepping attempts. A transient crosses the fold in time, so the ramps replaced the sweeps, and the single_edge bench, which found its thresholds by the same sweeps, was folded into this one.

The ramps have one weakness of their own. With the feedback's sign swapped (the planted fault tests/faults/hysteresis_sign.patch), ct oscillates while the input lies within the groups' reach, and at typical on the schematic the transient stopped with a time step too small at 0.49 us. Such a loop has no fold, so the bench first sweeps HYST 1 by DC up and down, where the solver has no trouble with it. A width of zero or less there is printed as the measured width, and no ramp is run. Where that sweep fails at the fold, or finds a proper loop, the ramps follow.

The first version also took the width from a measurement that refused a rising threshold at or below the falling one as garbled input. Under the planted fault with the feedback's sign swapped, the loop closes, so the bench exited with an error instead of printing a width near zero, and a fault that only crashes its bench is not caught. A loop that closes is a result, not a garbled input: the width is now printed as measured, and the width rows fail on it. Under the fault the DC version printed widths of 0.0 mV at HYST 1 to 3 at typical (schematic).
