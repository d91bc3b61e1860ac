# StrongARM latch and SR latch

The latch (`circuits/latch.spice`) is a StrongARM with an sg13_lv_nmos input pair. While clk is low, four small PMOS switches hold sn, rn and both pair drains at vdd. When clk rises the tail switch turns on and the pair discharges its drains at a rate set by inp and inn. The side with the higher input falls first, its cross-coupled NMOS pulls its output down, and the cross-coupled inverters regenerate. So inp above inn makes sn fall. The SR latch (`circuits/srlatch.spice`) is two NAND2 gates, q = NAND(sn, qb) and qb = NAND(rn, q), so a falling sn sets q high, and q holds while both latch outputs sit high in precharge.

## Ports

| Block | Port | Direction | Meaning |
|---|---|---|---|
| latch | clk | in | evaluate when high, precharge when low |
| latch | inp, inn | in | preamp outputs, common mode 0.3 to 0.55 V |
| latch | sn, rn | out | active low, sn falls when inp is above inn |
| srlatch | sn, rn | in | from the latch |
| srlatch | q, qb | out | q high after inp above inn, held through precharge |

## Sizes

| Device | W / L (um) | Note |
|---|---|---|
| tail | 3 / 0.13, 2 fingers | small drop beside a pair Vgs of 0.3 to 0.5 V |
| input pair | 6 / 0.5, 2 fingers | low long-channel threshold, moderate gate area |
| cross-coupled NMOS and PMOS | 1 / 0.13 | regeneration is paced by the pair current |
| precharge PMOS (4) | 0.3 / 0.13 | ample for a 10 ns low phase |
| NAND pull-ups | 1.5 / 0.13 | q into a logic input and 5 fF |
| NAND pull-downs | 1 / 0.13, two in series | |

The pair uses L of 0.5 um because the long-channel sg13_lv_nmos threshold is far below the short-channel one (the SG13G2 process specification, section 2.1, gives 0.20 V at 10 x 10 um against 0.50 V at 10 x 0.13 um). In simulation the drain current per um of width at a given Vgs is nearly the same for L from 0.5 to 1 um, so 0.5 um gives the most current per unit of gate area. Each block ends with a group of estimated wire loads (1 to 2 fF per node), which goes away once the block is drawn.

## Testbenches

The design decks in `benches/dev/` are plain ngspice decks. `python3 -m benches.dev.run benches/dev/latch_decision.sp --corner slow_cold vcm=0.48` runs one at a corner with the leaf cells, and a name=value after the deck overrides its `.param` default.

| Deck | What it does |
|---|---|
| latch_decision.sp | latch and SR latch, inputs at vcm ± vdiff/2 through 1 kohm (sign + - + - over four cycles), clk at 50 MHz through 1 kohm with 50 ps edges, q loaded by an inverter-sized logic input and 5 fF. Prints decisions_right, delay_ns (clk 50% to the rising one of q and qb, worst sign), supply_ua (vdd current over four periods), kick_cm_mv, kick_diff_mv and kick_residue_uv. |
| latch_offset.sp | one static input vin and a chosen held SR state, prints the sign of each decision (rn minus sn) |
| latch_input_capacitance.sp | AC input capacitance at 100 MHz, in precharge (clock=0) and decided (clock at vdd) |

A wrong decision or a missing output edge makes a delay measure fail, and the run then reports an error instead of a figure.

## Results

Schematic with estimated wire loads. Delay is clk 50% to q or qb 50%, the worse of the two signs.

| Corner | vcm 0.2 V | vcm 0.35 V | vcm 0.5 V |
|---|---|---|---|
| typical (tt, 1.2 V, 25 C), 20 mV | no decision | 0.86 ns | 0.36 ns |
| typical, 1 mV | no decision | 1.12 ns | 0.48 ns |
| slow_cold (ss, 1.08 V, -40 C), 20 mV | no decision | 4.27 ns | 0.58 ns |
| slow_cold, 1 mV | no decision | 6.65 ns | 1.01 ns |
| slow_hot (ss, 1.08 V, 85 C), 20 mV | no decision | 1.13 ns | 0.52 ns |
| slow_hot, 1 mV | no decision | 1.50 ns | 0.77 ns |
| fast_cold (ff, 1.32 V, -40 C), 20 mV | no decision | 0.67 ns | 0.27 ns |
| fast_cold, 1 mV | no decision | 0.87 ns | 0.34 ns |

Every run that produced a delay also gave the right decision for both signs. The 0.2 V column and the slow_cold case at 0.35 V are covered in the note on the latch input common mode. At the common mode that a diode-connected PMOS load at 5 uA gives (W 12.5 um, L 0.5 um), the latch is well inside its targets:

| Corner | vcm | 20 mV | 1 mV |
|---|---|---|---|
| typical | 0.40 V | 0.58 ns | 0.73 ns |
| slow_cold | 0.48 V | 0.66 ns | 1.09 ns |
| slow_hot | 0.41 V | 0.73 ns | 1.02 ns |
| fast_cold | 0.39 V | 0.48 ns | 0.60 ns |

Supply current of the latch and SR latch together, averaged over four decisions at 50 MHz, is 2.3 to 4.1 uA over these corners at 0.35 and 0.5 V, well under the 10 uA budgeted for it. The clock's own charge comes from the clock source and is not included.

## Input capacitance

| State | typical | slow_cold | fast_cold |
|---|---|---|---|
| precharge, vcm 0.35 to 0.5 V | 9.5 fF | 9.4 fF | 9.6 fF |
| decided, vcm 0.35 V | 31 fF | 19 fF | 32 fF |
| decided, vcm 0.5 V | 36 fF | 33 fF | 39 fF |

Once the latch has decided, both pair drains have fallen to the tail, so both input devices are in triode with their full channel on the gate. The preamp sees this larger load only after the decision, and its output is back within 0.1 uV before the next strobe.

## Kickback

Through the bench's 1 kohm sources, each input dips at the rising clock edge, because the tail falls and pulls the gates down through the gate-source capacitance. The dip is 54 to 59 mV at vcm 0.35 V and 65 to 105 mV at 0.5 V. When the drains are precharged at the falling edge the inputs rise by 20 to 65 mV at 0.35 V and up to 107 mV at 0.5 V (fast_cold). The dip slows the latch, because it lowers the pair's Vgs just when it evaluates. The differential kick before the decision follows the input sign, so it does not flip a decision. After the decision the differential kick reaches 10 to 22 mV, largest at the falling clock edge, and has settled to below 0.11 uV before the next rising edge.

With a source that looks like the preamp output (10 kohm and 40 fF) at typical and 1 mV, the common-mode kick reaches 80 mV at vcm 0.35 V and 113 mV at 0.45 V, the differential kick 18 to 20 mV, decisions stay right, and the delay grows from 1.12 to 1.50 ns at 0.35 V and from 0.57 to 0.74 ns at 0.45 V. The residue before the next strobe is 0.04 uV.

## Offset

The latch's input-referred offset was found for ten mismatch samples (kit mismatch libraries, seeds 1 to 10) by a bisection of 12 decisions over ±30 mV, in each held state of the SR latch, and the two trip points averaged.

| Corner | vcm | Mean | Sigma |
|---|---|---|---|
| typical | 0.35 V | -1.44 mV | 3.17 mV |
| slow_cold | 0.5 V | -1.40 mV | 3.34 mV |

The sigma is within the 7 mV that the offset budget allows for the latch. Ten samples give the sigma to about ±25%.
