* Sikomp bench fixture: supply, reference, source resistors, the comparator and its load.
* The deck drives srcp, srcn and clksrc, the trim inputs and the group enables.
Vdd vdd 0 {vdd}
Iref irefsrc 0 5u
* output capacitance of the reference source
Ciref irefsrc 0 1p
Riref iref irefsrc 1k
Rinp inp srcp 1k
Rinn inn srcn 1k
Rclk clk clksrc 1k
* register bits of the microcontroller: enabled, clocked mode
Ven en 0 {vdd}
Vmode mode 0 0
Xdut vdd 0 inp inn clk iref en mode out trim5 trim4 trim3 trim2 trim1 trim0 half group2 group1 group0
+ sikomp_analog
* input of the calibration logic
Cout out 0 5f
