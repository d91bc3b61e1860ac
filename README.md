# Sikomp

Sikomp is a clocked comparator for the analog-comparator peripheral of a microcontroller on IHP SG13G2. It runs from 1.2 V (1.08 to 1.32 V) at a 50 MHz clock, over -40 to 85 C and an input common mode of 0.15 to 0.35 V, and trims its own input offset with a 6-bit current DAC and a successive-approximation search in SystemVerilog.

The preamp is a single PMOS-only stage. Its sg13_lv_pmos input pair and its diode-connected sg13_lv_pmos loads each have their bulk tied to their own source, and the loads run near the pair's current density, so the pair's Vsd follows the input common mode and the gain is set by a current ratio of like parts. A clamp of two NMOS followers, biased from a replica of the load, holds an output that a large input starves about 150 mV below its quiescent level, so the next small input is decided right. An NMOS StrongARM latch decides on the clock's rising edge and a NAND SR latch holds the decision. The preamp, the latch and the trim DAC are drawn, and the benches simulate their extracted netlists.

```
            +-------------------- pbias ------------------+
  IREF ---> | bias |--- nbias ---+                          |
            +------+             v                          v
  INP --1k-->  +----------+  outp/outn  +-----------+  sn/rn  +-----------+
  INN --1k-->  |  preamp  |------------>| StrongARM |-------->| NAND SR   |---> OUT
               | PMOS only|<--+--+      |   latch   |         |  latch    |
               +----------+   |  |      +-----------+         +-----------+
                              | +-------+    ^ CLK                  |
                              | | clamp |<-- pbias                   |
                              | +-------+                           |
                          +---------+                               v
                          | trim DAC|<-- trim[5:0], half   calibration logic  (DONE)
                          +---------+                       ^ CLK  RST_N  CAL
```

## Results

The figures below come from one run of .ci/run on a clean clone on 2026-12-25 (27 minutes on 8 cores, doc/notes/ci-time.md). The preamp, latch and trim DAC are drawn, and every row of `signoff run signoff/sikomp.toml` simulates their extracted netlists (device junctions and wiring capacitance from the layout). The bias, clamp and SR latch are still schematics with estimated wire loads, and the calibration logic runs through d_cosim, so the sign-off prints these rows as schematic. Corner names are those of signoff/sikomp.limits.toml, and every row with a common mode was run at 0.15 and 0.35 V. Rows marked pending stand in signoff/pending with their reason.

| Row | Limit | Worst result | Where | Netlist | Status |
|---|---|---|---|---|---|
| Correct decisions after calibration, typical (function_typical) | 100 % | 100 % | typical | extracted core | met |
| Correct decisions after calibration, every corner (function_corners) | 100 % | 100 % | all five corners | extracted core | met |
| Offset before trim (offset_untrimmed) | within +-25 mV | -4.25 mV | slow_hot, Vcm 0.15 V, sample 7 of 20 | extracted core, mismatch | met |
| Trim reach, smaller direction (trim_range) | at least 25 mV | 34.35 mV | fast_cold, Vcm 0.35 V, sample 8 of 20 | extracted core, mismatch | met |
| Residual offset after calibration (residual_offset) | within +-1.5 mV | 0.88 mV | typical, Vcm 0.35 V, sample 2 of 2 | extracted core, mismatch | met |
| Calibration cycles (calibration_cycles) | at most 64 | 57 | every corner and sample | extracted core | met |
| Model against transistors (model_agreement) | at most 0.8 mV | not measured | | | pending, no model yet |
| Decision delay at 5 mV, slow corner (decision_delay) | at most 4 ns | 0.99 ns | slow_hot, Vcm 0.35 V | extracted core | met |
| Decision delay at 5 mV, typical (stretch) | at most 2 ns | 0.74 ns | typical, Vcm 0.25 V | extracted core | met |
| Preamp gain (preamp_gain) | 10 to 14 dB | 11.03 to 12.99 dB | 11.03 dB at skewed_hot, Vcm 0.15 V | extracted core | met |
| Input-referred noise, estimate from .noise (input_noise) | at most 400 uV | 175 uV | skewed_hot, Vcm 0.15 V | extracted core | met |
| Supply current at 50 MHz, logic in transistors (supply_current) | at most 200 uA | 86.3 uA | typical | extracted core, logic as cells | met |
| Offset drift over temperature (stretch) | at most 1 mV | not measured | | | no bench yet |
| Logic bench failures, Icarus unknown outputs | 0, 0 | 0, 0 | RTL | | met |
| Flow violations and slack at slow and fast corners | 0, >= 0 ns | not measured | | | pending, no flow yet |
| First decision right after a large input, codes 0, 32, 63 (recovery_decisions, own row) | 100 % | 100 % | every corner | extracted core | met |
| Output difference off its final value 3 ns before that edge (recovery_settling, own stretch row) | at most 20 % | 58.4 % | skewed_hot, Vcm 0.35 V, code 0 after -300 mV | extracted core | missed, stretch |

The gain per corner, at Vcm 0.15 and 0.35 V, is 11.46 and 12.37 dB at typical, 11.87 and 12.99 dB at slow_cold, 11.38 and 12.47 dB at slow_hot, 11.39 and 12.26 dB at fast_cold, and 11.03 and 12.10 dB at skewed_hot. At the trip points of codes 0 and 63, where the pair carries 35 to 49 mV of input, it falls to 9.99 to 11.97 dB (lowest 9.99 dB at skewed_hot, Vcm 0.15 V, from the recovery bench). The supply figure averages the first 20 cycles of a search from reset, where the logic toggles most (benches/supply.py). It splits into about 60 uA for the analog blocks (function bench) and about 26 uA for the logic as sg13g2 cells.

The settling row is the plan's recovery target. It holds on the schematic (16.6% worst) and at the cold corners of the extracted core (4 to 11%), but the drawn trim DAC adds about 70 fF to each preamp output, and at the hot corners a clamped output sits deepest, so it is missed there (doc/notes/trimdac-output-wiring.md). Every first decision after the large input is right.

### Drawn blocks

Each drawn block has its own configuration of kind analog, signed off on its extracted netlist with the other blocks as schematics. All three gave SIGNOFF PASS in the same run.

| Block | Configuration | DRC | LVS | Row on the extracted block | Area | Wiring |
|---|---|---|---|---|---|---|
| preamp | signoff/preamp.toml | 0 errors | match | gain 11.03 to 12.99 dB, five corners | 1,236 um2 (38.0 x 32.5 um) | 114 fF |
| latch | signoff/latch.toml | 0 errors | match | decision delay 0.95 to 1.02 ns at slow_cold and slow_hot | 115 um2 (8.9 x 13.0 um) | 13.7 fF |
| trimdac | signoff/trimdac.toml | 0 errors | match | reach 34.81 to 48.69 mV, four corners (no mismatch) | 6,444 um2 (92.2 x 69.9 um) | 1,052 fF |

The preamp's input pair is a common-centroid row of two-finger units (ABBAABBAABBA) with a dummy at each end, in one n-well on the tail, and each load sits in its own n-well on its output, mirrored about the pair's centre. The latch is drawn as one half mirrored about the clock on the axis. The trim DAC is one array of 128 sinks in a ring of dummies, with the MSB's units, the bleed units and bits 4 to 1 placed in point-reflected pairs about the array centre and each unit's switch pair beside its sink. Pictures are in doc/layout-preamp.png, doc/layout-latch.png and doc/layout-trimdac.png (`make pictures`). Our own rule script (`make rules`) measured LU.b at 4.0 um in the latch and 2.7 um in the trim DAC (the preamp has no N+ area outside a well) and found no wide-metal spacing fault.

Planted faults: the clamp replica's bulk on vdd (tests/faults/clamp_replica_bulk.patch, caught by preamp_gain in signoff/sikomp.toml) and the loads' n-wells merged with the pair's (tests/faults/preamp_merged_wells.patch, caught by LVS in signoff/preamp.toml).

The crossings that are no corner (slow and cold at 1.32 V, fast and hot at 1.08 V, sf cold, fs cold and hot, and passives against transistors) are recorded in doc/crossings.md, run once on the schematic by `make crossings`. Every row held there, and only the recovery settling target was missed, at fast and hot with 1.08 V (24%).

## Using it

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| INP, INN | input | comparator inputs, 0.15 to 0.35 V common mode |
| CLK | input | 50 MHz; the latch decides on the rising edge and precharges while CLK is low |
| IREF | input | 5 uA drawn out of the pin by the user (it is the gate of the PMOS bias mirror); apply it at least 3 us before RST_N is released, because the decoupled bias lines settle in about 2.5 us |
| RST_N | input | asynchronous reset, active low; a calibration starts when it is released |
| CAL | input | a rising edge starts a calibration |
| OUT | output | decision of the last rising clock edge, held by the SR latch |
| DONE | output | high once the trim code is final |
| TRIM[5:0] | output | the trim code, for read-back |

OUT is high when INP is above INN plus the residual offset. A decision taken at a rising edge is stable within the decision delay and is read at the next rising edge.

During calibration both inputs must be tied to the same node (the microcontroller's input multiplexer does this outside the IP). The search takes at most 64 clock cycles from the release of RST_N or the rising edge of CAL. For a calibration on request, hold CAL high until DONE falls (within three rising clock edges), and keep the inputs shorted until DONE rises again.

## Commands

The project needs the tools on the machine (ngspice 45, Verilator, Icarus Verilog, Yosys, KLayout, Magic, netgen, the IHP kit under $PDK_ROOT) and the sign-off command `signoff`. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

| Command | What it does |
|---|---|
| `make sim` | runs the whole comparator at transistor level with the calibration logic in the loop (d_cosim with Verilator) and prints correct_pct, the final trim code, the cycles and the supply current; `make sim CORNER=slow TEMP=85 VDD=1.08 VCM=0.15 SEED=3` picks a process, temperature, supply, common mode and mismatch seed |
| `make check` | builds everything from source (tables, sizes, cosim library, cell netlist, layout), runs the tests (pytest) and `make rules`, then `signoff run` on each configuration in signoff/ |
| `make tables` | sweeps sg13_lv_pmos and sg13_lv_nmos and writes the gm/ID and delay tables under build/tables/ |
| `make size` | prints every device's size from the tables and design/targets.toml; tests/test_sizing.py holds the circuits to it |
| `make vcm-sweep` | records the preamp gain from 0.10 to 0.40 V common mode at slow_hot in doc/vcm-sweep.md |
| `make layout` | draws the preamp, latch and trim DAC into build/gds/ (one gdstk script per block in layout/); `signoff run signoff/preamp.toml` (and latch, trimdac) runs KLayout's DRC, Magic and netgen's LVS, the extraction and the block's row on it |
| `make rules` | measures LU.b and the wide-metal spacing on the three GDS files with our own script (layout/rules.py), besides the kit's deck |
| `make pictures` | writes doc/layout-*.png from the GDS files |
| `make crossings` | runs each block's shortest bench and the function bench at the crossings that are no corner, on the schematic, and records doc/crossings.md (about an hour on 3 cores; `JOBS=N` sets the parallel runs) |

`make model` is not built yet (signoff/pending). On a fresh machine `make sim` and `make check` are all the set-up: both install the Python packages of requirements.txt (numpy, scipy, pytest, gdstk, matplotlib) first. .ci/run installs them too and then calls `make check`.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit per block (trimdac.spice is written by trimdac.py), and sikomp.spice, the top that wires them |
| layout/ | one gdstk script per drawn block, the shared device primitives (mos.py), the LU.b and wide-metal script and the picture script |
| rtl/, tb/ | the calibration logic, its cosim wrapper and cell netlist script, its self-checking bench and its reset test |
| benches/ | the ngspice decks and the bench commands that signoff runs, and the latch's design decks in benches/dev/ |
| sikomp/ | the Python shared by the benches: model header, fixture, trip search, noise integration |
| design/ | device tables and the sizing script |
| signoff/ | the configurations (sikomp.toml for the whole circuit, preamp.toml, latch.toml and trimdac.toml for the drawn blocks), the locked limits copies and the pending list |
| doc/ | the design review table, design notes, recorded sweeps and crossings, and the layout pictures |
| tests/ | pytest, with tests/cases (our own inputs), tests/fixtures (files from elsewhere) and tests/faults (the planted faults) |
