"""Trip point of the clocked comparator by bisection on the differential input, in one ngspice session."""

import re

# One rising edge at 1 ns decides, and OUT is read 3 ns later. The operating point is taken with the clock
# low, so the latch starts precharged, the preamp settled and the SR latch low (bench.fixture's .ic).
# A SR latch left at its metastable operating point resolves while the latch decides and moved the decision
# by up to 2.5 mV at slow_hot (doc/notes/sr-latch-start.md).
FIRST_EDGE_NS = 1
SAMPLE_NS = 4
STOP_NS = 4.5
# OUT within this fraction of VDD from mid-supply at the read-out is no decision
UNDECIDED = 0.3


def control(low_v, high_v, steps, vdd, source="vvid", prefix="trip", max_step="100p", centre=None):
    """ngspice control lines that bisect the DC value of a differential input source between low_v and
    high_v, printing PREFIX_v at the end. The source is set by alter, which needs no reset.

    The deck's clock must rise first at FIRST_EDGE_NS (bench.fixture's first_edge_ns), and OUT must start
    low (bench.fixture's initial condition); parse() fails otherwise.
    A decision high means the comparator read the input as above its trip point, so the trip lies below.
    centre, where given, names an ngspice variable (set, not let) holding a voltage, and the window
    then runs from centre + low_v to centre + high_v."""
    if not low_v < high_v or steps < 1:
        raise ValueError("bisection needs low < high and at least one step")
    if centre is None:
        window = f"set {prefix}_lo = {low_v:.9g}\nset {prefix}_hi = {high_v:.9g}\n"
        bounds = f"{low_v:.9g} {high_v:.9g}"
    else:
        window = (f"let {prefix}_low = ${centre} + ({low_v:.9g})\nlet {prefix}_high = ${centre} + ({high_v:.9g})\n"
                  f'set {prefix}_lo = "$&{prefix}_low"\nset {prefix}_hi = "$&{prefix}_high"\n'
                  f'set {prefix}_low_end = "$&{prefix}_low"\nset {prefix}_high_end = "$&{prefix}_high"\n')
        bounds = f"${prefix}_low_end ${prefix}_high_end"
    margin = UNDECIDED * vdd
    return window + f"""repeat {int(steps)}
  let {prefix}_mid = (${prefix}_lo + ${prefix}_hi) / 2
  set {prefix}_midv = "$&{prefix}_mid"
  alter {source} = ${prefix}_midv
  tran 0.1n {STOP_NS}n 0 {max_step}
  meas tran {prefix}_s find v(out) at={FIRST_EDGE_NS * 0.9:g}n
  meas tran {prefix}_q find v(out) at={SAMPLE_NS}n
  echo "{prefix}_start = $&{prefix}_s"
  if abs({prefix}_q - {vdd / 2:.6g}) < {margin:.6g}
    echo "{prefix}_undecided at ${prefix}_midv"
  end
  if {prefix}_q > {vdd / 2:.6g}
    set {prefix}_hi = "${prefix}_midv"
  else
    set {prefix}_lo = "${prefix}_midv"
  end
end
let {prefix}_final = (${prefix}_lo + ${prefix}_hi) / 2
echo "{prefix}_v = $&{prefix}_final"
echo "{prefix}_bounds = {bounds} {int(steps)}"
"""


def parse(log, prefix="trip"):
    """The trip point in volts, and whether it lies at an end of the searched range (so out of it).

    A search whose OUT was not low before an edge, or that read an undecided OUT, fails."""
    found = re.findall(rf"^{prefix}_v = (\S+)\s*$", log, re.M)
    bounds = re.findall(rf"^{prefix}_bounds = (\S+) (\S+) (\d+)\s*$", log, re.M)
    if len(found) != 1 or len(bounds) != 1:
        raise ValueError(f"trip search printed {len(found)} results and {len(bounds)} bounds for {prefix}")
    value = float(found[0])
    low, high, steps = float(bounds[0][0]), float(bounds[0][1]), int(bounds[0][2])
    starts = [float(x) for x in re.findall(rf"^{prefix}_start = (\S+)\s*$", log, re.M)]
    if len(starts) != steps:
        raise ValueError(f"{prefix}: {len(starts)} start states printed for {steps} steps")
    if max(abs(x) for x in starts) >= 0.05:
        raise ValueError(f"{prefix}: OUT was at {max(starts, key=abs):.3g} V before the edge, not low")
    undecided = re.findall(rf"^{prefix}_undecided at (\S+)", log, re.M)
    if undecided:
        raise ValueError(f"{prefix}: OUT undecided at the read-out for inputs {', '.join(undecided)} V")
    # the last interval is (high - low) / 2**steps wide, and an end's midpoint lies half of it inside
    width = (high - low) / 2 ** steps
    at_end = min(value - low, high - value) < 0.75 * width
    return value, at_end
