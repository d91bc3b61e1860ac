# model_agreement: three attempts

The three attempts below missed the row at one condition, and the analysis blamed the comparator. The cause lay in the trip searches instead: they decided with the NAND SR latch at its metastable operating point, and its own resolution moved single decisions by up to 2.5 mV (doc/notes/sr-latch-start.md). With the SR latch held low the clocked trip point follows the DC weights, and the same condition agreed to 0.074 mV. The record is kept because its figures were taken with the old searches.

The row holds the model's residual at the transistors' final code and half state against the transistors' residual, within 0.8 mV at every calibration condition (four corners, Vcm 0.15 and 0.35 V, two mismatch samples). The model (model/equations.py) takes the trim weights from DC block runs: the bit currents by null and gm_in from a test current, with the preamp's outputs balanced (doc/notes/model.md). Every figure below is on the extracted core (preamp, latch and trim DAC from the layout, bias, clamp and SR latch as schematics).

## Analysis

The model's residual is an anchor (a clocked trip point at one state) plus the DC shift from that state to the final one. It can agree only as far as the clocked comparator's trip point moves with the code as the DC trip point does. At slow_hot, Vcm 0.35 V, sample 2 it does not. In the deck of that sign-off run, at reltol 1e-5:

| Code, half | DC trip point of the preamp | Clocked trip point (0.2 mV grid) | Clocked less DC |
|---|---|---|---|
| 32, 1 | -1.237 mV | about -1.8 mV (one stray high decision at -2.9 mV) | -0.6 mV |
| 31, 1 | +0.089 mV | -0.8 mV (one clean step) | -0.9 mV |
| 30, 1 | +1.600 mV | -0.6 to -0.2 mV (non-monotonic band) | -2.0 mV |

Over these two codes the DC trip point moves by 2.84 mV and the clocked one by about 1.4 mV. The DC weights are right for the preamp (the DC trip points follow them to 0.01 mV), so the difference lies in what the latch adds at the clock edge, and it changes by 1.4 mV over two codes. At slow_hot, Vcm 0.15 V, sample 1 the same comparison gave a clocked slope of 0.9 to 1 of the DC one, and at the other corners the agreement was 0.01 to 0.21 mV. The cause of the compression at slow_hot and Vcm 0.35 V is not found. Any model that bridges codes with DC weights misses this sample, so the row is out of reach for this model without a clocked trip point at the transistors' own code, which would make the comparison empty.

## Attempt 1: anchor at the reset code, half unit off, reltol 1e-4

Vos from a clocked bisection at code 32 with the half unit off (the state at reset), searches at the decks' reltol of 1e-4. Run: `signoff sim signoff/sikomp.toml calibration --corner slow_hot --samples 2 --at vcm=0.15` on 2026-12-25.

| Condition | Transistors (code, residual) | Model | Error |
|---|---|---|---|
| slow_hot, Vcm 0.15 V, sample 1 | 31/1, 0.332 mV | -0.880 mV | 1.212 mV |
| slow_hot, Vcm 0.15 V, sample 2 | 30/1, 0.762 mV | -0.325 mV | 1.086 mV |

## Attempt 2: anchor at the reset code, half unit on, reltol 1e-5

Vos taken with the half unit on, the state every calibration ends in, and the fit's and residual's searches at reltol 1e-5, where the latch's non-monotonic band near the trip point is 0.25 to 0.6 mV instead of up to 0.7 mV. This is the model that the calibration bench runs. Run: `.ci/run` on a clean clone of commit 988934e, 2026-12-25, all 16 conditions.

| Condition | Error |
|---|---|
| 15 of 16 conditions | 0.009 to 0.207 mV |
| slow_hot, Vcm 0.35 V, sample 2 (transistors 30/1, -0.293 mV; model 1.002 mV) | 1.295 mV |

The next whole run (`.ci/run` of commit 2bf1ec9), with the fit's DC runs at the decks' reltol of 1e-4 and the searches still at 1e-5, gave 1.292 mV at the same condition and 0.008 to 0.469 mV at the other 15. The 0.469 mV is slow_hot, Vcm 0.15 V, sample 2, where the model's anchor moved by 0.56 mV against the first run: its search window's centre had moved a little, and the bisection landed elsewhere in the latch's non-monotonic band.

Best figure of the row: 1.292 mV (at most 0.8 mV), at slow_hot, Vcm 0.35 V, sample 2.

## Attempt 3: anchor at the model's own final code

The anchor was moved next to the transistors' state: a clocked bisection (9 halvings of +-8 mV around the DC trip point, reltol 1e-5) at the model's own final code, 31 with the half unit on, and the DC weight of bit 0 (1.511 mV) to the transistors' code 30. Run: the failing condition's deck from attempt 2 (build/explore/model/attempt3.py, not part of the project).

| Condition | Anchor at 31/1 | Model at 30/1 | Transistors at 30/1 | Error |
|---|---|---|---|---|
| slow_hot, Vcm 0.35 V, sample 2 | -0.646 mV | +0.865 mV | -0.293 mV | 1.158 mV |

One code of DC weight is already 1.2 mV more than the clocked comparator moves there, so no anchor one code away meets the row at this sample.
