# Preamp overdrive recovery

## Failure

The first cut decided +5 mV wrong right after -100 mV at slow_cold (2 of 40 decisions in the function bench). A large input held for several cycles and then 5 mV of the other sign was decided wrong at the first edge after the step at typical, slow_hot, slow_cold and fast_cold, for both signs (for example -100 mV held then +5 mV at typical, Vcm 0.35 V, and +300 mV held then -5 mV at typical, Vcm 0.25 V). The function bench passed at three corners only because it held each large input for one cycle.

## Cause

At -100 mV the whole 40 uA tail flows into one branch. The other branch carries nothing, but its bleed and DAC sinks still draw about 15 uA, so they pull that output to ground (9 mV at slow_cold). When the input turns to +5 mV the node recharges with only the branch current less the sinks, about 5 uA, into several hundred fF, and the output difference crossed zero about 25 ns after the step. The starved output also drives the sinks into triode, where their gate-drain capacitance is large, and kicks nbias. The output difference then stayed more than 20% off for 70 to 110 ns. The loads cannot prevent the collapse, because at the pair's current density they turn off below their threshold.

## Fix

Each output now has a clamp (circuits/clamp.spice): an sg13_lv_nmos follower from VDD whose gate comes from a replica of the load. The replica is the clamp device as a diode on four fingers of the load, fed with 1 uA by one finger of the reference diode, so it runs at about a fifth of the load's current density and sits about 60 mV below the outputs. At the quiescent point the followers leak about 5% of a load's current, and a starved output is held near the replica level instead of falling to ground.

The leakage acts as a conductance of I/UT and cost about 1 dB of gain (bleed of 29 units: 9.93 dB at skewed_hot, Vcm 0.15 V). The bleed was raised to 32 units a side with the loads kept as drawn. The loads then run a little below the pair's current density, which also gives the pair a few millivolts more headroom, and the gain is 11.03 to 12.99 dB over the five corners.

The clamp depth was measured from operating points with 300 mV at the input (build runs of the schematic):

| Corner | Quiescent output (V) | Leakage (nA) | Depth at code 32 (mV) | Depth at code 0 (mV) |
|---|---|---|---|---|
| typical | 0.382 | 233 | 140 | 162 |
| slow_cold | 0.459 | 176 | 120 | 137 |
| slow_hot | 0.387 | 203 | 168 | 193 |
| fast_cold | 0.370 | 256 | 112 | 130 |
| skewed_hot | 0.319 | 202 | 167 | 190 |

The depth is the weak-inversion follower's n UT ln(I_sink / I_leak), so it grows with temperature and with the sink current at code 0 (24 uA on one side). A follower of 2 um was 200 mV deep at code 0 at typical, because it left weak inversion at that current, and the 8 um follower took 3 ns off the recovery. A shallower clamp needs more leakage and costs gain.

## Results

benches/recovery.sp holds -100 and -300 mV from the operating point at trim codes 0, 32 and 63, steps 1 ns after an edge to 5 mV of the other sign, and the next edge decides. On the schematic every first decision was right at every corner and both Vcm ends. The worst output difference 3 ns before the deciding edge was 16.6% off its final value (skewed_hot, Vcm 0.35 V, code 0, -300 mV), against 44.6% before the bias lines were decoupled (bias-line-kicks.md). The function bench now holds -100 mV and +300 mV for eight cycles each, followed by 5 mV of the other sign.
