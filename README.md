# Sikomp

Sikomp is a comparator for the analog-comparator peripheral of a microcontroller on IHP SG13G2. It runs from 1.2 V (1.08 to 1.32 V) over -40 to 85 C and an input common mode of 0.15 to 0.35 V, and trims its own input offset with a 6-bit current DAC and a successive-approximation search in SystemVerilog. It has the modes of such a peripheral: clocked at 50 MHz, continuous with a hysteresis of none, about 5, 10 or 20 mV, and powered down.

The preamp is a single PMOS-only stage. Its sg13_lv_pmos input pair and its diode-connected sg13_lv_pmos loads each have their bulk tied to their own source, and the loads run near the pair's current density, so the pair's Vsd follows the input common mode and the gain is set by a current ratio of like parts. A clamp of two NMOS followers, biased from a replica of the load, holds an output that a large input starves about 150 mV below its quiescent level, so the next small input is decided right. In the clocked mode an NMOS StrongARM latch decides on the clock's rising edge and a NAND SR latch, behind a buffer on each input, holds the decision. In the continuous mode the CT amp, a second gain stage on the preamp outputs, drives OUT, and the trim DAC steers 4, 8 or 16 more units toward the side OUT shows, which is the hysteresis. The output select gates the latch clock and picks the path, and EN low turns the bias off. The preamp, the latch and the trim DAC are drawn, and the benches simulate their extracted netlists.

```
            +-------------------- pbias --------------------------+
  IREF ---> | bias |--- nbias ---+                                  |
  EN   ---> +------+             v                                  v
  INP --1k-->  +----------+  outp/outn  +-----------+  sn/rn  +-----------+ q  +---------+
  INN --1k-->  |  preamp  |---+-------->| StrongARM |-------->| NAND SR   |--->| output  |---> OUT
               | PMOS only|   |         |   latch   |         |  latch    |    | select  |
               +----------+   |         +-----------+         +-----------+    +---------+
                   ^  ^       |               ^ latch clock                     ^  ^  ^ CLK, EN, MODE
                   |  |       +--> CT amp ----|------------------ ct -----------+  |
                   |  +-- clamp               +---------------------------------+
              +---------+                                                         |
              | trim DAC|<-- trim[5:0], half, group enables, ct                   v
              +---------+                          calibration logic ---> DONE
                                                   ^ CLK RST_N CAL MODE EN HYST[1:0]
```

## Results

The datasheet, doc/datasheet.md, describes Sikomp to an integrator: pins, operation, the calibration handshake, the modes, start-up, every row at every corner with its margin, the main curves and the special cases. The short table below is the worst of each row from `.ci/run` on a clean clone of commit b3075c4 on 2026-12-26 (71 minutes on 8 cores, doc/notes/ci-time.md), with the rows of the hysteresis bench from `signoff sim signoff/sikomp.toml hysteresis` on the working tree after that bench moved from DC sweeps to slow ramps, because the DC sweep failed at slow_cold in that run (doc/notes/hysteresis-bench.md). The preamp, latch and trim DAC are extracted from their layout in every sign-off bench, and the bias, clamp, SR latch, CT amp and output select are schematics with estimated wire loads, which is why the sign-off labels these rows schematic. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. In that run the preamp, latch and trim DAC configurations gave SIGNOFF PASS, and sikomp failed only on the hysteresis rows at slow_cold and on the planted fault aimed at them, which the ramps mend. signoff/pending lists the recovery target that the extracted core still misses.

Rows of the specification (locked):

| Row | Limit | Worst result | Where | Status |
|---|---|---|---|---|
| function_typical | at least 100 % | 100 % | typical | met |
| function_corners | at least 100 % | 100 % | every run | met |
| offset_untrimmed | within +-25 mV | -2.625 mV | slow_hot, Vcm 0.15 V, sample 6 | met |
| trim_range | at least 25 mV | 34.25 mV | fast_cold, Vcm 0.35 V, sample 14 | met |
| residual_offset | within +-1.5 mV | -0.5273 mV | slow_cold, Vcm 0.15 V, sample 2 | met |
| calibration_cycles | at most 64 cycles | 57 cycles | every run | met |
| model_agreement | at most 0.8 mV | 0.0446 mV | fast_cold, Vcm 0.15 V, sample 1 | met |
| decision_delay | at most 4 ns | 1.497 ns | slow_hot, Vcm 0.35 V | met |
| decision_delay_typical (stretch) | at most 2 ns | 1.049 ns | typical | met |
| preamp_gain | within 10 to 14 dB | 12.99 dB | slow_cold, Vcm 0.35 V | met |
| input_noise | at most 400 uV | 161.9 uV | skewed_hot, Vcm 0.15 V | met |
| supply_current | at most 200 uA | 107.8 uA | typical | met |
| offset_drift (stretch) | at most 1 mV | 0.2734 mV | typical, sample 1 | met |
| logic_bench | at most 0 | 0 | RTL | met |
| logic_reset | at most 0 | 0 | RTL | met |
| flow_routing | at most 0 | 0 | routed logic, own Liberty corners | met |
| flow_slack_slow | at least 0 ns | 0.2728 ns | routed logic, own Liberty corners | met |
| flow_slack_fast | at least 0 ns | 0.108 ns | routed logic, own Liberty corners | met |

Own rows of the clocked mode, the continuous mode, the hysteresis and the power-down:

| Row | Limit | Worst result | Where | Status |
|---|---|---|---|---|
| recovery_decisions | at least 100 % | 100 % | every run | met |
| recovery_settling (stretch) | at most 20 % | 86.77 % | skewed_hot, Vcm 0.35 V | missed, stretch |
| trip_alternation | at most 0 | 0 | every run | met |
| decision_delay_skewed | at most 4 ns | 1.604 ns | skewed_hot, Vcm 0.35 V | met |
| gain_trip | at least 10 dB | 10.76 dB | skewed_hot, Vcm 0.15 V | met |
| residual_offset_forced | within +-1.5 mV | -0.6054 mV | slow_hot, -15 mV held | met |
| model_agreement_forced | at most 0.8 mV | 0.0758 mV | skewed_hot, -15 mV held | met |
| ct_function | at least 100 % | 100 % | every run | met |
| ct_residual | within +-1.5 mV | -0.71 mV | skewed_hot, -15 mV held, sample 2 | met |
| ct_calibration_cycles | at most 64 cycles | 57 cycles | every run | met |
| ct_delay | at most 50 ns | 17.11 ns | slow_hot, 15 mV held, sample 1 | met |
| ct_delay_typical (stretch) | at most 30 ns | 15.54 ns | typical, 15 mV held, sample 2 | met |
| hysteresis_width_1 | within 3.9 to 6.5 mV | 6.015 mV | slow_hot | met |
| hysteresis_width_2 | within 7.8 to 13 mV | 8.783 mV | fast_cold | met |
| hysteresis_width_3 | within 15.6 to 26 mV | 17.53 mV | fast_cold | met |
| hysteresis_centre | within +-1 mV | -0.0118 mV | typical | met |
| model_hysteresis | at most 10 % | 1.566 % | slow_cold | met |
| single_edge | exactly 1 | 1 | every run | met |
| ct_supply | at most 70 uA | 59.88 uA | typical | met |
| ct_noise | at most 400 uV | 160.5 uV | skewed_hot, Vcm 0.15 V | met |
| powerdown_current | at most 100 nA | 10.23 nA | typical, CLK stopped | met |
| powerdown_current_corners (stretch) | at most 100 nA | 78.5 nA | skewed_hot, CLK stopped | met at the sign-off corners; missed with fast NMOS and PMOS at 85 C, which no sign-off corner covers |
| wakeup_residual | within +-1.5 mV | -0.41 mV | slow_hot | met |
| wakeup_done_cycles | exactly 128 cycles | 128 cycles | every run | met |
| wakeup_decisions | at least 100 % | 100 % | every run | met |

The continuous rows run on two mismatch samples with +-15 mV held at the inputs through the calibration, so the search ends near codes 20 and 44. The wake-up rows run in the continuous mode, where the 128-cycle wait costs a fraction of a clocked one, and the bias and the count are the same in both modes. The settling row is the plan's recovery target: every first decision after a large input is right, but the extracted trim DAC's output capacitance keeps the hot corners far from 20% (doc/attempts/recovery_settling.md). The offset_drift samples needed little trim, so a part with more offset is expected to drift more (doc/datasheet.md, special cases).

### Drawn blocks

Each drawn block has its own configuration of kind analog, signed off on its extracted netlist with the other blocks as schematics. The preamp and the latch gave SIGNOFF PASS in the run of b3075c4, and the trim DAC in `signoff run signoff/trimdac.toml` on the same layout, which that run did not reach after the sikomp configuration failed.

| Block | Configuration | DRC | LVS | Row on the extracted block | Area | Wiring |
|---|---|---|---|---|---|---|
| preamp | signoff/preamp.toml | 0 errors | match | gain 11.03 to 12.99 dB, five corners | 1,236 um2 (38.0 x 32.5 um) | 114 fF |
| latch | signoff/latch.toml | 0 errors | match | decision delay 0.95 to 1.02 ns at slow_cold and slow_hot | 115 um2 (8.9 x 13.0 um) | 13.7 fF |
| trimdac | signoff/trimdac.toml | 0 errors | match | reach 34.81 to 48.69 mV, four corners (no mismatch) | 6,877 um2 (94.0 x 73.1 um) | 1,516 fF |

The preamp's input pair is a common-centroid row of two-finger units (ABBAABBAABBA) with a dummy at each end, in one n-well on the tail, and each load sits in its own n-well on its output, mirrored about the pair's centre. The latch is drawn as one half mirrored about the clock on the axis. The trim DAC is one array of 128 sinks in a ring of dummies, with the MSB's units, the bleed units, the three hysteresis groups and bits 4 to 1 placed in point-reflected pairs about the array centre and each unit's switch pair beside its sink. Each hysteresis switch shares its diffusion with its half-size dummy, and the output spines run on Metal3 with buses on Metal4 across the array. Pictures are in doc/layout-preamp.png, doc/layout-latch.png and doc/layout-trimdac.png (`make pictures`). Our own rule script (`make rules`) measured LU.b at 4.0 um in the latch and 2.7 um in the trim DAC (the preamp has no N+ area outside a well) and found no wide-metal spacing fault.

Planted faults, each a patch that signoff applies to a copy of the project:

| Fault | Kind | Caught by |
|---|---|---|
| the clamp replica's bulk on vdd (tests/faults/clamp_replica_bulk.patch) | circuit | preamp_gain in signoff/sikomp.toml |
| bit 4 of the trim DAC wired to the MSB's control in the table that the schematic and the layout share (tests/faults/trimdac_bit4_on_msb.patch), which moves the model's fitted bit weights | circuit | trim_range in signoff/trimdac.toml, LVS still matching |
| the loads' n-wells merged with the pair's (tests/faults/preamp_merged_wells.patch) | layout | LVS in signoff/preamp.toml |
| the vote threshold of the search one too low (tests/faults/cal_vote_threshold.patch) | logic | logic_bench in signoff/sikomp.toml |
| the hysteresis feedback's sign swapped in the table that the trim DAC's schematic and layout share (tests/faults/hysteresis_sign.patch) | circuit | hysteresis_width_1 in signoff/sikomp.toml, LVS still matching |
| the hysteresis group enables not held back by DONE (tests/faults/cal_groups_before_done.patch) | logic | logic_bench in signoff/sikomp.toml |

The crossings that are no corner (slow and cold at 1.32 V, fast and hot at 1.08 V, sf cold, fs cold and hot, and passives against transistors) are recorded in doc/crossings.md, run once by `make crossings` on the extracted preamp, latch and trim DAC with the top's estimated route loads (2026-12-26, working tree of 1e0185d). Every row held there, the function bench included, and only the recovery settling target was missed, at every hot crossing (41 to 103%, worst at fast and hot with 1.08 V, Vcm 0.35 V), as at the hot corners.

## Using it

The pins, the calibration handshake with CAL and DONE, the modes, the start-up time and the behaviour outside the specified ranges are in doc/datasheet.md. In short: set MODE and EN, tie the inputs together and release RST_N at least 3 us after VDD and IREF are up, wait 57 cycles for DONE, then read OUT one clock after each rising edge (clocked mode) or at any time (continuous mode, where CLK may stop after DONE). A change of MODE clears DONE and needs a new calibration with CAL. After EN rises again DONE returns 128 cycles later with the kept code.

## Commands

The project needs the tools on the machine (ngspice 45, Verilator, Icarus Verilog, Yosys, KLayout, Magic, netgen, the IHP kit under $PDK_ROOT) and the sign-off command `signoff`. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

| Command | What it does |
|---|---|
| `make sim` | runs the whole comparator at transistor level with the calibration logic in the loop (d_cosim with Verilator) and prints correct_pct, the final trim code, the cycles and the supply current; `make sim CORNER=slow TEMP=85 VDD=1.08 VCM=0.15 SEED=3` picks a process, temperature, supply, common mode and mismatch seed, and `make sim MODE=ct HYST=2` runs the continuous mode with its hysteresis |
| `make check` | builds everything from source (tables, sizes, cosim library, cell netlist, layout), runs the tests (pytest) and `make rules`, then `signoff run` on each configuration in signoff/ |
| `make tables` | sweeps sg13_lv_pmos and sg13_lv_nmos and writes the gm/ID and delay tables under build/tables/ |
| `make size` | prints every device's size from the tables and design/targets.toml; tests/test_sizing.py holds the circuits to it |
| `make vcm-sweep` | records the preamp gain from 0.10 to 0.40 V common mode at slow_hot in doc/vcm-sweep.md |
| `make layout` | draws the preamp, latch and trim DAC into build/gds/ (one gdstk script per block in layout/); `signoff run signoff/preamp.toml` (and latch, trimdac) runs KLayout's DRC, Magic and netgen's LVS, the extraction and the block's row on it |
| `make rules` | measures LU.b and the wide-metal spacing on the three GDS files with our own script (layout/rules.py), besides the kit's deck |
| `make pictures` | writes doc/layout-*.png from the GDS files |
| `make model` | fits the model of errors and noise on MODEL_SAMPLES mismatch samples (8) of the schematic at CORNER and VCM, calibrates 10,000 model parts and prints the residual distribution and the decision-error rate against overdrive, with plots under build/model/ (doc/notes/model.md); every figure it prints comes from the model |
| `make datasheet-plots` | extracts the core, runs the characterisation (benches/characterise.py, recorded in doc/characterisation.md) and the model on the extracted core, and writes the plots doc/plot-*.png (about 35 minutes on 2 cores) |
| `make crossings` | runs each block's shortest bench and the function bench at the crossings that are no corner, on the extracted core with the top's estimated wire loads, and records doc/crossings.md (about an hour on 3 cores; `JOBS=N` sets the parallel runs) |
| `make ctamp-headroom` | records the CT amp's operating point (tail and pair Vds less Vdsat) at the five corners and three crossings in doc/ctamp-headroom.md |
| `make ct-delay` | records the continuous mode's delay against overdrive at the five corners in doc/ct-delay.md and doc/plot-ct-delay-overdrive.png |
| `make ramp-residual` | records the residual of one part per corner from a slow ramp with the clock running, against the bisection, in doc/ramp-residual.md |

The calibration logic goes through the stock sg13g2_stdcell OpenROAD flow in the sign-off's flow bench (`python3 -m flow.run`, doc/notes/flow.md). On a fresh machine `make sim` and `make check` are all the set-up: both install the Python packages of requirements.txt (numpy, scipy, pytest, gdstk, matplotlib) first. .ci/run installs them too and then calls `make check`.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit per block (trimdac.spice is written by trimdac.py), and sikomp.spice, the top that wires them with estimated route loads |
| layout/ | one gdstk script per drawn block, the shared device primitives (mos.py), the LU.b and wide-metal script and the picture script |
| rtl/, tb/ | the calibration logic, its cosim wrapper and cell netlist script, its self-checking bench and its reset test |
| benches/ | the ngspice decks and the bench commands that signoff runs, and the latch's design decks in benches/dev/ |
| sikomp/ | the Python shared by the benches: model header, fixture, trip search, noise integration |
| model/ | the model of errors and noise (equations.py), its fit from block runs (fit.py) and its population of parts |
| flow/ | the OpenROAD configuration, SDC and the script that runs the flow on the calibration logic and reports |
| design/ | device tables and the sizing script |
| signoff/ | the configurations (sikomp.toml for the whole circuit, preamp.toml, latch.toml and trimdac.toml for the drawn blocks), the locked limits copies and the pending list |
| doc/ | the datasheet, the design review table, design notes, recorded sweeps, crossings and characterisation, the plots and their generators (plots.py, results.py) |
| tests/ | pytest, with tests/cases (our own inputs), tests/fixtures (files from elsewhere) and tests/faults (the planted faults) |
