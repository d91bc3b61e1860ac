"""Input offset before trim: trip point at the reset code, trim bits from sources."""

import sys

from sikomp import bench, trip

RESET_CODE = 32
# seven halvings of +-32 mV leave 0.5 mV, which serves a limit of 25 mV
RANGE_V = 0.032
STEPS = 7


def main():
    setup = bench.setup_from_environment()
    body = bench.fixture(bench.swept_inputs(), trim_code=RESET_CODE, half=0, first_edge_ns=trip.FIRST_EDGE_NS)
    body += ".control\n" + trip.control(-RANGE_V, RANGE_V, STEPS, setup.vdd) + ".endc\n"
    log = bench.run(setup, bench.deck(setup, "offset at the reset code", body), "offset")
    value, at_end = trip.parse(log)
    if at_end:
        print(f"# trip point at an end of the +-{RANGE_V * 1e3:g} mV search, so the offset is at least that")
    print(f"offset_mv = {value * 1e3:.4f}")


if __name__ == "__main__":
    sys.exit(main())
