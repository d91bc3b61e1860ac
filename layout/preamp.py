"""Sikomp preamp layout: common-centroid PMOS pair between mirrored loads, tail mirror above."""

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from mos import (CONT_IN_ACTIV, CONT_SIZE, CONT_TO_GATE, CONTACTED, METAL1, METAL1_SPACE, METAL2,  # noqa: E402
                 NWELL, NWELL_OVER_ACTIV, NWELL_OVER_TIE, PSD, center, label, mos, outline, rect, snap, tie,
                 via1)

PMOS = "sg13_lv_pmos"
PAIR_FINGER, PAIR_L = 4.83, 0.5
TAIL_FINGER, TAIL_L, TAIL_ROWS, TAIL_FINGERS = 4.94, 2.0, 4, 10
PATTERN = "ABBAABBAABBA"    # two-finger units, A is XMINP (inp, outn), B is XMINN (inn, outp)

WELL_GAP = 1.8              # NW.b1, n-wells on different nets
TIE_GAP = 0.35              # n-well tie to the device diffusion, clears the pSD by 0.05
WIDE_SPACE = 0.27           # Metal1 next to a wide piece (M1.e 0.22), also NW.f
RING_GAP = 0.4              # between ring ties, so that their pSD stays 0.31 apart (pSD.b)
BUS = 0.3                   # Metal2 bus width

library = gdstk.Library(unit=1e-6, precision=1e-9)
cell = library.new_cell("preamp")


def pitch(length):
    return snap(length + 2 * CONT_TO_GATE + CONT_SIZE)


def diffusion_width(fingers, length):
    return snap(fingers * pitch(length) + 2 * CONT_IN_ACTIV + CONT_SIZE)


def metal2_bus(xs, y):
    for x in xs:
        via1(cell, x, y)
    return rect(cell, METAL2, min(xs) - BUS / 2, y - BUS / 2, max(xs) + BUS / 2, y + BUS / 2)


def side_tie(strip, outside):
    gap = CONT_IN_ACTIV + TIE_GAP
    x = strip[0] - gap - CONTACTED if outside < 0 else strip[2] + gap
    return tie(cell, "n", x, 0, PAIR_FINGER, vertical=True)


def well_around(tie_box, x0, x1):
    grown = (x0 - NWELL_OVER_ACTIV, -NWELL_OVER_ACTIV, x1 + NWELL_OVER_ACTIV, PAIR_FINGER + NWELL_OVER_ACTIV)
    return outline([tie_box, grown])


# pair row, centred on x = 0, with one dummy at each end
pair_pitch = pitch(PAIR_L)
left = -diffusion_width(2 * len(PATTERN) + 2, PAIR_L) / 2
units = [mos(cell, PMOS, 2 * PAIR_FINGER, PAIR_L, 2, x=left + (1 + 2 * index) * pair_pitch, y=0,
             gate="top" if side == "A" else "bottom")
         for index, side in enumerate(PATTERN)]
dummies = [mos(cell, PMOS, PAIR_FINGER, PAIR_L, 1, x=x, y=0, gate="bottom")
           for x in (left, left + (2 * len(PATTERN) + 1) * pair_pitch)]

# gate buses
a_units = [unit for unit, side in zip(units, PATTERN) if side == "A"]
b_units = [unit for unit, side in zip(units, PATTERN) if side == "B"]
inp_bus = rect(cell, METAL1, *outline([unit["gate"][0] for unit in a_units]))
inn_bus = rect(cell, METAL1, *outline([unit["gate"][0] for unit in b_units]))

# Each dummy, its outer strip and the shared source strip go under one Metal1 piece with the
# n-well tie beside it, so that the dummy has gate, drain and source on the tail and drops out.
pair_ties, tie_boxes = [], []
for dummy, outside in zip(dummies, (-1, 1)):
    strips = dummy["source"] + dummy["drain"]
    well_tie = side_tie(strips[0] if outside < 0 else strips[-1], outside)
    pair_ties.append(rect(cell, METAL1, *outline(strips + [well_tie["metal"], dummy["gate"][0]])))
    tie_boxes.append(well_tie["box"])
pair_well = well_around(outline(tie_boxes), left, -left)

# loads, mirrored about the pair's centre line
load_width = diffusion_width(3, PAIR_L)
load_left = pair_well[0] - WELL_GAP - NWELL_OVER_ACTIV - load_width
load_n = mos(cell, PMOS, 3 * PAIR_FINGER, PAIR_L, 3, x=load_left, y=0, gate="bottom")
load_p = mos(cell, PMOS, 3 * PAIR_FINGER, PAIR_L, 3, x=-load_left - load_width, y=0, gate="bottom")
loads = [
    {"device": load_n, "out": load_n["source"], "vss": load_n["drain"], "outer": load_n["source"][0]},
    {"device": load_p, "out": load_p["drain"], "vss": load_p["source"], "outer": load_p["drain"][-1]},
]
for load, outside in zip(loads, (-1, 1)):
    well_tie = side_tie(load["outer"], outside)
    load["tie"] = rect(cell, METAL1, *outline([load["outer"], well_tie["metal"]]))
    x0 = load_left if outside < 0 else -load_left - load_width
    load["well"] = well_around(well_tie["box"], x0, x0 + load_width)
    strap = load["device"]["gate"][0]
    for strip in load["vss"]:
        rect(cell, METAL1, strip[0], strap[1], strip[2], strip[1])
        rect(cell, METAL1, min(strip[0], strap[0]), strap[1], max(strip[2], strap[2]), strap[3])

# wells: pair on the tail, each load on its own output
rect(cell, NWELL, *pair_well)
for load in loads:
    rect(cell, NWELL, *load["well"])

# tail mirror above the pair: n-well tie rows outside, gate straps shared by row pairs
tail_left = -diffusion_width(TAIL_FINGERS, TAIL_L) / 2
tail_width = diffusion_width(TAIL_FINGERS, TAIL_L)
y = snap(pair_well[3] + WELL_GAP + NWELL_OVER_TIE)
tie_rows, rows = [], []
for index in range(TAIL_ROWS):
    if index % 2 == 0:
        tie_rows.append(tie(cell, "n", tail_left, y, tail_width))
        y = snap(y + CONTACTED + TIE_GAP)
        rows.append(mos(cell, PMOS, TAIL_FINGERS * TAIL_FINGER, TAIL_L, TAIL_FINGERS, x=tail_left, y=y, gate="top"))
        y = snap(y + TAIL_FINGER + 2 * METAL1_SPACE + CONTACTED)
    else:
        rows.append(mos(cell, PMOS, TAIL_FINGERS * TAIL_FINGER, TAIL_L, TAIL_FINGERS, x=tail_left, y=y, gate="bottom"))
        y = snap(y + TAIL_FINGER + TIE_GAP)
tie_rows.append(tie(cell, "n", tail_left, y, tail_width))

# one pSD over each row pair and its shared strap, which would otherwise leave a slit (pSD.b)
for lower, upper in zip(rows[0::2], rows[1::2]):
    rect(cell, PSD, lower["box"][0], lower["box"][1], upper["box"][2], upper["box"][3])

tail_well = outline([row["box"] for row in tie_rows])
tail_well = (tail_left - NWELL_OVER_ACTIV, tail_well[1], -tail_left + NWELL_OVER_ACTIV, tail_well[3])
rect(cell, NWELL, *tail_well)

# sources into the tie row next to each row
for index, row in enumerate(rows):
    below = index % 2 == 0
    near_tie = tie_rows[(index + 1) // 2]["metal"]
    for strip in row["source"]:
        if below:
            rect(cell, METAL1, strip[0], near_tie[3], strip[2], strip[1])
        else:
            rect(cell, METAL1, strip[0], strip[3], strip[2], near_tie[1])

# vdd column on the left, pbias column on the right
vdd_column = rect(cell, METAL1, tail_left - 2 * CONTACTED, tie_rows[0]["metal"][1],
                  tail_left - CONTACTED, tie_rows[-1]["metal"][3])
for row in tie_rows:
    rect(cell, METAL1, vdd_column[0], row["metal"][1], row["metal"][0], row["metal"][3])
bands = [row["gate"][0] for row in rows[0::2]]
pbias_column = rect(cell, METAL1, -tail_left + CONTACTED, bands[0][1], -tail_left + 2 * CONTACTED, bands[-1][3])
for band in bands:
    rect(cell, METAL1, band[2], band[1], pbias_column[2], band[3])

# Metal2: tail above and below the outputs within the pair row, tail trunks from the mirror rows
pair_strips = sorted(dummies[0]["source"] + dummies[0]["drain"] + dummies[1]["source"] + dummies[1]["drain"]
                     + [strip for unit in units for strip in unit["source"]])
tail_xs = sorted({center(strip)[0] for strip in pair_strips})
outn_xs = [center(unit["drain"][0])[0] for unit in a_units] + [center(strip)[0] for strip in loads[0]["out"]]
outp_xs = [center(unit["drain"][0])[0] for unit in b_units] + [center(strip)[0] for strip in loads[1]["out"]]
tail_high, tail_low = snap(PAIR_FINGER - 0.53), 0.53
outn_y, outp_y = snap(PAIR_FINGER / 2 + 0.5), snap(PAIR_FINGER / 2 - 0.5)
metal2_bus(tail_xs, tail_high)
metal2_bus(tail_xs, tail_low)

# Each output bus runs out to the far end of the pair, so that outp and outn see the same wire.
outn_bus = metal2_bus(outn_xs, outn_y)
outp_bus = metal2_bus(outp_xs, outp_y)
reach = max(outn_bus[2], -outp_bus[0])
rect(cell, METAL2, outn_bus[0], outn_bus[1], reach, outn_bus[3])
rect(cell, METAL2, -reach, outp_bus[1], outp_bus[2], outp_bus[3])

trunk_xs = [center(rows[0]["drain"][1])[0], center(rows[0]["drain"][-2])[0]]
row_buses = [metal2_bus([center(strip)[0] for strip in row["drain"]], center(row["drain"][0])[1]) for row in rows]
for x in trunk_xs:
    rect(cell, METAL2, x - BUS / 2, tail_high, x + BUS / 2, row_buses[-1][3])

# substrate ring, four ties kept apart and joined in Metal1
(low_x, low_y), (high_x, high_y) = cell.bounding_box()
ring_left, ring_bottom = snap(low_x - WIDE_SPACE - CONTACTED), snap(low_y - WIDE_SPACE - CONTACTED)
ring_right, ring_top = snap(high_x + WIDE_SPACE + CONTACTED), snap(high_y + WIDE_SPACE + CONTACTED)
corner = CONTACTED + RING_GAP
for x in (ring_left, ring_right - CONTACTED):
    tie(cell, "p", x, ring_bottom + corner, ring_top - ring_bottom - 2 * corner, vertical=True)
    rect(cell, METAL1, x, ring_bottom, x + CONTACTED, ring_top)
for y0 in (ring_bottom, ring_top - CONTACTED):
    tie(cell, "p", ring_left + corner, y0, ring_right - ring_left - 2 * corner)
    rect(cell, METAL1, ring_left, y0, ring_right, y0 + CONTACTED)
bottom_ring = (ring_left, ring_bottom, ring_right, ring_bottom + CONTACTED)

# load gates and drains down to the ring
for load in loads:
    strap_box = load["device"]["gate"][0]
    rect(cell, METAL1, strap_box[0], bottom_ring[3], strap_box[2], strap_box[1])

for name, box in [("vdd", tie_rows[-1]["metal"]), ("vss", bottom_ring), ("inp", inp_bus), ("inn", inn_bus),
                  ("outp", loads[1]["tie"]), ("outn", loads[0]["tie"]), ("pbias", pbias_column),
                  ("tail", pair_ties[0])]:
    label(cell, name, *center(box))

output = Path(__file__).resolve().parents[1] / "build" / "gds" / "preamp.gds"
output.parent.mkdir(parents=True, exist_ok=True)
library.write_gds(output)
