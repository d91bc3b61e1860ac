# Junction on the trim DAC outputs

Every switch and bleed drain on outp and outn reaches its spine through one contact, and the Metal1 on the out side is now only what that contact and its Via1 need. A plain switch or a bleed drain has a 0.3 um square pad with Via1 stacked on the contact (the 0.09 um2 of M1.d). A hysteresis switch and its dummy have two out contacts, joined by one 0.83 x 0.21 um bar that carries the via at its outer end. A bleed drain keeps a single contact at the band end of its diffusion instead of a strip down its full width. The Metal2 jogs stay 0.2 um wide and run on past the spine where they are short.

## Why the Metal1 counts

When the hysteresis cells went in, the extracted trim DAC put about twice the junction on each output, and the recovery bench got much slower. The diffusion was not the cause. Magic extracts a transistor whose source and drain are on one net (each dummy) as one terminal with both gate edges and a second terminal with no length and no area, and warns that the device is missing a terminal. ext2spice has no area for that empty terminal, so it falls back to the net's total area and perimeter in the terminal's resistance class, for the first such terminal on each net. For sg13_lv_nmos that class is the one of Metal1, because the kit's Magic rules give plain diffusion no resistance class and put the diffusion contact in the Metal1 class. One dummy on each output therefore got as and ps equal to all the Metal1 of outp or outn (18.67 um2 and 243 um). The other 135 terminals on each output sum to 17.0 um2 and 175 um, close to the 17.6 um2 and 169 um of the old block, and a region that a dummy shares with its switch is split between the two devices, not counted twice.

The empty terminal comes with any shorted device, so no drawing of the dummies removes it. What the layout controls is the Metal1 it is filled with.

## Figures

From `signoff extract signoff/sikomp.toml trimdac` (extracted). The sums run over every device terminal on the net, and the filled terminal is included in them.

| Layout | Terminals on outp | ad/as on outp | pd/ps on outp | Filled terminal | Wiring on outp, outn |
|---|---|---|---|---|---|
| before the hysteresis cells | 96 | 17.63 um2 | 169.0 um | none | 53.80 fF, 53.77 fF |
| hysteresis cells, out strips and pads from mos() | 136 | 35.68 um2 | 417.9 um | 18.67 um2, 243.0 um | 50.42 fF, 49.76 fF |
| out Metal1 cut to one pad or bar a tap (drawn now) | 136 | 27.71 um2 | 313.8 um | 10.71 um2, 138.9 um | 41.49 fF, 41.14 fF |

outn has the same junction sums as outp. What is left in the filled terminal is 64 switch pads and 24 bleed pads of 0.09 um2 and 1.2 um each and 16 bars of 0.174 um2 and 2.08 um. Less Metal1 on the outputs also took about 9 fF of wiring off each output. The area is unchanged at 6877.5 um2, and `signoff run signoff/trimdac.toml` passes.

The recovery deck (benches/recovery.sp) at skewed_hot, 1.08 V, 85 C and Vcm 0.35 V, codes 0, 32 and 63 after 100 and 300 mV of either sign, was run outside sign-off with the CT amp's inputs taken off the preamp outputs to a fixed 0.38 V, the top's 10 fF output loads removed and the trim DAC's netlist swapped. The preamp and latch are extracted, the other blocks schematic. The rows marked "zeroed" are a copy of the netlist with as and ps of the one filled terminal on each output set to 0.

| Trim DAC netlist | error_pct |
|---|---|
| schematic, old block | 18.0 |
| schematic, with the hysteresis cells | 22.4 |
| extracted, old block | 58.2 |
| extracted, hysteresis cells, out strips and pads from mos() | 87.4 |
| same, zeroed | 72.1 |
| extracted, drawn now | 73.7 |
| drawn now, zeroed | 65.6 |

Every first decision was right in all these runs. The settling target of 20% is still missed. About 8 points of the 73.7% are the filled terminal, which only a change outside the layout can remove, for example a netlist of our own that gives the empty terminal of a shorted device no area, or a schematic without a shorted device on the outputs. Of the rest, against the old block's 58%, part is the schematic's own (22.4% against 18.0%). The recovery row was not rerun at its other corners.

## Failure

The first cut with the stacked out vias had 32 M2.b errors. The out vias now sit on the contacts, 0.135 um nearer the gate line than the old pads, and a short jog that grew taller for its minimum area, or the 0.29 x 0.5 um Metal2 under a dummy's gate vias, came within 0.13 to 0.2 um of the other. Short jogs now run on past the spine at their width, where only the same net's jog from the next column lies, and the Metal2 under a dummy's gate vias grows sideways, away from its control track, to 0.48 x 0.3 um.
