# Calibration logic in the OpenROAD flow

The calibration logic (module sikomp_cal) goes through the stock ORFS flow of the ihp-sg13g2 platform with its sg13g2_stdcell cells. `python3 -m flow.run` runs the stages synth, floorplan, place, cts, route and finish, one `make -C $FLOW_HOME` each, in `$SIGNOFF_DIR/orfs` (build/flow/orfs when it is run by hand). It then counts the routing violations and times the routed netlist with OpenSTA, once at the slow Liberty corner (1.08 V, 125 C) and once at the fast one (1.32 V, -40 C). Each session reads one Liberty file, 6_final.v, 6_final.spef and our SDC, propagates the clock and derates cell and net delays by 5% both ways. The platform's SPEF has one RC model, so both corners use the same nominal parasitics.

The flow keeps its stock scripts. The configuration sets both Liberty corners for repair with a hold margin of 0.1 ns, a clock tree of at most eight sinks per buffer, routing tracks on the cells' own grid (0.48 um in x, 0.42 um in y on Metal1 to Metal5) with a layer adjustment of 0.3, and fill without decaps. The stock repair after the clock tree is enough here, because the SDC times the ports against the clock at the pin and needs no port budget from the tree.

## Constraints

| Port | Constraint | Why |
|---|---|---|
| clk | 20 ns period | 50 MHz |
| dec | input delay 0 ns (min) to 4.0 ns (max) | the SR latch holds the decision a decision delay after the rising edge, at most 4 ns, and hold takes no credit for it |
| rst_n, cal, en, mode | input delay 0 ns, max delay 10 ns into flops, no hold check into flops | asynchronous: rst_n and en reach reset pins (en only that of the sleep flag, synchronized after it), cal and mode the first flop of a synchronizer |
| hyst | input delay 0 ns | reaches group through gates only, so that HYST acts with CLK stopped |
| trim, half, done, group | output delay 18 ns (max), 0 ns (min) | the trim DAC settles in the rest of the cycle, done is read at the next edge, and the groups switch the hysteresis units; the paths from en, mode and hyst to done and group, which have no flop, get the same 2 ns |

Inputs are driven by an sg13g2_buf_2 and every output carries 20 fF.

## Results

The run in the sign-off of the logic with MODE, EN and HYST gave the figures below (the flow is deterministic).

| Figure | Value |
|---|---|
| Routing violations | 0 |
| Setup slack, slow corner | 0.366 ns |
| Hold slack, slow corner | 0.273 ns |
| Setup slack, fast corner | 1.311 ns |
| Hold slack, fast corner | 0.108 ns |
| Standard cells (without fill) | 240, of which 46 flops |
| Cell area | 4,091 um2 |

The worst setup path is an output: search_mode to the group[2] port, 1.63 ns after the edge against the 2 ns that the SDC allows. The worst hold path at the fast corner runs from dec into its synchronizer's first flop. OpenSTA does not time through the flops' reset pins by default, so the path from en through the sleep flag to done and group is not in these figures; timed once by hand with those arcs enabled it took 1.06 ns at the slow corner. The flow's own final report lists no slew, capacitance or fanout violation at either corner.

The design before the continuous mode (130 cells, 27 flops, 2,299 um2) had 1.160 and 0.232 ns of setup and hold slack at the slow corner and 1.645 and 0.089 ns at the fast one.

## Run time

Wall time on 2 cores, as printed by the script:

| Stage | Time (s) |
|---|---|
| synth | 7 |
| floorplan | 9 |
| place | 11 |
| cts | 9 |
| route | 36 |
| finish | 14 |
| two OpenSTA sessions | about 1 |
| whole run | 88 |

The sign-off bench allows 15 minutes, and the script stops any stage after 10 minutes and any OpenSTA session after 5 as a guard against a hang.
