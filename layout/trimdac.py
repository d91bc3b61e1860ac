"""Trim DAC layout for Sikomp, with every sink in one array inside a ring of dummies."""

import math
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "layout"), str(ROOT)]
from circuits import trimdac as schematic  # noqa: E402
from mos import (CONT_IN_ACTIV, CONT_SIZE, CONT_TO_GATE, CONTACTED, METAL1, METAL1_AREA, METAL1_SPACE,  # noqa: E402
                 METAL2, NWELL, NWELL_OVER_ACTIV, NWELL_OVER_TIE, VIA1, VIA1_ENDCAP, VIA1_SIZE, center, label,
                 mos, rect, snap, snap_up, tie)

VIA2 = (29, 0)
METAL3 = (30, 0)
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"


def microns(text):
    return float(text.rstrip("u"))


switch = dict(item.split("=") for item in schematic.SWITCH.split())
UNIT_W, UNIT_L, HALF_W = microns(schematic.UNIT_W), microns(schematic.UNIT_L), microns(schematic.HALF_W)
SWITCH_W, SWITCH_L = microns(switch["w"]), microns(switch["l"])
BITS = schematic.BITS

ACTIV_SPACE = 0.21          # Act.b
POLY_ENDCAP = 0.18          # Gat.c
WIRE = 0.2                  # Metal2 and Metal3 tracks, just enclosing a via (M2.c)
TRACK_PITCH = 0.41          # Mn.a plus Mn.b
PAD = VIA1_SIZE + 2 * VIA1_ENDCAP
STUB = 0.21                 # Metal1 wire into a via, 0.01 over it on both sides (V1.c)
WIDE_SPACE = 0.225          # Metal1 along a 0.3 um tie row (M1.e)
TIE_GAP = 0.35              # substrate tie to N+ diffusion, clears pSD.d with its 0.03 enclosure
RING_GAP = 0.4              # between ties, so that their pSD stays 0.31 apart (pSD.b)
WELL_TO_NDIFF = 0.31        # NW.d
PIN = 0.4                   # pin pads, above the minimum area of every metal

COLUMNS = 8
SPLIT = 2.2                 # extra gap in the middle, where an outn track meets an outp track
OUT_CLEAR = 1.5             # from an out track to the nearest control track
BUS_GAP = 0.5
OUT_BUS_SPACE = 3.0         # outn bus to outp bus, far enough that they barely couple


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
OUT_TAP = snap((SWITCH_NEAR - SWITCH_STRIP + SWITCH_FAR) / 2)
GATE_TAP = snap(SWITCH_FAR + METAL1_SPACE + CONTACTED / 2)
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
    """Role of each slot: ("unit", bit), ("half",), ("bleed", net) or None for a dummy.

    Slots go in pairs that are point reflections of each other about the array's centre, so every
    group of an even count is common-centroid. The MSB takes the first run of the spread order, the
    bleed units the next two, then the lower bits. The odd ones out (the LSB and the half unit, and
    the bleed units when BLEED_UNITS is odd) share pairs.
    """
    counts = [(("unit", BITS[0]), 2 ** BITS[0]), (("bleed", "outp"), schematic.BLEED_UNITS),
              (("bleed", "outn"), schematic.BLEED_UNITS)]
    counts += [(("unit", bit), 2 ** bit) for bit in BITS[1:]] + [(("half",), 1)]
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


def band_rect(layer, row, x0, x1, u0, u1):
    edge, sign = band_edge(row)
    y0, y1 = sorted((edge + sign * u0, edge + sign * u1))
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


def via(layer, x, y):
    rect(cell, layer, x - VIA1_SIZE / 2, y - VIA1_SIZE / 2, x + VIA1_SIZE / 2, y + VIA1_SIZE / 2)


def track(layer, x0, y0, x1, y1):
    """Wire from via centre to via centre, with the via endcap at both ends."""
    grow = VIA1_SIZE / 2 + VIA1_ENDCAP
    if x0 == x1:
        return rect(cell, layer, x0 - WIRE / 2, min(y0, y1) - grow, x0 + WIRE / 2, max(y0, y1) + grow)
    return rect(cell, layer, min(x0, x1) - grow, y0 - WIRE / 2, max(x0, x1) + grow, y0 + WIRE / 2)


def tap(x, row, depth, net, track_x):
    """Via1 from a Metal1 pad onto a Metal2 track, with a Metal2 jog when the track lies aside."""
    edge, sign = band_edge(row)
    y, track_x = snap(edge + sign * depth), snap(track_x)
    rect(cell, METAL1, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
    via(VIA1, x, y)
    if track_x != x:
        side = 1 if x > track_x else -1
        rect(cell, METAL2, min(track_x, x + side * PAD / 2), y - WIRE / 2, max(track_x, x + side * PAD / 2),
             y + WIRE / 2)
    taps.setdefault((track_x, net), []).append(y)


def control_name(role, kind):
    return f"{schematic.CONTROLS['half' if role[0] == 'half' else role[1]]}_{kind}"


def column_nets(column):
    """Nets of the column's left and right gaps, which are those of its left and right switch."""
    if (column + (column >= COLUMNS // 2)) % 2 == 0:
        return ("outn", "outp"), ("d", "b")
    return ("outp", "outn"), ("b", "d")


# x plan of a column. outp and outn run in the poly-free gaps between columns, away from the nbias
# gates, and the columns alternate so that each gap carries one net for both its neighbours. The
# switches sit at the column's ends and jog over to the gaps. The control tracks run down the middle.
gap_x = (snap(-ACTIV_SPACE / 2), snap(SINK_WIDTH + ACTIV_SPACE / 2))
switch_x = (snap(CONT_IN_ACTIV + CONT_SIZE + METAL1_SPACE + PAD / 2 - STRIP_EDGE),
            snap(PITCH_X + CONT_IN_ACTIV - METAL1_SPACE - PAD / 2 + STRIP_EDGE - SWITCH_WIDTH))
middle = snap(SINK_WIDTH / 2)
control_x = {}
for column in range(COLUMNS):
    roles = {role for (_, where), role in ROLES.items() if where == column and role and role[0] != "bleed"}
    _, kinds = column_nets(column)
    tracks = []
    for role in sorted(roles, key=lambda role: -role[1] if role[0] == "unit" else 1):
        if control_name(role, "d") not in tracks:
            tracks.append(control_name(role, "d"))
    for index, net in enumerate(tracks):
        offset = snap((index + 1) * TRACK_PITCH)
        assert middle - offset - gap_x[0] >= OUT_CLEAR, f"column {column} is full"
        control_x[(column, net[:-1] + kinds[0])] = snap(column_x(column) + middle - offset)
        control_x[(column, net[:-1] + kinds[1])] = snap(column_x(column) + middle + offset)

taps = {}
edge_left = snap(column_x(-1) - TIE_GAP - CONTACTED)
edge_right = snap(column_x(COLUMNS) + SINK_WIDTH + TIE_GAP)
ring_heads = []

for row in range(-1, ROWS + 1):
    edge, sign = band_edge(row)
    for column in range(-1, COLUMNS + 1):
        inside = 0 <= row < ROWS and 0 <= column < COLUMNS
        role = ROLES[(row, column)] if inside else None
        device = sink(row, column, HALF_W if role == ("half",) else UNIT_W)
        source, drain, head = device["source"][0], device["drain"][0], device["gate"][0]
        origin = column_x(column)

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

        # A bleed unit on the left gap's net is used the other way round, drain on the left.
        outs, kinds = column_nets(column)
        if role[0] == "bleed":
            side = outs.index(role[1])
            if side == 0:
                source, drain = drain, source
            to_depth(source, row, TIE_NEAR)
            to_depth(drain, row, BRIDGE[1])
            x = drain[0] + PAD / 2 if side == 0 else origin + switch_x[1] + SWITCH_WIDTH - STRIP_EDGE
            tap(x, row, sum(BRIDGE) / 2, role[1], origin + gap_x[side])
            continue
        to_depth(source, row, TIE_NEAR)

        # switch pair, outer strips to the out tracks and inner strips to the sink's drain
        pair = [mos(cell, NMOS, SWITCH_W, SWITCH_L, 1, x=origin + x,
                    y=snap(edge - SWITCH_FAR if sign < 0 else edge + SWITCH_NEAR),
                    gate="bottom" if sign < 0 else "top") for x in switch_x]
        for strip in (pair[0]["drain"][0], pair[1]["source"][0]):
            band_rect(METAL1, row, strip[0], strip[2], BRIDGE[0], SWITCH_NEAR)
        to_depth(drain, row, BRIDGE[1])
        band_rect(METAL1, row, pair[0]["drain"][0][0], drain[2], *BRIDGE)
        for strip, net, x in zip((pair[0]["source"][0], pair[1]["drain"][0]), outs, gap_x):
            tap(center(strip)[0], row, OUT_TAP, net, origin + x)

        # gate stubs in to the control tracks
        for switch_device, kind, side in zip(pair, kinds, (1, -1)):
            net = control_name(role, kind)
            x = control_x[(column, net)]
            gate = switch_device["gate"][0]
            end = x + side * PAD / 2
            band_rect(METAL1, row, min(end, gate[0]), max(end, gate[2]), GATE_TAP - STUB / 2, GATE_TAP + STUB / 2)
            tap(x, row, GATE_TAP, net, x)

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

# Every out track runs from the lowest tap of either net up to the higher bus, so that outp and
# outn have the same length of track.
out_bus_y = {"outn": snap(top + BUS_GAP), "outp": snap(top + BUS_GAP + OUT_BUS_SPACE)}
out_tracks = {net: sorted(x for x, name in taps if name == net) for net in out_bus_y}
out_low = min(min(taps[(x, net)]) for net, xs in out_tracks.items() for x in xs)
pin_x = snap(max(out_tracks["outp"] + out_tracks["outn"]) + 1.0)
for net, y in out_bus_y.items():
    for x in out_tracks[net]:
        track(METAL2, x, out_low, x, out_bus_y["outp"])
        via(VIA2, x, y)
    track(METAL3, out_tracks[net][0], y, pin_x, y)
    via(VIA2, pin_x, y)
    via(VIA1, pin_x, y)
    for layer in (METAL2, METAL1):
        rect(cell, layer, pin_x - PIN / 2, y - PIN / 2, pin_x + PIN / 2, y + PIN / 2)
    label(cell, net, pin_x, y)

# control buses below the array, one per driver output
controls = [f"{name}_{kind}" for name in [f"trim{bit}" for bit in BITS] + ["half"] for kind in ("d", "b")]
bus_y = {net: snap(bottom - BUS_GAP - index * TRACK_PITCH) for index, net in enumerate(controls)}
drops = {net: [] for net in controls}
for (column, net), x in control_x.items():
    via(VIA2, x, bus_y[net])
    track(METAL2, x, bus_y[net], x, max(taps[(x, net)]))
    drops[net].append(x)

# Drivers, two inverters a bit, each under a gap between columns where no control track comes
# down. The first inverter drives the _b net, the second the _d net.
assert len(controls) // 2 < COLUMNS
pmos_y = snap(CONTACTED + METAL1_SPACE + SWITCH_STRIP)
nmos_y = snap(pmos_y + SWITCH_W + 2 * METAL1_SPACE + CONTACTED)
assert nmos_y >= pmos_y + SWITCH_W + NWELL_OVER_ACTIV + WELL_TO_NDIFF
ptap_y = snap(nmos_y + SWITCH_W + SWITCH_STRIP + METAL1_SPACE)
y0 = snap(min(bus_y.values()) - WIRE / 2 - BUS_GAP - ptap_y - CONTACTED)
pmos_y, nmos_y, ptap_y = snap(y0 + pmos_y), snap(y0 + nmos_y), snap(y0 + ptap_y)
drain_x = snap(SWITCH_WIDTH - STRIP_EDGE)
driver_x = [snap(column_x(index + 1) - ACTIV_SPACE / 2 - drain_x - (SWITCH_WIDTH + ACTIV_SPACE) / 2)
            for index in range(len(controls) // 2)]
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

for net, xs in drops.items():
    track(METAL3, min(xs), bus_y[net], max(xs), bus_y[net])

# vdd tie row in the drivers' n-well, vss tie row across the block
well_x = (snap(driver_x[0] - 1.0), snap(driver_x[-1] + 2 * SWITCH_WIDTH + ACTIV_SPACE + 1.0))
rect(cell, NWELL, well_x[0], y0 - NWELL_OVER_TIE, well_x[1], pmos_y + SWITCH_W + NWELL_OVER_ACTIV)
vdd = tie(cell, "n", well_x[0] + NWELL_OVER_TIE, y0, well_x[1] - well_x[0] - 2 * NWELL_OVER_TIE)["metal"]
tie(cell, "p", edge_left + CONTACTED + RING_GAP, ptap_y, edge_right - edge_left - CONTACTED - 2 * RING_GAP)
rect(cell, METAL1, edge_left, ptap_y, edge_right + CONTACTED, ptap_y + CONTACTED)

# substrate ties down both sides, joined to every tie row and ring strap
for x in (edge_left, edge_right):
    vss = tie(cell, "p", x, ptap_y, top - ptap_y, vertical=True)["metal"]

for name, box in [("vdd", vdd), ("vss", vss), ("nbias", strap_lines[0])] + list(pins.items()):
    label(cell, name, *center(box))

output = ROOT / "build" / "gds" / "trimdac.gds"
output.parent.mkdir(parents=True, exist_ok=True)
library.write_gds(output)
