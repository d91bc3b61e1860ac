# Output capacitance of the drawn trim DAC

The preamp's outputs run across the whole DAC array, because every unit's switch pair and every bleed unit connects to them. The first floorplan put the two output tracks 1.5 um apart over the nbias gates and gave 85 fF of wiring on each output, 18 fF of it between outp and outn. The tracks now run on Metal2 in the gaps between the sink columns, where there is no nbias poly, with one net per gap and a split at the centre so that each net gets five tracks of equal length. That gives 53.8 fF on outp and 53.8 fF on outn (signoff extract of the trim DAC).

Even so, the drawn core is slower than the schematic. An AC current into outp at 2 GHz (skewed_hot, Vcm 0.25 V, trim code 32) gave 182 fF on the schematic and 259 fF with all three blocks extracted, 71 fF of the difference from the DAC. The schematic had carried 14 fF of estimated wire load there. The preamp's bandwidth at skewed_hot fell from 74 to 50 MHz.

The rows are not affected: the gain is a DC figure, and the decision delay and the first decision after a large input stay well inside their limits. The recovery bench's settling target (the output difference within 20% of its final value 3 ns before the deciding edge) was met on the schematic and is missed on the extracted core at the hot corners, where the clamped output sits deepest: 58% at skewed_hot, Vcm 0.35 V, code 0 after -300 mV. That row is printed as a stretch row. A DAC array with the output spines on Metal3 or Metal4, further from the substrate and the nbias poly, would recover part of it.
