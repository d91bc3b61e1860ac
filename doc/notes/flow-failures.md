# Failures met in the logic flow

## cal left unconstrained by its max delay

The first SDC bounded rst_n and cal with `set_max_delay -from` alone. OpenSTA's check_setup then warned that two inputs had no input delay and that cal_sync[0]/D was an unconstrained endpoint, although the path report showed the bound. Both inputs now get an input delay of 0 against clk as well, the max delay replaces their setup check and `set_false_path -hold` removes the hold check. check_setup is clean, and the timing script fails on any warning in the OpenSTA log.

## One driver is never annotated

report_parasitic_annotation lists clkload0/Y as unannotated at both corners. The clock tree builder adds clkload0 as a dummy load on a clock net, and its output has no net, so the SPEF has nothing for it. The timing script prints every output pin without a net and accepts an unannotated driver only if it is one of them. Any other unannotated or partly annotated driver fails the run.

## A clean route writes an empty report

5_route_drc.rpt is empty when the detailed router ends with no violation, so the file alone cannot tell a clean route from one that stopped before writing. The script also reads detailedroute__route__drc_errors from the route metrics (5_2_route.json) and fails unless both give the same count. The metrics of the earlier iterations (66, 2, 1 and 0 here) carry a suffix and are not read.
