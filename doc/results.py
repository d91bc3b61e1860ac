#!/usr/bin/env python3
"""Writes the results table and the hysteresis table of doc/datasheet.md from a sign-off run's values.

Usage: python3 doc/results.py [build/signoff/sikomp/spec/values.csv] [run label]
Each table goes between its two marker lines in the datasheet, and says which run it comes from.
"""

import csv
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DATASHEET = ROOT / "doc/datasheet.md"
BEGIN = "<!-- results table: written by doc/results.py -->"
END = "<!-- end of results table -->"
CONFIGS = [ROOT / "signoff/sikomp.limits.toml", ROOT / "signoff/sikomp.toml"]
# The sign-off tool labels every row "schematic" while bias, clamp and SR latch are undrawn; the
# preamp, latch and trim DAC in these runs are extracted. Rows of the logic simulate no netlist.
NETLIST = {"schematic": "extracted core", "extracted": "extracted"}
NO_NETLIST = {"logic": "RTL, no corner", "flow": "routed logic, its own Liberty corners"}


def rows():
    specs, corners = {}, []
    for path in CONFIGS:
        config = tomllib.loads(path.read_text())
        for spec in config.get("spec", []):
            specs[spec["name"]] = spec
        corners += [corner["name"] for corner in config.get("corner", [])]
    return specs, corners


def read_values(path):
    with open(path, newline="") as handle:
        table = list(csv.DictReader(handle))
    if not table or set(table[0]) != {"row", "where", "value", "unit", "netlist"}:
        raise ValueError(f"{path}: not a values table of the sign-off tool")
    return table


def margin(spec, value):
    """Distance to the nearer bound, positive when the value is inside."""
    sides = []
    if "min" in spec:
        sides.append(value - spec["min"])
    if "max" in spec:
        sides.append(spec["max"] - value)
    if not sides:
        raise ValueError(f"row {spec['name']} has no bound")
    return min(sides)


def limit_text(spec):
    unit = spec.get("unit", "")
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g} {unit}".strip()
    if "min" in spec:
        return f">= {spec['min']:g} {unit}".strip()
    return f"<= {spec['max']:g} {unit}".strip()


def number(value):
    return f"{value:.4g}" if abs(value) < 1000 else f"{value:,.0f}"


def netlist_of(row, label):
    if label == "configured":
        for prefix, text in NO_NETLIST.items():
            if row.startswith(prefix):
                return text
    return NETLIST.get(label, label)


def table(values, specs, corners=()):
    groups = {}
    for entry in values:
        if entry["row"] not in specs:
            raise ValueError(f"row {entry['row']} is in no configuration")
        value = float(entry["value"])
        if not math.isfinite(value):
            raise ValueError(f"row {entry['row']} at {entry['where']}: no number")
        corner = entry["where"].split()[0]
        groups.setdefault((entry["row"], corner), []).append((value, entry["netlist"]))

    lines = ["| Row | Corner | Runs | Result | Limit | Worst margin | Netlist |", "|---|---|---|---|---|---|---|"]
    order, corners = list(specs), list(corners)

    def place(item):
        (row, corner), _ = item
        return order.index(row), corners.index(corner) if corner in corners else len(corners), corner

    for (row, corner), found in sorted(groups.items(), key=place):
        spec = specs[row]
        numbers = [value for value, _ in found]
        low, high = min(numbers), max(numbers)
        result = number(low) if low == high else f"{number(low)} to {number(high)}"
        worst = min(margin(spec, value) for value in numbers)
        name = f"{row} (stretch)" if spec.get("stretch") else row
        netlists = sorted({netlist_of(row, netlist) for _, netlist in found})
        if "no corner" in netlists[0] or "Liberty" in netlists[0]:
            corner = "-"
        unit = f" {spec['unit']}" if spec.get("unit") else ""
        lines.append(f"| {name} | {corner} | {len(numbers)} | {result}{unit} | {limit_text(spec)} | "
                     f"{number(worst)} | {', '.join(netlists)} |")
    return lines


HYSTERESIS_BEGIN = "<!-- hysteresis table: written by doc/results.py -->"
HYSTERESIS_END = "<!-- end of hysteresis table -->"
WIDTH_ROWS = {1: "hysteresis_width_1", 2: "hysteresis_width_2", 3: "hysteresis_width_3"}
NOMINAL_MV = {1: 5.2, 2: 10.4, 3: 20.8}


def hysteresis_table(values, corners=()):
    """Width at HYST 1 to 3 and the centre against the trip point, a line for each corner."""
    found = {}
    for entry in values:
        if entry["row"] in WIDTH_ROWS.values() or entry["row"] == "hysteresis_centre":
            value = float(entry["value"])
            if not math.isfinite(value):
                raise ValueError(f"row {entry['row']} at {entry['where']}: no number")
            key = (entry["row"], entry["where"].split()[0])
            if key in found:
                raise ValueError(f"row {entry['row']} has two values at {key[1]}")
            found[key] = value
    names = sorted({corner for _, corner in found}, key=lambda c: corners.index(c) if c in corners else len(corners))
    if not names:
        raise ValueError("no hysteresis rows in the values")
    lines = ["| Corner | " + " | ".join(f"HYST {h} (nominal {NOMINAL_MV[h]:g} mV)" for h in WIDTH_ROWS)
             + " | Centre against the trip point |", "|---|---|---|---|---|"]
    for corner in names:
        try:
            cells = [f"{found[(row, corner)]:.1f} mV" for row in WIDTH_ROWS.values()]
            centre = found[("hysteresis_centre", corner)]
        except KeyError as missing:
            raise ValueError(f"{corner}: no value for {missing.args[0][0]}")
        lines.append(f"| {corner} | " + " | ".join(cells) + f" | {centre:+.2f} mV |")
    return lines


def replace_between(text, begin, end, lines):
    if text.count(begin) != 1 or text.count(end) != 1:
        raise SystemExit(f"{DATASHEET} needs exactly one pair of markers {begin}")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return head + "\n".join([begin, *lines, end]) + tail


def main(argv):
    source = Path(argv[1]) if len(argv) > 1 else ROOT / "build/signoff/sikomp/spec/values.csv"
    label = argv[2] if len(argv) > 2 else str(source)
    specs, corners = rows()
    values = read_values(source)
    text = DATASHEET.read_text()
    lines = ["", f"Generated by doc/results.py from {label}. A negative margin is a miss.", ""]
    text = replace_between(text, BEGIN, END, lines + table(values, specs, corners) + [""])
    lines = ["", f"Generated by doc/results.py from {label}.", ""]
    text = replace_between(text, HYSTERESIS_BEGIN, HYSTERESIS_END, lines + hysteresis_table(values, corners) + [""])
    DATASHEET.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
