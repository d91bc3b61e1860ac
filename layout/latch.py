"""StrongARM latch, mirror-symmetric about x = 0 with the clock on the axis."""

import math
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from mos import (CONT_IN_ACTIV, METAL1, METAL1_SPACE, METAL2, NWELL, NWELL_OVER_ACTIV,  # noqa: E402
                 NWELL_OVER_TIE, PSD_OVER_GATE, PSD_OVER_TIE, center, label, mos, rect, snap, tie, via1)

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
OUTPUT = Path(__file__).resolve().parents[1] / "build" / "gds" / "latch.gds"

TIE = 0.3
PAD = 0.29
WIRE2 = 0.2
METAL2_SPACE = 0.21
ACTIV_SPACE = 0.21
POLY_SPACE = 0.18
POLY_ENDCAP = 0.18
PSD_SPACE = 0.31
PSD_TO_NTIE = 0.03

TAIL = (NMOS, 3, 0.13, 2)
PAIR = (NMOS, 6, 0.5, 2)
CROSS = (1, 0.13, 1)
PRECHARGE = (PMOS, 0.3, 0.13, 1)


def probe(device, **options):
    return mos(gdstk.Cell("probe"), *device, **options)


def activ_width(device, **options):
    found = probe(device, **options)
    strips = found["source"] + found["drain"] + found.get("dummy_sd", [])
    return snap(max(strip[2] for strip in strips) + CONT_IN_ACTIV)


def wire2(cell, x0, y0, x1, y1):
    half = WIRE2 / 2
    rect(cell, METAL2, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def mirror(box):
    return (-box[2], box[1], -box[0], box[3])


# strip and strap offsets of the small devices
cross_n = probe((NMOS, *CROSS), gate="top")
outer_strip = center(cross_n["source"][0])[0]
inner_strip = center(cross_n["drain"][0])[0]
cross_p_strap = -probe((PMOS, *CROSS), gate="bottom")["gate"][0][1]
precharge_reach = -probe(PRECHARGE, gate="top")["drain"][0][1]

# rows, bottom to top
tail_y = snap(TIE + METAL1_SPACE - probe(TAIL, gate="bottom")["box"][1])
bus_y = snap(tail_y + TAIL[1] / TAIL[3] + METAL1_SPACE)
pair_y = snap(bus_y + TIE + METAL1_SPACE)
pair_top = snap(pair_y + probe(PAIR, gate="top", dummies=True)["box"][3])
cross_n_y = snap(pair_top + POLY_SPACE + POLY_ENDCAP)
cross_n_top = snap(cross_n_y + cross_n["box"][3])
line_sn_y = snap(cross_n_top + METAL1_SPACE + PAD / 2)
line_rn_y = snap(line_sn_y + PAD / 2 + METAL1_SPACE + WIRE2 / 2)
cross_p_y = snap(line_rn_y + PAD / 2 + METAL1_SPACE + cross_p_strap)
vdd_y = snap(cross_p_y + CROSS[0] + PSD_OVER_GATE + PSD_TO_NTIE)
precharge_y = snap(vdd_y + TIE + METAL1_SPACE + precharge_reach)
precharge_top = snap(precharge_y + PRECHARGE[1])

# columns of the left half
pair_x = snap(-ACTIV_SPACE / 2 - activ_width(PAIR, dummies=True))
drain_p_x = snap(pair_x + activ_width(PAIR, dummies=True) / 2)
cross_x = snap(drain_p_x - outer_strip)
sn_x = snap(cross_x + inner_strip)
jog_x = -snap(WIRE2 / 2 + METAL2_SPACE + PAD / 2)
precharge_dp_x = snap(drain_p_x - inner_strip)
precharge_sp_x = snap(sn_x - outer_strip)
nwell_tie_x = snap(precharge_dp_x - PSD_OVER_GATE - PSD_TO_NTIE - TIE)
ptie_x = snap(pair_x - ACTIV_SPACE - TIE)


def draw_half(cell):
    """Left half: pair, cross-coupled inverter, precharge switches, ties and their wiring."""

    # input pair over the tail bus
    pair = mos(cell, *PAIR, x=pair_x, y=pair_y, gate="top", dummies=True)
    for strip in pair["source"] + pair["dummy_sd"]:
        rect(cell, METAL1, strip[0], bus_y, strip[2], strip[1])
    rect(cell, METAL1, pair["dummy_sd"][0][0], bus_y, 0, bus_y + TIE)

    # dummy heads to their outer strips
    (outer, inner), (outer_head, inner_head) = pair["dummy_sd"], pair["dummy_gate"]
    rect(cell, METAL1, outer[0], outer[3] - 0.1, outer_head[0] + 0.1, outer_head[3])
    rect(cell, METAL1, inner_head[2] - 0.1, inner[3] - 0.1, inner[2], inner_head[3])

    # cross-coupled inverter, gates facing each other
    cross_n = mos(cell, NMOS, *CROSS, x=cross_x, y=cross_n_y, gate="top")
    cross_p = mos(cell, PMOS, *CROSS, x=cross_x, y=cross_p_y, gate="bottom")
    gate_n, gate_p = cross_n["gate"][0], cross_p["gate"][0]
    rect(cell, METAL1, gate_n[0], gate_n[1], gate_n[2], gate_p[3])

    # precharge switches under the clock bus
    precharge_dp = mos(cell, *PRECHARGE, x=precharge_dp_x, y=precharge_y, gate="top")
    precharge_sp = mos(cell, *PRECHARGE, x=precharge_sp_x, y=precharge_y, gate="top")
    strap = precharge_dp["gate"][0]
    rect(cell, METAL1, strap[0], strap[1], 0, strap[3])

    # supply strips to the power row
    for strip in [precharge_dp["drain"][0], precharge_sp["drain"][0], cross_p["source"][0]]:
        if strip[1] > vdd_y:
            rect(cell, METAL1, strip[0], vdd_y, strip[2], strip[1])
        else:
            rect(cell, METAL1, strip[0], strip[3], strip[2], vdd_y + TIE)

    # sn from the nmos drain to the precharge switch
    top_via = snap(precharge_top - PAD / 2 - 0.005)
    sn_bottom = snap(cross_n_y + CROSS[0] - PAD / 2 - 0.055)
    for y in [sn_bottom, snap(cross_p_y + CROSS[0] / 2), top_via]:
        via1(cell, sn_x, y)
    wire2(cell, sn_x, sn_bottom, sn_x, top_via)

    # Take the pair drain up outside the precharge switches, away from sn.
    drain_via = (drain_p_x, snap(pair_y + PAIR[1] / PAIR[3] - PAD / 2 - 0.005))
    source_via = (drain_p_x, snap(cross_n_y + PAD / 2 + 0.055))
    outside = center(precharge_dp["source"][0])[0]
    for point in [drain_via, source_via, (outside, top_via)]:
        via1(cell, *point)
    wire2(cell, *drain_via, *source_via)
    wire2(cell, *source_via, outside, source_via[1])
    wire2(cell, outside, source_via[1], outside, top_via)

    # substrate ties up the side, n-well ties up the well edge
    bottom = snap(TIE + 2 * PSD_OVER_TIE + PSD_SPACE)
    tie(cell, "p", ptie_x, bottom, cross_n_top - bottom, vertical=True)
    rect(cell, METAL1, ptie_x, 0, ptie_x + TIE, cross_n_top)
    tie(cell, "n", nwell_tie_x, cross_p_y - CONT_IN_ACTIV, precharge_top - cross_p_y + 2 * CONT_IN_ACTIV, vertical=True)
    rect(cell, METAL1, nwell_tie_x, vdd_y, 0, vdd_y + TIE)
    return {"pair": pair, "cross_n": cross_n, "clock": (0, center(strap)[1])}


def main():
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell("latch")
    half = gdstk.Cell("latch_half")
    left = draw_half(half)
    top.add(gdstk.Reference(half), gdstk.Reference(half, rotation=math.pi, x_reflection=True))
    top.flatten()

    # tail on the axis, sources round its gate strap to the substrate tie
    tie(top, "p", ptie_x, 0, -2 * ptie_x)
    tail = mos(top, *TAIL, x=-snap(activ_width(TAIL) / 2), y=tail_y, gate="bottom")
    rect(top, METAL1, *tail["drain"][0][:3], bus_y)
    strap = tail["gate"][0]
    for strip, edge, side in [(tail["source"][0], strap[0], -1), (tail["source"][1], strap[2], 1)]:
        near = edge + side * METAL1_SPACE
        rect(top, METAL1, min(near, near + side * 0.25), TIE, max(near, near + side * 0.25), center(strip)[1])

    # power row and well
    row = snap(-nwell_tie_x - TIE - ACTIV_SPACE)
    tie(top, "n", -row, vdd_y, 2 * row)
    well_x = nwell_tie_x - NWELL_OVER_TIE
    rect(top, NWELL, well_x, cross_p_y - NWELL_OVER_ACTIV, -well_x, precharge_top + NWELL_OVER_ACTIV)

    # sn and rn across the axis, onto Metal1 beside the clock
    gate_x = center(left["cross_n"]["gate"][0])[0]
    for y, side in [(line_sn_y, 1), (line_rn_y, -1)]:
        via1(top, jog_x * side, y)
        wire2(top, sn_x * side, y, jog_x * side, y)
        ends = sorted([jog_x * side, -gate_x * side])
        rect(top, METAL1, ends[0], y - WIRE2 / 2, ends[1], y + WIRE2 / 2)

    # clock up the axis
    via1(top, *center(strap))
    via1(top, *left["clock"])
    wire2(top, *center(strap), *left["clock"])

    for name, box in [("vdd", (-row, vdd_y, row, vdd_y + TIE)), ("vss", (ptie_x, 0, -ptie_x, TIE)),
                      ("clk", strap), ("inp", left["pair"]["gate"][0]), ("inn", mirror(left["pair"]["gate"][0])),
                      ("sn", left["cross_n"]["drain"][0]), ("rn", mirror(left["cross_n"]["drain"][0]))]:
        label(top, name, *center(box))

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUTPUT)


if __name__ == "__main__":
    main()
