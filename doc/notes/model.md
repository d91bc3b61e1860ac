# Model of errors and noise

The model (model/equations.py) is the comparator's transfer from trim code to trip point. The trim DAC steers unit currents from one preamp output to the other, and at the trip point the pair must supply the difference, so

    trip(c, h) = Vos - k (I(c, h) - I(32, 1)) / gm_in

with I(c, h) the sum of the currents of the set bits and, with h = 1, of the half unit. Vos is the clocked comparator's trip point at the reset code with the half unit on, and k, 0.95 to 0.97, is the share of the DC weights that the clocked comparator sees (clocked-trim-weight.md). A decision at input v reads high with probability Phi((v - trip) / sigma_n). The search in the model is the logic's search: MSB first, seven votes a bit, then the half unit on.

## Parameters

model/fit.py measures every parameter in the deck of the run it is compared with, so on the same netlist and the same mismatch sample. The clock is held low, so the latch precharges and loads the preamp.

| Parameter | Run |
|---|---|
| gm_in | DC trip point of the preamp (outputs balanced) with a test current of +-0.25 uA between the outputs, from a bench source Itest that is 0 in every other run |
| bit and half currents | input held at the preamp's trip point, the part switched, and Itest swept to the current that balances the outputs again |
| gain | output swing for the test current, times gm_in |
| Vos | clocked bisection at code 32, half unit on, +-8 mV around the preamp's trip point in 9 halvings |
| k | the same bisection at code 16 about its DC trip point, over the shift that the DC weights give from code 32 |
| latch term | Vos less the preamp's DC trip point at the same state (printed, part of Vos) |
| sigma_n | .noise of the preamp at its trip point, latch precharged, output rms over the gain at 1 kHz (the noise bench's method) |

The outputs sit at balance in every reading, so the nonlinearity of the pair and of the clamps stays out of the weights. At the trip point of every code the loads' and clamps' conductances enter only through the gain that refers the latch's offset, which is why the model needs no term for them.

The calibration bench runs these block runs in the session of its residual search and prints model_residual_mv at the transistors' final code and half state, model_error_mv against the transistors' residual, and the model's own code (model_trim_code) from a noise-free search. With the searches at 100 ps the whole session, block runs and residual together, takes about 25 s alone on the extracted core.

## First cut: 1.1 to 1.2 mV off at slow_hot

The first cut anchored Vos at code 32 with the half unit off, as the logic leaves it at reset, and searched at reltol 1e-4. At slow_hot, Vcm 0.15 V (extracted core) it was 1.09 and 1.21 mV off the transistors, over the 0.8 mV of model_agreement. Two things were found.

- Near the trip point the latch's decision is not a monotonic function of the input. Stepping the input by 0.1 mV at code 28, sample 1, gave decisions 0 0 0 0 0 0 1 1 0 1 0 1 1 from 3.6 to 4.8 mV, repeatable, and independent of the previous decision. At reltol 1e-4 the band was up to 0.7 mV wide, at 1e-5 0.25 to 0.6 mV, and 1e-6 gave exactly the pattern of 1e-5. A bisection lands anywhere in the band. In the waveforms both latch outputs fall to about 0.6 V before one regenerates, about 1 ns after the edge at slow_hot, and the preamp outputs move by 1 to 2 mV while it does.
- The half unit moves the clocked trip point by less than it moves the DC one. At code 31 of the same sample the DC trip point moved by 0.75 mV when the half unit was switched on and the clocked one (band centres at reltol 1e-5) by about 0.15 mV. The codes whose trip points were compared with the half unit on agreed with the DC weights to about 5% of their distance. We have not found the cause. It does not break a row, because the residual is measured on the clocked comparator itself, but it means the rounding by the half unit is weaker at this corner than the DC weights say.

Fix: Vos is now taken with the half unit on, the state every calibration ends in. The same two samples then agreed to 0.055 and 0.096 mV, and typical at Vcm 0.35 V to 0.050 and 0.085 mV (`signoff sim signoff/sikomp.toml calibration --samples 2`, extracted core, searches then at reltol 1e-5). Sample 2 at slow_hot is the case of design-review finding 5: the model's own search ends at code 31 where the transistors' ends at 30, and evaluated at 30 the model is 0.096 mV off.

## Cause of the band and of the weak half unit

Both came from the trip searches, not from the comparator. Each search decided from an operating point at which the NAND SR latch sat at its metastable point, and its own resolution during the latch's decision moved the decision by up to 2.5 mV (sr-latch-start.md). With the SR latch started low the decisions are monotonic, the clocked trip point follows the DC weights to 0.95 of their slope at the worst condition, and the searches run at 100 ps and reltol 1e-4 again.

## make model

`make model CORNER=typical` fits MODEL_SAMPLES mismatch samples (seeds 1 to 8) of the schematic in parallel (JOBS), and `python3 -m model --netlists ...` takes extracted netlists in place of the schematics. The population describes the DAC by a unit current common to every bit and a mismatch of one unit, which a group of n units shows divided by sqrt(n), and draws offset, gm_in and the unit current on their own. It then calibrates 10,000 model parts with noisy decisions and prints the residual distribution and the chance of a wrong decision against overdrive, with plots and data under build/model/CORNER/. Everything it prints is labelled as coming from the model. Eight samples leave each spread uncertain by about a quarter, so the tails are an estimate.

## In sign-off

The first whole run with this model (`.ci/run` of commit 988934e) agreed within 0.009 to 0.207 mV at 15 of the 16 calibration conditions and missed at slow_hot, Vcm 0.35 V, sample 2, by 1.295 mV. The next (commit 2bf1ec9) gave 0.008 to 0.469 mV and 1.292 mV at the same conditions. The three attempts of doc/attempts/model_agreement.md were all made with the metastable SR latch start. With the start fixed, the calibration bench at that condition gave 0.019 and 0.074 mV for samples 1 and 2 (`signoff sim signoff/sikomp.toml calibration --corner slow_hot --samples 2 --at vcm=0.35`), and the next whole run (`.ci/run` of commit a5a3bc6) 0.003 to 0.130 mV over all 16 conditions. With the clocked share k added, the run of commit 1257c4d gave 0.001 to 0.052 mV.
