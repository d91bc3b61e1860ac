* Sikomp leaf blocks as schematics, then the top that wires them. Sign-off replaces the blocks it
* lists with its own netlists (extracted where drawn) and keeps the rest.
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/preamp.spice
.include $ROOT/circuits/clamp.spice
.include $ROOT/circuits/trimdac.spice
.include $ROOT/circuits/latch.spice
.include $ROOT/circuits/srlatch.spice
.include $ROOT/circuits/ctamp.spice
.include $ROOT/circuits/outsel.spice
.include $ROOT/circuits/sikomp.spice
