# Failures met on the calibration logic

## vlnggen names its output after a .v file

`ngspice vlnggen` takes the name of the shared library from the first argument ending in `.v`. With `.sv` sources only, it wrote a hidden file `.so` and an object folder `_obj_dir`. It also exits with 0 when Verilator or the compiler fails. We now link the wrapper into `build/cosim/` as `sikomp_cal_cosim.v`, which gives `sikomp_cal_cosim.so`, and the build removes the old library first and checks that a new one exists.

## Yosys saw the cell outputs as undriven

Without the Liberty read as a library, `check -assert` after mapping reported trim and done as used but undriven, because Yosys did not know the direction of the cell pins. `read_liberty -lib` with the typical Liberty comes first in the script now.

## half and done share one flop

Both are cleared when a search starts and set when it ends, so Yosys merges them. A SPICE subcircuit cannot tie two of its ports together without a device, so the netlister drives the second port (half) from the first through an sg13g2_buf_1.

## Bench counted a done edge twice

The handshake check read the count of done edges in the same time step as done rose, before the counting process had run, and so reported two searches for one. The bench now waits 1 ns after done rises before it goes on.

## Cell netlist transient took over a second per nanosecond

With `tran 20p`, ngspice also takes 20 ps as its largest step, so the 1200 transistors of the cell netlist were solved about 1000 times per clock period (262 CPU seconds for 200 ns at typical). The transient now runs with a 100 ps print step and a 1 ns largest step, and the time-step control still resolves every clock edge.

## Timestep too small at clk in the cell netlist

With `method=gear` alone, the cell netlist stopped with "timestep too small" at node clk on a rising clock edge (at 2.33 us, during the second search). With `method=gear reltol=1e-4` and a 1 ns largest step it runs through both searches. The same run with a 2 ns largest step stopped the same way at 1.99 us, so we keep 1 ns.
