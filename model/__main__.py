"""make model: fit the model on mismatch samples at one corner, then calibrate 10,000 model parts.

Every figure printed here comes from the model, whose parameters come from block runs on the schematic
(or on the extracted core, with --netlists).
"""

import argparse
import json
import sys
from multiprocessing import Pool
from pathlib import Path

import numpy as np

from model import equations, fit, population
from sikomp import bench, spice, trip

ROOT = spice.ROOT
PARTS = 10_000
SEED = 2026
OVERDRIVES_V = np.geomspace(0.1e-3, 2e-3, 14)


def fit_sample(job):
    corner, vcm, seed, folder, netlists = job
    setup = bench.standalone(corner, seed=seed, folder=folder, vcm=vcm)
    if netlists:
        setup.netlists = netlists + bench.schematics_missing_from("\n".join(Path(n).read_text() for n in netlists))
    body = bench.fixture(bench.swept_inputs(), trim_code=equations.RESET_CODE, first_edge_ns=trip.FIRST_EDGE_NS)
    body += fit.TEST_SOURCE
    log = bench.run(setup, bench.deck(setup, "model parameters", body + f".control\n{fit.control(setup.vdd)}.endc\n"),
                    "fit")
    return fit.from_run(log, setup.folder)


def plot(residuals, rates, title, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6, 4.2), dpi=100)
    axis.hist(residuals * 1e3, bins=60, color="tab:blue")
    axis.set_xlabel("residual offset (mV)")
    axis.set_ylabel(f"parts of {len(residuals):,}")
    axis.set_title(f"Residual after calibration, from the model\n{title}", fontsize=8)
    figure.tight_layout()
    figure.savefig(folder / "model-residual.png")

    figure, axis = plt.subplots(figsize=(6, 4.2), dpi=100)
    axis.loglog(OVERDRIVES_V * 1e3, rates, marker="o", markersize=3)
    axis.set_xlabel("overdrive (mV)")
    axis.set_ylabel("chance of a wrong decision")
    axis.grid(True, which="both", alpha=0.3)
    axis.set_title(f"Decision errors after calibration, from the model\n{title}", fontsize=8)
    figure.tight_layout()
    figure.savefig(folder / "model-errors.png")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--vcm", type=float, default=0.25)
    parser.add_argument("--samples", type=int, default=8, help="mismatch samples fitted, seeds 1 to N")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--netlists", nargs="*", default=[], help="extracted netlists to use in place of schematics")
    parser.add_argument("--out", default=None)
    args = parser.parse_args(argv)

    out = Path(args.out or ROOT / "build/model" / args.corner).resolve()
    out.mkdir(parents=True, exist_ok=True)
    netlists = [str(Path(n).resolve()) for n in args.netlists]
    jobs = [(args.corner, args.vcm, seed, out / f"sample{seed}", netlists) for seed in range(1, args.samples + 1)]
    with Pool(args.jobs) as pool:
        samples = pool.map(fit_sample, jobs)

    netlist = "extracted core" if netlists else "schematic"
    print(f"# model of Sikomp at {args.corner}, Vcm {args.vcm:g} V, fitted on {args.samples} mismatch samples ({netlist})")
    print("# every figure below comes from the model, not from a transistor run")
    for seed, p in zip(range(1, args.samples + 1), samples):
        code, half = equations.search(p)
        print(f"sample {seed}: offset {p.offset_v * 1e3:+.3f} mV, gm_in {p.gm_in_s * 1e6:.1f} uS, "
              f"unit step {p.bit_currents_a[0] / p.gm_in_s * 1e3:.3f} mV, clocked share {p.clocked_share:.3f}, "
              f"sigma_n {p.sigma_n_v * 1e6:.0f} uV, "
              f"code {code}, residual {equations.trip_point(p, code, half) * 1e3:+.3f} mV")

    moments = population.spread(samples)
    rng = np.random.default_rng(SEED)
    parts = population.draw(moments, PARTS, rng)
    residuals = population.calibrate(parts, rng)
    sigma_n = moments["sigma_n_v"][0]
    rates = population.error_rate(residuals, sigma_n, OVERDRIVES_V)

    print(f"model_parts = {PARTS}")
    print(f"model_residual_sigma_mv = {residuals.std() * 1e3:.4f}")
    print(f"model_residual_worst_mv = {np.abs(residuals).max() * 1e3:.4f}")
    print(f"model_residual_over_limit = {int(np.sum(np.abs(residuals) > 1.5e-3))}")
    print(f"model_sigma_n_uv = {sigma_n * 1e6:.1f}")
    for v, rate in zip(OVERDRIVES_V, rates):
        print(f"model error rate at {v * 1e3:.3f} mV = {rate:.3e}")

    title = (f"{PARTS:,} parts fitted at {args.corner}, Vcm {args.vcm:g} V, on {args.samples} samples of the {netlist}\n"
             f"python3 -m model --corner {args.corner} --vcm {args.vcm:g} --samples {args.samples}"
             f"{' --netlists (preamp, latch, trim DAC)' if netlists else ''}")
    record = {"corner": args.corner, "vcm": args.vcm, "samples": args.samples, "netlist": netlist, "title": title,
              "residuals_v": residuals.tolist(), "overdrives_v": OVERDRIVES_V.tolist(), "error_rate": rates.tolist(),
              "sigma_n_v": sigma_n}
    (out / "model.json").write_text(json.dumps(record))
    plot(residuals, rates, title, out)
    print(f"# plots and data in {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
