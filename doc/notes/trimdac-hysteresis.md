# Hysteresis units of the trim DAC

Sixteen of the 64 bleed units are now hysteresis units (cell trimhyst), with a switch pair like a DAC unit's. They form three groups, and the bleed keeps 24 units a side.

| Group | Units | Enable | On for HYST |
|---|---|---|---|
| 0 | 4 | group0 | 1, 2, 3 |
| 1 | 4 | group1 | 2, 3 |
| 2 | 8 | group2 | 3 |

Each group has two halves. While its enable is low, half a sinks from outn and half b from outp, which is the bleed as before, so the operating point, the gain and the calibration do not change with hysteresis off. While its enable is high, both halves sink from outn when ct is high and from outp when ct is low, which holds the present decision. Half a is on for ct or not group, half b for ct and group. Each half has a NAND and an inverter of minimum devices next to the bit drivers, fed straight from ct and ct_b with no clock.

Moving one unit from one side to the other shifts the trip point by one trim step. A group of k units moves k/2 units each way from the balanced state, so it opens a band of k steps: 4, 8 and 16 steps for HYST 1, 2 and 3.

## Dummies

When ct flips, the switch that opens leaves its channel charge on its output and the one that closes draws charge from the other, so the outputs first move the wrong way. Each hysteresis switch therefore has a dummy of half its width (0.15 um at L 0.13 um) with source and drain on the switch's output and its gate on the other control of the pair. An opening switch leaves about half its charge on the output side, which the dummy that closes at the same moment takes back.

## Checks on the schematic

DC trip point of the preamp outputs at typical, Vcm 0.25 V, trim code 32, in a deck of bias, preamp, clamp and trim DAC from circuits/ with ct from a source and 10 fF of latch load on each output. The step is half the trip difference between codes 31 and 33, 1.294 mV.

| Groups on | ct low | ct high | Width | In steps |
|---|---|---|---|---|
| none | -0.315 mV | -0.315 mV | 0 | 0 |
| 0 | 2.274 mV | -2.904 mV | 5.178 mV | 4.00 |
| 0, 1 | 4.864 mV | -5.496 mV | 10.360 mV | 8.00 |
| 0, 1, 2 | 10.062 mV | -10.697 mV | 20.759 mV | 16.04 |

The centre stays within 2 uV of the trip point with the groups off. The extracted DAC in the same deck gave the same figures.

For the kick, the input was held at the ct-low trip point with group 0 on and ct stepped up in 100 ps (typical, schematic). Without the dummies, outp - outn first fell by 7.6 mV, about 1.9 mV at the input, before it rose to its new value. With them it did not fall at all. The ramp through a threshold with the CT amp in the loop was not run here.

## Layout

The hysteresis units take the places of 16 bleed units in the array, and each half of a group is a point-reflected pair about the array centre. The dummy shares its switch's diffusion on the outer side: outer strip, the dummy's gate on a 0.15 um finger between contact heads, the shared strip, the switch's gate and the inner strip. One Metal1 bar covers the out contacts of the switch and its dummy and carries the out via at its outer end (trimdac-output-junction.md).

The dummy takes the other switch's control, whose track lies on the far side of its own switch's track, and the gate line in Metal1 is taken by the switches' stubs. Its gate head therefore goes up through Via1 and Via2 to a Metal3 wire that runs to that control's track. The two dummies of a unit use Metal3 at two depths so that their wires do not cross.

The group drivers sit to the right of the bit drivers, at a wider pitch (1.44 um) that leaves a Metal2 lane between the columns. The inputs ct and the group enables come along Metal3 lines below the block and up the lanes, and the outputs rise to their buses in Metal4, since the column tracks come down to the buses in Metal2.

## Failures

The first pass of the layout had these DRC errors, each fixed in layout/trimdac.py:

| Rule | Cause | Fix |
|---|---|---|
| M1.b | a track's Via1 pad 0.1 um from a switch's gate head left a notch above and below the 0.21 um stub | the stub is drawn as tall as the pad when the gap is under 0.18 um |
| M3.b | the right dummy's Via2 sat on its gate head, and the Metal3 end came 0.19 um from the out spine | Via2 set 0.2 um in from the head, on a Metal2 bar |
| pSD.b | the bit drivers' and the group drivers' pSD stood 0.03 um apart | one pSD over both PMOS rows |
| CntB.a1, CntB.b2 | the vss tie row under the group drivers ran into the array's edge tie, and the overlapping contacts read as a contact bar | the row is split at the edge tie |

The first cut also drew each dummy as a device of its own beside its switch, which added 3 fF to each output (trimdac-output-wiring.md).
