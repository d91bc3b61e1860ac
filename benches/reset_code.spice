* trim at its reset code 100000, half unit on outp, hysteresis groups balanced
Vtrim5 trim5 0 {vdd}
Vtrim4 trim4 0 0
Vtrim3 trim3 0 0
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0
Vhalf half 0 0
Vgroup2 group2 0 0
Vgroup1 group1 0 0
Vgroup0 group0 0 0
