"""Trim reach: DC trip point of the preamp with its DAC at codes 0, mid and 63."""

import sys

from sikomp import bench, measure

CODES = {"low": 0, "mid": 32, "high": 63}
# Windows of 1 mV points around each trip point; a trip point outside its window prints nothing and fails.
# The reach is about 35 to 50 mV, and the mid window covers the +-25 mV that the untrimmed offset may take.
SWEEPS = {"low": "dc vvid 0.012 0.1 0.001", "mid": "dc vvid -0.04 0.04 0.001", "high": "dc vvid -0.1 -0.012 0.001"}


def main():
    setup = bench.setup_from_environment()
    body = bench.fixture(bench.swept_inputs(), clock=False, trim_code=CODES["mid"])
    control = [".control"]
    for name, code in CODES.items():
        control += [*bench.code_alters(code, setup.vdd), SWEEPS[name],
                    "let vout = v(xdut.outp) - v(xdut.outn)",
                    f"meas dc trip_{name} when vout=0",
                    f'echo "trip_{name}_v = $&trip_{name}"']
    control.append(".endc")
    text = bench.deck(setup, "trim reach", body + "\n".join(control) + "\n")
    values = bench.spice.values(bench.run(setup, text, "trim"))
    try:
        trips = [values[f"trip_{name}_v"] for name in CODES]
    except KeyError as missing:
        raise SystemExit(f"trim: no trip point printed for {missing}")
    print(f"step_low_mv = {(trips[0] - trips[1]) * 1e3 / 32:.4f}")
    print(f"reach_mv = {measure.reach(*trips) * 1e3:.4f}")


if __name__ == "__main__":
    sys.exit(main())
