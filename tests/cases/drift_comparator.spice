* Behavioural stand-in for the comparator top, trip point 3.3 mV at 25 C moving by drift_slope per kelvin
.subckt sikomp_analog vdd vss inp inn clk iref en mode out trim5 trim4 trim3 trim2 trim1 trim0 half group2 group1 group0
Bout out vss v = {vdd} * (v(clk) > {vdd/2} && v(inp) - v(inn) > 3.3m + {drift_slope} * (temper - 25) ? 1 : 0)
Bq q vss v = v(out)
Bqb qb vss v = {vdd} - v(out)
Riref iref vdd 100k
.ends sikomp_analog
