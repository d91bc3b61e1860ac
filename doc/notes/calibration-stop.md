# Calibration runs that end at DONE

The calibration and drift benches end their transient 2 ns after DONE rises instead of at the first edge after the longest allowed search (edge 65). DONE rises on edge 57, with the final code on the same edge, so the run saves about 120 ns of 1310 and reads the code 1 ns before its end. ngspice does it with `stop when v(done) > VDD/2`, then `delete all` and a second `stop when time > ...` 2 ns later, then `resume`. Without the `delete all` the first condition would hold again at the next step.

The first run of this read trim code 0 with the half unit off at slow_hot, Vcm 0.35 V, although the search had run its 57 cycles. `linearize` resamples onto the time axis of the `tran` command, up to its stop time, and filled the 160 ns after the early end with zeros, so the read-out 1 ns before the nominal end saw every bit low. whole_circuit now writes the raw points of a run that ends at DONE and resamples them every 100 ps in Python, up to the last point. With that, the same run read codes 31 and 30 with the half unit on, as the full-length run had.

A run whose DONE never rises still goes to edge 65, and the bench then fails on the missing DONE as before.
