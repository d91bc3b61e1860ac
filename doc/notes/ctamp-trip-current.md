# CT amp current at the trip point

With two inverters after x (the first starved at 1 uA, the second driving ct with 0.5 and 1 um devices), a DC sweep of the comparator input at typical (comparator core at the reset code, schematic) gave a CT amp current of 6 uA far from the trip point and 17.1 uA at it. The second inverter sat at mid-rail over a window about 100 uV wide, because the first one has a gain of only about 30 into its input. A supply run that rests the input on the trip point could land there, and the hysteresis group drivers on ct would conduct too.

The chain is now three inverters: the first two starved at 1 uA, the third a small driver (0.3 and 0.6 um), with the pair's outputs swapped so that ct keeps its sense. A hold device adds 0.5 uA of pull-up to the second inverter while ct is low. This gives a few uV of hysteresis at the comparator input, so z and ct snap through mid-rail instead of resting there on a slow input. The CT amp now draws at most 8.1 uA at typical 10 uV away from the trip point, and 10.3 uA at the single point of a 2 uV sweep where ct switches. At fast_cold that single point reaches 21.9 uA, with 8.2 uA 10 uV away.

The first hold starved the second inverter's pull-down from the tail's bias node. At the trip point the noise estimate (benches/dev/ctamp_noise.sp) then gave 222 uV at skewed_hot against 107 to 121 uV 0.1 mV either side, with a peak of the density near 10 MHz at the tail's bias node: the inverter's switching kicked that node through the starving devices' gate-drain capacitance. Starving the pull-up from pbias instead, whose 5 pF takes the kicks, removed the peak, and the estimate is 82 to 125 uV over the five corners.
