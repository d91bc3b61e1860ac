# Calibration logic

The calibration logic (`rtl/sikomp_cal.sv`) finds the trim code that cancels the comparator's offset while the microcontroller holds both inputs on one node. It is a successive-approximation search, MSB first, with seven votes per bit and a half unit that turns the truncating search into rounding.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| clk | in | comparator clock, 50 MHz |
| rst_n | in | asynchronous reset, active low, released through two flops |
| cal | in | a rising edge starts a calibration (two-flop synchronizer and edge detection) |
| dec | in | SR latch output, 1 when the comparator read its input as positive |
| trim[5:0] | out | trim DAC code, 6'b100000 in reset |
| half | out | half-unit steering, 0 in reset and while the search runs, 1 after it |
| done | out | 1 once the final code is on trim |

A higher code adds a positive equivalent input, so a decision of 1 says the code is too high.

## Timing of one bit

The latch decides at a rising edge and the SR latch holds the decision by 4 ns, so we register dec at the next rising edge. A bit takes nine cycles. At edge t0 the trial code goes out. The decision taken at t0 still saw the old code, so the value of dec registered at t0 + 1 is thrown away. The decisions taken at t0 + 1 to t0 + 7 (registered at t0 + 2 to t0 + 8) are the votes, each taken at least one full cycle after the code changed. At t0 + 9 the bit is kept when at most three votes were 1, and the next trial goes out on the same edge.

| Edge after request | Event |
|---|---|
| 1, 2 | request passes the synchronizer (rst_n release, or cal) |
| 3 | search starts, trim = 6'b100000, half = 0, done = 0 |
| 3 + 9 k | bit 5 - k is decided and bit 4 - k is set (k = 1 to 5) |
| 57 | LSB decided, half = 1, done = 1 |

So a calibration takes 57 cycles from the request against the specification's 64, and done falls at the third rising edge after cal rises. A cal that stays high only starts one search. A new rising edge of cal during a search restarts it.

## Benches

`python3 benches/logic.py` builds and runs both logic benches in `$SIGNOFF_DIR` (default `build/run/logic`) and prints `failures` and `unknown_outputs`.

The Verilator bench (`tb/sikomp_cal_tb.sv`) wraps the logic around a comparator model with an offset, a step of 1.2 mV per code, the half unit and optional Gaussian noise from a fixed-seed xorshift generator. Its dec is random from 1 to 4 ns after each edge, so a sample away from the edge reads garbage. It checks:

- the code of a noise-free search against the ideal rounding over offsets from -40 to +40 mV,
- the residual under noise of 0.3 steps rms, within half a step plus four sigma,
- the vote window, with a model that is right only for the decisions taken 1, 5, 6 and 7 cycles after a code change, so a window shifted by one cycle ends on the wrong majority,
- the handshake (done falls within three edges of cal, a second calibration with a new offset, a cal held high for 30 cycles),
- rst_n and cal edges at 20 phases of the clock, each giving one search, the same code and at most 64 cycles.

The Icarus reset test (`tb/sikomp_cal_reset_tb.sv`) holds rst_n low with the clock stopped, releases it, and starts the clock later. dec is unknown until the first decision. It counts X or Z bits on trim, half and done at six points, and also checks the reset code and the final code after two searches.

## Logic in ngspice

`benches/cosim/sikomp_cal_logic.spice` holds the Verilator build of `rtl/sikomp_cal_cosim.sv` in d_cosim, with adc_bridge inputs at vdd/2 and dac_bridge outputs with 50 ps edges. The bridge outputs are referred to ground, so vss of the subcircuit must be the ground node. The d_cosim output delay is 100 ps, about a flop's clock-to-output delay. The model path starts with `$ROOT/`, which must be replaced by the project root before ngspice reads it.

`rtl/synth_cells.py` maps the RTL onto the sg13g2 cells with Yosys and the typical Liberty, and writes `build/rtl/sikomp_cal_cells.spice` with the kit's transistor-level cells (subcircuit `sikomp_cal_cells`, same ports as `sikomp_cal_logic`). Yosys merges half and done into one flop, so the netlister drives half from done through a buffer.

`python3 benches/cosim/search.py [--cells]` runs either one against a behavioural comparator (offset -10.3 mV, then 17.9 mV before a cal pulse, 1.2 mV per code) and checks both final codes (40 and 16) and the cycle counts.

With the cell netlist at typical (`python3 benches/cosim/search.py --cells`), both searches end on the right codes in 57 cycles, and the logic draws 30.8 uA on average from cal rising to the end of the second search. The 2.9 us transient takes about 750 CPU seconds, so it is not a CI bench.
