# Bias power-down

In power-down (en low) the bias pulls pbias, which is also the IREF pin, to vdd with a PMOS whose gate is on en, and nbias to vss with an NMOS whose gate is on en_b from an inverter inside the bias. That turns off the tail, the mirrors, the sinks, the clamp replica and the CT amp. The bias stays a schematic.

| Device | Size | Job |
|---|---|---|
| XMOFFP | sg13_lv_pmos 0.3 / 0.5 um | pbias to vdd while en is low |
| XMOFFN | sg13_lv_nmos 0.3 / 0.5 um | nbias to vss while en is low |
| XMENINVP, XMENINVN | 0.3 / 0.13 um | en_b for XMOFFN |

The switches' L of 0.5 um keeps their leakage into the lines low while they are off. Their capacitance is a few tenths of a fF against the 5 pF and 10 pF of MIM on the lines.

## Figures

Operating points of the bias alone (schematic). In power-down en is 0 and IREF is off. The shift is that of the enabled bias with 5 uA through 1 kohm on its pbias, against the same bias without the four devices.

| Corner | Supply in power-down | pbias shift, enabled | nbias shift, enabled |
|---|---|---|---|
| typical, 25 C | 0.17 nA | +0.02 uV | -0.46 uV |
| slow_cold | 0.02 nA | 0.00 uV | 0.00 uV |
| slow_hot | 0.32 nA | +0.09 uV | -1.3 uV |
| fast_cold | 0.45 nA | 0.00 uV | -0.08 uV |
| fast_hot | 2.9 nA | +2.0 uV | -49 uV |

The worst shift, 49 uV on nbias at fast_hot, is XMOFFN's off current of about 4 nA against the 5 uA diode, and moves the sinks by 0.07%. The power-down current of the whole comparator, with every block's leakage, is a row of its own and was not run here, nor was the wake-up transient.
