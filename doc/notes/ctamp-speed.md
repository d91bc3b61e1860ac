# CT amp input load and small-overdrive response

The first pair was 10 um wide (L 0.5 um, two fingers). Its load on each preamp output, measured by the headroom bench with a differential 10 MHz drive, was 22.4 to 23.8 fF, over the 20 fF budget. At L 0.5 um the pair's gate capacitance in weak inversion is about 2 fF per um of width, so 7 um brings it to 18.0 to 19.4 fF (schematic, every condition of the headroom table). The narrower pair runs at a higher density, and going from 8 to 7 um cost the tail 7 mV of Vds at skewed_hot.

The first output branches used loads, copies and NMOS mirror of 4 to 5 um at L 1 um, in weak inversion. At typical (a transient as in benches/dev/ctamp_step.sp, schematic) 10 mV after -100 mV took 20 and 26 ns, but 1 mV past the trip point took 43 ns rising and 60 ns falling, already at the slow-corner limit. Near the trip point x is driven by gm times the CT input (about 0.1 uA at 4 mV) and must swing from a rail to the inverter's threshold, so the time goes with the capacitance on x over gm. Doubling the copies' current (W 8 um) changed nothing, because the copies' drains grew with them. Loads, copies and mirror of 1 um at L 0.5 um, running at about 1 uA/um, cut the capacitance on x to a few fF and the 1 mV response to 24 and 28 ns at typical, 20 to 30 ns at the slow corners. Their higher Vgs still leaves the pair 0.32 V of margin or more.
