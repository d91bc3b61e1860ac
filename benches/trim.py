"""Trim reach: DC trip point of the preamp with its DAC at codes 0, mid and 63."""

import sys

from sikomp import bench, measure

CODES = {"low": 0, "mid": 32, "high": 63}
SWEEP = "dc vvid -0.1 0.1 0.0005"


def trim_sources():
    lines = []
    for bit in range(6):
        lines.append(f"Vtrim{bit} trim{bit} 0 {{(floor(code/{2 ** bit})-2*floor(code/{2 ** (bit + 1)}))*vdd}}")
    return "\n".join(lines) + "\nVhalf half 0 0\n"


def main():
    setup = bench.setup_from_environment()
    body = ".param code=32\n" + bench.fixture(bench.swept_inputs(), clock=False) + trim_sources()
    control = [".control"]
    for name, code in CODES.items():
        control += [f"alterparam code = {code}", "reset", SWEEP,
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
