# SR latch input buffers against the alternating decisions

The NAND SR latch took the StrongARM's sn and rn straight into its gates. Each NAND input sees a stack whose middle node depends on the state the latch holds, so sn and rn were loaded unequally in the two states, and the clocked trip point moved with the previous decision. After a high decision it lay about 0.25 to 0.33 mV higher than after a low one. With the input inside that band the decisions alternate, and a seven-vote majority is then decided by where the alternation starts. At fast_cold, Vcm 0.25 V, mismatch seed 3 on the extracted core, a calibration at code 32 with the inputs tied saw 1, 0, 1, 0 for 12 cycles and kept code 32 with the half unit (-0.76 mV) where code 31 with it gives +0.37 mV.

## Fix

Each input now passes two inverters before its NAND (circuits/srlatch.spice). sn and rn see only the first inverter's gate, which is the same in both states because the inverter's output is low whenever its input is precharged. The buffers add two gate delays to the decision.

## Runs

Bisected trip point at code 32 with the SR latch starting low and starting high, fast_cold, Vcm 0.25 V, seed 3, schematic, 9 halvings of +-4 mV:

| SR latch | Start low (mV) | Start high (mV) | High less low (mV) |
|---|---|---|---|
| NAND inputs on sn and rn | -2.320 | -1.992 | +0.328 |
| two inverters on each input | -2.242 | -2.242 | 0.000 |

Decisions with the clock running, the input held 0.05, 0.15 and 0.3 mV above the trip point for 12 cycles each (benches/alternation.py, same condition, schematic):

| SR latch | +0.05 mV | +0.15 mV | +0.3 mV |
|---|---|---|---|
| NAND inputs on sn and rn | 010101010101 | 010101010101 | 111111111111 |
| two inverters on each input | 111111111111 | 111111111111 | 111111111111 |

The row trip_alternation of signoff/sikomp.toml holds the count of changes at zero at every corner on the extracted core. It runs the first two levels for 8 cycles each, which showed the alternation above just as well.
