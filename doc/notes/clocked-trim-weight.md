# Clocked trip point against the trim code

The model bridges trim codes with the DAC's DC weights, so it needs the clocked comparator's trip point to move with the code as the preamp's DC trip point does. At slow_hot, Vcm 0.35 V, mismatch sample 2 the clocked trip point seemed to move only half as far from code 32 to 30. Most of that came from the trip searches and not from the comparator. The rest is a real compression of 3.5 to 5 %, which comes from the trim DAC's unit nodes.

## Cause

Each trip search decided from an operating point taken with the clock low, and there the NAND SR latch could sit low, high or at its metastable point. The state was left to the solver, and it changed with the input and the code. At the failing condition the operating point held the SR latch low or high at codes 32 and 31, and almost always at its metastable point at codes 30 and 28. A metastable SR latch resolves on its own while sn and rn fall together after the edge, and its kick on sn and rn decides the latch. There it moved the trip point 0.7 to 1.1 mV down, and the few metastable starts at code 32 gave the stray high decisions that looked like a non-monotonic band. The note on the SR latch start state in the trip searches describes the same fault and the fix now in the benches.

With the SR latch started low or high, the decisions step once from low to high. The clocked trip point then follows the DC weights to 0.95 to 0.965 of their slope, over codes 16 to 48 and at both conditions below. That remainder follows the switch settings of the DAC and not its current. The latch's kickback pulls both preamp outputs down by about 18 mV within 0.6 ns of the edge. Each unit's node (sink drain and switch sources, about 0.5 fF) hangs on whichever output its switch selects, and as the outputs fall these nodes give up their charge to that side. Moving one unit from one output to the other changes the difference between the outputs' capacitances by about 0.9 fF, so the kick puts a differential charge on the outputs that grows with the code, in the direction that opposes the steered current. Referred to the input it is about -0.05 mV per code at slow_hot and -0.065 mV per code at typical.

## Evidence

Decks of the calibration bench from the clean sign-off run before the start fix (extracted preamp, latch and trim DAC). One rising edge at 2 ns, OUT read at 6 ns, 20 ps largest step, reltol 1e-5, gear. The start state is set by a `.nodeset` on OUT and OUTB and read back at 1 ns. Inputs step by 0.1 mV unless noted, so each clocked trip point is good to 0.05 mV. Every folder is under build/explore/agreement/runs/.

Trip points with the half unit on, in mV:

| Condition | Code | DC trip point | Clocked, start left to the solver | Clocked, low start | Clocked, high start |
|---|---|---|---|---|---|
| slow_hot, Vcm 0.35 V, sample 2 | 32 | -1.237 | -1.94 to -1.84, and high at -3.34 and -3.14 | -1.99 | -1.79 |
| | 31 | +0.089 | -0.71 to -0.51 | -0.66 | -0.46 |
| | 30 | +1.600 | -0.50 to -0.20 | +0.85 | +0.95 |
| | 28 | +4.554 | +2.45 to +3.05 | +3.60 | +3.80 |
| typical, Vcm 0.15 V, sample 1 | 32 | -0.934 | -1.26 (started high) | -1.51 | -1.26 |
| | 31 | +0.625 | +0.25 | 0.00 | +0.25 |
| | 30 | +1.926 | +1.45 | +1.25 | +1.45 |
| | 28 | +4.541 | +3.97 | +3.72 | +3.97 |

Runs: base_sh35s2, held_sh35s2 (start read back), heldL_sh35s2, heldH_sh35s2, held_ty15s1, heldL_ty15s1 and heldH_ty15s1 (0.05 mV steps at typical).

Clocked shift over DC shift, from code 32:

| Condition | Start | To 30 | To 28 | To 16 | To 48 | Runs |
|---|---|---|---|---|---|---|
| slow_hot, Vcm 0.35 V, sample 2 | left to the solver (band centres) | 0.54 | 0.80 | | | base_sh35s2 |
| | low | 0.98 | 0.965 | 0.964 | 0.964 | num_ref20p, heldL_sh35s2, heldL_far_sh35s2, heldL_far48_sh35s2 |
| typical, Vcm 0.15 V, sample 1 | left to the solver (high) | 0.95 | 0.95 | | | held_ty15s1 |
| | low | 0.965 | 0.954 | 0.951 | 0.950 | heldL_ty15s1, heldL_far_ty15s1, heldL_far48_ty15s1 |

The grid leaves about 0.03 on a ratio over two codes and 0.005 over sixteen. The half unit follows the same factor within the grid. With the low start at slow_hot, switching it on moved the clocked trip point by 0.65, 0.67 and 0.65 mV at codes 32, 31 and 30, against 0.70 mV DC (heldL_half0 and num_ref20p).

What each hypothesis gave at slow_hot, Vcm 0.35 V, sample 2:

| Test | Result | Runs |
|---|---|---|
| The test source Itest sets the DC current of another code, start left to the solver | code 31 with the current of 30 tripped between -0.10 and 0.00 mV (code 30 itself between -0.50 and -0.20 mV), and code 30 with the current of 31 between -0.71 and -0.61 mV (code 31 itself between -0.71 and -0.51 mV), so the switches did not cause the large shift | e1_31as30, e1_30as31 |
| The same with the low start | code 32 with the current of 28 tripped at +3.83 mV against +3.60 mV for code 28, and code 28 with the current of 32 at -2.16 mV against -1.96 mV, so the remaining 0.2 mV over four codes goes with the switches | e1L_32as28, e1L_28as32 |
| Edge waveforms, code 32 against code 28 with the current of 32, same input | outp less outn moved by -0.02, -0.07 and -0.14 mV at 2.2, 2.4 and 2.6 ns at code 32, and by +0.63, +0.86 and +0.92 mV at code 28. The DAC's differential charge beyond its DC current from 2.0 to 2.6 ns differed by 0.13 fC for 8 units moved, with the output common mode falling from 0.3845 to 0.3667 V | wave_config |
| Preamp gain and output common mode at the DC trip point | gain 4.176 at code 32 and 4.171 at 28, common mode 0.3846 V at both, so the latch's own offset is referred alike at every code | gain_sh35s2, gain_ty15s1 |
| Settling, three edges 20 ns apart at code 30 | outp less outn before the second and third edge differs from the operating point by 0.11 to 0.16 mV (0.02 to 0.05 mV at typical), the same before both edges, so under 0.04 mV at the input | settle_sh35s2, settle_ty15s1 |
| Numerics with the low start, codes 32 and 30 on a 0.05 mV grid | 5 ps step, reltol 1e-4 and 1e-6, and trap all gave the decisions of 20 ps with reltol 1e-5 and gear, with the trip points at -1.962 and +0.825 mV | num_ref20p, num_step5p, num2_reltol1e6, num_reltol1e4, num2_trap |

These low-start trip points agree with those of the note on the SR latch start state within 0.05 mV at all four codes, though that note's searches use an edge at 1 ns and 100 ps steps.

## Fix

The start state is fixed in the benches. Every trip search now starts with the SR latch low, so the model's Vos and the transistors' residual share one start. The high start trips 0.1 to 0.25 mV higher at both conditions, so the comparator has that much negative hysteresis. A search of both starts, averaged, would place Vos in the middle of it.

The remaining compression is in the model as one factor k on the DC weights (model/equations.py), fitted on the same netlist and sample:

    trip(c, h) = Vos - k * (I(c, h) - I(32, 1)) / gm_in
    k = (clocked trip at 16, 1 - Vos) / (DC weights' shift from 32, 1 to 16, 1)

The extra block run (model/fit.py) is one clocked bisection at code 16 with the half unit on and the low start, in a window like that of Vos about the DC trip point at code 16. Code 16 puts about 20 mV between the two points, so a 4 % factor gives about 0.8 mV against the bisection's last interval of 0.03 mV. It costs one search of nine transients, about 10 s on the extracted core. In these runs k was 0.964 at slow_hot and 0.951 at typical, and the schematic gave 0.957 and 0.954 for samples 1 and 2 at typical, Vcm 0.25 V (`python3 -m model --corner typical --vcm 0.25 --samples 2`). Without it the model errs by (1 - k) times the DC distance from code 32, which is at most 0.15 mV at the sign-off conditions (final codes 30 and 31) and up to about 1.2 mV for a part trimmed near an end of the 25 mV range.

No circuit change is proposed. The calibration decides on the clocked comparator, so the residual offset already includes the compression, and the only effect is a clocked step 4 % smaller than the DC one. To remove it, each output would need the same unit-node capacitance at every code, for example a dummy node of the same junction area switched opposite each unit. That takes 63 more switch pairs, adds about 15 fF to each output at 0.5 fF a node and slows the recovery from a large input, which the settling target already misses.
