# Calibration logic

The calibration logic (`rtl/sikomp_cal.sv`) finds the trim code that cancels the comparator's offset while the microcontroller holds both inputs on one node. It is a successive-approximation search, MSB first, with a vote per bit and a half unit that turns the truncating search into rounding. The same search runs in clocked mode on the StrongARM's decisions and in continuous mode on the CT amp's output, because the two paths have different offsets. The logic also holds the code through a power-down and drives the hysteresis group enables.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| clk | in | comparator clock, 50 MHz, may be stopped in continuous mode |
| rst_n | in | asynchronous reset, active low, released through two flops |
| cal | in | a rising edge starts a calibration (two-flop synchronizer and edge detection) |
| dec | in | the top's OUT, 1 for a positive input (the SR latch in clocked mode, the CT amp in continuous mode) |
| mode | in | 0 clocked, 1 continuous, a static register bit |
| en | in | 0 powers the comparator down, a static register bit |
| hyst[1:0] | in | hysteresis level, a static register bit pair |
| trim[5:0] | out | trim DAC code, 6'b100000 in reset |
| half | out | half-unit steering, 0 in reset and while the search runs, 1 after it |
| done | out | 1 while a finished code is on trim, EN is high and MODE is the mode of that search |
| group[2:0] | out | hysteresis group enables (group[0] and group[1] move 4 units each, group[2] 8 units) |

A higher code adds a positive equivalent input, so a decision of 1 says the code is too high.

## Timing of one bit

A bit takes nine cycles in both modes. At edge t0 the trial code goes out, and at t0 + 9 the bit is kept or cleared and the next trial goes out on the same edge.

In clocked mode the latch decides at a rising edge and the SR latch holds the decision by 4 ns, so we register dec at the next rising edge. The decision taken at t0 still saw the old code, so the value of dec registered at t0 + 1 is thrown away. The decisions taken at t0 + 1 to t0 + 7 (registered at t0 + 2 to t0 + 8) are the seven votes, each taken at least one full cycle after the code changed, and the bit is kept when at most three of them were 1.

In continuous mode dec is the CT amp's output, which has no timing to clk and takes up to 60 ns to follow a code change at 1 mV of overdrive. It passes two flops (dec_meta, then votes[0]), and the second one is the newest vote, so no extra register stands between the synchronizer and the vote. The three votes are the samples that dec_meta takes at t0 + 5, t0 + 6 and t0 + 7, held in votes[2:0] at t0 + 9. The first one is taken 100 ns after the edge that applied the code, which covers the 60 ns response with a cycle of margin and the clock-to-output delay of the trim flops besides. The bit is kept when at most one vote was 1. Three votes are enough here, because the noise in continuous mode is about a tenth of a step.

| Mode | Votes | Dec sampled at | First vote after the code | Cycles a bit | Cycles from request to done |
|---|---|---|---|---|---|
| clocked | 7 latch decisions, majority | t0 + 2 to t0 + 8 | decision at t0 + 1 (20 ns) | 9 | 57 |
| continuous | 3 samples, majority | t0 + 5 to t0 + 7 | 100 ns | 9 | 57 |

The search counts the same way in both modes:

| Edge after request | Event |
|---|---|
| 1, 2 | request passes the synchronizer (rst_n release, or cal) |
| 3 | search starts, trim = 6'b100000, half = 0, done = 0 |
| 3 + 9 k | bit 5 - k is decided and bit 4 - k is set (k = 1 to 5) |
| 57 | LSB decided, half = 1, done = 1 |

So a calibration takes 57 cycles from the request in either mode, against the 64 allowed, and done falls at the third rising edge after cal rises. A cal that stays high only starts one search. A new rising edge of cal during a search restarts it.

## Power-down and wake-up

EN low sets the flag sleep at once, and done and the group enables are masked with the EN pin and with sleep, so they fall even while clk is stopped. sleep reaches the search through two flops (asleep). From then on the search is dropped and owed, done is cleared, and a finished code stays on trim and half. sleep stays set until the search has seen it, so an EN pulse shorter than a cycle, or one while clk is stopped, still counts.

When EN rises, the logic waits 128 rising edges (2.56 us at 50 MHz, beyond the 1.73 us that nbias takes to settle at slow_hot) and on the 128th edge raises done again with the kept code, or starts the dropped search from its beginning. A restarted search then ends with done on the 182nd edge after EN rose (128 + 54). The count is exact for an EN low over two rising edges or more. A shorter pulse reaches the search later and adds an edge for each edge it missed, so a pulse between two edges gives 130. With clk stopped the count runs from the first edge after the clock starts, so done rises on its 130th edge, or the dropped search ends on its 184th.

A cal that arrives while EN is low or during the wait is owed too, and runs when the wait ends. Reset released with EN low runs no search until EN rises, and the search then ends 182 edges after EN rose. In that case a search starts on the third edge after the release and is dropped two edges later, when asleep catches up, which is invisible because trim already holds the reset code.

## Mode and hysteresis

The logic records the mode of each search (search_mode, taken from MODE through two flops). done and the group enables are masked with the MODE pin against search_mode, so a change of MODE after a search drops them at once, and the registers forget the code on the third edge after it. MODE changed back after that does not bring done back, and the microcontroller must start a new search with cal. With clk stopped the registers cannot change, so a MODE changed and changed back before any edge shows the same code again, which is still right for that mode.

A change of MODE during a search restarts the search in the new mode, so done rises 57 edges after the change. We restart rather than drop the search because a register write that sets MODE and CAL together may reach the two synchronizers one cycle apart, and a dropped search would then leave the microcontroller waiting for a done that never comes.

The groups are on only while done is shown in continuous mode, so every search runs with them balanced, and the calibration sees the same operating point as clocked mode. After done they follow HYST:

| HYST | group[2:0] | Units in the enabled groups | Width |
|---|---|---|---|
| 0 | 000 | 0 | none |
| 1 | 001 | 4 | 4 trim steps |
| 2 | 011 | 8 | 8 trim steps |
| 3 | 111 | 16 | 16 trim steps |

An enabled group moves half its units from one output to the other, and a trim step moves one unit, so the trip point moves by half a step per unit each way.

HYST reaches the groups through gates only, because the comparator runs with clk stopped in continuous mode and a registered HYST would not change there. The price is that the group enables can glitch for a gate delay when both HYST bits change (1 to 2 may pass through 0 or 3). That briefly narrows or widens the band, which can only flip OUT when the input is already inside the old or the new band.

| Output | Registered | Combinational terms |
|---|---|---|
| trim, half | yes | none |
| done | done_held | EN pin, sleep, MODE pin against search_mode |
| group[2:0] | through done | done, MODE pin, HYST pins |

## Timing of the asynchronous pins in the flow

rst_n, cal, en and mode are asynchronous. The SDC gives each an input delay of 0, a maximum delay of half a period into any flop (en and rst_n reach reset pins, cal and mode the first flop of a synchronizer) and no hold or removal check into flops. hyst, en and mode also reach done and group through gates, and those pin-to-pin paths get the 2 ns that the outputs' delay leaves in the cycle, with their hold check kept. OpenSTA does not time through a flop's reset pin by default, so the path from en through the preset of sleep to done and group is not in the flow's figures. With `sta_preset_clear_arcs_enabled` set in a session of our own on the routed netlist, it took 1.06 ns at the slow corner (en to group[2]), inside the 2 ns.

## Benches

`python3 benches/logic.py` builds and runs both logic benches in `$SIGNOFF_DIR` (default `build/run/logic`) and prints `failures` and `unknown_outputs`, then the largest search length seen in each mode (`cycles_clocked`, `cycles_continuous`) and the last wake-up counts (`wake_edges`, `restart_edges`). A missing line fails the bench.

The Verilator bench (`tb/sikomp_cal_tb.sv`) wraps the logic around a comparator model with an offset, a step of 1.2 mV per code, the half unit and optional Gaussian noise from a fixed-seed xorshift generator. Its continuous path has 2.9 mV more offset than its latch path, so a search in the wrong mode ends on another code. The latch path's output is random from 1 to 4 ns after each edge. The CT amp model shows the wrong side for 60 ns after each code change and is then re-evaluated with fresh noise every 0.5 to 3.5 ns, so its edges fall at random clock phases. Enabled groups move its trip point by half a step per unit towards the side ct is on. After EN rises every decision is wrong for 2.5 us, so a vote taken before the wake-up wait ends shows as a wrong code. dec is held low while EN is low, as the output select does. The bench checks:

- the code of a noise-free search against the ideal rounding over offsets from -40 to +40 mV, and the residual under noise of 0.3 steps rms within half a step plus four sigma, in each mode,
- the vote windows, with a latch model that is right only for the decisions taken 1, 5, 6 and 7 cycles after a code change, and a CT amp model right only from 90 to 110 ns and 130 to 150 ns after it, so a window shifted by one cycle either way ends on the wrong majority,
- a fast CT amp (15 ns) that holds its old side until it follows,
- the handshake (done falls within three edges of cal, a second calibration, a cal held high for 30 cycles),
- rst_n and cal edges at 20 phases of the clock in each mode, each giving one search, the same code and 57 cycles,
- HYST changed after done at 20 phases and with clk stopped, the groups following it,
- MODE changed after done at 20 phases both ways (done and groups low within 0.1 ns, still low after MODE returns, no done for 200 cycles) and with clk stopped,
- MODE changed in mid-search at 20 phases both ways (done exactly 57 edges after the change, the new mode's code, one done),
- EN low after done at 20 phases (done and groups low within 0.1 ns, code kept, done exactly 128 edges after EN rises), short EN pulses at 20 phases (128 plus the edges the pulse missed), EN low in mid-search at 20 phases (done exactly 182 edges after EN rises, right code), and EN pulsed with clk stopped after done and in mid-search (130 and 184 edges from the clock's start),
- reset released with EN low in both modes, cal while EN is low and during the wait, and MODE changed while EN is low (no done until cal),
- at every change of an output or of EN, MODE or HYST, that done implies half, that done is low while EN is, that the groups are 0 unless done is shown in continuous mode, and that they then equal the decode of HYST.

Every failed check counts in `failures`. The Icarus reset test (`tb/sikomp_cal_reset_tb.sv`) holds rst_n low with the clock stopped, releases it, and starts the clock later. dec is unknown until the first decision. It counts X or Z bits on trim, half, done and group at twelve points and checks the reset code and the final code after four searches, one with EN low through reset and MODE high, and one from reset in continuous mode.

## Logic in ngspice

`benches/cosim/sikomp_cal_logic.spice` holds the Verilator build of `rtl/sikomp_cal_cosim.sv` in d_cosim, with adc_bridge inputs at vdd/2 and dac_bridge outputs with 50 ps edges. Its ports are `vdd vss clk rst_n cal dec mode en hyst1 hyst0 trim5 trim4 trim3 trim2 trim1 trim0 half done group2 group1 group0`. The bridge outputs are referred to ground, so vss of the subcircuit must be the ground node. The d_cosim output delay is 100 ps, about a flop's clock-to-output delay. The loads of mode, en, hyst1 and hyst0 (14, 10, 15 and 8.5 fF) are the typical Liberty capacitance of the cell pins each one drives in the cell netlist. The model path starts with `$ROOT/`, which must be replaced by the project root before ngspice reads it.

`rtl/synth_cells.py` maps the RTL onto the sg13g2 cells with Yosys and the typical Liberty, and writes `build/rtl/sikomp_cal_cells.spice` with the kit's transistor-level cells (subcircuit `sikomp_cal_cells`, same ports as `sikomp_cal_logic`). Where two output ports share a net, the netlister drives the second through a buffer.

`python3 benches/cosim/search.py [--cells] [--continuous]` runs either one against a behavioural comparator (offset -10.3 mV, then 17.9 mV before a cal pulse, 1.2 mV per code) with EN high and HYST at 3, and checks both final codes (40 and 16), the cycle counts, and the group enables (0 during the search, 7 after it in continuous mode, 0 in clocked mode). Both modes pass through d_cosim.

With the cell netlist of the clocked-only first version at typical (`python3 benches/cosim/search.py --cells`), both searches ended on the right codes in 57 cycles, and the logic drew 30.8 uA on average from cal rising to the end of the second search. The present netlist (185 cells, 46 flops) was run once at typical in continuous mode (`--cells --continuous`). Both searches ended on the right codes in 57 cycles, the groups were off during the search and all on after it, and the logic drew 45.1 uA over the same span. That 2.9 us transient took 1,445 CPU seconds, so it is not a CI bench. The present netlist has not been run in clocked mode.
