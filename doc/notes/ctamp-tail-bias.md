# CT amp tail bias

The first cut biased the CT amp's tail from a plain NMOS diode at the tail's density (W 10 um, L 1 um, fed 1 uA from one finger of the reference, tail twice the diode). The headroom bench (benches/ctamp_headroom.py, schematic) gave a tail current of only 1.63 uA at slow_cold and skewed_cold and up to 2.29 uA at ff 85 C. The diode sits at a Vds of 0.29 V and the tail at 0.11 to 0.14 V, and in weak inversion the sg13_lv_nmos current still moves by about 12% between those two drains at L 2 um (the gm/ID table at -40 C), so a longer L (2 um gave 1.71 uA) did not fix it.

The tail is now biased by a replica that sees its own Vds: one finger of the pair, with its gate at the preamp's output common mode, stacked on one finger of the tail, and the tail's gate taken from the replica's drain. A first replica used narrow devices (0.5 um pair devices with their gates on outp and outn, a 1.25 um tail) to keep the load on the preamp small. It gave 3.7 to 5.1 uA instead of 2 uA, because the narrow devices do not carry their share of current per um. Matching the finger widths exactly (3.5 um and 5 um) cured that, but a replica pair finger on outp and outn would have added about 4 fF to each output. So the replica pair's gate sits on a replica of the output common mode instead: a preamp load finger fed 1 uA, which is the load's measured current density at mid code. The tail then carries 2.09 to 2.43 uA over all eight conditions of the headroom table, for 0.5 uA more supply than the diode took.
