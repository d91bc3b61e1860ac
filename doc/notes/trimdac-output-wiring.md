# Output capacitance of the drawn trim DAC

The preamp's outputs run across the whole DAC array, because every unit's switch pair and every bleed unit connects to them. Each gap between two sink columns carries one output, so each net has five spines: four shared gaps and one gap beside the split at the centre. A switch's out contact or a bleed unit's drain reaches its spine through a Metal1 pad (a bar shared with its dummy in a hysteresis cell), Via1, a short Metal2 jog and Via2. The spines are on Metal3 and all run from the lowest tap of either net to the highest. Each net's bus crosses the middle of the array on Metal4 from its first spine to its last, and the pin is a label on the bus's right end. The pads keep 0.28 um from the vss strip of the sink beside them.

## History

The first floorplan put the two output tracks 1.5 um apart over the nbias gates and gave 85 fF of wiring on each output, 18 fF of it between outp and outn. Tracks on Metal2 in the gaps between the columns, with the buses above the array, brought that down to 53.8 fF.

Even so, the drawn core was slower than the schematic. An AC current into outp at 2 GHz (skewed_hot, Vcm 0.25 V, trim code 32) gave 182 fF on the schematic and 259 fF with all three blocks extracted, 71 fF of the difference from the DAC. The preamp's bandwidth at skewed_hot fell from 74 to 50 MHz, and the recovery bench's settling target was missed on the extracted core at the hot corners (58% at skewed_hot, Vcm 0.35 V, code 0 after -300 mV). So we moved the spines up.

## What moving the spines gave

Wiring capacitance from signoff extract of the trim DAC, every capacitor on the net summed:

| Layout | outp | outn |
|---|---|---|
| Metal2 tracks, buses above the array (64 bleed units) | 53.80 fF | 53.77 fF |
| same array, spines on Metal3, buses on Metal4 above it | 49.98 fF | 49.83 fF |
| hysteresis units with their dummies drawn apart, spines as above | 56.70 fF | 56.32 fF |
| dummies in the switches' diffusion, buses in the array, pads off the vss strips | 50.42 fF | 49.76 fF |
| out Metal1 cut to one pad or bar a tap (drawn now, trimdac-output-junction.md) | 41.49 fF | 41.14 fF |

The layer alone bought only 4 fF. In the kit's Magic extraction rules the fringe from a wire's edge to whatever lies below barely falls with height (35 aF/um on Metal2, 31 on Metal3, 29 on Metal4), and for a 0.2 um wire the fringe is most of its capacitance. What counts is the length. With the Via2s cut out of a copy, the spines and bus of each net came to about 25 fF, and the 104 taps of each net to the rest, about 0.24 fF a tap. A tap's largest share was the sidewall between its Metal1 pad and the sink's vss strip 0.18 um away. From the third row of the table, taken in turn, merging the dummies into their switches' diffusion and moving the buses into the array took 2.6 fF off outp, ending each bus at its last spine 1.5 fF, and moving the pads to 0.28 um 2.2 fF.

The remaining difference of 0.7 fF between the nets comes from the gaps at the array's edges and at the split, whose surroundings differ for the two nets. Both nets have the same number of spines, taps and bleed units and the same lengths of spine and bus.

## Failure

The first cut of the hysteresis units drew each dummy as a narrow device of its own beside its switch, joined to the switch's outer strip by a Metal1 bar. On the right-hand switch that bar ran 1.1 um along the unit's bridge at 0.18 um. With the spines on Metal3 but the buses still above the array, the outputs carried 56.7 fF, 3 fF more than before the move. The dummy now shares its switch's diffusion (hysteresis units in trimdac-hysteresis.md), the buses cross the middle of the array, and the pads keep clear of the vss strips, which gave the last row of the table.

The recovery bench was then rerun on the block with the hysteresis cells and found it slower than the old block, mostly because of the junction that the extraction gives the dummies, not the wiring. trimdac-output-junction.md has the runs and the Metal1 cut that followed.
