* Sikomp bench fixture: supply, reference, source resistors, the comparator and its load.
* The deck drives srcp, srcn and clksrc, and the trim inputs.
Vdd vdd 0 {vdd}
Iref irefsrc 0 5u
* output capacitance of the reference source
Ciref irefsrc 0 1p
Riref iref irefsrc 1k
Rinp inp srcp 1k
Rinn inn srcn 1k
Rclk clk clksrc 1k
Xdut vdd 0 inp inn clk iref out outb trim5 trim4 trim3 trim2 trim1 trim0 half sikomp_analog
* input of the calibration logic
Cout out 0 5f
