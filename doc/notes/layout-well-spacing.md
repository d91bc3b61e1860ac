# N-well spacing in the preamp

The preamp has four n-wells on four nets: the tail's on vdd, the input pair's on the tail node and one under each load on its own output. Drawn 0.62 um apart (NW.b, the spacing of wells on one net), they failed the kit's DRC. The deck also runs its connectivity rules, and NW.b1 asks for 1.8 um between n-wells on different nets. Every well of the preamp now keeps 1.8 um from its neighbours.
