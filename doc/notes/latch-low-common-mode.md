# Latch input common mode below 0.3 V

## Failure

The StrongARM latch makes no decision within the 10 ns evaluation phase when its inputs sit at 0.2 V, at every corner we ran (typical, slow_cold, slow_hot, fast_cold), for 20 mV and for 1 mV. At 0.25 V it still decides at typical, slow_hot and fast_cold but takes 3.4 to 3.9 ns, and at slow_cold it fails up to 0.3 V.

## Cause

The input pair's gate-source voltage is the input common mode less the small drop of the tail switch. At 0.2 V an sg13_lv_nmos of L 0.5 um carries about 76 nA per um of width at typical and 0.65 nA per um at slow_cold (Vds 0.6 V), against 2.6 uA and 0.24 uA at 0.35 V. The current per width is nearly flat from L 0.5 to 1 um and drops at both shorter and much longer L, so no choice of L helps. Widening the pair enough to make up a factor of 35 would put several hundred fF on each preamp output.

## Fix

The latch itself has no fix that keeps an NMOS input pair. The preamp must hold its output common mode at or above the values below, which give a 20 mV decision within 1.5 ns (interpolated between runs 50 mV apart).

| Corner | Lowest input common mode |
|---|---|
| typical | 0.31 V |
| slow_cold | 0.41 V |
| slow_hot | 0.33 V |
| fast_cold | 0.30 V |
| fast_hot (ff, 1.08 V, 85 C) | below 0.25 V |

A diode-connected sg13_lv_pmos load at 5 uA with its bulk on its source (W 12.5 um, L 0.5 um) sits at |Vgs| of 0.40 V at typical, 0.48 V at ss and -40 C, 0.31 V at ff and 85 C, and 0.34 to 0.41 V at the skewed slow-NMOS, fast-PMOS corner. The latch decides 20 mV within 0.9 ns at that skewed corner with 1.08 V at -40 C (0.41 V) and at 85 C (0.34 V). A load with L of 1 um raises every one of these by 60 to 90 mV. So the working range is met by the expected preamp, but an output common mode of 0.2 V is not usable.
