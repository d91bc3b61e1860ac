"""Preamp gain at the trip points of a part with 25 mV of offset either way.

The DC trip points at codes 0, 32 and 63 give the step, which picks the codes whose trip points lie
nearest +25 and -25 mV. The gain is taken by AC at each of those trip points, latch precharged."""

import sys

from sikomp import bench

TARGET_V = 0.025
WINDOW = "dc vvid -0.1 0.1 0.0005"


def nearest_codes(trip_low, trip_mid, trip_high, target_v=TARGET_V):
    """Codes whose trip points lie nearest +target and -target, from the trip points at codes 0, 32 and 63.

    A higher code lowers the trip point, so +target needs a code below 32."""
    step = (trip_low - trip_high) / 63
    if not step > 0:
        raise ValueError(f"the trip point must fall as the code rises, not move {-step * 63:+.3g} V from code 0 to 63")
    codes = [round(32 - (target_v - trip_mid) / step), round(32 + (target_v + trip_mid) / step)]
    if not all(0 <= code <= 63 for code in codes):
        raise ValueError(f"+-{target_v * 1e3:g} mV lies outside the trim reach: codes {codes}")
    return codes


def trip_lines(vdd, code, name):
    return [*bench.code_alters(code, vdd), WINDOW, "let vout = v(xdut.outp) - v(xdut.outn)",
            f"meas dc {name} when vout=0", f'echo "{name}_v = $&{name}"', f'set {name} = "$&{name}"']


def main():
    setup = bench.setup_from_environment()
    vdd = setup.vdd
    body = bench.fixture(bench.swept_inputs(), clock=False, trim_code=32)
    lines = [".control"]
    for code, name in ((0, "trip_code0"), (32, "trip_code32"), (63, "trip_code63")):
        lines += trip_lines(vdd, code, name)
    lines.append(".endc")
    log = bench.run(setup, bench.deck(setup, "trip points at codes 0, 32 and 63", body + "\n".join(lines) + "\n"), "trips")
    values = bench.spice.values(log)
    try:
        codes = nearest_codes(values["trip_code0_v"], values["trip_code32_v"], values["trip_code63_v"])
    except KeyError as missing:
        raise SystemExit(f"gain_trip: no trip point printed for {missing}")

    lines = [".control"]
    for code, name in zip(codes, ("plus", "minus")):
        lines += trip_lines(vdd, code, f"trip_{name}")
        lines += [f"alter vvid dc = $trip_{name}", "ac lin 1 1k 1k", "let gain = db(v(xdut.outp) - v(xdut.outn))",
                  f'echo "gain_{name}_db = $&gain"']
    lines.append(".endc")
    log = bench.run(setup, bench.deck(setup, "gain at the trip points of +-25 mV", body + "\n".join(lines) + "\n"), "gains")
    values = bench.spice.values(log)
    gains = []
    for code, name in zip(codes, ("plus", "minus")):
        if f"gain_{name}_db" not in values or f"trip_{name}_v" not in values:
            raise SystemExit(f"gain_trip: no gain printed at code {code}")
        print(f"code_{name} = {code}")
        print(f"trip_{name}_mv = {values[f'trip_{name}_v'] * 1e3:.3f}")
        print(f"gain_{name}_db = {values[f'gain_{name}_db']:.3f}")
        gains.append(values[f"gain_{name}_db"])
    print(f"gain_db = {min(gains):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
