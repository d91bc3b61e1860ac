"""Power-down current: EN low and IREF off, clock low, the trim code held at its reset value, read at the
end of a 200 ns transient.

The logic is not in this figure: it is a part of the microcontroller's digital supply."""

import sys

from sikomp import bench


def main():
    setup = bench.setup_from_environment()
    body = bench.fixture(bench.swept_inputs(), clock=False, trim_code=32, en="0", iref="0")
    # a transient from the SR latch's defined state: an operating point may leave it metastable, and its
    # crowbar current would be the whole figure
    control = [".control", "tran 0.1n 200n 0 1n", "meas tran idd_avg avg i(vdd) from=150n to=200n",
               "let idd_na = -idd_avg * 1e9", 'echo "idd_na = $&idd_na"',
               "meas tran pbias_end find v(iref) at=200n", "meas tran nbias_end find v(xdut.nbias) at=200n",
               "meas tran out_end find v(out) at=200n", 'echo "pbias_v = $&pbias_end"', 'echo "nbias_v = $&nbias_end"',
               'echo "out_v = $&out_end"', ".endc"]
    log = bench.run(setup, bench.deck(setup, "power-down current", body + "\n".join(control) + "\n"), "powerdown")
    values = bench.spice.values(log)
    missing = [name for name in ("idd_na", "pbias_v", "nbias_v", "out_v") if name not in values]
    if missing:
        raise SystemExit(f"powerdown: no {', '.join(missing)} printed")
    vdd = setup.vdd
    # a bias line or OUT away from its rail means the power-down did not take
    if values["pbias_v"] < 0.9 * vdd or values["nbias_v"] > 0.1 * vdd or values["out_v"] > 0.1 * vdd:
        raise SystemExit(f"powerdown: pbias {values['pbias_v']:.3g} V, nbias {values['nbias_v']:.3g} V and OUT "
                         f"{values['out_v']:.3g} V are not at their power-down rails")
    print(f"idd_na = {values['idd_na']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
