# recovery_settling: three attempts

The row holds the preamp's output difference within 20% of its final value 3 ns before the deciding edge, after -100 or -300 mV (or the mirror cases) held and then 5 mV of the other sign, at trim codes 0, 32 and 63, every corner and both Vcm ends (benches/recovery.sp). It is the plan's recovery target and an own stretch row: the first decision after the large input is judged by recovery_decisions, which is met at every corner. It is missed at the hot corners on the extracted core, worst at skewed_hot, Vcm 0.35 V, code 0 after -300 mV.

## Analysis

A large input starves one preamp output, which falls until the clamp holds it about 150 mV below its quiescent level. When the input reverses, that output climbs back with the branch current less the sinks, a few microamps, into a node of about 280 fF on the extracted core, then settles with the preamp's time constant of 2.6 to 3.6 ns. The deciding edge comes 19 ns after the step, so the check at 16 ns falls in the last part of that recovery, where every femtofarad and every millivolt of clamp depth shows. The schematic met the target (18% at the case above with the old trim DAC, 22% with the hysteresis cells), and the extracted trim DAC is what misses it: the capacitance that its layout and its extraction put on each output. Moving the output spines up a layer, which the earlier note proposed, buys little, because the fringe of a thin wire barely falls with height in the kit's extraction rules and the taps dominate. Meeting 20% would take a shallower clamp, which costs gain, or a different output network, and neither is in this design.

## Attempt 1: output tracks off the nbias gates

The first floorplan put the output tracks over the nbias gates (85 fF of wiring a net). Tracks on Metal2 in the poly-free gaps between the sink columns took that to 53.8 fF. Run: `.ci/run` of commit be2d371, 2026-12-26, extracted core: 58.4% at skewed_hot, Vcm 0.35 V, and 44.0% at slow_hot.

## Attempt 2: spines on Metal3, buses on Metal4 in the array

With the hysteresis cells in place, spines on Metal3 and buses on Metal4 across the middle of the array gave 50.4 and 49.8 fF (doc/notes/trimdac-output-wiring.md). Run: the recovery deck at skewed_hot, Vcm 0.35 V, extracted core, 2026-12-26: 101.6% with the CT amp and the top's route loads in place, 87.4% without them. The same deck with the old extracted trim DAC gave 58.2%, so the new block was slower, and the wiring was not the cause.

## Attempt 3: out Metal1 cut to one pad a tap

The extraction gives each output one dummy terminal filled with the net's whole Metal1 (doc/notes/trimdac-output-junction.md). Cutting the Metal1 on the outputs to one pad or bar a tap took the wiring to 41.5 and 41.1 fF and the filled terminal from 18.7 to 10.7 um2. Run: the same deck without the CT amp and route loads, 2026-12-26: 73.7%, and 65.6% with the filled terminal's area set to zero in a copy of the netlist. In `.ci/run` of commit b3075c4, with this layout, the CT amp and the route loads in place, the row read 86.77% at skewed_hot, Vcm 0.35 V, its best figure with every block in place so far. It met 20% only at slow_cold and fast_cold (7.4 to 14.7%), and read 21.3 and 33.2% at typical, 43.9 and 68.1% at slow_hot and 54.9% at skewed_hot, Vcm 0.15 V.
