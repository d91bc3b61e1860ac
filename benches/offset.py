"""Input offset before trim: trip point at the reset code, trim bits from sources."""

import sys

from sikomp import bench, spice, trip

RESET_CODE = 32
# The clocked trip point lies within a millivolt of the preamp's DC trip point (the latch term, -0.4 to
# -0.8 mV on the extracted core), so four halvings of +-4 mV about it leave 0.5 mV, which serves a limit
# of 25 mV. A search that ends at its window, or finds no DC trip point, is run again over +-32 mV.
DC_SWEEP = "dc vvid -0.04 0.04 0.001"
WINDOW_V = 4e-3
WINDOW_STEPS = 4
RANGE_V = 0.032
STEPS = 7


def centred_control(vdd):
    return "\n".join([DC_SWEEP, "let vout = v(xdut.outp) - v(xdut.outn)", "meas dc offset_dc when vout=0",
                      'echo "offset_dc_v = $&offset_dc"', 'set offset_centre = "$&offset_dc"',
                      trip.control(-WINDOW_V, WINDOW_V, WINDOW_STEPS, vdd, centre="offset_centre")])


def search(setup, control, name):
    body = bench.fixture(bench.swept_inputs(), trim_code=RESET_CODE, half=0, first_edge_ns=trip.FIRST_EDGE_NS)
    body += f".control\n{control}.endc\n"
    return bench.run(setup, bench.deck(setup, "offset at the reset code", body), name)


def offset(setup):
    """The trip point in volts, and whether it lies at an end of the full search."""
    try:
        value, at_end = trip.parse(search(setup, centred_control(setup.vdd), "offset"))
        if not at_end:
            return value, False
        print(f"# no trip point within +-{WINDOW_V * 1e3:g} mV of the DC one, searching +-{RANGE_V * 1e3:g} mV")
    except spice.SpiceError:
        # ngspice stops the centred search with an error when the DC sweep finds no trip point
        print(f"# no DC trip point within the sweep ({DC_SWEEP}), searching +-{RANGE_V * 1e3:g} mV")
    return trip.parse(search(setup, trip.control(-RANGE_V, RANGE_V, STEPS, setup.vdd), "offset_full"))


def main():
    setup = bench.setup_from_environment()
    value, at_end = offset(setup)
    if at_end:
        print(f"# trip point at an end of the +-{RANGE_V * 1e3:g} mV search, so the offset is at least that")
    print(f"offset_mv = {value * 1e3:.4f}")


if __name__ == "__main__":
    sys.exit(main())
