# Bias lines kicked by a large input

## Failure

With the clamp in, the recovery bench still left the output difference 18 to 45% off its final value 3 ns before the deciding edge, at codes 0 and 63 after 300 mV (worst skewed_hot, Vcm 0.35 V, code 0). The first decisions were right, but the difference crept towards its final value over 100 ns.

## Cause

Two bias lines were kicked at the step and took more than a cycle to recover.

- nbias carries the gates of about 150 sink units of L 8 um, some 11 pF, and its diode gives it about 75 uS, so it settles with a time constant near 150 ns. A starved output that swings back by 150 to 200 mV kicks it through the sinks' gate-drain capacitance, most at skewed_hot where the clamped output reaches 0.13 V and the sinks near triode. nbias moved by 4.2 mV there and by about 1 mV at typical.
- pbias (the IREF pin) settles over about 60 ns. The preamp's tail node moves by 80 to 150 mV when a large input is removed and kicks pbias by 1 to 1.5 mV through the tail's gate-drain capacitance. The tail current then changes by about 2% at once, while the DAC current follows only with nbias. At code 0 the pair's current imbalance must cancel 16 uA of DAC imbalance, so a 2% error of the tail is about 0.7 mV at the input.

Holding either node with an ideal 1 nF capacitor halved the error, which identified the two paths.

## Fix

Kit MIM capacitors in the bias block: 5 pF from pbias to vdd and 10 pF (two of 5 pF) from nbias to vss. They shrink the kicks rather than shorten them. Stiffening nbias with four times the diode current would have cost 15 uA and still left a 50 ns time constant. The worst error 3 ns before the edge fell to 16.6% (skewed_hot, Vcm 0.35 V), and the nbias kick to 1.9 mV there and 0.5 mV at typical. The capacitors add about 10,000 um2 of MIM, which sits on Metal5 and TopMetal1 and can cover the core's devices once the bias block is drawn.

The bias lines now take longer to start. With IREF switched on from zero, nbias came within 0.1% of its final value after 2.3 us at typical and 2.5 us at slow_cold (a transient of the schematic from uic), so IREF must be applied at least 3 us before RST_N is released.
