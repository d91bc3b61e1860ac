"""Each block's shortest bench and the function bench at the crossings of the specification's ranges
that are no sign-off corner, on the extracted core (preamp, latch and trim DAC from build/extracted/)
with the other blocks as schematics. Writes the markdown table of doc/crossings.md."""

import argparse
import json
import os
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from sikomp import bench, spice

ROOT = bench.ROOT
CROSSINGS = ["slow_cold_high", "fast_hot", "skewed_cold", "fs_cold", "fs_hot", "fast_cold_wcs", "slow_hot_bcs"]
COMMON_MODES = [0.15, 0.35]

# bench, deck or command module, post module, the figure judged and its limits
BENCHES = [
    ("gain", "benches/gain.sp", None, "gain_db", 10, 14),
    ("noise", "benches/noise.sp", "benches.noise_post", "noise_uv", None, 400),
    ("delay", "benches/delay.sp", "benches.delay_post", "delay_ns", None, 4),
    ("trim", "benches.trim", None, "reach_mv", 25, None),
    ("recovery", "benches/recovery.sp", "benches.recovery_post", "correct_pct", 100, None),
    ("recovery", None, None, "error_pct", None, 20),
    ("function", "benches.function", None, "correct_pct", 100, None),
]


def run_one(job):
    """One bench at one crossing and common mode: its figures, or the reason it failed."""
    corner, vcm, name, source, post = job
    folder = ROOT / "build/run/crossings" / corner / f"{name}_{vcm:.2f}"
    try:
        setup = bench.standalone(corner, folder=folder, extracted=True)
        if source.endswith(".sp"):
            text = bench.plain_deck(setup, ROOT / source, vcm=vcm)
            figures = spice.values(bench.run(setup, text, "run"))
            if post:
                env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(setup.vdd), PYTHONPATH=str(ROOT))
                done = subprocess.run([sys.executable, "-m", post], cwd=ROOT, env=env, capture_output=True, text=True)
                if done.returncode:
                    raise RuntimeError(f"{post}: {done.stderr.strip().splitlines()[-1:]}")
                figures.update(spice.values(done.stdout))
        else:
            command = [sys.executable, "-m", source, "--corner", corner, "--vcm", str(vcm), "--folder", str(folder),
                       "--extracted"]
            done = subprocess.run(command, cwd=ROOT, env=dict(os.environ, PYTHONPATH=str(ROOT)),
                                  capture_output=True, text=True)
            if done.returncode:
                raise RuntimeError(f"{source}: {done.stderr.strip().splitlines()[-1:]}")
            figures = spice.values(done.stdout)
        return job, figures, None
    except Exception as error:  # a failed run is recorded in the table, not dropped
        return job, {}, f"{type(error).__name__}: {error}"[:200]


def verdict(value, low, high):
    if value is None:
        return "no figure"
    if (low is not None and value < low) or (high is not None and value > high):
        return "missed"
    return ""


def table(results):
    lines = ["| Crossing | Process | Supply (V) | Temperature (C) | Passives | Vcm (V) | Bench | Figure | Value | Limit |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    misses = []
    for corner in CROSSINGS:
        c = spice.corner(corner)
        for vcm in COMMON_MODES:
            for name, _, _, figure, low, high in BENCHES:
                figures, error = results[(corner, vcm, name)]
                value = figures.get(figure)
                limit = " to ".join(f"{x:g}" for x in (low, high) if x is not None)
                limit = (f"at least {low:g}" if high is None else f"at most {high:g}" if low is None else limit)
                shown = f"failed ({error})" if error else ("none" if value is None else f"{value:.4g}")
                mark = "failed" if error else verdict(value, low, high)
                if mark:
                    misses.append(f"{corner}, Vcm {vcm:.2f} V, {name}.{figure}: {shown} ({mark})")
                lines.append(f"| {corner} | {c.process} | {c.vdd:g} | {c.temp:g} | {c.passives} | {vcm:.2f} | {name} | "
                             f"{figure} | {shown}{' (' + mark + ')' if mark and not error else ''} | {limit} |")
    return lines, misses


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--only", nargs="+", help="run these benches alone and print their figures as JSON")
    parser.add_argument("--merge", nargs="+", default=[], help="JSON files of earlier --only runs to take figures from")
    args = parser.parse_args()

    jobs = [(corner, vcm, name, source, post) for corner in CROSSINGS for vcm in COMMON_MODES
            for name, source, post, *_ in BENCHES if source and (not args.only or name in args.only)]
    merged = {}
    for path in args.merge:
        for key, figures, error in json.loads(Path(path).read_text()):
            merged[tuple(key)] = (figures, error)
    jobs = [job for job in jobs if tuple(job[:3]) not in merged]
    # the longest runs first, so the pool ends together
    jobs.sort(key=lambda job: job[2] not in ("function", "recovery"))
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        done = {(corner, vcm, name): (figures, error) for (corner, vcm, name, _, _), figures, error in pool.map(run_one, jobs)}
    if args.only:
        print(json.dumps([[list(key), figures, error] for key, (figures, error) in done.items()]))
        return 0
    done.update(merged)

    lines, misses = table(done)
    print("<!-- Generated by make crossings (benches/crossings.py); do not edit. -->")
    print()
    print("# Crossings")
    print()
    print("Each block's shortest bench and the whole-circuit function bench, run once at the crossings of the "
          "specification's ranges that are no sign-off corner, on the extracted preamp, latch and trim DAC with "
          "the other blocks as schematics and the top's estimated wire loads. Trim reach is the nominal device "
          "(no mismatch draw). The function bench calibrates from reset with the logic in the loop.")
    print()
    print("\n".join(lines))
    print()
    if misses:
        print("Missed or failed:")
        print()
        print("\n".join(f"- {miss}" for miss in misses))
    else:
        print("Every figure is within its limit.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
