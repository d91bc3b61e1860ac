* Fixture without source resistors, for the characterisation tests
Vdd vdd 0 {vdd}
Iref irefsrc 0 5u
Riref iref irefsrc 1k
Rinp inp srcp 2k
Ven en 0 {vdd}
Vmode mode 0 0
Xdut vdd 0 inp inn clk iref en mode out trim5 trim4 trim3 trim2 trim1 trim0 half group2 group1 group0
+ sikomp_analog
