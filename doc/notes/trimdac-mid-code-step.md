# Trim DAC: the step at mid code was twice the others

The first full sign-off run missed the residual-offset row in 3 of 16 cases, worst 1.70 mV at slow_hot, Vcm 0.35 V, sample 1. Every calibration had ended at code 31 or 32, because the untrimmed offsets are small (within 5 mV over 160 samples). That is the major-carry transition of a binary DAC.

Trip points from benches' trip search at fixed codes (typical, Vcm 0.15 V, half unit on outn) showed it. With one current source of 2^k units and one switch pair per bit, the step from code 31 to 32 was 1.95 mV with nominal models and 2.66 mV with seed 1, against 1.1 to 1.25 mV at the neighbouring codes. At DC (benches/trim.py's method) the same step was 0.45 mV short instead. So two effects were at work. The MSB's switch carries 8 uA and drops more than the LSB's, which lowers its source's Vds and its current. Its node also carries the drain capacitance of 32 units behind one switch, so it answers the latch's kickback more slowly than the small nodes on the other side.

The DAC is now 63 unit cells and a half cell, each with its own source and switch pair (circuits/trimdac.py writes circuits/trimdac.spice). Every unit then sees the same switch drop and node capacitance whatever the code. With seed 1 the steps around mid code are now 1.30, 1.27 and 1.33 mV. The nominal steps are 1.28, 1.18 and 1.24 mV with a 20 ps time step (see time-step.md).
