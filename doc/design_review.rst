Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, and again in a
second reading of the plan and the specification. Each finding below is a failing case that
they could show. The fix went into the design, no limit was eased, and the last column names
the test or run that covers the case today, or the part that will.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - Vcm = 0.15 V at slow_hot: loads at a lower gm/ID than the pair push the pair into
       triode, for 2 to 9 dB of gain and up to 0.58 mV of noise.
     - high
     - Loads at the pair's current density (same L, W a quarter of the pair's), gain from the
       current ratio, bleed and DAC sinking the rest of the branch current. The pair's Vsd
       then equals Vcm.
     - preamp_gain and input_noise rows at Vcm 0.15 and 0.35 V at every corner; ``make
       vcm-sweep`` records the gain and the pair's Vsd minus Vdsat from 0.10 to 0.40 V at
       slow_hot in doc/vcm-sweep.md. The sweep shows 1.23 dB from 0.15 V up, more than the 1 dB
       aimed at, with the row met (doc/notes/preamp-gain-vcm.md).
   * - The gain moves three times faster than an error of the sink-to-tail ratio; at
       slow_cold, 1.08 V and Vcm 0.35 V the tail runs a few percent low.
     - medium
     - Long-channel mirrors from one IREF. The replica fallback is kept in reserve.
     - preamp_gain at slow_cold and fast_cold; the Vcm sweep above.
   * - The noise figure read from inoise_total over 1 kHz to 10 GHz is 1.1 to 1.5 mV at every
       corner, because the input-referred density is flat above the output pole.
     - high
     - noise_uv is the rms of the preamp's differential output density divided by the gain at
       1 kHz, with the latch in precharge as the load (sikomp/noise.py).
     - tests/test_noise.py: an RC stage in ngspice gives kT/C within 3%, the input-referred
       integral is more than three times larger, and upper limits of 10 and 100 GHz agree
       within 3%.
   * - Noise budget at slow_hot is 2% from the limit with a 30 fF output node.
     - medium
     - Target of 320 uV at slow_hot, with kit MIM capacitors at the outputs if needed.
     - input_noise row at slow_hot, both Vcm.
   * - When the model and the transistors settle on adjacent codes their residuals differ by a
       whole step, over the 0.8 mV of the agreement row.
     - high
     - The model evaluates its residual at the transistors' final code and half state, and
       prints its own code apart (model/equations.py, benches/calibration.py).
     - tests/test_model.py: an offset 0.02 mV below a code boundary with gm_in 1% high sends
       the model's own search a code away, and at the transistors' code it stays within
       0.05 mV. model_agreement at every calibration condition; slow_hot sample 2 at Vcm
       0.15 V is such a case (codes 31 and 30, 0.096 mV).
   * - The trim weight Iu / gm_in moves by about 20% over temperature, so the reach is smallest
       when cold and the step largest when hot.
     - medium
     - Reach sized for the cold end, half-unit rounding for the hot end.
     - trim_range at fast_cold and slow_hot; the offset_drift stretch row (benches/drift.py).
   * - RST_N held low while CLK is stopped never resets a synchronous design, and RST_N or CAL
       edges near a clock edge can release flops in different cycles.
     - medium
     - Asynchronous reset released through two flops, CAL through a two-flop synchronizer with
       edge detection.
     - The Icarus reset test with the clock stopped during reset, and the logic bench sweeping
       RST_N and CAL over 20 clock phases (benches/logic.py).
   * - CI time: the plan's bench table adds up to about 7,650 CPU seconds, and faults aimed at
       the calibration rows would add 3,600 s more.
     - medium
     - Two calibration samples per condition, searches in one ngspice session per sample,
       faults aimed at short rows only.
     - doc/notes/ci-time.md, from report.json of a whole run.
   * - DONE is still high right after a CAL pulse, so the microcontroller can read the old 1,
       reconnect its signal and let the search run on a 100 mV input.
     - medium
     - DONE falls within three rising clock edges of CAL rising. The user holds CAL high until
       DONE falls and keeps the inputs shorted until DONE rises again.
     - The logic bench checks the fall of DONE and a second calibration with this handshake.
   * - Found in the latch's own transient runs: the plan lets the preamp's output common mode,
       the latch's Vgs, fall to 0.2 V, where the NMOS StrongARM makes no decision at any corner.
     - high
     - None needed in the latch: the preamp's PMOS diode loads hold 0.38 to 0.48 V over the
       corners, above the lowest usable input of 0.30 to 0.41 V.
       doc/notes/latch-low-common-mode.md gives the figures.
     - benches/gain.sp prints output_cm; the delay and function rows at every corner.
   * - Found in the function bench: at slow_cold a +5 mV input right after -100 mV is decided
       wrong, because the bleed and DAC sinks pull the starved output to ground and it takes
       about 25 ns to recover. Held for several cycles, -100 mV then +5 mV at typical and
       Vcm 0.35 V, and +300 mV then -5 mV at typical and Vcm 0.25 V, fail the same way.
     - high
     - An NMOS follower clamp at each output, biased from a replica of the load
       (circuits/clamp.spice). The architecture change had its own review, whose findings
       are the next two rows (doc/notes/preamp-overdrive-recovery.md).
     - function_corners at all five corners, with -100 mV and +300 mV each held for eight
       cycles and followed by 5 mV of the other sign; the recovery bench
       (benches/recovery.sp, rows recovery_decisions and recovery_settling of
       signoff/sikomp.toml) at every corner, both Vcm ends and codes 0, 32 and 63.
   * - The clamp's leakage is a conductance of I/UT, so a clamp leaking 5% of the load current
       costs about 1 dB, and the lowest gain falls to 10.0 to 10.2 dB at slow_hot, Vcm
       0.15 V (measured 9.93 dB at skewed_hot with the first clamp and 29 bleed units).
     - high
     - The gain budget counts the clamp, and the current ratio pays for it: 32 bleed units a
       side with the loads as drawn, for 11.0 to 13.0 dB over the five corners.
     - preamp_gain at every corner and both Vcm ends, on the extracted preamp; the gain at
       the trip points of codes 0 and 63, printed by the recovery bench.
   * - The plan's settling budget (0.5 ns from 50 fF) is far too small: the outputs carry a
       few hundred fF, so the preamp's time constant is 2.6 to 3.6 ns and the recovery margin
       at 85 C is a few nanoseconds.
     - medium
     - Budget corrected. The output difference must be within 20% of its final value 3 ns
       before the deciding edge.
     - recovery_settling, on the schematic clamp and the extracted preamp.
   * - Found in the recovery bench: after -300 mV at code 0 the output difference stays 18 to
       45% off for 100 ns, because the step kicks nbias through the sinks and pbias through the
       tail, and both settle over 60 to 150 ns.
     - medium
     - Kit MIM capacitors of 5 pF on pbias and 10 pF on nbias shrink the kicks
       (doc/notes/bias-line-kicks.md). IREF must be applied 3 us before RST_N is released.
     - recovery_settling (worst 16.6% on the schematic); the nbias kick printed by the
       recovery bench.
   * - Found at the crossings: slow NMOS with fast PMOS at 1.08 V and 85 C gave the lowest
       gain of any condition, 10.79 dB at Vcm 0.15 V, with the pair 14 to 16 mV from
       saturation.
     - medium
     - It is a sign-off corner now (skewed_hot), for every row that names no corner. The
       re-centred gain there is 11.03 dB.
     - function_corners, preamp_gain, input_noise and the recovery rows at skewed_hot;
       ``make crossings`` records the other crossings in doc/crossings.md.
   * - Found on the extracted core: the drawn trim DAC adds about 70 fF to each preamp output
       (182 fF on the schematic, 259 fF extracted), so after -300 mV at code 0 the output
       difference is still 58% off its final value 3 ns before the deciding edge at skewed_hot,
       Vcm 0.35 V.
     - medium
     - None yet. Every first decision after a large input stays right, and the output
       wiring was already cut from 85 to 54 fF (doc/notes/trimdac-output-wiring.md). The
       settling target is printed as a stretch row until the DAC's output spines move to a
       higher metal.
     - recovery_decisions at every corner, both Vcm ends and codes 0, 32 and 63 on the
       extracted core; recovery_settling (stretch).
   * - Found in the model's runs: near its trip point the latch's decision is not monotonic in
       the input over a band of up to 0.7 mV at reltol 1e-4, and the half unit moved the
       clocked trip point by about 0.15 mV where it moved the DC one by 0.75 mV (slow_hot,
       Vcm 0.15 V, extracted core). The first model, anchored at the reset code with the half
       unit off, was 1.1 to 1.2 mV off the transistors there.
     - high
     - Both came from the trip searches. They decided from an operating point with the NAND SR
       latch at its metastable point, and its own resolution moved the decision by up to
       2.5 mV. The fixture now starts the SR latch low, the searches check that it did and
       that every read-out is decided, and they run at 100 ps again
       (doc/notes/sr-latch-start.md). The model's offset is taken with the half unit on.
     - model_agreement at every calibration condition on the extracted core, from the
       clean-clone CI run named in doc/datasheet.md; tests/test_trip.py for the start and
       read-out checks.
   * - CI time: the model's block runs, the drift bench and the logic flow add about 2,000 s of
       bench time to a run that already took 27 to 29 minutes.
     - medium
     - The block runs share the residual search's session, the drift bench runs one
       calibration and three searches in one session a sample, and the DAC fault is planted in
       the trim DAC's own configuration, where its row runs eight times instead of 160.
     - doc/notes/ci-time.md, from the last whole run.


Continuous mode, hysteresis and power-down
------------------------------------------

The plan's third round covered the continuous-time mode, the hysteresis and the power-down before
they were designed. A review of the landed design then found six faults by reading the netlists
and running schematic and extracted cases. Both are below.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - The CT amp's NMOS pair with a current-source tail on the preamp outputs: the output
       common mode is 0.31 V at ff 85 C and 0.48 V at ss -40 C, so the tail is left 0.01 to
       0.07 V and runs in triode, at a fifth to three quarters of its current.
     - high
     - A wide weak-inversion pair on its own tail, whose bias is a replica of one pair finger
       on one tail finger with its gate on a copy of the preamp's output common mode, so the
       tail current holds where the tail runs short of Vds (doc/notes/ctamp-tail-bias.md).
       The tail keeps 0.12 V or more at every sign-off corner; at skewed_hot it is 11 mV
       under PSP's Vdsat, which is about 4 UT in weak inversion, and its current still holds.
     - benches/ctamp_headroom.py at the five corners and at ff 85 C, ss -40 C 1.08 V and
       sf 85 C 1.08 V (doc/notes/ctamp-design.md); ct_delay, ct_residual and ct_function at
       every corner.
   * - EN pulsed low during a search, restarted on EN rising while nbias still settles: a
       part with +10 mV of offset keeps code 48 and ends 11 mV off with DONE high.
     - high
     - EN low clears DONE and abandons the search; the logic waits 128 cycles after EN rises
       before it raises DONE with the kept code or restarts the search.
     - The logic bench (EN in mid-search, after DONE and with CLK stopped, over the clock
       phase); wakeup_residual, wakeup_done_cycles and wakeup_decisions at slow_cold,
       slow_hot and fast_cold (benches/wakeup.py).
   * - A slow ramp through a threshold with HYST 1: the group switches inject charge the wrong
       way when ct flips, which can give a double edge on OUT.
     - medium
     - A half-size dummy in antiphase on every hysteresis switch. Without them the outputs
       first moved 7.6 mV the wrong way (1.9 mV at the input) when ct stepped at the trip
       point; with them they do not (doc/notes/trimdac-hysteresis.md).
     - single_edge at slow_cold, slow_hot and fast_cold for HYST 1 to 3
       (benches/hysteresis.py).
   * - MODE set to continuous after a clocked search, with HYST 1 and no CAL: the groups switch
       on about the clocked trip point, which differs from the continuous one by the paths'
       offsets, so the band can miss zero.
     - medium
     - The logic records the mode of its search. A MODE change clears DONE and the group
       enables, and the microcontroller must start a new search with CAL.
     - The logic bench (MODE changed after DONE and in mid-search); the planted logic fault
       tests/faults/cal_groups_before_done.patch.
   * - The continuous search with a 60 ns wait and a two-flop synchronizer takes 70 to 88
       cycles, over the limit of 64.
     - medium
     - Three votes in the continuous mode, taken by the synchronizer's second flop, nine
       cycles a bit in both modes: 57 cycles.
     - ct_calibration_cycles at every corner; the logic bench's cycle counts of both modes.
   * - Vote phase at the trip point: the NAND SR latch loaded sn and rn unequally in its two
       states, so the clocked trip point moved by about 0.25 mV with the previous decision and
       the decisions alternated there. At fast_cold, Vcm 0.25 V, seed 3 (extracted) a
       calibration kept code 32 plus half (-0.76 mV) where code 31 plus half gives +0.37 mV.
     - medium
     - Two inverters on each SR latch input, so sn and rn see only a gate whatever the state
       (doc/notes/sr-latch-input-buffers.md). The trip point with the SR latch starting high
       and low now agrees (0.328 mV apart before, 0.000 after, fast_cold seed 3, schematic).
     - trip_alternation at every corner (benches/alternation.py): no change of decision in
       8 cycles at 0.05 and 0.15 mV above the trip point, where the old SR latch gave 0101...
       (12 cycles in the first run, doc/notes/sr-latch-input-buffers.md).
   * - Calibration far from mid code: the mismatch samples need -3.1 to +0.9 mV of trim, so
       every calibration ended within two codes of 32 and model_agreement compared a trip point
       at code 32 with nearly itself.
     - medium
     - Own rows with +-15 mV held at the inputs through the calibration, so the search ends
       near codes 20 and 44 and the model must predict the trip point from its bit weights.
       ``make ramp-residual`` records one part per corner from a slow ramp with the clock
       running (doc/ramp-residual.md).
     - residual_offset_forced and model_agreement_forced at every corner (benches/calibration.py);
       doc/ramp-residual.md: the residual from a slow ramp with the clock running agreed with the
       bisection within 0.02 mV (one ramp step) at every corner, one sample each, extracted core.
   * - Gain at the codes in use: the gain row is taken at mid code with zero input, and at the
       trip points of codes 16 and 48 (skewed_hot, Vcm 0.15 V, schematic) it was 10.78 dB.
     - medium
     - An own row at the trip points of the codes nearest +-25 mV.
     - gain_trip at every corner and both Vcm ends (benches/gain_trip.py).
   * - The slowest decision is at skewed_hot (1.10 ns hot, schematic), not at slow_hot, which
       the datasheet named.
     - low
     - An own delay row at skewed_hot, and the datasheet names it.
     - decision_delay_skewed at skewed_hot, both Vcm ends.
   * - No wiring between blocks was estimated: circuits/sikomp.spice had none, and the
       crossings ran on bare schematics. At fast_hot, 1.08 V, Vcm 0.35 V the recovery error
       is 24% bare and 52% with 75 fF on each output.
     - medium
     - Estimated route loads in the top from the planned floorplan (10 fF on each preamp
       output, 15 and 20 fF on the bias lines, a few fF elsewhere) until the top is drawn.
       ``make crossings`` now runs on the extracted blocks with those loads.
     - Every whole-circuit row; doc/crossings.md, rerun on the extracted core with the route
       loads: every row held at every crossing, the function bench included, and the recovery
       settling target was missed at the hot ones (41 to 103%).
   * - Comments against figures: preamp.spice gave the loads a quarter of the branch current
       (3.8 of 20 uA), clamp.spice put the follower near weak inversion at 24 uA (moderate),
       and the supply figure did not say that the clock tree's buffers are left out.
     - low
     - Comments corrected; benches/supply.py and the datasheet say what the figure leaves out.
     - Read against the figures of the gain bench and the sizing script.

A reviewer with no part in the continuous mode then read the design as built against the plan
(the output select's cton, the CT amp's replica tail bias, the SR latch buffers, the hysteresis
units, the bias switches, the route loads and the logic), by hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - A MODE change during a calibration restarts the search in the new mode. Firmware that
       sets MODE at edge 30 and already connects a +20 mV signal gets DONE at edge 87 with a
       code about 15 steps off, and the hysteresis centred there.
     - medium
     - The restart is kept, because a register write of MODE and CAL together may reach the
       two synchronizers a cycle apart. The datasheet says that a MODE change during a search
       restarts it and that the inputs stay shorted until DONE. Restarting only while bit 5
       is on trial, and abandoning later, would follow the plan more closely; not done.
     - The logic bench (MODE changed in mid-search, DONE 57 edges later).
   * - After EN rises with the clock stopped early, the hysteresis stays off until 128 edges
       have passed, so a slow input near the threshold can give several OUT edges.
     - low
     - The datasheet says that CLK must run until DONE after EN rises before OUT and the
       hysteresis are relied on.
     - The logic bench (EN with CLK stopped); wakeup_decisions.
   * - With CLK stopped high, EN low or MODE high leaves the latch clock high until CLK next
       falls, so the evaluated latch loads the preamp with up to 40 fF instead of 9.5 fF.
     - low
     - The datasheet says that the latch clock is held low from the next low phase of CLK.
     - None: a documented behaviour of the clock gate.
   * - The top's estimated route loads are ground capacitance only. ct routed beside outn for
       20 um couples about 1 fF and would kick outn by about 3 mV (0.75 mV at the input) when
       ct flips, against a half band of 2.2 mV at HYST 1.
     - low
     - ct and the group lines must be routed away from outp and outn, or equally beside both,
       when the top is drawn.
     - Not covered yet: single_edge at slow_cold with 1 fF from ct to outn added to the top
       reached no operating point in ngspice with a group enabled, where the same deck without it
       passes, so the coupling waits for the drawn top.
   * - Power-down current stated without its conditions: CLK running, or fast NMOS and PMOS at
       85 C, exceed 100 nA.
     - low
     - Datasheet and README give CLK stopped and the sign-off corners.
     - None: documents only.
