"""Shared device primitives for the core layout scripts (gdstk, IHP SG13G2)."""

import math

import gdstk

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
NWELL = (31, 0)

# rule values of the kit's KLayout decks, in um
GRID = 0.005
CONT_SIZE = 0.16            # Cnt.a
CONT_SPACE = 0.18           # Cnt.b
CONT_IN_ACTIV = 0.07        # Cnt.c, also Cnt.d on poly
CONT_TO_GATE = 0.11         # Cnt.f
POLY_TO_ACTIV = 0.07        # Gat.d, also keeps gate contacts 0.14 off Activ (Cnt.e)
POLY_ENDCAP = 0.18          # Gat.c
METAL1_SPACE = 0.18         # M1.b
METAL1_AREA = 0.09          # M1.d
VIA1_SIZE = 0.19            # V1.a
VIA1_ENDCAP = 0.05          # V1.c1 and M2.c1
PSD_OVER_GATE = 0.30        # pSD.i
PSD_OVER_TIE = 0.03         # pSD.c1
PSD_AREA = 0.25             # pSD.k
NWELL_OVER_ACTIV = 0.31     # NW.c
NWELL_OVER_TIE = 0.24       # NW.e

# one contact with its enclosure on every side
CONTACTED = CONT_SIZE + 2 * CONT_IN_ACTIV


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def snap_down(value):
    return round(math.floor(value / GRID + 1e-6) * GRID, 3)


def snap_up(value):
    return round(math.ceil(value / GRID - 1e-6) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    box = tuple(snap(value) for value in (x0, y0, x1, y1))
    cell.add(gdstk.rectangle(box[:2], box[2:], layer=layer[0], datatype=layer[1]))
    return box


def center(box):
    return snap((box[0] + box[2]) / 2), snap((box[1] + box[3]) / 2)


def outline(boxes):
    return (min(box[0] for box in boxes), min(box[1] for box in boxes),
            max(box[2] for box in boxes), max(box[3] for box in boxes))


def contact_line(cell, x0, y0, x1, y1):
    """Contacts in one row or column along the longer side of the box, centred on the grid."""
    pitch = CONT_SIZE + CONT_SPACE
    vertical = y1 - y0 > x1 - x0
    start, stop, side = (y0, y1, x0) if vertical else (x0, x1, y0)
    count = max(1, int((stop - start + CONT_SPACE) / pitch + 1e-6))
    start += snap_down((stop - start - count * pitch + CONT_SPACE) / 2)
    side += snap_down(((x1 - x0) if vertical else (y1 - y0)) / 2 - CONT_SIZE / 2)
    for index in range(count):
        along = start + index * pitch
        if vertical:
            rect(cell, CONT, side, along, side + CONT_SIZE, along + CONT_SIZE)
        else:
            rect(cell, CONT, along, side, along + CONT_SIZE, side + CONT_SIZE)


def contacted_poly(cell, x0, y0, x1, y1):
    """Poly head with a contact row and Metal1 over it; returns the Metal1 box."""
    rect(cell, GATPOLY, x0, y0, x1, y1)
    contact_line(cell, x0 + CONT_IN_ACTIV, y0 + CONT_IN_ACTIV, x1 - CONT_IN_ACTIV, y1 - CONT_IN_ACTIV)
    return rect(cell, METAL1, x0, y0, x1, y1)


def mos(cell, model, w, l, fingers=1, x=0, y=0, gate="top", dummies=False, well=False):
    """Draw an sg13_lv_nmos or sg13_lv_pmos with the lower left of its diffusion at (x, y).

    Returns the Metal1 boxes of each terminal ("source", "drain", "gate", and with dummies
    "dummy_gate" and "dummy_sd", the outer strips) and the outline of all layers ("box").
    """
    finger = w / fingers
    if abs(finger - snap(finger)) > 1e-6:
        raise ValueError(f"{model}: w {w} over {fingers} fingers is off the {GRID} um grid")
    finger = snap(finger)
    sides = {"top": ["top"], "bottom": ["bottom"], "both": ["top", "bottom"]}[gate]
    count = fingers + 2 * dummies

    # Fingers under 0.3 um get a contact head on each diffusion strip, set back from the gate
    # so that the head keeps Gat.d to the poly, as the kit's PCell does.
    narrow = finger < CONTACTED - 1e-6
    gate_to_cont = CONT_IN_ACTIV + POLY_TO_ACTIV if narrow else CONT_TO_GATE
    pitch = l + 2 * gate_to_cont + CONT_SIZE
    columns = [x + CONT_IN_ACTIV + index * pitch for index in range(count + 1)]
    gates = [column + CONT_SIZE + gate_to_cont for column in columns[:-1]]
    drawn = [rect(cell, ACTIV, x, y, columns[-1] + CONT_SIZE + CONT_IN_ACTIV, y + finger)]
    bottom, top = y, y + finger
    if narrow:
        bottom = snap_down(y + (finger - CONTACTED) / 2)
        top = bottom + CONTACTED
        for column in columns:
            drawn.append(rect(cell, ACTIV, column - CONT_IN_ACTIV, bottom, column + CONT_SIZE + CONT_IN_ACTIV, top))

    # source and drain strips, lengthened away from the gate strap to meet M1.d
    low, high = bottom, top
    missing = snap_up(METAL1_AREA / CONT_SIZE - (top - bottom))
    if missing > 0:
        below = {"top": missing, "bottom": 0, "both": snap_down(missing / 2)}[gate]
        low, high = low - below, high + missing - below
    strips = []
    for column in columns:
        contact_line(cell, column, bottom + CONT_IN_ACTIV, column + CONT_SIZE, top - CONT_IN_ACTIV)
        strips.append(rect(cell, METAL1, column, low, column + CONT_SIZE, high))
    drawn += strips

    # gate straps and dummy heads
    near = {"top": max(top + POLY_TO_ACTIV, high + METAL1_SPACE), "bottom": min(bottom - POLY_TO_ACTIV, low - METAL1_SPACE)}
    far = {"top": near["top"] + CONTACTED, "bottom": near["bottom"] - CONTACTED}

    def head(side, left, right):
        widen = snap_up(max(0, CONTACTED - (right - left)) / 2)
        return contacted_poly(cell, left - widen, min(near[side], far[side]), right + widen, max(near[side], far[side]))

    straps = [head(side, gates[dummies], gates[dummies + fingers - 1] + l) for side in sides]
    dummy_heads = [head(sides[0], left, left + l) for left in (gates[0], gates[-1])] if dummies else []
    for index, left in enumerate(gates):
        joined = sides[:1] if dummies and index in (0, count - 1) else sides
        upper = far["top"] if "top" in joined else y + finger + POLY_ENDCAP
        lower = far["bottom"] if "bottom" in joined else y - POLY_ENDCAP
        drawn.append(rect(cell, GATPOLY, left, lower, left + l, upper))
    drawn += straps + dummy_heads

    # implant and well
    if model == "sg13_lv_pmos":
        diffusion = outline(drawn[:len(columns) + 1] if narrow else drawn[:1])
        for layer, grow in [(PSD, PSD_OVER_GATE)] + [(NWELL, NWELL_OVER_ACTIV)] * well:
            drawn.append(rect(cell, layer, diffusion[0] - grow, diffusion[1] - grow, diffusion[2] + grow, diffusion[3] + grow))

    real = strips[dummies:dummies + fingers + 1]
    box = outline(drawn)
    found = {"source": real[0::2], "drain": real[1::2], "gate": straps, "box": box,
             "size": (snap(box[2] - box[0]), snap(box[3] - box[1]))}
    if dummies:
        found.update(dummy_gate=dummy_heads, dummy_sd=[strips[0], strips[-1]])
    return found


def tie(cell, kind, x, y, length, vertical=False):
    """Substrate tie (kind "p", in pSD) or n-well tie (kind "n", in its own NWell) with the lower
    left of its Activ at (x, y). Returns its Metal1 box ("metal") and its outline ("box")."""
    width, height = (CONTACTED, length) if vertical else (length, CONTACTED)
    diffusion = rect(cell, ACTIV, x, y, x + width, y + height)
    contact_line(cell, x + CONT_IN_ACTIV, y + CONT_IN_ACTIV, x + width - CONT_IN_ACTIV, y + height - CONT_IN_ACTIV)
    metal = rect(cell, METAL1, x, y, x + width, y + height)
    if kind == "p":
        grow = [PSD_OVER_TIE] * 2
        short = PSD_AREA / (CONTACTED + 2 * PSD_OVER_TIE) - length - 2 * PSD_OVER_TIE
        grow[not vertical] += snap_up(max(0, short) / 2)
        outer = rect(cell, PSD, x - grow[1], y - grow[0], x + width + grow[1], y + height + grow[0])
    else:
        outer = rect(cell, NWELL, x - NWELL_OVER_TIE, y - NWELL_OVER_TIE,
                     x + width + NWELL_OVER_TIE, y + height + NWELL_OVER_TIE)
    return {"metal": metal, "box": outline([diffusion, outer])}


def via1(cell, x, y):
    """Via1 centred at (x, y) with Metal1 and Metal2 pads; returns the pad box."""
    half = VIA1_SIZE / 2
    rect(cell, VIA1, x - half, y - half, x + half, y + half)
    rect(cell, METAL2, x - half - VIA1_ENDCAP, y - half - VIA1_ENDCAP, x + half + VIA1_ENDCAP, y + half + VIA1_ENDCAP)
    return rect(cell, METAL1, x - half - VIA1_ENDCAP, y - half - VIA1_ENDCAP, x + half + VIA1_ENDCAP, y + half + VIA1_ENDCAP)


def label(cell, text, x, y):
    """Port label on Metal1 pin text, for the top cell."""
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=METAL1_TEXT[0], texttype=METAL1_TEXT[1]))
