# Preamp overdrive recovery at slow_cold

The function bench decides 40 inputs after calibration, one a cycle, each applied 1 ns after a rising edge. At slow_cold it got 38 right: both misses were +5 mV right after -100 mV (decisions 26 and 38). Typical, slow_hot and fast_cold got all 40.

At -100 mV the whole 40 uA tail flows into one branch. The other branch carries nothing, but its bleed and DAC sinks still draw about 15 uA, so they pull that output to ground (9 mV at slow_cold). When the input turns to +5 mV, the node recharges with only the difference between its branch current and the sinks, about 5 uA, into several hundred fF (benches' recovery run at slow_cold, trim code 31, half 1). The difference of the outputs crossed zero only about 25 ns after the input changed, so the latch at the next edge still saw the old sign, or too low a common mode to decide at all. With the earlier binary DAC, which had less capacitance on the outputs, the crossing came 0.1 ns before the edge, so that design passed only by chance.

The loads cannot prevent the collapse, because at the pair's current density they turn off below their threshold. The fix is a clamp that holds each output near its quiescent level, for instance an NMOS follower from VDD whose gate is biased from a replica of the load. This adds a device at the preamp outputs and a bias, which changes the architecture, so it waits for a review of its own. Until then the function row stands unmet at slow_cold in signoff/pending, and the failing case stays in the bench.
