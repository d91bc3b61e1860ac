# Latch trip point moves with the held SR state

## Failure

Without mismatch, the latch's trip point is -0.36 mV while the SR latch holds q low and +0.33 mV while it holds q high, at typical with the inputs at 0.35 V. The latch therefore favours the decision that flips the held state. Over ten mismatch samples the shift between the two states is 0.71 mV on average and lies between 0.65 and 0.76 mV for every sample, which is within the search's resolution of 0.06 mV. At slow_cold with the inputs at 0.5 V the shift grows to 1.1 mV.

## Cause

The NAND gates load sn and rn differently depending on what they hold. The input of the gate whose output is about to change sees its output move against it through the gate-drain capacitance, and the other one does not. The difference is a small asymmetric capacitance on sn and rn during regeneration.

## Fix

None for now. Referred to the comparator input through the preamp gain of 4 it is about ±0.09 mV (±0.14 mV at slow_cold), far below the noise and the half step left by the calibration. If it ever matters, a pair of equal inverters between the latch and the SR latch should remove it, at the cost of one gate delay. We have not simulated that. The offset search must read the trip point in both held states and average them, as the offset figures in the design note do.
