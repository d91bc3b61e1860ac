# Sikomp datasheet

Sikomp is a clocked comparator for the analog-comparator peripheral of a microcontroller on IHP SG13G2. It decides the sign of INP - INN on every rising edge of a 50 MHz clock, runs from 1.08 to 1.32 V over -40 to 85 C with an input common mode of 0.15 to 0.35 V, and trims its own input offset after reset with a 6-bit current DAC and a search in logic. After trimming, the residual offset is within 1.5 mV at every corner (0.80 mV worst in the sign-off runs), where an untrimmed comparator of this kind shows several millivolts.

The input stage is a PMOS-only preamp: an sg13_lv_pmos pair into diode-connected sg13_lv_pmos loads, every device with its bulk on its own source. The gain is set by a ratio of like currents, so it holds at 11 to 13 dB over process and temperature. A clamp of two NMOS followers holds an output that a large input starves, so that a small input right after a large one is still decided right. An NMOS StrongARM latch decides on the rising clock edge and a NAND SR latch holds the result as OUT for the next cycle.

```
            +-------------------- pbias ------------------+
  IREF ---> | bias |--- nbias ---+                          |
            +------+             v                          v
  INP ---->  +----------+  outp/outn  +-----------+  sn/rn  +-----------+
  INN ---->  |  preamp  |------------>| StrongARM |-------->| NAND SR   |---> OUT
             | PMOS only|<--+--+      |   latch   |         |  latch    |
             +----------+   |  |      +-----------+         +-----------+
                            | +-------+    ^ CLK                  |
                            | | clamp |<-- pbias                   |
                            | +-------+                           |
                        +---------+                               v
                        | trim DAC|<-- TRIM[5:0], half    calibration logic ---> DONE
                        +---------+                        ^ CLK  RST_N  CAL
```

Figures in this document come from three kinds of run, and each says which: the sign-off runs of `.ci/run` (transistors with the preamp, latch and trim DAC extracted from their layout, and the bias, clamp and SR latch as schematics, which the results table calls the extracted core), the characterisation runs of `make datasheet-plots` (the same netlists, nominal devices, doc/characterisation.md), and the model (`make model`), whose parameters are fitted on transistor runs.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| INP, INN | input | comparator inputs, 0.15 to 0.35 V common mode, about 150 fF each |
| CLK | input | 50 MHz; the latch decides on the rising edge and precharges while CLK is low |
| IREF | input | 5 uA drawn out of the pin (the gate of the PMOS bias mirror) |
| RST_N | input | asynchronous reset, active low; a calibration starts when it is released |
| CAL | input | a rising edge starts a calibration |
| OUT | output | decision of the last rising clock edge |
| DONE | output | high once the trim code is final |
| TRIM[5:0] | output | the trim code, for read-back |

## Normal operation

OUT is high when INP is above INN plus the residual offset. The decision taken at a rising edge appears at OUT within the decision delay and is read by the microcontroller at the next rising edge. The delay grows as the overdrive falls and as the part gets slower and hotter.

| Overdrive | typical | slow_hot |
|---|---|---|
| 1 mV | 0.85 ns | 1.15 ns |
| 5 mV | 0.73 ns | 0.97 ns |
| 100 mV | 0.42 ns | 0.57 ns |

These are the worse of the rising and falling decisions (falling is about 0.1 ns slower) from the characterisation runs, extracted core, Vcm 0.25 V. The sign-off row at 5 mV gave 0.92 to 0.99 ns at slow_cold and slow_hot, 1.08 V.

![Decision delay against overdrive](plot-delay-overdrive.png)

The preamp gain depends on the input common mode. Below 0.15 V the pair leaves saturation and the gain falls (about 9.2 dB at 0.10 V at skewed_hot). Above 0.35 V it rises slowly.

![Preamp gain against common mode](plot-gain-vcm.png)

The noise of the comparator, referred to the input, is 131 to 175 uV rms over the corners. This is an estimate from .noise of the preamp with the latch in precharge as its load, because ngspice has no periodic noise analysis.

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

The residual offset after calibration is within -0.14 to 0.80 mV over every calibration run of sign-off (four corners, Vcm 0.15 and 0.35 V, two mismatch samples each). One trim step is about 1.3 mV at typical, so rounding leaves up to about half a step, plus the unevenness of the DAC's steps.

The model of errors and noise gives the residual distribution over many parts, and the chance that a decision is wrong at a given overdrive once noise is counted. Its trip point at a code is the offset at the reset code plus the steered currents over gm_in, of which the clocked comparator sees 0.95 to 0.97 (doc/notes/model.md). Fitted on eight mismatch samples of the extracted core at typical, Vcm 0.25 V (`python3 -m model --corner typical --vcm 0.25 --samples 8 --netlists` on the extracted preamp, latch and trim DAC, 2026-12-26), it gave a residual of 0.39 mV rms and 1.20 mV at worst over 10,000 parts, none beyond 1.5 mV, with 150 uV rms of noise. A decision at 1 mV of overdrive is then wrong with a chance of 4e-3, at 1.26 mV of 2e-4, and at 2 mV of 6e-12. These figures come from the model, not from a transistor run. In sign-off (`.ci/run` of commit be2d371) the model agreed with the transistors on the residual within 0.052 mV at all 16 calibration conditions (model_agreement, at most 0.8 mV).

![Residual offset after calibration, model](plot-model-residual.png)

![Decision errors after calibration, model](plot-model-errors.png)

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

Generated by doc/results.py from `.ci/run` on a clean clone of commit be2d371, 2026-12-26. A negative margin is a miss.

| Row | Corner | Runs | Result | Limit | Worst margin | Netlist |
|---|---|---|---|---|---|---|
| function_typical | typical | 1 | 100 % | >= 100 % | 0 | extracted core |
| function_corners | typical | 1 | 100 % | >= 100 % | 0 | extracted core |
| function_corners | slow_cold | 1 | 100 % | >= 100 % | 0 | extracted core |
| function_corners | slow_hot | 1 | 100 % | >= 100 % | 0 | extracted core |
| function_corners | fast_cold | 1 | 100 % | >= 100 % | 0 | extracted core |
| function_corners | skewed_hot | 1 | 100 % | >= 100 % | 0 | extracted core |
| offset_untrimmed | typical | 40 | -2.517 to 0.3451 mV | -25 to 25 mV | 22.48 | extracted core |
| offset_untrimmed | slow_cold | 40 | -2.476 to 0.9189 mV | -25 to 25 mV | 22.52 | extracted core |
| offset_untrimmed | slow_hot | 40 | -3.107 to 0.7271 mV | -25 to 25 mV | 21.89 | extracted core |
| offset_untrimmed | fast_cold | 40 | -2.417 to 0.4759 mV | -25 to 25 mV | 22.58 | extracted core |
| trim_range | typical | 40 | 41.06 to 43.28 mV | >= 25 mV | 16.06 | extracted core |
| trim_range | slow_cold | 40 | 34.58 to 36.57 mV | >= 25 mV | 9.584 | extracted core |
| trim_range | slow_hot | 40 | 47.37 to 49.55 mV | >= 25 mV | 22.37 | extracted core |
| trim_range | fast_cold | 40 | 34.35 to 36.62 mV | >= 25 mV | 9.348 | extracted core |
| residual_offset | typical | 4 | 0.0195 to 0.6445 mV | -1.5 to 1.5 mV | 0.8555 | extracted core |
| residual_offset | slow_cold | 4 | 0.0977 to 0.4492 mV | -1.5 to 1.5 mV | 1.051 | extracted core |
| residual_offset | slow_hot | 4 | 0.1758 to 0.8008 mV | -1.5 to 1.5 mV | 0.6992 | extracted core |
| residual_offset | fast_cold | 4 | -0.1367 to 0.4492 mV | -1.5 to 1.5 mV | 1.051 | extracted core |
| calibration_cycles | typical | 4 | 57 cycles | <= 64 cycles | 7 | extracted core |
| calibration_cycles | slow_cold | 4 | 57 cycles | <= 64 cycles | 7 | extracted core |
| calibration_cycles | slow_hot | 4 | 57 cycles | <= 64 cycles | 7 | extracted core |
| calibration_cycles | fast_cold | 4 | 57 cycles | <= 64 cycles | 7 | extracted core |
| model_agreement | typical | 4 | 0.0142 to 0.0373 mV | <= 0.8 mV | 0.7627 | extracted core |
| model_agreement | slow_cold | 4 | 0.0221 to 0.0517 mV | <= 0.8 mV | 0.7483 | extracted core |
| model_agreement | slow_hot | 4 | 0.0035 to 0.0257 mV | <= 0.8 mV | 0.7743 | extracted core |
| model_agreement | fast_cold | 4 | 0.0006 to 0.0458 mV | <= 0.8 mV | 0.7542 | extracted core |
| decision_delay | slow_cold | 2 | 0.9218 to 0.9409 ns | <= 4 ns | 3.059 | extracted core |
| decision_delay | slow_hot | 2 | 0.9811 to 0.9879 ns | <= 4 ns | 3.012 | extracted core |
| decision_delay_typical (stretch) | typical | 1 | 0.7363 ns | <= 2 ns | 1.264 | extracted core |
| preamp_gain | typical | 2 | 11.46 to 12.37 dB | 10 to 14 dB | 1.459 | extracted core |
| preamp_gain | slow_cold | 2 | 11.87 to 12.99 dB | 10 to 14 dB | 1.009 | extracted core |
| preamp_gain | slow_hot | 2 | 11.38 to 12.47 dB | 10 to 14 dB | 1.383 | extracted core |
| preamp_gain | fast_cold | 2 | 11.39 to 12.26 dB | 10 to 14 dB | 1.388 | extracted core |
| preamp_gain | skewed_hot | 2 | 11.03 to 12.1 dB | 10 to 14 dB | 1.031 | extracted core |
| input_noise | typical | 2 | 146.3 to 156.4 uV | <= 400 uV | 243.6 | extracted core |
| input_noise | slow_cold | 2 | 133.4 to 145.3 uV | <= 400 uV | 254.7 | extracted core |
| input_noise | slow_hot | 2 | 159.5 to 172.9 uV | <= 400 uV | 227.1 | extracted core |
| input_noise | fast_cold | 2 | 130.9 to 139.4 uV | <= 400 uV | 260.6 | extracted core |
| input_noise | skewed_hot | 2 | 161.8 to 175 uV | <= 400 uV | 225 | extracted core |
| supply_current | typical | 1 | 86.29 uA | <= 200 uA | 113.7 | extracted core |
| offset_drift (stretch) | typical | 3 | 0 to 0.2344 mV | <= 1 mV | 0.7656 | extracted core |
| logic_bench | - | 1 | 0 | <= 0 | 0 | RTL, no corner |
| logic_reset | - | 1 | 0 | <= 0 | 0 | RTL, no corner |
| flow_routing | - | 1 | 0 | <= 0 | 0 | routed logic, its own Liberty corners |
| flow_slack_slow | - | 1 | 0.2315 ns | >= 0 ns | 0.2315 | routed logic, its own Liberty corners |
| flow_slack_fast | - | 1 | 0.089 ns | >= 0 ns | 0.089 | routed logic, its own Liberty corners |
| recovery_decisions | typical | 2 | 100 % | >= 100 % | 0 | extracted core |
| recovery_decisions | slow_cold | 2 | 100 % | >= 100 % | 0 | extracted core |
| recovery_decisions | slow_hot | 2 | 100 % | >= 100 % | 0 | extracted core |
| recovery_decisions | fast_cold | 2 | 100 % | >= 100 % | 0 | extracted core |
| recovery_decisions | skewed_hot | 2 | 100 % | >= 100 % | 0 | extracted core |
| recovery_settling (stretch) | typical | 2 | 12.42 to 21.62 % | <= 20 % | -1.62 | extracted core |
| recovery_settling (stretch) | slow_cold | 2 | 4.44 to 9.53 % | <= 20 % | 10.47 | extracted core |
| recovery_settling (stretch) | slow_hot | 2 | 25.5 to 43.99 % | <= 20 % | -23.99 | extracted core |
| recovery_settling (stretch) | fast_cold | 2 | 5.78 to 10.69 % | <= 20 % | 9.31 | extracted core |
| recovery_settling (stretch) | skewed_hot | 2 | 33.81 to 58.42 % | <= 20 % | -38.42 | extracted core |

<!-- end of results table -->

The gain at the trip points of codes 0 and 63, where the pair carries 35 to 49 mV of input, falls to 9.99 to 11.97 dB (recovery bench). The calibration logic closes timing after routing with 0.23 ns of slack at the slow Liberty corner (1.08 V, 125 C) and 0.09 ns at the fast one (1.32 V, -40 C), both from hold, with a 5% derate and nominal parasitics at both corners, because the platform's extraction has one RC model.

## Area

| Block | Area | Source |
|---|---|---|
| preamp | 1,236 um2 (38.0 x 32.5 um) | drawn |
| StrongARM latch | 115 um2 (8.9 x 13.0 um) | drawn |
| trim DAC | 6,444 um2 (92.2 x 69.9 um) | drawn |
| calibration logic | 2,299 um2 of cells, 130 cells with 27 flops | routed in the sg13g2_stdcell flow |
| bias MIM capacitors | 10,092 um2 (three of 58 x 58 um) | device area of the schematic, not drawn |
| bias mirror, clamp, SR latch | not drawn | |

![Drawn core at one scale](plot-layout-core.png)

## Driving the inputs

Each input presents about 150 fF with the clock low and the inputs equal (151 fF at 1 MHz, typical, extracted core). It moves with the input difference: with INP 20 mV above INN, INP shows 162 fF and INN 130 fF, and the running clock changes either by less than 1 fF. The function sequence (a calibration, then 58 decisions that include -100 and +300 mV held for eight cycles and followed by 5 mV of the other sign) stayed right with source resistances up to 10 kohm at typical. With 20 kohm, 7 of 58 decisions were wrong, every one of them a 5 mV input, most right after a large step.

## Special cases

**A large input held, then a small one.** The clamp holds the starved preamp output, and every first decision after -100 or -300 mV held (and the mirror cases) was right at every corner, both common-mode ends and codes 0, 32 and 63. The output difference does not always settle to within 20% of its final value 3 ns before the deciding edge (own stretch row recovery_settling, 58% at skewed_hot, Vcm 0.35 V, code 0 after -300 mV on the extracted core), because the drawn trim DAC adds about 70 fF to each preamp output. At code 32 the error was 7.5% at typical and 19.4% at slow_hot in the characterisation runs.

![Recovery after a held large input](plot-recovery.png)

**Temperature after calibration.** The trim code is found at the temperature of calibration and held. The trim weight (the unit current over gm_in) moves by about 20% over the temperature range, so a part that needed much trim drifts more. See the offset_drift row of the results table (three samples at typical, calibrated at 25 C). A part with about 6 mV to trim is expected to move by about 1.2 mV, over the 1 mV stretch target, so recalibrate (CAL) after a large temperature change.

**Outside the specified ranges.** At typical process and 25 C (characterisation runs, extracted core):

| Condition | Gain | 5 mV and 20 mV decisions | Delay at 5 mV |
|---|---|---|---|
| Vcm 0.05 V | 5.50 dB (pair in triode) | all right | 0.77 ns |
| Vcm 0.45 V | 12.61 dB | all right | 0.74 ns |
| VDD 1.0 V | 12.33 dB | all right, and the function sequence 58 of 58 | 0.84 ns |

**Decisions at the trip point.** The SR latch loads the latch's outputs differently in its two states, so a decision leans slightly away from the one before it. After a high decision the trip point lies about 0.25 mV higher than after a low one (slow_hot, Vcm 0.35 V, mismatch sample 2, extracted core), a negative hysteresis of the order of the input noise. Every trip point in this datasheet (offset, residual, drift and the model's offset) is taken with OUT low before the deciding edge (doc/notes/sr-latch-start.md).
