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

## EN synchronizer cleared asynchronously inside the search

The first cut of the power-down synchronized EN with two flops that EN low cleared at once (a reset synchronizer), and used their output both to mask done and in the search's own next-state logic. That output falls at any time, so when EN falls just before a clock edge, some flops of the search take the power-down branch and others do not. One such split clears busy without setting pending, which drops the search without owing it, and done then never comes. The RTL benches cannot show this, because a simulated flop never goes metastable, so it was found by reading the next-state logic.

The search now sees power-down only through a plain two-flop synchronizer. What it synchronizes is sleep, a flag that EN low sets at once and that clears only after the synchronizer has passed it on. done and the group enables are masked with the EN pin and with sleep, so they still fall with clk stopped. Because sleep stays set until the search has seen it, an EN pulse shorter than a cycle, or one while clk is stopped, still restarts the wake-up wait. A mutant whose sleep cleared on the next edge regardless failed 26 checks of the logic bench (the pulses with clk stopped).

## sleep cleared by reset_n

Clearing sleep in reset with `!reset_n` in its next-state logic made `verilator --lint-only -Wall` stop with SYNCASYNCNET, because reset_n is an asynchronous reset everywhere else. sleep is cleared by `!reset_sync[0]` instead. Without any reset term, a sleep that powers up set (X in Icarus) would have made the first search after reset wait 128 cycles.

## cal a few nanoseconds long after a mode change

The first run of the extended bench failed 190 checks, all in searches that followed a change of MODE. The bench's calibration task holds cal until done falls, but the mode change had already cleared done, so cal went low 6 ns after it rose, between two clock edges, and the logic never saw a request. The task now holds cal for three edges at least, as a microcontroller would.

## Relative output path of the cell netlist

`python3 rtl/synth_cells.py --out build/run/...` failed because Yosys runs in the output folder and could not open its log at the relative path. The script now resolves the path first.
