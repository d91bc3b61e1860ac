# Time step too small at the reference source

Two of the 160 offset runs in a full sign-off run stopped with "Timestep too small" at node irefsrc about 2 ns into the transient (typical, Vcm 0.15 V sample 7 and Vcm 0.35 V sample 3). That node joined only the ideal 5 uA source and the 1 kohm resistor to the IREF pin, so nothing bounded its slope when the bias mirror's gate moved at the first clock activity. The bench fixture (benches/fixture.spice) now gives the reference source an output capacitance of 1 pF, as a real source has, and both samples run (offset 0.09 and 1.53 mV).
