# Gate capacitance of the PSP devices

The gm/ID tables read gm, gds, ids, vdss and the capacitances straight from the operating-point values of the PSP instance inside the kit's subcircuit (for example `@n.x1.nsg13_lv_nmos[gm]` for an instance `X1` of sg13_lv_nmos). No numerical derivatives are taken.

## Failure

The first fT column used PSP's `cgg` alone and came out about 40% high. For a 1 um / 0.5 um sg13_lv_nmos at VGS 0.5 V and VDS 0.6 V, `cgg` is 3.20 fF, while the gate current of a 1 MHz AC run gives 4.43 fF. The difference is exactly `cgsol` + `cgdol` (0.63 + 0.60 fF), so `cgg` is the intrinsic part only and leaves out the overlap and fringe capacitance.

## Fix

The tables use Cgg = `cgg` + `cgsol` + `cgdol` for every point, and fT = gm / (2 pi Cgg) from that sum.
