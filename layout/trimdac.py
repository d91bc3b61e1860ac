"""Trim DAC layout for Sikomp, with every sink in one array inside a ring of dummies."""

import math
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "layout"), str(ROOT)]
from circuits import trimdac as schematic  # noqa: E402
from mos import (ACTIV, CONT, CONT_IN_ACTIV, CONT_SIZE, CONT_TO_GATE, CONTACTED, GATPOLY, METAL1, METAL1_AREA,  # noqa: E402
                 METAL1_SPACE, METAL2, NWELL, NWELL_OVER_ACTIV, NWELL_OVER_TIE, POLY_TO_ACTIV, PSD, PSD_OVER_GATE, VIA1,
                 VIA1_ENDCAP, VIA1_SIZE, center, contacted_poly, label, mos, rect, snap, snap_up, tie)

VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
METAL4_TEXT = (50, 25)
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"


def microns(text):
    return float(text.rstrip("u"))


def sizes(text):
    return dict(item.split("=") for item in text.split())


UNIT_W, UNIT_L, HALF_W = microns(schematic.UNIT_W), microns(schematic.UNIT_L), microns(schematic.HALF_W)
SWITCH_W, SWITCH_L = (microns(sizes(schematic.SWITCH)[key]) for key in "wl")
DUMMY_W, DUMMY_L = (microns(sizes(schematic.DUMMY)[key]) for key in "wl")
BITS, GROUPS, HALVES = schematic.BITS, schematic.GROUPS, schematic.HALVES

ACTIV_SPACE = 0.21          # Act.b
POLY_ENDCAP = 0.18          # Gat.c
WIRE = 0.2                  # Metal2 to Metal4 tracks, just enclosing a via (Mn.c)
TRACK_PITCH = 0.41          # Mn.a plus Mn.b
PAD = VIA1_SIZE + 2 * VIA1_ENDCAP
OUT_PAD = snap_up(math.sqrt(METAL1_AREA))   # a lone pad on a contact with Via1 on it (M1.d)
ENDCAP = VIA1_SIZE / 2 + VIA1_ENDCAP    # via centre to the end of a wire
STACK = 0.39                # pad of a via stack on Metal2 or Metal3, above the 0.144 um2 of Mn.d
METAL_AREA = 0.144          # Mn.d
STUB = 0.21                 # Metal1 wire into a via, 0.01 over it on both sides (V1.c)
BAR = STUB                  # Metal1 joining a dummy's two out contacts, with a via on it
WIDE_SPACE = 0.225          # Metal1 along a 0.3 um tie row (M1.e)
TIE_GAP = 0.35              # substrate tie to N+ diffusion, clears pSD.d with its 0.03 enclosure
RING_GAP = 0.4              # between ties, so that their pSD stays 0.31 apart (pSD.b)
WELL_TO_NDIFF = 0.31        # NW.d

COLUMNS = 8
SPLIT = 2.2                 # extra gap in the middle, where an outn spine meets an outp spine
OUT_CLEAR = 1.5             # from an out spine to the nearest control track
# An out pad's sidewall capacitance to the sink's vss strip beside it falls steeply with the gap, so the
# pads keep 0.28 um from it rather than the 0.18 um of M1.b.
OUT_PAD_CLEAR = 0.28
BUS_GAP = 0.5
OUT_BUS_SPACE = 3.0         # outn bus to outp bus, far enough that they barely couple
GROUP_PITCH = 1.44          # group driver columns, one Metal2 lane between two columns' vias
LINE_GAP = 0.5              # vdd tie row to the first input line below the group drivers


def activ_width(length):
    return snap(length + 2 * CONT_TO_GATE + 2 * CONT_SIZE + 2 * CONT_IN_ACTIV)


SINK_WIDTH, SWITCH_WIDTH = activ_width(UNIT_L), activ_width(SWITCH_L)
PITCH_X = snap(SINK_WIDTH + ACTIV_SPACE)
SWITCH_STRIP = snap_up(max(0, METAL1_AREA / CONT_SIZE - SWITCH_W))     # lengthening of short strips in mos()
STRIP_EDGE = CONT_IN_ACTIV + CONT_SIZE / 2                                # diffusion edge to strip centre

# Depths into a row's band from the sink's edge: unit bridge, switches, their gate heads and the
# tie row, each one spacing clear of the one before.
BRIDGE = (CONT_IN_ACTIV, CONT_IN_ACTIV + CONT_SIZE)
SWITCH_NEAR = snap(BRIDGE[1] + METAL1_SPACE + SWITCH_STRIP)
SWITCH_FAR = snap(SWITCH_NEAR + SWITCH_W)
DUMMY_NEAR = snap(SWITCH_NEAR + (SWITCH_W - DUMMY_W) / 2)     # the dummy's narrow finger, centred on the switch
JOIN = (snap(SWITCH_NEAR - SWITCH_STRIP), snap(SWITCH_NEAR - SWITCH_STRIP + CONT_SIZE))
OUT_CONTACT = snap((SWITCH_NEAR + SWITCH_FAR) / 2)
BLEED_TAP = -STRIP_EDGE     # a bleed drain's contact, at the band-side end of its diffusion
GATE_TAP = snap(SWITCH_FAR + METAL1_SPACE + CONTACTED / 2)
DUMMY_ROUTE = snap(GATE_TAP - TRACK_PITCH)
DUMMY_SHIFT = 0.2           # the right dummy's Via2 set in from its gate, clear of the out spine
TIE_NEAR = snap(max(SWITCH_FAR + 2 * METAL1_SPACE + CONTACTED, GATE_TAP + STUB / 2 + WIDE_SPACE))
BAND = snap(TIE_NEAR + CONTACTED / 2)
PAIR = snap(2 * (BAND + UNIT_W + METAL1_SPACE + CONTACTED / 2))
assert SWITCH_NEAR - POLY_ENDCAP >= 2 * POLY_ENDCAP, "switch gates too close to the sink gates"

library = gdstk.Library(unit=1e-6, precision=1e-9)
cell = library.new_cell("trimdac")


# placement
def spread_order(rows, columns):
    """Slots in an order in which any run of them spreads evenly over the array."""
    row_bits, column_bits = math.ceil(math.log2(rows)), math.ceil(math.log2(columns))

    def key(slot):
        row = int(format(slot[0], f"0{row_bits}b")[::-1], 2)
        column = int(format(slot[1], f"0{column_bits}b")[::-1], 2)
        return sum(((row >> bit) & 1) << (2 * bit + 1) | ((column >> bit) & 1) << (2 * bit)
                   for bit in range(max(row_bits, column_bits)))

    return sorted(((row, column) for row in range(rows) for column in range(columns)), key=key)


def placement():
    """Role of each slot: ("unit", bit), ("half",), ("bleed", net), ("hysteresis", group, half) or None
    for a dummy.

    Slots go in pairs that are point reflections of each other about the array's centre, so every
    group of an even count is common-centroid. The MSB takes the first run of the spread order, the
    bleed units the next two, then the lower bits and the halves of the hysteresis groups. The odd
    ones out (the LSB and the half unit, and the bleed units when BLEED_UNITS is odd) share pairs.
    """
    counts = [(("unit", BITS[0]), 2 ** BITS[0]), (("bleed", "outp"), schematic.BLEED_UNITS),
              (("bleed", "outn"), schematic.BLEED_UNITS)]
    counts += [(("unit", bit), 2 ** bit) for bit in BITS[1:]]
    counts += [(("hysteresis", group, half), GROUPS[group] // len(HALVES))
               for group in sorted(GROUPS, reverse=True) for half in HALVES]
    counts += [(("half",), 1)]
    jobs = [(role, role) for role, count in counts for _ in range(count // 2)]
    odd = [role for role, count in counts if count % 2]
    jobs += list(zip(odd[0::2], odd[1::2]))
    rows = 2 * math.ceil(len(jobs) / COLUMNS)
    roles, pending = {}, iter(jobs)
    for slot in spread_order(rows, COLUMNS):
        if slot not in roles:
            mirror = (rows - 1 - slot[0], COLUMNS - 1 - slot[1])
            roles[slot], roles[mirror] = next(pending, (None, None))
    return rows, roles


ROWS, ROLES = placement()


# Even rows have their band below the sinks and odd rows above. Rows -1 and ROWS and columns -1
# and COLUMNS are the dummy ring.
def column_x(column):
    return snap(column * PITCH_X + SPLIT * (column >= COLUMNS // 2))


def band_edge(row):
    """The sink edge on the band side, and the direction into the band."""
    if row % 2 == 0:
        return snap(row // 2 * PAIR + BAND), -1
    return snap((row + 1) // 2 * PAIR - BAND), 1


def band_y(row, depth):
    edge, sign = band_edge(row)
    return snap(edge + sign * depth)


def band_rect(layer, row, x0, x1, u0, u1):
    y0, y1 = sorted((band_y(row, u0), band_y(row, u1)))
    return rect(cell, layer, x0, y0, x1, y1)


def to_depth(strip, row, depth):
    """Carries a strip in Metal1 from its band-side end to a depth in the band."""
    edge, sign = band_edge(row)
    end = strip[1] if sign < 0 else strip[3]
    return band_rect(METAL1, row, strip[0], strip[2], sign * (end - edge), depth)


def sink(row, column, width):
    # The strap side lines up with the unit's, so every gate head of a row pair sits on one line.
    edge, sign = band_edge(row)
    y = edge + UNIT_W - width if sign < 0 else edge - UNIT_W
    return mos(cell, NMOS, width, UNIT_L, 1, x=column_x(column), y=snap(y), gate="top" if sign < 0 else "bottom")


def bleed_sink(row, column, drain_left):
    """A bleed unit whose drain keeps one contact, at its band-side end, under the out tap.

    mos() covers every strip with Metal1, and all of a strip's Metal1 would count on the output, so the
    sink is drawn into a scratch cell and copied without its drain strip's contacts and Metal1.
    """
    edge, sign = band_edge(row)
    scratch = gdstk.Cell("scratch")
    device = mos(scratch, NMOS, UNIT_W, UNIT_L, 1, x=column_x(column), y=snap(edge if sign < 0 else edge - UNIT_W),
                 gate="top" if sign < 0 else "bottom")
    source, drain = device["source"][0], device["drain"][0]
    if drain_left:
        source, drain = drain, source
    for polygon in scratch.polygons:
        (x0, _), (x1, _) = polygon.bounding_box()
        if (polygon.layer, polygon.datatype) in (CONT, METAL1) and x0 > drain[0] - 1e-6 and x1 < drain[2] + 1e-6:
            continue
        cell.add(polygon)

    x = center(drain)[0]
    band_rect(CONT, row, drain[0], drain[2], -CONT_IN_ACTIV - CONT_SIZE, -CONT_IN_ACTIV)
    out_pad(row, x, BLEED_TAP)
    return source, x


def out_pad(row, x, depth):
    """The smallest Metal1 that takes a contact and a Via1 stacked on it, with the via."""
    band_rect(METAL1, row, x - OUT_PAD / 2, x + OUT_PAD / 2, depth - OUT_PAD / 2, depth + OUT_PAD / 2)
    via(VIA1, x, band_y(row, depth))


def band_switch(row, outer, direction, dummy=False):
    """A switch in a row's band, its gate head away from the sink, drawn from the contact column at outer
    going in direction (1 right, -1 left): the out contact, then with a dummy the dummy's gate and a
    second out contact, then the switch's gate and the inner strip.

    The out side carries only the Metal1 that its contacts and one Via1 need. Magic gives a dummy, whose
    source and drain share a net, a second terminal with no area, and ext2spice fills that terminal with
    the net's whole Metal1 area and perimeter, so every bit of Metal1 on outp and outn is simulated as
    junction. Under a dummy's gate the diffusion narrows to the dummy's width between full contact heads,
    as mos() draws a narrow finger, and one Metal1 bar joins its two out contacts.
    """
    def span(s0, s1):
        return (outer + s0, outer + s1) if direction > 0 else (outer + CONT_SIZE - s1, outer + CONT_SIZE - s0)

    def box(layer, s0, s1, u0, u1):
        return band_rect(layer, row, *span(s0, s1), u0, u1)

    def middle(s0, s1):
        return snap(sum(span(s0, s1)) / 2)

    dummy_poly = snap(CONT_SIZE + CONT_IN_ACTIV + POLY_TO_ACTIV)
    shared = snap(dummy_poly + DUMMY_L + CONT_IN_ACTIV + POLY_TO_ACTIV) if dummy else 0
    switch_poly = snap(shared + CONT_SIZE + CONT_TO_GATE)
    inner = snap(switch_poly + SWITCH_L + CONT_TO_GATE)
    finger = (DUMMY_NEAR, snap(DUMMY_NEAR + DUMMY_W))

    # diffusion and contacts
    box(ACTIV, shared - CONT_IN_ACTIV, inner + CONT_SIZE + CONT_IN_ACTIV, SWITCH_NEAR, SWITCH_FAR)
    if dummy:
        box(ACTIV, -CONT_IN_ACTIV, CONT_SIZE + CONT_IN_ACTIV, SWITCH_NEAR, SWITCH_FAR)
        box(ACTIV, 0, shared, *finger)
    for s in sorted({0, shared, inner}):
        box(CONT, s, s + CONT_SIZE, OUT_CONTACT - CONT_SIZE / 2, OUT_CONTACT + CONT_SIZE / 2)
    inner_strip = box(METAL1, inner, inner + CONT_SIZE, JOIN[0], SWITCH_FAR)

    # out Metal1 and its Via1, which sits at the outer end of a dummy's bar
    if dummy:
        box(METAL1, -VIA1_ENDCAP, shared + CONT_SIZE + VIA1_ENDCAP, OUT_CONTACT - BAR / 2, OUT_CONTACT + BAR / 2)
        x = middle(0, VIA1_SIZE)
        via(VIA1, x, band_y(row, OUT_CONTACT))
    else:
        x = middle(0, CONT_SIZE)
        out_pad(row, x, OUT_CONTACT)

    heads = []
    widen = snap_up((CONTACTED - SWITCH_L) / 2)
    gates = [(switch_poly, SWITCH_L, SWITCH_NEAR)]
    if dummy:
        gates.insert(0, (dummy_poly, DUMMY_L, finger[0]))
    for s, length, near in gates:
        box(GATPOLY, s, s + length, near - POLY_ENDCAP, GATE_TAP)
        x0, x1 = span(s, s + length)
        y0, y1 = sorted((band_y(row, GATE_TAP - CONTACTED / 2), band_y(row, GATE_TAP + CONTACTED / 2)))
        heads.append(contacted_poly(cell, x0 - widen, y0, x1 + widen, y1))
    return {"out_x": x, "inner": inner_strip, "gate": heads[-1:], "dummy_gate": heads[:-1]}


def via(layer, x, y):
    rect(cell, layer, x - VIA1_SIZE / 2, y - VIA1_SIZE / 2, x + VIA1_SIZE / 2, y + VIA1_SIZE / 2)


def track(layer, x0, y0, x1, y1):
    """Wire from via centre to via centre, with the via endcap at both ends."""
    if x0 == x1:
        return rect(cell, layer, x0 - WIRE / 2, min(y0, y1) - ENDCAP, x0 + WIRE / 2, max(y0, y1) + ENDCAP)
    return rect(cell, layer, min(x0, x1) - ENDCAP, y0 - WIRE / 2, max(x0, x1) + ENDCAP, y0 + WIRE / 2)


VIAS = {(METAL1, METAL2): VIA1, (METAL2, METAL3): VIA2, (METAL3, METAL4): VIA3}


def stack(x, y, layers):
    """Vias up through the given metals at one point, with a pad on each metal between them."""
    for lower, upper in zip(layers, layers[1:]):
        via(VIAS[(lower, upper)], x, y)
    for metal in layers[1:-1]:
        rect(cell, metal, x - STACK / 2, y - STACK / 2, x + STACK / 2, y + STACK / 2)


def jog(y, x0, x1):
    """A Metal2 wire from a via at x0 to a spine at x1. A short one runs on past the spine to the minimum
    area, where only the same net's jogs from the next column lie, so that it can stay one wire wide."""
    short = max(0, snap_up(METAL_AREA / WIRE) - abs(x1 - x0) - 2 * ENDCAP)
    x1 = x1 + short if x1 > x0 else x1 - short
    return rect(cell, METAL2, min(x0, x1) - ENDCAP, y - WIRE / 2, max(x0, x1) + ENDCAP, y + WIRE / 2)


def out_tap(x, row, depth, net, spine_x):
    """Metal2 jog from an out via to its spine, where a Via2 will go."""
    y, spine_x = band_y(row, depth), snap(spine_x)
    jog(y, x, spine_x)
    taps.setdefault((spine_x, net), set()).add(y)


def tap(x, row, depth, net, track_x):
    """Via1 from a Metal1 pad onto a Metal2 track, or onto a Metal2 jog to a spine that lies aside."""
    y, track_x = band_y(row, depth), snap(track_x)
    rect(cell, METAL1, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
    via(VIA1, x, y)
    if track_x != x:
        jog(y, x, track_x)
    taps.setdefault((track_x, net), set()).add(y)


def role_order(role):
    if role[0] == "unit":
        return 0, -role[1], ""
    return (1, 0, "") if role[0] == "half" else (2, -role[1], role[2])


def control_name(role, kind):
    if role[0] == "hysteresis":
        return f"{schematic.STEERING[role[1:]]}_{kind}"
    return f"{schematic.CONTROLS['half' if role[0] == 'half' else role[1]]}_{kind}"


def column_nets(column):
    """Nets of the column's left and right gaps, which are those of its left and right switch."""
    if (column + (column >= COLUMNS // 2)) % 2 == 0:
        return ("outn", "outp"), ("d", "b")
    return ("outp", "outn"), ("b", "d")


# x plan of a column. The outp and outn spines run over the poly-free gaps between columns, away from
# the nbias gates, and the columns alternate so that each gap carries one net for both its neighbours.
# The switches sit at the column's ends and jog over to the gaps. The control tracks run down the middle.
gap_x = (snap(-ACTIV_SPACE / 2), snap(SINK_WIDTH + ACTIV_SPACE / 2))
switch_x = (snap(CONT_IN_ACTIV + CONT_SIZE + OUT_PAD_CLEAR + OUT_PAD / 2 - STRIP_EDGE),
            snap(PITCH_X + CONT_IN_ACTIV - OUT_PAD_CLEAR - OUT_PAD / 2 + STRIP_EDGE - SWITCH_WIDTH))
middle = snap(SINK_WIDTH / 2)

control_x = {}
for column in range(COLUMNS):
    roles = {role for (_, where), role in ROLES.items() if where == column and role and role[0] != "bleed"}
    _, kinds = column_nets(column)
    tracks = []
    for role in sorted(roles, key=role_order):
        if control_name(role, "d") not in tracks:
            tracks.append(control_name(role, "d"))
    for index, net in enumerate(tracks):
        offset = snap((index + 1) * TRACK_PITCH)
        assert middle - offset - gap_x[0] >= OUT_CLEAR, f"column {column} is full"
        control_x[(column, net[:-1] + kinds[0])] = snap(column_x(column) + middle - offset)
        control_x[(column, net[:-1] + kinds[1])] = snap(column_x(column) + middle + offset)


def gate_stub(row, column, gate, net, side):
    """Metal1 from a switch's gate head along the gate line to its control track."""
    x = control_x[(column, net)]
    end = x + side * PAD / 2
    # A pad just beside the head would leave a notch above and below a thin stub, so fill it.
    gap = max(gate[0] - (x + PAD / 2), (x - PAD / 2) - gate[2])
    height = PAD if gap < METAL1_SPACE else STUB
    band_rect(METAL1, row, min(end, gate[0]), max(end, gate[2]), GATE_TAP - height / 2, GATE_TAP + height / 2)
    tap(x, row, GATE_TAP, net, x)


def dummy_gate(row, column, head, net, depth, shift):
    """Via1 on a dummy's gate head, Via2 shift along from it, and Metal3 at a depth across to the
    control track.

    The dummy takes the control of the other switch, whose track lies beyond its own switch's track,
    so its wire runs on Metal3 over the gate line that the switches' stubs use.
    """
    x = control_x[(column, net)]
    head_x, head_y = center(head)
    up_x, y = snap(head_x + shift), band_y(row, depth)
    via(VIA1, head_x, head_y)
    via(VIA2, up_x, head_y)
    # The Metal2 under the vias grows away from the track to its minimum area and no taller, to keep
    # clear of the out jog below it.
    low, high = min(head_x, up_x) - ENDCAP, max(head_x, up_x) + ENDCAP
    width = snap_up(METAL_AREA / CONTACTED)
    if high - low < width:
        low, high = (high - width, high) if x > head_x else (low, low + width)
    rect(cell, METAL2, low, head_y - CONTACTED / 2, high, head_y + CONTACTED / 2)
    track(METAL3, up_x, head_y, up_x, y)
    track(METAL3, up_x, y, x, y)
    via(VIA2, x, y)
    taps.setdefault((x, net), set()).add(y)


taps = {}
edge_left = snap(column_x(-1) - TIE_GAP - CONTACTED)
edge_right = snap(column_x(COLUMNS) + SINK_WIDTH + TIE_GAP)
ring_heads = []

for row in range(-1, ROWS + 1):
    edge, sign = band_edge(row)
    for column in range(-1, COLUMNS + 1):
        inside = 0 <= row < ROWS and 0 <= column < COLUMNS
        role = ROLES[(row, column)] if inside else None
        origin = column_x(column)

        # A bleed unit on the left gap's net is used the other way round, drain on the left.
        outs, kinds = column_nets(column)
        if role and role[0] == "bleed":
            side = outs.index(role[1])
            source, x = bleed_sink(row, column, side == 0)
            to_depth(source, row, TIE_NEAR)
            out_tap(x, row, BLEED_TAP, role[1], origin + gap_x[side])
            continue

        device = sink(row, column, HALF_W if role == ("half",) else UNIT_W)
        source, drain, head = device["source"][0], device["drain"][0], device["gate"][0]

        # ring dummies, all on vss
        if not inside:
            to_depth(source, row, TIE_NEAR)
            to_depth(drain, row, TIE_NEAR)
            ring_heads.append(head)
            continue

        # A dummy inside the array has its gate on the nbias line, so its strips go there too.
        if role is None:
            for strip in (source, drain):
                rect(cell, METAL1, strip[0], min(strip[3], head[3]), strip[2], max(strip[1], head[1]))
            continue

        to_depth(source, row, TIE_NEAR)

        # Switch pair, out contacts to the out spines and inner strips to the sink's drain. A hysteresis
        # unit has a dummy in each switch's diffusion, on the out side.
        hysteresis = role[0] == "hysteresis"
        pair = [band_switch(row, origin + switch_x[0] + CONT_IN_ACTIV, 1, hysteresis),
                band_switch(row, origin + switch_x[1] + SWITCH_WIDTH - CONT_IN_ACTIV - CONT_SIZE, -1, hysteresis)]
        if hysteresis:
            for device, kind, depth, shift in zip(pair, kinds[::-1], (DUMMY_ROUTE, GATE_TAP), (0, -DUMMY_SHIFT)):
                dummy_gate(row, column, device["dummy_gate"][0], control_name(role, kind), depth, shift)
        for device in pair:
            band_rect(METAL1, row, device["inner"][0], device["inner"][2], BRIDGE[0], SWITCH_NEAR)
        to_depth(drain, row, BRIDGE[1])
        band_rect(METAL1, row, pair[0]["inner"][0], drain[2], *BRIDGE)
        for device, net, x in zip(pair, outs, gap_x):
            out_tap(device["out_x"], row, OUT_CONTACT, net, origin + x)

        # gate stubs in to the control tracks
        for device, kind, side in zip(pair, kinds, (1, -1)):
            gate_stub(row, column, device["gate"][0], control_name(role, kind), side)

    # tie row on the band side of even rows, the top dummy row included
    if row % 2 == 0:
        y = snap(edge - BAND - CONTACTED / 2)
        tie(cell, "p", edge_left + CONTACTED + RING_GAP, y, edge_right - edge_left - CONTACTED - 2 * RING_GAP)
        rect(cell, METAL1, edge_left, y, edge_right + CONTACTED, y + CONTACTED)

# nbias line along each row pair, vss straps of the ring out to the edge ties
strap_lines = []
for index in range(ROWS // 2):
    y = snap(index * PAIR + PAIR / 2 - CONTACTED / 2)
    x0, x1 = column_x(0) + CONT_IN_ACTIV, column_x(COLUMNS - 1) + SINK_WIDTH - CONT_IN_ACTIV
    strap_lines.append(rect(cell, METAL1, x0, y, x1, y + CONTACTED))
for head in ring_heads:
    rect(cell, METAL1, edge_left if head[0] < column_x(0) else head[0], head[1],
         edge_right + CONTACTED if head[0] > column_x(0) else head[2], head[3])
top = max(head[3] for head in ring_heads)
bottom = min(head[1] for head in ring_heads)

# nbias trunk in Metal2 down the middle of column 0
trunk_x = snap(column_x(0) + middle)
for line in strap_lines:
    via(VIA1, trunk_x, center(line)[1])
track(METAL2, trunk_x, center(strap_lines[0])[1], trunk_x, center(strap_lines[-1])[1])

# Out spines in Metal3 over the gaps, every one from the lowest tap of either net to the highest. Each
# net's bus crosses the middle of the array on Metal4 from its first spine to its last, so that outp
# and outn carry the same wiring and no spine or bus runs on past its last tap. The pins are labels on
# the buses' right ends.
out_spines = {net: sorted(x for x, name in taps if name == net) for net in ("outn", "outp")}
out_ys = [y for net, xs in out_spines.items() for x in xs for y in taps[(x, net)]]
out_low, out_high = min(out_ys), max(out_ys)
out_bus_y = {"outn": snap((out_low + out_high - OUT_BUS_SPACE) / 2), "outp": snap((out_low + out_high + OUT_BUS_SPACE) / 2)}
for net, y in out_bus_y.items():
    for x in out_spines[net]:
        for tap_y in sorted(taps[(x, net)]):
            via(VIA2, x, tap_y)
        track(METAL3, x, out_low, x, out_high)
        via(VIA3, x, y)
    track(METAL4, out_spines[net][0], y, out_spines[net][-1], y)
    cell.add(gdstk.Label(net, (out_spines[net][-1], y), layer=METAL4_TEXT[0], texttype=METAL4_TEXT[1]))

# control buses below the array, one per driver output
controls = [f"{name}_{kind}" for name in [f"trim{bit}" for bit in BITS] + ["half"] for kind in ("d", "b")]
controls += [f"{schematic.STEERING[(group, half)]}_{kind}" for group in GROUPS for half in HALVES for kind in ("d", "b")]
bus_y = {net: snap(bottom - BUS_GAP - index * TRACK_PITCH) for index, net in enumerate(controls)}
drops = {net: [] for net in controls}
for (column, net), x in control_x.items():
    via(VIA2, x, bus_y[net])
    track(METAL2, x, bus_y[net], x, max(taps[(x, net)]))
    drops[net].append(x)

# Bit drivers, two inverters a bit, each under a gap between columns where no control track comes
# down. The first inverter drives the _b net, the second the _d net.
bit_drivers = len(BITS) + 1
assert bit_drivers < COLUMNS
pmos_y = snap(CONTACTED + METAL1_SPACE + SWITCH_STRIP)
nmos_y = snap(pmos_y + SWITCH_W + 2 * METAL1_SPACE + CONTACTED)
assert nmos_y >= pmos_y + SWITCH_W + NWELL_OVER_ACTIV + WELL_TO_NDIFF
ptap_y = snap(nmos_y + SWITCH_W + SWITCH_STRIP + METAL1_SPACE)
y0 = snap(min(bus_y.values()) - WIRE / 2 - BUS_GAP - ptap_y - CONTACTED)
pmos_y, nmos_y, ptap_y = snap(y0 + pmos_y), snap(y0 + nmos_y), snap(y0 + ptap_y)
head_y = snap(pmos_y + SWITCH_W + METAL1_SPACE + CONTACTED / 2)
drain_x = snap(SWITCH_WIDTH - STRIP_EDGE)
driver_x = [snap(column_x(index) - ACTIV_SPACE / 2 - drain_x - (SWITCH_WIDTH + ACTIV_SPACE) / 2)
            for index in range(bit_drivers)]
pins = {}
for x0, name in zip(driver_x, controls[0::2]):
    name = name[:-2]
    stages = []
    for stage, kind in enumerate("bd"):
        x = snap(x0 + stage * (SWITCH_WIDTH + ACTIV_SPACE))
        pfet = mos(cell, PMOS, SWITCH_W, SWITCH_L, 1, x=x, y=pmos_y, gate="top")
        nfet = mos(cell, NMOS, SWITCH_W, SWITCH_L, 1, x=x, y=nmos_y, gate="bottom")
        rect(cell, METAL1, pfet["source"][0][0], y0 + CONTACTED, pfet["source"][0][2], pfet["source"][0][1])
        rect(cell, METAL1, nfet["source"][0][0], nfet["source"][0][3], nfet["source"][0][2], ptap_y)
        out = center(pfet["drain"][0])[0]
        for strip in (pfet["drain"][0], nfet["drain"][0]):
            middle_y = center(strip)[1]
            rect(cell, METAL1, out - PAD / 2, middle_y - PAD / 2, out + PAD / 2, middle_y + PAD / 2)
            via(VIA1, out, middle_y)
        net = f"{name}_{kind}"
        track(METAL2, out, center(pfet["drain"][0])[1], out, bus_y[net])
        via(VIA2, out, bus_y[net])
        drops[net].append(out)
        stages.append((pfet, out))

    # input pin left of the first gate, _b net into the second gate
    gate = stages[0][0]["gate"][0]
    pins[name] = rect(cell, METAL1, x0 - 0.5, gate[1], gate[2], gate[3])
    x, y = snap(gate[2] + METAL1_SPACE + PAD / 2), center(gate)[1]
    rect(cell, METAL1, x - PAD / 2, gate[1], stages[1][0]["gate"][0][0], gate[3])
    via(VIA1, x, y)
    rect(cell, METAL2, stages[0][1] - WIRE / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)


# Group drivers beside the bit drivers. Each column is a PMOS below an NMOS with one gate head
# between them. An input comes from a Metal3 line below the block, up a Metal2 lane right of its
# column. An output goes up to its bus in Metal4, because the column tracks come down in Metal2.
def driver_column(x):
    pfet = mos(cell, PMOS, SWITCH_W, SWITCH_L, 1, x=x, y=pmos_y, gate="top")
    nfet = mos(cell, NMOS, SWITCH_W, SWITCH_L, 1, x=x, y=nmos_y, gate="bottom")
    return pfet, nfet


def to_vdd(strip):
    rect(cell, METAL1, strip[0], y0 + CONTACTED, strip[2], strip[1])


def to_vss(strip):
    rect(cell, METAL1, strip[0], strip[3], strip[2], ptap_y)


def strip_via(strip):
    x, y = center(strip)
    rect(cell, METAL1, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
    via(VIA1, x, y)
    return x, y


def lane(x):
    return snap(x + SWITCH_WIDTH + (GROUP_PITCH - SWITCH_WIDTH) / 2)


def gate_to_lane(gate, lane_x):
    """The gate head's Metal1 carried right along the head line to a Via1 over the lane."""
    rect(cell, METAL1, gate[0], gate[1], lane_x + PAD / 2, gate[3])
    via(VIA1, lane_x, head_y)


def input_line(gate, lane_x, net):
    gate_to_lane(gate, lane_x)
    track(METAL2, lane_x, head_y, lane_x, line_y[net])
    via(VIA2, lane_x, line_y[net])
    line_x[net].append(lane_x)


def riser(x, y, net):
    """Metal2 from an output's via up to the tie row, then Metal4 up to the output's bus."""
    top_y = snap(ptap_y + CONTACTED / 2)
    track(METAL2, x, y, x, top_y)
    stack(x, top_y, (METAL2, METAL3, METAL4))
    track(METAL4, x, top_y, x, bus_y[net])
    via(VIA3, x, bus_y[net])
    drops[net].append(x)


def inverter(x, net=None):
    """Inverter column whose output rises to net's bus; returns its devices and output x."""
    pfet, nfet = driver_column(x)
    to_vdd(pfet["source"][0])
    to_vss(nfet["source"][0])
    out, low = strip_via(pfet["drain"][0])
    _, high = strip_via(nfet["drain"][0])
    track(METAL2, out, low, out, high)
    if net:
        riser(out, low, net)
    return pfet, nfet, out


def nand(x, nets, output):
    """NAND of two columns, the first column's NMOS at the output; its output also drives the gate of
    the inverter column to its left, through that column's lane."""
    (first_p, first_n), (second_p, second_n) = driver_column(x), driver_column(snap(x + GROUP_PITCH))
    to_vdd(first_p["source"][0])
    to_vdd(second_p["drain"][0])
    to_vss(second_n["drain"][0])
    strip = first_p["drain"][0]
    rect(cell, METAL1, strip[0], strip[1], second_p["source"][0][2], strip[1] + CONT_SIZE)
    strip = first_n["drain"][0]
    rect(cell, METAL1, strip[0], strip[3] - CONT_SIZE, second_n["source"][0][2], strip[3])
    out, low = strip_via(first_p["drain"][0])
    _, high = strip_via(first_n["source"][0])
    inverter_lane = lane(snap(x - GROUP_PITCH))
    rect(cell, METAL2, inverter_lane - WIRE / 2, high - PAD / 2, out + PAD / 2, high + PAD / 2)
    track(METAL2, out, low, out, high)
    track(METAL2, inverter_lane, high, inverter_lane, head_y)
    for left, column, net in zip((x, snap(x + GROUP_PITCH)), (first_p, second_p), nets):
        input_line(column["gate"][0], lane(left), net)
    riser(out, low, output)
    return second_p["gate"][0]


group_start = snap(driver_x[-1] + 2 * SWITCH_WIDTH + ACTIV_SPACE + GROUP_PITCH - SWITCH_WIDTH)
inputs = ["ct_b", "ct"] + [f"group{group}" for group in GROUPS]
line_y = {net: snap(y0 - LINE_GAP - index * TRACK_PITCH) for index, net in enumerate(inputs)}
line_x = {net: [] for net in inputs}

# ct inverter, its input from the ct line and its output down to the ct_b line
pfet, nfet, out = inverter(group_start)
input_line(pfet["gate"][0], lane(group_start), "ct")
track(METAL2, out, center(nfet["drain"][0])[1], out, line_y["ct_b"])
via(VIA2, out, line_y["ct_b"])
line_x["ct_b"].append(out)
pins["ct"] = pfet["gate"][0]

# per group and half: inverter, then the NAND whose output feeds it
x = snap(group_start + GROUP_PITCH)
for group in GROUPS:
    for half in HALVES:
        steer = schematic.STEERING[(group, half)]
        nand_out, inverted = (f"{steer}_d", f"{steer}_b") if half == "a" else (f"{steer}_b", f"{steer}_d")
        pfet, _, _ = inverter(x, inverted)
        gate_to_lane(pfet["gate"][0], lane(x))
        enable = nand(snap(x + GROUP_PITCH), (schematic.DRIVER_CT[half], f"group{group}"), nand_out)
        if half == "a":
            pins[f"group{group}"] = enable
        x = snap(x + 3 * GROUP_PITCH)
group_end = snap(x - GROUP_PITCH + SWITCH_WIDTH)

# one pSD over the group drivers' PMOS row, whose columns stand too far apart for their own to merge,
# joined to the bit drivers' pSD
rect(cell, PSD, driver_x[-1], pmos_y - PSD_OVER_GATE, group_end + PSD_OVER_GATE, pmos_y + SWITCH_W + PSD_OVER_GATE)

for net, y in line_y.items():
    track(METAL3, min(line_x[net]), y, max(line_x[net]), y)
for net, xs in drops.items():
    track(METAL3, min(xs), bus_y[net], max(xs), bus_y[net])

# vdd tie row in the drivers' n-well, vss tie row across the block
block_right = max(edge_right, snap(group_end + TIE_GAP))
well_x = (snap(driver_x[0] - 1.0), snap(group_end + 1.0))
rect(cell, NWELL, well_x[0], y0 - NWELL_OVER_TIE, well_x[1], pmos_y + SWITCH_W + NWELL_OVER_ACTIV)
vdd = tie(cell, "n", well_x[0] + NWELL_OVER_TIE, y0, well_x[1] - well_x[0] - 2 * NWELL_OVER_TIE)["metal"]
tie(cell, "p", edge_left + CONTACTED + RING_GAP, ptap_y, edge_right - edge_left - CONTACTED - 2 * RING_GAP)
if block_right > edge_right + CONTACTED + 2 * RING_GAP:
    tie(cell, "p", edge_right + CONTACTED + RING_GAP, ptap_y, block_right - edge_right - CONTACTED - RING_GAP)
rect(cell, METAL1, edge_left, ptap_y, block_right + CONTACTED, ptap_y + CONTACTED)

# substrate ties down both sides, joined to every tie row and ring strap
for x in (edge_left, edge_right):
    vss = tie(cell, "p", x, ptap_y, top - ptap_y, vertical=True)["metal"]

for name, box in [("vdd", vdd), ("vss", vss), ("nbias", strap_lines[0])] + list(pins.items()):
    label(cell, name, *center(box))

output = ROOT / "build" / "gds" / "trimdac.gds"
output.parent.mkdir(parents=True, exist_ok=True)
library.write_gds(output)
