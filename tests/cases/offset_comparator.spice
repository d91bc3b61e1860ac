* Behavioural stand-in for the comparator top: the preamp outputs balance at dc_trip, and the clocked decision trips latch_term above that
.subckt sikomp_analog vdd vss inp inn clk iref en mode out trim5 trim4 trim3 trim2 trim1 trim0 half group2 group1 group0
Boutp outp vss v = 0.4 + 2 * (v(inp) - v(inn) - {dc_trip})
Boutn outn vss v = 0.4 - 2 * (v(inp) - v(inn) - {dc_trip})
Bout out vss v = {vdd} * (v(clk) > {vdd/2} && v(inp) - v(inn) > {dc_trip} + {latch_term} ? 1 : 0)
Bq q vss v = v(out)
Bqb qb vss v = {vdd} - v(out)
Riref iref vdd 100k
.ends sikomp_analog
