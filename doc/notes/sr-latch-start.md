# SR latch start state in the trip searches

Every trip search (offset, residual, the model's Vos, drift) decides from the operating point, with the clock low. At that operating point the NAND SR latch has no reason to prefer a state, and ngspice put it at its metastable point, with OUT and OUTB both at VDD/2. The searches assumed that the first decision overwrites whatever state the SR latch starts in. It does not. The SR latch's inputs are the StrongARM's outputs, and while both fall in the common-mode phase after the edge the metastable SR latch starts to resolve on its own and loads them unequally. Which way it goes then depends on numerical detail, so near the trip point the decision stopped being a function of the input.

The effect at slow_hot, Vcm 0.35 V, mismatch sample 2 (extracted core, decks of the offset bench at the reset code, decisions on a 0.25 mV grid, 1 for high):

| SR latch at the operating point | Step, reltol | Decisions from -3.0 to 0 mV |
|---|---|---|
| metastable | 100 ps, 1e-4 | 0 1 0 1 0 0 0 0 0 0 1 1 0 |
| low | 100 ps, 1e-4 | 0 0 0 0 0 0 0 1 1 1 1 1 1 |
| low | 20 ps, 1e-5 | 0 0 0 0 0 0 0 1 1 1 1 1 1 |
| low, first edge at 1 ns, read at 4 ns | 100 ps, 1e-4 | 0 0 0 0 0 0 0 1 1 1 1 1 1 |

From the metastable start, moving the first edge from 2 ns to 1 ns moved the bisected offset of samples 1 and 2 from -0.75 and +0.25 mV to -1.75 and -2.25 mV. This is the non-monotonic band of doc/notes/model.md, and it was wider at 100 ps than at 20 ps, which doc/notes/time-step.md had read as a time-step error.

## Fix

bench.fixture now sets `.ic v(out)=0 v(outb)={vdd}`, so the operating point of every transient holds the SR latch low, as it would be after a low decision. A `.nodeset` was tried first and was not enough: after `option temp=-40` in the drift bench's session the operating point went back to the metastable point (OUT at 0.607 V at typical). trip.control prints OUT just before each edge and flags a read-out that is still between levels, and trip.parse fails on either. With a defined start the searches no longer need a fine step. The same bisection (7 halvings of a 5 mV window) gave -1.2805 mV at 20 ps with reltol 1e-5 and 1e-4, at 50 ps and at 100 ps, and trip points at codes 30 to 32 of three more conditions (typical Vcm 0.15 V sample 1, fast_cold Vcm 0.35 V sample 1, slow_cold Vcm 0.15 V sample 2) agreed between 20 ps at 1e-5 and 100 ps at 1e-4 to within 0.008 mV, the last interval of those searches. All trip searches now run at 100 ps and the deck's reltol of 1e-4, with the edge at 1 ns and OUT read at 4 ns.

The start state still matters a little. With the SR latch high at the start, the same sample tripped between -1.25 and -1.0 mV instead of between -1.5 and -1.25 mV, so a decision leans away from the previous one by about 0.25 mV here, close to the hysteresis of -0.15 to -0.25 mV that slow ramps showed (trip-search-history.md). The searches use the low start throughout, so the model's Vos, the residual and the drift searches share it.

## What it changed

Clocked trip points at slow_hot, Vcm 0.35 V, sample 2 (half unit on) now follow the DC trim weights:

| Code | DC trip point of the preamp (mV) | Clocked trip point, low start (mV) | Clocked less DC (mV) | Clocked, metastable start (mV) |
|---|---|---|---|---|
| 32 | -1.237 | -1.952 | -0.715 | -1.952 |
| 31 | +0.089 | -0.657 | -0.746 | -0.657 |
| 30 | +1.600 | +0.799 | -0.801 | -0.107 |
| 29 | +3.042 | +2.194 | -0.848 | +2.132 |
| 28 | +4.554 | +3.652 | -0.902 | +3.058 |

The clocked slope is 0.95 of the DC one, where the metastable start had suggested a half. The calibration bench at that condition (`signoff sim signoff/sikomp.toml calibration --corner slow_hot --samples 2 --at vcm=0.35`) then gave model_error_mv of 0.019 and 0.074 mV, against 1.292 mV before, and residuals of 0.215 and 0.801 mV (codes 31 and 30, half unit on).
