* Calibration logic through d_cosim (Verilator build of rtl/sikomp_cal_cosim.sv)
* $ROOT/ stands for the project root and must be replaced before ngspice reads the deck.

.subckt sikomp_cal_logic vdd vss clk rst_n cal dec mode en hyst1 hyst0 trim5 trim4 trim3 trim2 trim1 trim0 half done
+ group2 group1 group0

* input load of the flops (typical Liberty pin capacitance)
cclk clk vss 3f
crst rst_n vss 5f
ccal cal vss 1.5f
cdec dec vss 1.5f

* input load of the new pins: the typical Liberty capacitance of the cell pins each drives in the cell netlist
cmode mode vss 14f
cen en vss 10f
chyst1 hyst1 vss 15f
chyst0 hyst0 vss 8.5f

* inputs
ain [%vd(clk vss) %vd(rst_n vss) %vd(cal vss) %vd(dec vss) %vd(mode vss) %vd(en vss) %vd(hyst1 vss) %vd(hyst0 vss)]
+ [dclk drst dcal ddec dmode den dhyst1 dhyst0] cal_in
.model cal_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* logic
alogic [dclk drst dcal ddec dmode den dhyst1 dhyst0]
+ [dgroup2 dgroup1 dgroup0 ddone dhalf dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0] cal_core
.model cal_core d_cosim simulation="$ROOT/build/cosim/sikomp_cal_cosim.so" delay=100p

* outputs
* dac_bridge drives against ground, so vss must be the ground node of the deck.
aout [dgroup2 dgroup1 dgroup0 ddone dhalf dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0]
+ [group2 group1 group0 done half trim5 trim4 trim3 trim2 trim1 trim0] cal_out
.model cal_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

.ends sikomp_cal_logic
