"""Calibrated offset drift: calibrate at 25 C, hold the trim code, and find the trip point at 25, -40 and 85 C."""

import math
import re
import sys
import time

from sikomp import bench, trip

CALIBRATION_C = 25
ENDS_C = (-40, 85)
# nine halvings of +-10 mV leave 0.04 mV, as the calibration bench's residual search does
SEARCH_V = 10e-3
STEPS = 9
# a trip point at an end of the window is searched again, once, over four times the window
WIDE_SEARCH_V = 40e-3
WIDE_STEPS = 11

_TEMP_LINE = re.compile(r"^[ \t]*\.temp\b.*$", re.I | re.M)
_TEMP_OPTION = re.compile(r"^[ \t]*\.options?\b.*\btemp\s*=", re.I | re.M)


def at_temperature(header, temp_c):
    """The model header with its one `.temp` line set to temp_c and nothing else changed.

    The mismatch sample follows the seed and the order of the devices, so the same deck at another
    temperature still draws the same sample."""
    found = _TEMP_LINE.findall(header)
    if len(found) != 1:
        raise ValueError(f"the header has {len(found)} .temp lines, expected exactly one")
    words = found[0].split()
    if len(words) != 2 or not re.fullmatch(r"[-+]?\d+(\.\d*)?([eE][-+]?\d+)?", words[1]):
        raise ValueError(f"unreadable temperature line: {found[0].strip()!r}")
    if _TEMP_OPTION.search(header):
        raise ValueError("the header also sets temp in an .option line")
    return _TEMP_LINE.sub(f".temp {temp_c:g}", header)


def prefix(temp_c):
    """Search prefix for a temperature: trip_25, trip_m40, trip_85."""
    return f"trip_{'m' if temp_c < 0 else ''}{abs(int(temp_c))}"


def drift(trips, reference_c=CALIBRATION_C):
    """The largest change of the trip point from its value at reference_c, in the unit given."""
    if reference_c not in trips or len(trips) < 2:
        raise ValueError(f"need the trip point at {reference_c} C and at least one other: {sorted(trips)}")
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in trips.values()):
        raise ValueError(f"trip points must be finite numbers: {trips}")
    return max(abs(value - trips[reference_c]) for temp_c, value in trips.items() if temp_c != reference_c)


def read_trips(log, temps_c):
    """Trip points in volts by temperature from one session's log, and the temperatures found at a window end."""
    trips, at_end = {}, []
    for temp_c in temps_c:
        trips[temp_c], end = trip.parse(log, prefix(temp_c))
        if end:
            at_end.append(temp_c)
    return trips, at_end


def searches(temps_c, vdd, half_window_v, steps):
    """Control lines for one session that sets each temperature in turn and searches its trip point.

    `option temp` before an analysis gave the same operating point and trip point as a deck with
    that .temp line (design note "Drift bench"), and saves parsing the extracted core again."""
    lines = []
    for temp_c in temps_c:
        lines.append(f"option temp={temp_c:g}")
        lines.append(trip.control(-half_window_v, half_window_v, steps, vdd, prefix=prefix(temp_c)))
    return "\n".join(lines)


def held_code_deck(setup, code, half, temp_c, temps_c, half_window_v, steps):
    # The drift row names no common mode, so the header defines no vcm. The inputs take the bench's
    # value, as the calibration run does.
    inputs = [f"Vcm cm 0 {setup.vcm:g}", "Vvid vid 0 dc 0", "Einp srcp cm vid 0 0.5", "Einn srcn cm vid 0 -0.5"]
    body = bench.fixture(inputs, trim_code=code, half=half, first_edge_ns=trip.FIRST_EDGE_NS)
    body += ".control\n" + searches(temps_c, setup.vdd, half_window_v, steps) + ".endc\n"
    held = bench.Setup(**{**setup.__dict__, "header": at_temperature(setup.header, temp_c)})
    return bench.deck(held, f"trip points at code {code}, half {half}", body)


def trip_points(setup, code, half):
    """Trip points in volts at 25, -40 and 85 C with the code held, widening a search that ends at its window."""
    temps_c = (CALIBRATION_C,) + ENDS_C
    deck = held_code_deck(setup, code, half, CALIBRATION_C, temps_c, SEARCH_V, STEPS)
    trips, at_end = read_trips(bench.run(setup, deck, "trips"), temps_c)

    for temp_c in at_end:
        print(f"# warning: the trip point at {temp_c:g} C lies at an end of +-{SEARCH_V * 1e3:g} mV, "
              f"searching +-{WIDE_SEARCH_V * 1e3:g} mV")
        deck = held_code_deck(setup, code, half, temp_c, (temp_c,), WIDE_SEARCH_V, WIDE_STEPS)
        wide, still_at_end = read_trips(bench.run(setup, deck, f"{prefix(temp_c)}_wide"), (temp_c,))
        if still_at_end:
            print(f"# warning: the trip point at {temp_c:g} C lies beyond +-{WIDE_SEARCH_V * 1e3:g} mV")
            raise RuntimeError(f"no trip point within +-{WIDE_SEARCH_V * 1e3:g} mV at {temp_c:g} C")
        trips.update(wide)
    return trips


def main():
    setup = bench.setup_from_environment()
    setup.header = at_temperature(setup.header, CALIBRATION_C)

    # calibration at 25 C
    started = time.monotonic()
    _, code, half = bench.calibration_from_reset(setup)
    calibration_s = time.monotonic() - started
    print(f"trim_code = {code}")
    print(f"half_state = {half}")

    # trip points, code held
    started = time.monotonic()
    trips = trip_points(setup, code, half)
    for temp_c, value in trips.items():
        print(f"{prefix(temp_c)}_mv = {value * 1e3:.4f}")
    print(f"drift_mv = {drift(trips) * 1e3:.4f}")
    print(f"# calibration transient {calibration_s:.0f} s, trip searches {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
