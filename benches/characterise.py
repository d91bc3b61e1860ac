"""Datasheet characterisation on the extracted core: runs, data for doc/plots.py and doc/characterisation.md."""

import argparse
import csv
import json
import shlex
import sys
import time
from concurrent.futures import ProcessPoolExecutor

from benches import char_measure, char_runs, function
from sikomp import spice

ROOT = char_runs.ROOT
SIGN_OFF_CORNERS = ["typical", "slow_cold", "slow_hot", "fast_cold", "skewed_hot"]
GAIN_COMMON_MODES = [round(0.10 + 0.025 * k, 3) for k in range(13)]
OVERDRIVES_MV = [1, 2, 3, 5, 10, 20, 50, 100]
DELAY_CORNERS = ["typical", "slow_hot"]
SOURCE_RESISTANCES = [1e3, 2e3, 5e3, 10e3, 20e3, 50e3]
OUTSIDE_COMMON_MODES = [0.05, 0.45]
OUTSIDE_OVERDRIVES_MV = [5, 20]
LOW_SUPPLY = 1.0
VCM = 0.25
NETLIST = "extracted core (preamp, latch and trim DAC from signoff extract), bias, clamp and SR latch as schematics"

# longest first, so the pool ends together
ORDER = ["function", "delay", "tone", "recovery", "startup", "cin", "gain"]


def job_list():
    jobs = []
    for resistance in SOURCE_RESISTANCES:
        jobs.append({"kind": "function", "corner": "typical", "resistance": resistance})
    jobs.append({"kind": "function", "corner": "typical", "resistance": 1e3, "vdd": LOW_SUPPLY})
    for corner in DELAY_CORNERS:
        jobs.append({"kind": "delay", "corner": corner, "vcm": VCM, "overdrives": OVERDRIVES_MV})
    for vcm in OUTSIDE_COMMON_MODES:
        jobs.append({"kind": "delay", "corner": "typical", "vcm": vcm, "overdrives": OUTSIDE_OVERDRIVES_MV})
    jobs.append({"kind": "delay", "corner": "typical", "vcm": VCM, "overdrives": OUTSIDE_OVERDRIVES_MV,
                 "vdd": LOW_SUPPLY})
    for pin in ("inp", "inn"):
        jobs.append({"kind": "tone", "corner": "typical", "pin": pin, "clocked": True})
        jobs.append({"kind": "tone", "corner": "typical", "pin": pin, "clocked": False})
    for corner in DELAY_CORNERS:
        jobs.append({"kind": "recovery", "corner": corner})
    for corner in SIGN_OFF_CORNERS:
        jobs.append({"kind": "startup", "corner": corner})
    for pin in ("inp", "inn"):
        jobs.append({"kind": "cin", "corner": "typical", "pin": pin, "apart": 0.0})
        jobs.append({"kind": "cin", "corner": "typical", "pin": pin, "apart": char_runs.TONE_OFFSET_V})
    for corner in SIGN_OFF_CORNERS:
        for vcm in GAIN_COMMON_MODES:
            jobs.append({"kind": "gain", "corner": corner, "vcm": vcm})
    for vcm in OUTSIDE_COMMON_MODES:
        jobs.append({"kind": "gain", "corner": "typical", "vcm": vcm})
    jobs.append({"kind": "gain", "corner": "typical", "vcm": VCM, "vdd": LOW_SUPPLY})
    return sorted(jobs, key=lambda job: ORDER.index(job["kind"]))


def job_name(job):
    parts = [job["kind"], job["corner"]]
    if "vcm" in job:
        parts.append(f"vcm{job['vcm']:.3f}")
    if "pin" in job:
        parts.append(job["pin"])
    if job.get("apart"):
        parts.append(f"apart{job['apart'] * 1e3:g}mv")
    if "clocked" in job:
        parts.append("clocked" if job["clocked"] else "clocklow")
    if "resistance" in job:
        parts.append(f"{job['resistance']:g}ohm")
    if "vdd" in job:
        parts.append(f"vdd{job['vdd']:g}")
    return "_".join(parts)


def run_job(job, folder, extracted):
    """One job in its own folder. Returns its result, or the reason it failed."""
    name = job_name(job)
    start = time.monotonic()
    try:
        setup = char_runs.core_setup(job["corner"], folder / "runs" / name, extracted, vdd=job.get("vdd"),
                                     vcm=job.get("vcm", VCM))
        kind = job["kind"]
        if kind == "gain":
            result = char_runs.gain(setup, job["vcm"])
        elif kind == "delay":
            result = char_runs.delay(setup, job["vcm"], job["overdrives"])
        elif kind == "recovery":
            result = char_runs.recovery_run(setup, folder / "data")
        elif kind == "cin":
            result = char_runs.capacitance_ac(setup, job["pin"], job["apart"])
        elif kind == "tone":
            result = char_runs.capacitance_tone(setup, job["pin"], job["clocked"])
        elif kind == "startup":
            result = char_runs.startup(setup)
        elif kind == "function":
            result = char_runs.function_run(setup, job["resistance"])
        else:
            raise ValueError(f"no job of kind {kind}")
        result = {"job": job, "vdd": setup.vdd, "temp": setup.temp, **result}
    except Exception as error:  # a failed run is recorded and fails the whole run at the end
        result = {"job": job, "error": f"{type(error).__name__}: {error}"[:300]}
    result["seconds"] = round(time.monotonic() - start, 1)
    (folder / "results" / f"{name}.json").write_text(json.dumps(result, indent=1) + "\n")
    return name, result


def load(folder, jobs):
    results = {}
    for job in jobs:
        path = folder / "results" / f"{job_name(job)}.json"
        if path.exists():
            results[job_name(job)] = json.loads(path.read_text())
        else:
            results[job_name(job)] = {"job": job, "error": "not run"}
    return results


def find(results, kind, **keys):
    hits = [r for r in results.values() if r["job"]["kind"] == kind
            and all(r["job"].get(key) == value for key, value in keys.items())]
    if len(hits) != 1:
        raise KeyError(f"{len(hits)} results of {kind} with {keys}")
    return hits[0]


def value(result, key, form="{:.2f}"):
    if "error" in result:
        return "failed"
    return form.format(result[key])


def write_tables(folder, results):
    """The CSV files that doc/plots.py draws."""
    data = folder / "data"
    with open(data / "gain_vs_vcm.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["corner", "vcm_v", "gain_db"])
        for corner in SIGN_OFF_CORNERS:
            for vcm in GAIN_COMMON_MODES:
                result = find(results, "gain", corner=corner, vcm=vcm, vdd=None)
                if "error" not in result:
                    writer.writerow([corner, f"{vcm:.3f}", f"{result['gain_db']:.4f}"])
    with open(data / "delay_vs_overdrive.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["corner", "overdrive_mv", "edge", "delay_ns"])
        for corner in DELAY_CORNERS:
            result = find(results, "delay", corner=corner, vcm=VCM, vdd=None)
            for point in result.get("points", []):
                for edge in ("rise", "fall"):
                    if f"{edge}_ns" in point:
                        writer.writerow([corner, point["overdrive_mv"], edge, f"{point[f'{edge}_ns']:.4f}"])


def document(results, meta):
    """doc/characterisation.md from the results."""
    lines = ["<!-- Generated by python3 -m benches.characterise (benches/characterise.py); do not edit. -->", "",
             "# Characterisation", ""]
    lines += [
        "These figures describe Sikomp beyond its sign-off rows, for the datasheet. Every run simulates the "
        f"{NETLIST}, with nominal devices (no mismatch draw). Unless a row says otherwise the trim code is 32 "
        "with the half unit on outp (the reset code), the clock is 50 MHz, the inputs are driven through the "
        f"fixture's 1 kohm resistors and the input common mode is {VCM:g} V. Corner names are those of the sign-off.",
        "",
        "The plots doc/plot-gain-vcm.png, doc/plot-delay-overdrive.png, doc/plot-recovery.png and "
        "doc/plot-layout-core.png are generated by doc/plots.py from this run's data.", ""]

    # gain
    lines += ["## Preamp gain against common mode", "",
              "The gain deck's AC run (benches/gain.sp) with the latch precharged as the load. Gain in dB at 1 kHz.", ""]
    lines.append("| Vcm (V) | " + " | ".join(SIGN_OFF_CORNERS) + " |")
    lines.append("|---" * (len(SIGN_OFF_CORNERS) + 1) + "|")
    for vcm in GAIN_COMMON_MODES:
        cells = [value(find(results, "gain", corner=c, vcm=vcm, vdd=None), "gain_db") for c in SIGN_OFF_CORNERS]
        lines.append(f"| {vcm:.3f} | " + " | ".join(cells) + " |")
    lines.append("")

    # delay
    lines += ["## Decision delay against overdrive", "",
              "From the rising clock edge at the latch to OUT crossing vdd/2, with the input stepped from the same "
              "overdrive below the preamp's DC trip point at code 32 to above it 19 ns before the deciding edge "
              "(rising OUT) and back again (falling OUT), as in benches/delay.sp.", ""]
    header = "| Overdrive (mV) | " + " | ".join(f"{c} rising (ns) | {c} falling (ns)" for c in DELAY_CORNERS) + " |"
    lines += [header, "|---" * (1 + 2 * len(DELAY_CORNERS)) + "|"]
    delays = {c: find(results, "delay", corner=c, vcm=VCM, vdd=None) for c in DELAY_CORNERS}
    for od in OVERDRIVES_MV:
        cells = []
        for corner in DELAY_CORNERS:
            points = {p["overdrive_mv"]: p for p in delays[corner].get("points", [])}
            point = points.get(od)
            for edge in ("rise", "fall"):
                if point is None:
                    cells.append("failed")
                elif f"{edge}_ns" not in point:
                    cells.append(f"{point['correct']} of {point['decisions']} right")
                else:
                    cells.append(f"{point[f'{edge}_ns']:.3f}")
        lines.append(f"| {od:g} | " + " | ".join(cells) + " |")
    trips = ", ".join(f"{c} {value(delays[c], 'trip_mv')} mV" for c in DELAY_CORNERS)
    lines += ["", f"DC trip points at code 32: {trips}.", ""]

    # recovery
    lines += ["## Recovery after a large input", "",
              "The recovery deck (benches/recovery.sp) at code 32 alone: the input is held 300 mV below the trip "
              "point from the operating point, steps to 5 mV above it 1 ns after the edge at 10 ns, and the edge "
              "at 30 ns decides. The error is the output difference's distance from its final value (at 87 ns) "
              "3 ns before the deciding edge.", "",
              "| Corner | Trip point (mV) | Gain at the trip point (dB) | Final difference (mV) | Error 3 ns before the edge | First decision |",
              "|---|---|---|---|---|---|"]
    for corner in DELAY_CORNERS:
        r = find(results, "recovery", corner=corner)
        decided = "failed" if "error" in r else ("right" if r["decided_right"] else "wrong")
        lines.append(f"| {corner} | {value(r, 'trip_mv')} | {value(r, 'gain_at_trip_db')} | {value(r, 'final_mv')} | "
                     f"{value(r, 'error_pct', '{:.1f} %')} | {decided} |")
    lines.append("")

    # input capacitance
    lines += ["## Input capacitance", "",
              "Capacitance seen at a pin, behind the fixture's 1 kohm, with the other input held. With the clock low "
              "it comes from an AC run. With the clock running it comes from a transient with a 5 mV tone at "
              f"{char_runs.TONE_HZ / 1e6:g} MHz on the pin and INP {char_runs.TONE_OFFSET_V * 1e3:g} mV above INN, so "
              "that every decision is the same and the latch's kickback adds nothing at the tone. The tone with the "
              "clock low, against AC at the same inputs, checks that method.", "",
              "| Pin | Clock | Inputs | Method | Capacitance (fF) |", "|---|---|---|---|---|"]
    for pin in ("inp", "inn"):
        r = find(results, "cin", pin=pin, apart=0.0)
        lines.append(f"| {pin.upper()} | low | equal | AC at 1 MHz | {value(r, 'cin_1mhz_ff', '{:.1f}')} |")
        lines.append(f"| {pin.upper()} | low | equal | AC at 10 MHz | {value(r, 'cin_ff', '{:.1f}')} |")
        lines.append(f"| {pin.upper()} | low | equal | AC at 100 MHz | {value(r, 'cin_100mhz_ff', '{:.1f}')} |")
    apart = f"INP {char_runs.TONE_OFFSET_V * 1e3:g} mV above INN"
    for pin in ("inp", "inn"):
        r = find(results, "cin", pin=pin, apart=char_runs.TONE_OFFSET_V)
        lines.append(f"| {pin.upper()} | low | {apart} | AC at {char_runs.TONE_HZ / 1e6:g} MHz | "
                     f"{value(r, 'cin_tone_ff', '{:.1f}')} |")
        r = find(results, "tone", pin=pin, clocked=False)
        lines.append(f"| {pin.upper()} | low | {apart} | tone | {value(r, 'cin_ff', '{:.1f}')} |")
    for pin in ("inp", "inn"):
        r = find(results, "tone", pin=pin, clocked=True)
        note = "" if "error" in r else f" ({r['decisions_high']} of {r['decisions']} decisions high)"
        lines.append(f"| {pin.upper()} | 50 MHz | {apart} | tone | {value(r, 'cin_ff', '{:.1f}')}{note} |")
    lines.append("")
    tones = {(pin, clocked): find(results, "tone", pin=pin, clocked=clocked) for pin in ("inp", "inn")
             for clocked in (False, True)}
    if not any("error" in r for r in tones.values()):
        moved = max(abs(tones[(pin, True)]["cin_ff"] - tones[(pin, False)]["cin_ff"]) for pin in ("inp", "inn"))
        lines += [f"A pin's capacitance moves with the input difference: with {apart}, INP sees "
                  f"{tones[('inp', False)]['cin_ff']:.0f} fF and INN {tones[('inn', False)]['cin_ff']:.0f} fF. "
                  f"The running clock changes either by {moved:.1f} fF or less.", ""]

    # source resistance
    runs = [find(results, "function", resistance=r, vdd=None) for r in SOURCE_RESISTANCES]
    counts = {r["job"]["resistance"]: r["correct"] for r in runs if "error" not in r}
    total = len(function.VALUES)
    lines += ["## Source resistance", "",
              "The function bench (benches/function.py) at typical, calibration from reset with the logic in the "
              f"loop and then {total} decisions, with both source resistors of the fixture set to each value.", "",
              "| Source (kohm) | Correct decisions | Trim code | Half | Cycles | Wrong decisions (index, input in mV) |",
              "|---|---|---|---|---|---|"]
    for r in runs:
        if "error" in r:
            lines.append(f"| {r['job']['resistance'] / 1e3:g} | failed ({r['error']}) | | | | |")
            continue
        wrong = ", ".join(f"{i} ({v:+g})" for i, v in r["wrong"]) or "none"
        lines.append(f"| {r['resistance_ohm'] / 1e3:g} | {r['correct']} of {r['decisions']} | {r['trim_code']} | "
                     f"{r['half']} | {r['cycles']} | {wrong} |")
    if len(counts) == len(runs):
        best = char_measure.largest_passing(counts, total)
        verdict = (f"Every decision is right up to {best / 1e3:g} kohm of the values tried." if best is not None
                   else "Even the smallest source tried gave a wrong decision.")
    else:
        verdict = "A run failed, so no largest source resistance is given."
    lines += ["", verdict, ""]

    # start-up
    lines += ["## Start-up", "",
              f"VDD and IREF ramp together from zero over {char_runs.STARTUP_RAMP_S * 1e6:g} us, with the clock low "
              "and the inputs at the common mode. Times are from the end of the ramp until nbias and pbias (the IREF "
              f"pin) stay within 1% and 0.1% of their values at {char_runs.STARTUP_STOP_S * 1e6:g} us.", "",
              "| Corner | nbias (V) | nbias 1% (us) | nbias 0.1% (us) | pbias (V) | pbias 1% (us) | pbias 0.1% (us) |",
              "|---|---|---|---|---|---|---|"]
    for corner in SIGN_OFF_CORNERS:
        r = find(results, "startup", corner=corner)
        lines.append(f"| {corner} | {value(r, 'nbias_v', '{:.3f}')} | {value(r, 'nbias_1pct_us')} | "
                     f"{value(r, 'nbias_0p1pct_us')} | {value(r, 'pbias_v', '{:.3f}')} | {value(r, 'pbias_1pct_us')} | "
                     f"{value(r, 'pbias_0p1pct_us')} |")
    lines.append("")

    # outside the ranges
    lines += ["## Outside the specified ranges", "",
              "At typical process and 25 C. The decisions are those of the delay deck at each overdrive about the DC "
              "trip point (four decisions, two rising and two falling).", "",
              "| Condition | Gain (dB) | Decisions at 5 mV | Delay at 5 mV (ns) | Decisions at 20 mV | Delay at 20 mV (ns) |",
              "|---|---|---|---|---|---|"]
    cases = [(f"Vcm {vcm:g} V", {"vcm": vcm, "vdd": None}) for vcm in OUTSIDE_COMMON_MODES]
    cases.append((f"VDD {LOW_SUPPLY:g} V, Vcm {VCM:g} V", {"vcm": VCM, "vdd": LOW_SUPPLY}))
    for label, keys in cases:
        g = find(results, "gain", corner="typical", **keys)
        d = find(results, "delay", corner="typical", overdrives=OUTSIDE_OVERDRIVES_MV, **keys)
        cells = [value(g, "gain_db")]
        points = {p["overdrive_mv"]: p for p in d.get("points", [])}
        for od in OUTSIDE_OVERDRIVES_MV:
            point = points.get(od)
            if point is None:
                cells += ["failed", "failed"]
                continue
            cells.append(f"{point['correct']} of {point['decisions']}")
            cells.append(f"{max(point['rise_ns'], point['fall_ns']):.3f}" if "rise_ns" in point else "none")
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    low = find(results, "function", resistance=1e3, vdd=LOW_SUPPLY)
    if "error" in low:
        lines += ["", f"The function bench at {LOW_SUPPLY:g} V failed: {low['error']}.", ""]
    else:
        lines += ["", f"The function bench at {LOW_SUPPLY:g} V (typical, 1 kohm sources) calibrated to code "
                  f"{low['trim_code']} in {low['cycles']} cycles and decided {low['correct']} of {low['decisions']} "
                  "inputs right.", ""]

    # the run
    failed = sorted(name for name, r in results.items() if "error" in r)
    lines += ["## The run", "",
              f"The {len(results)} simulations took {meta['cpu_minutes']:.0f} minutes of simulation time. Each run's "
              "deck and log are kept under runs/ in the folder given by --folder (build/characterise by default).", "",
              "| Command | Simulations | Wall time (min) |", "|---|---|---|"]
    lines += [f"| `{i['command']}` | {i['runs']} | {i['wall_minutes']:.1f} |" for i in meta["invocations"]]
    lines.append("")
    if failed:
        lines += ["Failed runs:", ""] + [f"- {name}: {results[name]['error']}" for name in failed] + [""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--folder", default="build/characterise")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--doc", default="doc/characterisation.md")
    parser.add_argument("--only", help="kinds of run to repeat, with commas between them, the rest read back; "
                                       "an empty list rewrites the tables and the document alone")
    args = parser.parse_args()
    folder = (ROOT / args.folder).resolve()
    extracted = (ROOT / args.extracted).resolve()
    for sub in ("results", "data", "runs"):
        (folder / sub).mkdir(parents=True, exist_ok=True)

    jobs = job_list()
    chosen = [job for job in jobs if args.only is None or job["kind"] in args.only.split(",")]
    start = time.monotonic()
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        for name, result in pool.map(run_job, chosen, [folder] * len(chosen), [extracted] * len(chosen)):
            print(f"{name}: {result.get('error', 'done')} ({result['seconds']:.0f} s)", flush=True)
    wall = time.monotonic() - start

    results = load(folder, jobs)
    write_tables(folder, results)
    summary = folder / "data" / "results.json"
    # a partial run adds to the record of the runs before it
    invocations = json.loads(summary.read_text())["meta"]["invocations"] if args.only is not None and summary.exists() else []
    if chosen:
        invocations.append({"command": " ".join(["python3 -m benches.characterise", *map(shlex.quote, sys.argv[1:])]),
                            "runs": len(chosen), "jobs": args.jobs, "wall_minutes": wall / 60})
    relative = extracted.relative_to(ROOT) if extracted.is_relative_to(ROOT) else extracted
    meta = {"invocations": invocations, "netlist": NETLIST, "extracted": str(relative), "kit": str(spice.kit()),
            "cpu_minutes": sum(r.get("seconds", 0) for r in results.values()) / 60}
    summary.write_text(json.dumps({"meta": meta, "results": results}, indent=1) + "\n")
    (ROOT / args.doc).write_text(document(results, meta))
    failed = [name for name, r in results.items() if "error" in r]
    print(f"{len(results) - len(failed)} of {len(results)} runs done; {args.doc} and {folder / 'data'} written")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
