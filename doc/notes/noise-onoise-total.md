# ngspice's onoise_total is already an rms value

The noise deck first printed sqrt(onoise_total) as a cross-check and got 29 mV at typical, where the integrated output density gave 0.85 mV. In ngspice 45 onoise_total is the rms voltage (V), not V squared, so taking its root was wrong. The figure itself never used it: sikomp/noise.py integrates the output density over 1 kHz to 10 GHz and divides by the gain at 1 kHz, and its result agrees with onoise_total to four digits. The deck now prints onoise_total as it is, under output_rms_ngspice_v.
