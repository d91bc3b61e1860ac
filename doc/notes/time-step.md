# Time step and the trip point

With a 100 ps time step the comparator's trip point moves by up to 0.3 mV from its value at 20 ps. The nominal steps of the trim DAC around mid code read 1.16, 1.55 and 1.27 mV at 100 ps and 1.28, 1.18 and 1.24 mV at 20 ps. Tightening ngspice's trtol to 1 at 100 ps cost five times the CPU and did not help.

The calibration bench therefore caps the step at 20 ps (tran 0.1n STOP 0 20p) and resamples its waveforms every 100 ps before writing them. The offset bench and the function bench keep 100 ps, because their limits (25 mV, and decisions at 5 mV) are far above this error.
