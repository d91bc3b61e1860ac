* Fixture without source resistors, for the characterisation tests
Vdd vdd 0 {vdd}
Iref irefsrc 0 5u
Riref iref irefsrc 1k
Rinp inp srcp 2k
Xdut vdd 0 inp inn clk iref out outb trim5 trim4 trim3 trim2 trim1 trim0 half sikomp_analog
