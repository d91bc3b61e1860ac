# Preamp gain falls at the lowest common mode

With the loads at the pair's current density the pair's Vsd equals Vcm, so at Vcm = 0.15 V the pair sits within a few tens of millivolts of saturation. The first cut (bleed of 28 units a side, load current 5 uA) gave 10.49 dB at slow_hot and Vcm 0.15 V, half a decibel inside the limit of 10 dB. The bleed was raised to 29 units (load current about 4.8 uA at mid code), which moves the gain up by about 0.4 dB at every corner.

With the clamp in, the bleed is 32 units and the loads carry about 3.8 uA at mid code, a little below the pair's current density, so the pair gains about 7 mV of headroom. The recorded sweep at slow_hot (make vcm-sweep, doc/vcm-sweep.md) shows a spread of 1.23 dB from 0.15 to 0.40 V, still more than the 1 dB that the plan aimed at, because the pair's Vsd minus Vdsat is only 26 mV at 0.15 V. The row of 10 to 14 dB holds at every corner. Running the loads at a still lower density would buy more headroom at the price of a larger sensitivity to the sink-to-tail ratio, and stays open.
