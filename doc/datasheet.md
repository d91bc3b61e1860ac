# Sikomp datasheet

Sikomp is a comparator for the analog-comparator peripheral of a microcontroller on IHP SG13G2. In its clocked mode it decides the sign of INP - INN on every rising edge of a 50 MHz clock. In its continuous mode OUT follows the input with no clock, with a hysteresis of about 5, 10 or 20 mV where selected, and EN low powers it down to about 10 nA at typical with CLK stopped. It runs from 1.08 to 1.32 V over -40 to 85 C with an input common mode of 0.15 to 0.35 V, and trims its own input offset with a 6-bit current DAC and a search in logic, in the mode it is used in. After trimming, the residual offset is within 1.5 mV at every corner, where an untrimmed comparator of this kind shows several millivolts.

The input stage is a PMOS-only preamp: an sg13_lv_pmos pair into diode-connected sg13_lv_pmos loads, every device with its bulk on its own source. The gain is set by a ratio of like currents, so it holds at 11 to 13 dB over process and temperature. A clamp of two NMOS followers holds an output that a large input starves, so that a small input right after a large one is still decided right. In the clocked mode an NMOS StrongARM latch decides on the rising clock edge and a NAND SR latch, behind an input buffer on each side, holds the result as OUT for the next cycle. In the continuous mode a second gain stage on the preamp outputs (the CT amp) drives OUT through the output select, and the trim DAC steers up to 16 more units toward the side that OUT already shows, which makes the hysteresis.

```
            +-------------------- pbias --------------------------+
  IREF ---> | bias |--- nbias ---+                                  |
  EN   ---> +------+             v                                  v
  INP ---->  +----------+  outp/outn  +-----------+  sn/rn  +-----------+ q  +---------+
  INN ---->  |  preamp  |---+-------->| StrongARM |-------->| NAND SR   |--->| output  |---> OUT
             | PMOS only|   |         |   latch   |         |  latch    |    | select  |
             +----------+   |         +-----------+         +-----------+    +---------+
                  ^  ^      |               ^ latch clock                     ^  ^  ^ CLK, EN, MODE
                  |  |      +--> CT amp ----|------------------ ct -----------+  |
                  |  +-- clamp              +---------------------------------+
             +---------+                                                       |
             | trim DAC|<-- TRIM[5:0], half, group enables, ct                 v
             +---------+                            calibration logic ---> DONE
                                                    ^ CLK RST_N CAL MODE EN HYST[1:0]
```

Figures in this document come from three kinds of run, and each says which: the sign-off runs of `.ci/run` (transistors with the preamp, latch and trim DAC extracted from their layout, and the bias, clamp, SR latch, CT amp and output select as schematics with estimated wire loads, which the results table calls the extracted core), the characterisation runs of `make datasheet-plots` (the same netlists, nominal devices, doc/characterisation.md), and the model (`make model`), whose parameters are fitted on transistor runs.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| INP, INN | input | comparator inputs, 0.15 to 0.35 V common mode, about 150 fF each |
| CLK | input | 50 MHz; in the clocked mode the latch decides on the rising edge and precharges while CLK is low; the logic needs it for a search and for the wake-up count |
| IREF | input | 5 uA drawn out of the pin (the gate of the PMOS bias mirror); turned off in power-down |
| RST_N | input | asynchronous reset, active low; a calibration starts when it is released |
| CAL | input | a rising edge starts a calibration |
| MODE | input | 0 clocked, 1 continuous; a static register bit |
| EN | input | 0 powers the comparator down; a static register bit |
| HYST[1:0] | input | hysteresis in the continuous mode: 0 none, 1, 2 and 3 for about 5, 10 and 20 mV |
| OUT | output | clocked mode: the decision of the last rising clock edge; continuous mode: the comparison now; low in power-down |
| DONE | output | high once the trim code is final for the present MODE |
| TRIM[5:0] | output | the trim code, for read-back |

## Normal operation

OUT is high when INP is above INN plus the residual offset. The decision taken at a rising edge appears at OUT within the decision delay and is read by the microcontroller at the next rising edge. The delay grows as the overdrive falls and as the part gets slower and hotter.

| Overdrive | typical | slow_hot |
|---|---|---|
| 1 mV | 0.85 ns | 1.15 ns |
| 5 mV | 0.73 ns | 0.97 ns |
| 100 mV | 0.42 ns | 0.57 ns |

These are the worse of the rising and falling decisions (falling is about 0.1 ns slower) from the characterisation runs of the clocked design before the continuous mode (extracted core, Vcm 0.25 V, `make datasheet-plots` of commit be2d371). The SR latch's input buffers and the output select have since added about 0.4 to 0.6 ns: in sign-off the decision at 5 mV takes 1.43 to 1.50 ns at slow_cold and slow_hot (decision_delay) and 1.05 ns at typical. The slowest decision of all corners is at slow NMOS with fast PMOS, 85 C and 1.08 V: 1.60 ns (own row decision_delay_skewed). The plot below is from the same earlier runs.

![Decision delay against overdrive](plot-delay-overdrive.png)

The preamp gain depends on the input common mode. Below 0.15 V the pair leaves saturation and the gain falls (about 9.2 dB at 0.10 V at skewed_hot). Above 0.35 V it rises slowly.

![Preamp gain against common mode](plot-gain-vcm.png)

The noise of the comparator, referred to the input, is 122 to 162 uV rms over the corners, and 120 to 161 uV in the continuous mode with the CT amp as a second load. This is an estimate from .noise of the preamp with the latch in precharge as its load, because ngspice has no periodic noise analysis.

## Calibration

The calibration logic searches the trim code MSB first. It sets each bit as a trial, gives the DAC and preamp one cycle to settle, and keeps the bit if at most three of the next seven decisions read high. At the end it switches on a half unit, which turns the truncating search into rounding. The search always takes 57 cycles from the release of RST_N or from the rising edge of CAL (the specification allows 64), and DONE rises with the final code.

During calibration both inputs must be tied to the same node. The microcontroller's input multiplexer does this outside Sikomp.

| Step | What the integrator does | What Sikomp does |
|---|---|---|
| start-up | apply VDD and IREF, hold RST_N low | bias lines settle (see Start-up) |
| reset release | release RST_N with the inputs shorted and CLK running | searches for 57 cycles, then raises DONE |
| on request | raise CAL and hold it high until DONE falls | DONE falls within three rising clock edges of CAL rising |
| | keep the inputs shorted until DONE rises | searches again, 57 cycles from CAL |
| use | connect the signal | decides every rising edge |

The residual offset after calibration is within -0.53 to 0.45 mV over every calibration run of sign-off (four corners, Vcm 0.15 and 0.35 V, two mismatch samples each), and within -0.61 to 0.49 mV with +-15 mV held at the inputs through the calibration at every corner, where the search ends near codes 20 and 44 (own row residual_offset_forced). One trim step is about 1.3 mV at typical, so rounding leaves up to about half a step, plus the unevenness of the DAC's steps.

The model of errors and noise gives the residual distribution over many parts, and the chance that a decision is wrong at a given overdrive once noise is counted. Its trip point at a code is the offset at the reset code plus the steered currents over gm_in, of which the clocked comparator sees 0.95 to 0.97 (doc/notes/model.md). Fitted on eight mismatch samples of the extracted core at typical, Vcm 0.25 V (`python3 -m model --corner typical --vcm 0.25 --samples 8 --netlists` on the extracted preamp, latch and trim DAC, 2026-12-26), it gave a residual of 0.39 mV rms and 1.20 mV at worst over 10,000 parts, none beyond 1.5 mV, with 150 uV rms of noise. A decision at 1 mV of overdrive is then wrong with a chance of 4e-3, at 1.26 mV of 2e-4, and at 2 mV of 6e-12. These figures come from the model, not from a transistor run. In sign-off (`.ci/run` of commit b3075c4) the model agreed with the transistors on the residual within 0.045 mV at all 16 calibration conditions (model_agreement, at most 0.8 mV), and within 0.076 mV with +-15 mV held, where it must predict the trip point from its bit weights over a dozen codes (model_agreement_forced).

![Residual offset after calibration, model](plot-model-residual.png)

![Decision errors after calibration, model](plot-model-errors.png)

## Continuous mode

With MODE high the latch clock is held low, so the StrongARM rests in precharge, and OUT follows the CT amp. The CT amp is an NMOS pair on its own 2 uA tail with PMOS diode loads, a folded output branch and three inverters, the first two starved from the bias. It runs only while MODE and EN are both high. Its own offset, referred through the preamp's gain of 4, is a few tenths of a millivolt and differs from the latch's, so the comparator must be calibrated in the mode it is used in: the logic runs the same search on the continuous path's decisions, sampled through a two-flop synchronizer. It takes three votes a bit, the first 100 ns after the trial code, and finishes in 57 cycles as in the clocked mode.

A change of MODE after DONE clears DONE and the hysteresis, and the microcontroller must then start a calibration with CAL, with the inputs shorted as for any calibration. Until DONE rises again the trim code is that of the other mode, and OUT may be off by the difference of the two paths' offsets. A change of MODE during a search restarts the search in the new mode, 57 cycles from the change, because a register write of MODE and CAL together may reach the logic a cycle apart. Keep the inputs shorted until DONE rises whenever MODE changes during a calibration. CLK must run during the search and may then stop: the continuous mode decides and holds its hysteresis with the clock stopped.

The delay from an input step to OUT grows as the overdrive falls. After 100 mV of the other sign, 10 mV takes 13 to 17 ns and 1 mV 26 to 35 ns over the sign-off corners (make ct-delay, doc/ct-delay.md, extracted core with nominal devices, trim at the reset code):

![Continuous mode: delay against overdrive](plot-ct-delay-overdrive.png)

### Hysteresis

HYST selects 0, 4, 8 or 16 trim units that move, once DONE is high, from a balanced split between the preamp outputs to the output that reinforces OUT. The two thresholds then lie half the width either side of the calibrated trip point, and the width is 4, 8 or 16 trim steps. The step, and so the width, follows the trim DAC's unit current over gm_in and is largest when hot. Widths and centres at every corner in sign-off, from slow ramps through each threshold at the reset code (benches/hysteresis.py, extracted core, nominal devices):

<!-- hysteresis table: written by doc/results.py -->

Generated by doc/results.py from `.ci/run` on a clean clone of commit b3075c4, 2026-12-26, with the rows of the hysteresis bench (hysteresis widths and centre, model_hysteresis, single_edge, ct_supply) from `signoff sim signoff/sikomp.toml hysteresis` on the working tree after that bench moved from DC sweeps to slow ramps (doc/notes/hysteresis-bench.md).

| Corner | HYST 1 (nominal 5.2 mV) | HYST 2 (nominal 10.4 mV) | HYST 3 (nominal 20.8 mV) | Centre against the trip point |
|---|---|---|---|---|
| typical | 5.2 mV | 10.4 mV | 20.8 mV | -0.01 mV |
| slow_cold | 4.4 mV | 8.8 mV | 17.6 mV | +0.01 mV |
| slow_hot | 6.0 mV | 12.0 mV | 23.9 mV | +0.01 mV |
| fast_cold | 4.4 mV | 8.8 mV | 17.5 mV | -0.00 mV |
| skewed_hot | 5.9 mV | 11.7 mV | 23.4 mV | -0.01 mV |

<!-- end of hysteresis table -->

A slow input (1 mV/us) through either threshold gives exactly one OUT edge with every HYST at slow_cold, slow_hot and fast_cold, because every hysteresis switch has a dummy that takes back its channel charge. HYST takes effect at once, also with the clock stopped.

### Power-down and wake-up

With EN low the bias pulls pbias to VDD and nbias to VSS, which turns off the preamp, the clamp, the trim DAC's sinks and the CT amp. OUT is held low and DONE falls, also with CLK stopped, and the latch clock is held low from the next low phase of CLK (a clock stopped high keeps it high until then). The microcontroller turns IREF off as well. The logic keeps a finished code, and abandons a search that was running. With CLK stopped, the supply current is then about 10 nA at typical and 25 C, and up to about 80 nA over the sign-off corners (slow NMOS with fast PMOS at 85 C), almost all of it leakage (powerdown_current and powerdown_current_corners in the results table). Fast NMOS and PMOS at 85 C, which no sign-off corner covers, leak several times more, over 100 nA. A clock left running through power-down adds the switching current of the output select's clock gates, and the current then exceeds 100 nA even at typical, so stop CLK while EN is low.

When EN rises (with IREF), the bias lines start as at power-up and take up to about 2.4 us to settle to 1% after a full power-down, since pbias first slews from VDD (Start-up below). The logic counts 128 rising edges of CLK from EN before it raises DONE with the kept code, or restarts the abandoned search, which then ends 182 edges after EN. CLK must run for the count, and OUT and the hysteresis must not be relied on until DONE is high again: the group enables rise only with DONE, so a wake-up with the clock stopped early has no hysteresis. From the edge that raises DONE, 5 mV of either sign is decided right, and a search abandoned by EN low ends with a residual as small as that of a plain calibration (wakeup_decisions and wakeup_residual in the results table, continuous mode at slow_cold, slow_hot and fast_cold).

## Start-up

RST_N must stay low until the bias lines have settled, because the calibration trims the offset of the part as it is biased. The bias lines carry MIM decoupling (5 pF on pbias, 10 pF on nbias) and settle slowly.

| Corner | nbias within 1% | nbias within 0.1% | pbias within 1% |
|---|---|---|---|
| typical | 1.32 us | 1.86 us | 0.03 us |
| slow_hot | 1.73 us | 2.42 us | 0.26 us |
| fast_cold | 0.94 us | 1.36 us | 0.00 us |

Times are after the end of a 1 us ramp of VDD and IREF together, from the characterisation runs (extracted core, nominal devices; every corner is in doc/characterisation.md). Release RST_N at least 3 us after VDD and IREF have reached their final values.

## Results

Every row of the specification and the project's own rows, at every corner that sign-off runs them, with the worst margin to the limit. Rows marked stretch are printed and gate nothing. The netlist is the extracted core for every row that simulates the circuit. The logic rows are RTL runs and the flow rows come from OpenSTA on the routed logic.

<!-- results table: written by doc/results.py -->

Generated by doc/results.py from `.ci/run` on a clean clone of commit b3075c4, 2026-12-26, with the rows of the hysteresis bench (hysteresis widths and centre, model_hysteresis, single_edge, ct_supply) from `signoff sim signoff/sikomp.toml hysteresis` on the working tree after that bench moved from DC sweeps to slow ramps (doc/notes/hysteresis-bench.md). A negative margin is a miss.

| Row | Corner | Runs | Result | Limit | Worst margin | Netlist |
|---|---|---|---|---|---|---|
| function_typical | typical | 1 | 100 % | >= 100 % | 0 | extracted core |
| function_corners | typical | 1 | 100 % | >= 100 % | 0 | extracted core |
| function_corners | slow_cold | 1 | 100 % | >= 100 % | 0 | extracted core |
| function_corners | slow_hot | 1 | 100 % | >= 100 % | 0 | extracted core |
| function_corners | fast_cold | 1 | 100 % | >= 100 % | 0 | extracted core |
| function_corners | skewed_hot | 1 | 100 % | >= 100 % | 0 | extracted core |
| offset_untrimmed | typical | 40 | -2.585 to 1.305 mV | -25 to 25 mV | 22.41 | extracted core |
| offset_untrimmed | slow_cold | 40 | -2.568 to 1.324 mV | -25 to 25 mV | 22.43 | extracted core |
| offset_untrimmed | slow_hot | 40 | -2.625 to 1.683 mV | -25 to 25 mV | 22.37 | extracted core |
| offset_untrimmed | fast_cold | 40 | -2.541 to 1.307 mV | -25 to 25 mV | 22.46 | extracted core |
| trim_range | typical | 40 | 40.95 to 42.91 mV | >= 25 mV | 15.95 | extracted core |
| trim_range | slow_cold | 40 | 34.47 to 36.19 mV | >= 25 mV | 9.471 | extracted core |
| trim_range | slow_hot | 40 | 47.25 to 49.18 mV | >= 25 mV | 22.25 | extracted core |
| trim_range | fast_cold | 40 | 34.25 to 36.26 mV | >= 25 mV | 9.249 | extracted core |
| residual_offset | typical | 4 | -0.1758 to 0.1367 mV | -1.5 to 1.5 mV | 1.324 | extracted core |
| residual_offset | slow_cold | 4 | -0.5273 to 0.4492 mV | -1.5 to 1.5 mV | 0.9727 | extracted core |
| residual_offset | slow_hot | 4 | 0.2148 to 0.4492 mV | -1.5 to 1.5 mV | 1.051 | extracted core |
| residual_offset | fast_cold | 4 | -0.2539 to -0.2148 mV | -1.5 to 1.5 mV | 1.246 | extracted core |
| calibration_cycles | typical | 4 | 57 cycles | <= 64 cycles | 7 | extracted core |
| calibration_cycles | slow_cold | 4 | 57 cycles | <= 64 cycles | 7 | extracted core |
| calibration_cycles | slow_hot | 4 | 57 cycles | <= 64 cycles | 7 | extracted core |
| calibration_cycles | fast_cold | 4 | 57 cycles | <= 64 cycles | 7 | extracted core |
| model_agreement | typical | 4 | 0.0013 to 0.0371 mV | <= 0.8 mV | 0.7629 | extracted core |
| model_agreement | slow_cold | 4 | 0.003 to 0.0195 mV | <= 0.8 mV | 0.7805 | extracted core |
| model_agreement | slow_hot | 4 | 0.0011 to 0.0113 mV | <= 0.8 mV | 0.7887 | extracted core |
| model_agreement | fast_cold | 4 | 0.0001 to 0.0446 mV | <= 0.8 mV | 0.7554 | extracted core |
| decision_delay | slow_cold | 2 | 1.432 to 1.45 ns | <= 4 ns | 2.55 | extracted core |
| decision_delay | slow_hot | 2 | 1.49 to 1.497 ns | <= 4 ns | 2.503 | extracted core |
| decision_delay_typical (stretch) | typical | 1 | 1.049 ns | <= 2 ns | 0.9513 | extracted core |
| preamp_gain | typical | 2 | 11.46 to 12.37 dB | 10 to 14 dB | 1.458 | extracted core |
| preamp_gain | slow_cold | 2 | 11.87 to 12.99 dB | 10 to 14 dB | 1.007 | extracted core |
| preamp_gain | slow_hot | 2 | 11.38 to 12.47 dB | 10 to 14 dB | 1.382 | extracted core |
| preamp_gain | fast_cold | 2 | 11.39 to 12.26 dB | 10 to 14 dB | 1.388 | extracted core |
| preamp_gain | skewed_hot | 2 | 11.03 to 12.09 dB | 10 to 14 dB | 1.029 | extracted core |
| input_noise | typical | 2 | 135.6 to 145 uV | <= 400 uV | 255 | extracted core |
| input_noise | slow_cold | 2 | 124.2 to 135.3 uV | <= 400 uV | 264.7 | extracted core |
| input_noise | slow_hot | 2 | 147.7 to 160 uV | <= 400 uV | 240 | extracted core |
| input_noise | fast_cold | 2 | 121.6 to 129.5 uV | <= 400 uV | 270.5 | extracted core |
| input_noise | skewed_hot | 2 | 149.7 to 161.9 uV | <= 400 uV | 238.1 | extracted core |
| supply_current | typical | 1 | 107.8 uA | <= 200 uA | 92.23 | extracted core |
| offset_drift (stretch) | typical | 3 | 0.0391 to 0.2734 mV | <= 1 mV | 0.7266 | extracted core |
| logic_bench | - | 1 | 0 | <= 0 | 0 | RTL, no corner |
| logic_reset | - | 1 | 0 | <= 0 | 0 | RTL, no corner |
| flow_routing | - | 1 | 0 | <= 0 | 0 | routed logic, its own Liberty corners |
| flow_slack_slow | - | 1 | 0.2728 ns | >= 0 ns | 0.2728 | routed logic, its own Liberty corners |
| flow_slack_fast | - | 1 | 0.108 ns | >= 0 ns | 0.108 | routed logic, its own Liberty corners |
| recovery_decisions | typical | 2 | 100 % | >= 100 % | 0 | extracted core |
| recovery_decisions | slow_cold | 2 | 100 % | >= 100 % | 0 | extracted core |
| recovery_decisions | slow_hot | 2 | 100 % | >= 100 % | 0 | extracted core |
| recovery_decisions | fast_cold | 2 | 100 % | >= 100 % | 0 | extracted core |
| recovery_decisions | skewed_hot | 2 | 100 % | >= 100 % | 0 | extracted core |
| recovery_settling (stretch) | typical | 2 | 21.29 to 33.22 % | <= 20 % | -13.22 | extracted core |
| recovery_settling (stretch) | slow_cold | 2 | 7.39 to 14.12 % | <= 20 % | 5.88 | extracted core |
| recovery_settling (stretch) | slow_hot | 2 | 43.91 to 68.09 % | <= 20 % | -48.09 | extracted core |
| recovery_settling (stretch) | fast_cold | 2 | 8.87 to 14.72 % | <= 20 % | 5.28 | extracted core |
| recovery_settling (stretch) | skewed_hot | 2 | 54.91 to 86.77 % | <= 20 % | -66.77 | extracted core |
| trip_alternation | typical | 1 | 0 | <= 0 | 0 | extracted core |
| trip_alternation | slow_cold | 1 | 0 | <= 0 | 0 | extracted core |
| trip_alternation | slow_hot | 1 | 0 | <= 0 | 0 | extracted core |
| trip_alternation | fast_cold | 1 | 0 | <= 0 | 0 | extracted core |
| trip_alternation | skewed_hot | 1 | 0 | <= 0 | 0 | extracted core |
| decision_delay_skewed | skewed_hot | 2 | 1.597 to 1.604 ns | <= 4 ns | 2.396 | extracted core |
| gain_trip | typical | 2 | 11.13 to 12.02 dB | >= 10 dB | 1.127 | extracted core |
| gain_trip | slow_cold | 2 | 11.45 to 12.51 dB | >= 10 dB | 1.452 | extracted core |
| gain_trip | slow_hot | 2 | 11.13 to 12.2 dB | >= 10 dB | 1.126 | extracted core |
| gain_trip | fast_cold | 2 | 10.96 to 11.78 dB | >= 10 dB | 0.96 | extracted core |
| gain_trip | skewed_hot | 2 | 10.76 to 11.81 dB | >= 10 dB | 0.761 | extracted core |
| residual_offset_forced | typical | 2 | 0.2149 to 0.371 mV | -1.5 to 1.5 mV | 1.129 | extracted core |
| residual_offset_forced | slow_cold | 2 | 0.2929 to 0.293 mV | -1.5 to 1.5 mV | 1.207 | extracted core |
| residual_offset_forced | slow_hot | 2 | -0.6054 to -0.1368 mV | -1.5 to 1.5 mV | 0.8946 | extracted core |
| residual_offset_forced | fast_cold | 2 | -0.0586 to 0.4884 mV | -1.5 to 1.5 mV | 1.012 | extracted core |
| residual_offset_forced | skewed_hot | 2 | -0.4102 to -0.332 mV | -1.5 to 1.5 mV | 1.09 | extracted core |
| model_agreement_forced | typical | 2 | 0.0321 to 0.0522 mV | <= 0.8 mV | 0.7478 | extracted core |
| model_agreement_forced | slow_cold | 2 | 0.0009 to 0.0161 mV | <= 0.8 mV | 0.7839 | extracted core |
| model_agreement_forced | slow_hot | 2 | 0.0512 to 0.0662 mV | <= 0.8 mV | 0.7338 | extracted core |
| model_agreement_forced | fast_cold | 2 | 0.0029 to 0.0165 mV | <= 0.8 mV | 0.7835 | extracted core |
| model_agreement_forced | skewed_hot | 2 | 0.049 to 0.0758 mV | <= 0.8 mV | 0.7242 | extracted core |
| ct_function | typical | 4 | 100 % | >= 100 % | 0 | extracted core |
| ct_function | slow_cold | 4 | 100 % | >= 100 % | 0 | extracted core |
| ct_function | slow_hot | 4 | 100 % | >= 100 % | 0 | extracted core |
| ct_function | fast_cold | 4 | 100 % | >= 100 % | 0 | extracted core |
| ct_function | skewed_hot | 4 | 100 % | >= 100 % | 0 | extracted core |
| ct_residual | typical | 4 | -0.59 to 0.5299 mV | -1.5 to 1.5 mV | 0.91 | extracted core |
| ct_residual | slow_cold | 4 | -0.01 to 0.39 mV | -1.5 to 1.5 mV | 1.11 | extracted core |
| ct_residual | slow_hot | 4 | -0.37 to 0.49 mV | -1.5 to 1.5 mV | 1.01 | extracted core |
| ct_residual | fast_cold | 4 | -0.03 to 0.33 mV | -1.5 to 1.5 mV | 1.17 | extracted core |
| ct_residual | skewed_hot | 4 | -0.71 to 0.05 mV | -1.5 to 1.5 mV | 0.79 | extracted core |
| ct_calibration_cycles | typical | 4 | 57 cycles | <= 64 cycles | 7 | extracted core |
| ct_calibration_cycles | slow_cold | 4 | 57 cycles | <= 64 cycles | 7 | extracted core |
| ct_calibration_cycles | slow_hot | 4 | 57 cycles | <= 64 cycles | 7 | extracted core |
| ct_calibration_cycles | fast_cold | 4 | 57 cycles | <= 64 cycles | 7 | extracted core |
| ct_calibration_cycles | skewed_hot | 4 | 57 cycles | <= 64 cycles | 7 | extracted core |
| ct_delay | slow_cold | 4 | 11.74 to 13.03 ns | <= 50 ns | 36.97 | extracted core |
| ct_delay | slow_hot | 4 | 16.3 to 17.11 ns | <= 50 ns | 32.89 | extracted core |
| ct_delay_typical (stretch) | typical | 4 | 14.37 to 15.54 ns | <= 30 ns | 14.46 | extracted core |
| hysteresis_width_1 | typical | 1 | 5.247 mV | 3.9 to 6.5 mV | 1.253 | extracted core |
| hysteresis_width_1 | slow_cold | 1 | 4.436 mV | 3.9 to 6.5 mV | 0.5356 | extracted core |
| hysteresis_width_1 | slow_hot | 1 | 6.015 mV | 3.9 to 6.5 mV | 0.4846 | extracted core |
| hysteresis_width_1 | fast_cold | 1 | 4.425 mV | 3.9 to 6.5 mV | 0.5245 | extracted core |
| hysteresis_width_1 | skewed_hot | 1 | 5.888 mV | 3.9 to 6.5 mV | 0.6125 | extracted core |
| hysteresis_width_2 | typical | 1 | 10.42 mV | 7.8 to 13 mV | 2.577 | extracted core |
| hysteresis_width_2 | slow_cold | 1 | 8.806 mV | 7.8 to 13 mV | 1.006 | extracted core |
| hysteresis_width_2 | slow_hot | 1 | 11.96 mV | 7.8 to 13 mV | 1.038 | extracted core |
| hysteresis_width_2 | fast_cold | 1 | 8.783 mV | 7.8 to 13 mV | 0.9829 | extracted core |
| hysteresis_width_2 | skewed_hot | 1 | 11.7 mV | 7.8 to 13 mV | 1.298 | extracted core |
| hysteresis_width_3 | typical | 1 | 20.81 mV | 15.6 to 26 mV | 5.19 | extracted core |
| hysteresis_width_3 | slow_cold | 1 | 17.58 mV | 15.6 to 26 mV | 1.975 | extracted core |
| hysteresis_width_3 | slow_hot | 1 | 23.9 mV | 15.6 to 26 mV | 2.104 | extracted core |
| hysteresis_width_3 | fast_cold | 1 | 17.53 mV | 15.6 to 26 mV | 1.926 | extracted core |
| hysteresis_width_3 | skewed_hot | 1 | 23.37 mV | 15.6 to 26 mV | 2.63 | extracted core |
| hysteresis_centre | typical | 1 | -0.0118 mV | -1 to 1 mV | 0.9882 | extracted core |
| hysteresis_centre | slow_cold | 1 | 0.0088 mV | -1 to 1 mV | 0.9912 | extracted core |
| hysteresis_centre | slow_hot | 1 | 0.0056 mV | -1 to 1 mV | 0.9944 | extracted core |
| hysteresis_centre | fast_cold | 1 | -0.0031 mV | -1 to 1 mV | 0.9969 | extracted core |
| hysteresis_centre | skewed_hot | 1 | -0.0085 mV | -1 to 1 mV | 0.9915 | extracted core |
| model_hysteresis | typical | 1 | 1.331 % | <= 10 % | 8.669 | extracted core |
| model_hysteresis | slow_cold | 1 | 1.566 % | <= 10 % | 8.434 | extracted core |
| model_hysteresis | slow_hot | 1 | 1.197 % | <= 10 % | 8.803 | extracted core |
| model_hysteresis | fast_cold | 1 | 1.487 % | <= 10 % | 8.513 | extracted core |
| model_hysteresis | skewed_hot | 1 | 1.23 % | <= 10 % | 8.77 | extracted core |
| single_edge | slow_cold | 1 | 1 | 1 to 1 | 0 | extracted core |
| single_edge | slow_hot | 1 | 1 | 1 to 1 | 0 | extracted core |
| single_edge | fast_cold | 1 | 1 | 1 to 1 | 0 | extracted core |
| ct_supply | typical | 1 | 59.88 uA | <= 70 uA | 10.12 | extracted core |
| ct_noise | typical | 2 | 134.3 to 143.6 uV | <= 400 uV | 256.4 | extracted core |
| ct_noise | slow_cold | 2 | 122.6 to 133.6 uV | <= 400 uV | 266.4 | extracted core |
| ct_noise | slow_hot | 2 | 146.3 to 158.6 uV | <= 400 uV | 241.4 | extracted core |
| ct_noise | fast_cold | 2 | 120.3 to 128.2 uV | <= 400 uV | 271.8 | extracted core |
| ct_noise | skewed_hot | 2 | 148.3 to 160.5 uV | <= 400 uV | 239.5 | extracted core |
| powerdown_current | typical | 1 | 10.23 nA | <= 100 nA | 89.77 | extracted core |
| powerdown_current_corners (stretch) | typical | 1 | 10.23 nA | <= 100 nA | 89.77 | extracted core |
| powerdown_current_corners (stretch) | slow_cold | 1 | 0.155 nA | <= 100 nA | 99.84 | extracted core |
| powerdown_current_corners (stretch) | slow_hot | 1 | 28.18 nA | <= 100 nA | 71.82 | extracted core |
| powerdown_current_corners (stretch) | fast_cold | 1 | 5.367 nA | <= 100 nA | 94.63 | extracted core |
| powerdown_current_corners (stretch) | skewed_hot | 1 | 78.5 nA | <= 100 nA | 21.5 | extracted core |
| wakeup_residual | slow_cold | 1 | 0.03 mV | -1.5 to 1.5 mV | 1.47 | extracted core |
| wakeup_residual | slow_hot | 1 | -0.41 mV | -1.5 to 1.5 mV | 1.09 | extracted core |
| wakeup_residual | fast_cold | 1 | 0.01 mV | -1.5 to 1.5 mV | 1.49 | extracted core |
| wakeup_done_cycles | slow_cold | 1 | 128 cycles | 128 to 128 cycles | 0 | extracted core |
| wakeup_done_cycles | slow_hot | 1 | 128 cycles | 128 to 128 cycles | 0 | extracted core |
| wakeup_done_cycles | fast_cold | 1 | 128 cycles | 128 to 128 cycles | 0 | extracted core |
| wakeup_decisions | slow_cold | 1 | 100 % | >= 100 % | 0 | extracted core |
| wakeup_decisions | slow_hot | 1 | 100 % | >= 100 % | 0 | extracted core |
| wakeup_decisions | fast_cold | 1 | 100 % | >= 100 % | 0 | extracted core |

<!-- end of results table -->

The supply current of the clocked mode (supply_current) includes the calibration logic as the kit's standard cells in transistors, from its synthesised netlist, averaged over the first 20 cycles of a search. That netlist has no clock tree, so the routed logic's clock buffers are not in the figure. The continuous mode's figure (ct_supply) is taken with the clock stopped and the input resting on the trip point, where the CT amp's inverters conduct most and the logic draws only leakage, and the power-down figure leaves the logic out, since it belongs to the microcontroller's digital supply.

The gain at the trip points of the codes nearest +-25 mV, as a part with 25 mV of offset is trimmed, stays at 10.76 dB or more (own row gain_trip, worst at skewed_hot and Vcm 0.15 V). At codes 0 and 63, where the pair carries 35 to 49 mV of input, it falls to about 10 to 12 dB (recovery bench). The calibration logic closes timing after routing with 0.27 ns of slack at the slow Liberty corner (1.08 V, 125 C) and 0.11 ns at the fast one (1.32 V, -40 C), both from hold, with a 5% derate and nominal parasitics at both corners, because the platform's extraction has one RC model.

## Area

| Block | Area | Source |
|---|---|---|
| preamp | 1,236 um2 (38.0 x 32.5 um) | drawn |
| StrongARM latch | 115 um2 (8.9 x 13.0 um) | drawn |
| trim DAC | 6,878 um2 (94.0 x 73.1 um) | drawn |
| calibration logic | 4,091 um2 of cells, 240 cells with 46 flops | routed in the sg13g2_stdcell flow |
| bias MIM capacitors | 10,092 um2 (three of 58 x 58 um) | device area of the schematic, not drawn |
| bias mirror, clamp, SR latch, CT amp, output select | not drawn | |

![Drawn core at one scale](plot-layout-core.png)

## Driving the inputs

Each input presents about 150 fF with the clock low and the inputs equal (151 fF at 1 MHz, typical, extracted core). It moves with the input difference: with INP 20 mV above INN, INP shows 162 fF and INN 130 fF, and the running clock changes either by less than 1 fF. The function sequence (a calibration, then 58 decisions that include -100 and +300 mV held for eight cycles and followed by 5 mV of the other sign) stayed right with source resistances up to 10 kohm at typical. With 20 kohm, 7 of 58 decisions were wrong, every one of them a 5 mV input, most right after a large step.

## Special cases

**A large input held, then a small one.** The clamp holds the starved preamp output, and every first decision after -100 or -300 mV held (and the mirror cases) was right at every corner, both common-mode ends and codes 0, 32 and 63. The output difference does not always settle to within 20% of its final value 3 ns before the deciding edge (own stretch row recovery_settling, 86.8% at skewed_hot, Vcm 0.35 V, code 0 after -300 mV on the extracted core), because the drawn trim DAC adds capacitance and extracted junction to each preamp output (doc/attempts/recovery_settling.md). The plot below is from the characterisation runs of the design before the continuous mode, which read 58% at that condition.

![Recovery after a held large input](plot-recovery.png)

**Temperature after calibration.** The trim code is found at the temperature of calibration and held. The trim weight (the unit current over gm_in) moves by about 20% over the temperature range, so a part that needed much trim drifts more. See the offset_drift row of the results table (three samples at typical, calibrated at 25 C). A part with about 6 mV to trim is expected to move by about 1.2 mV, over the 1 mV stretch target, so recalibrate (CAL) after a large temperature change.

**Outside the specified ranges.** At typical process and 25 C (characterisation runs, extracted core):

| Condition | Gain | 5 mV and 20 mV decisions | Delay at 5 mV |
|---|---|---|---|
| Vcm 0.05 V | 5.50 dB (pair in triode) | all right | 0.77 ns |
| Vcm 0.45 V | 12.61 dB | all right | 0.74 ns |
| VDD 1.0 V | 12.33 dB | all right, and the function sequence 58 of 58 | 0.84 ns |

**Decisions at the trip point.** The SR latch's inputs are buffered, so the latch's outputs see the same load whichever state it holds, and a decision no longer leans away from the one before it. Before the buffers, the trip point after a high decision lay about 0.25 to 0.33 mV above that after a low one, and an input in between gave 0, 1, 0, 1 (doc/notes/sr-latch-input-buffers.md). The own row trip_alternation holds the decisions at 0.05 and 0.15 mV above the trip point steady at every corner. Every trip point in this datasheet is still taken with OUT low before the deciding edge (doc/notes/sr-latch-start.md).
