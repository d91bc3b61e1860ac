# Trim bench window

The trim bench finds the DC trip points at codes 0, 32 and 63 in windows of 1 mV points, and a trip point outside its window prints nothing, so the bench fails. The mid window ran from -20 to +20 mV, narrower than the +-25 mV that the specification lets the untrimmed offset take. The trim DAC's planted fault (bit 4 on the MSB's control) moves the trip point at code 32 by about 20 mV, and on a patched copy the bench stopped at typical with "measure trip_mid out of interval" instead of printing a reach: a crash, which a planted fault must not need to be caught.

Fix: the mid window now runs from -40 to +40 mV (benches/trim.py). On the patched copy every corner then printed a reach of 17.4 to 24.3 mV, and signoff/trimdac.toml's trim_range catches the fault. The clean design's figures did not change, because its trip points at code 32 lie within a few millivolts of zero.
