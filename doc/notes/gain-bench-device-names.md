# Gain bench on the extracted preamp

The first run of the gain deck on the extracted preamp gave no figure at any corner. The deck printed the input pair's Vsd minus Vdsat from `@n.xdut.xpreamp.xminp.nsg13_lv_pmos[vdss]`, and the extracted netlist names its devices X0 to X71, so ngspice stopped with "no such device or model name" and the sign-off discarded the run. The gain itself was in range in every log.

The deck now prints only node voltages (the pair's Vsd and the output common mode). The saturation margin needs the schematic's device names, so `make vcm-sweep`, which runs the schematic, adds those lines to its own copy of the deck (benches/vcm_sweep.py). Benches that run on drawn blocks probe nets, never devices.
