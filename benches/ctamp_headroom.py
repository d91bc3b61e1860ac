"""CT amp headroom on the real preamp: the tail's and the pair's Vds - Vdsat, its current and input load."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

from sikomp import bench, spice

ROOT = bench.ROOT

# The locked corners, then ff 85 C 1.32 V from the headroom budget and two more crossings. The budget's
# other two conditions, ss -40 C 1.08 V and sf 85 C 1.08 V, are slow_cold and skewed_hot.
CONDITIONS = [
    ("typical", "typical", None, None),
    ("slow_cold", "slow_cold", None, None),
    ("slow_hot", "slow_hot", None, None),
    ("fast_cold", "fast_cold", None, None),
    ("skewed_hot", "skewed_hot", None, None),
    ("fast_hot_high", "ff", 85.0, 1.32),
    ("fast_hot", "fast_hot", None, None),
    ("skewed_cold", "skewed_cold", None, None),
]

BLOCKS = ["bias", "preamp", "clamp", "trimdac", "latch", "ctamp"]

# Nets of every port that a block may have, so that the bench follows a block that gains or loses a
# port. A port missing here stops the run.
NETS = {
    "bias": {"vdd": "vdd", "vss": "0", "pbias": "iref", "iref": "iref", "nbias": "nbias", "en": "vdd"},
    "preamp": {"vdd": "vdd", "vss": "0", "inp": "inp", "inn": "inn", "outp": "outp", "outn": "outn", "pbias": "iref"},
    "clamp": {"vdd": "vdd", "vss": "0", "outp": "outp", "outn": "outn", "pbias": "iref"},
    "trimdac": {"vdd": "vdd", "vss": "0", "outp": "outp", "outn": "outn", "nbias": "nbias", "half": "0", "ct": "ct",
                "trim5": "vdd", "trim4": "0", "trim3": "0", "trim2": "0", "trim1": "0", "trim0": "0",
                "group2": "0", "group1": "0", "group0": "0"},
    "latch": {"vdd": "vdd", "vss": "0", "clk": "0", "inp": "outp", "inn": "outn", "sn": "sn", "rn": "rn"},
    "ctamp": {"vdd": "vddct", "vss": "0", "outp": "outp", "outn": "outn", "pbias": "iref", "on": "vdd", "ct": "ct"},
}

TAIL = "xctamp.xmtail"
PAIR = {"p": "xctamp.xminp", "n": "xctamp.xminn"}
PROBE_HZ = 10e6
HYSTERESIS_LOAD_F = 30e-15

RAW = ["tail_vds_v", "tail_vdsat_v", "pairp_vds_v", "pairp_vdsat_v", "pairn_vds_v", "pairn_vdsat_v",
       "tail_current_ua", "ctamp_current_ua", "output_cm_v", "input_capacitance_ff", "input_capacitance_off_ff"]


class HeadroomError(RuntimeError):
    pass


def ports(netlist_text, block):
    """Port names of a .subckt in a netlist, continuation lines included."""
    lines = []
    for raw in netlist_text.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    for line in lines:
        tokens = line.split()
        if len(tokens) >= 2 and tokens[0].lower() == ".subckt" and tokens[1].lower() == block.lower():
            return [token.lower() for token in tokens[2:] if "=" not in token]
    raise HeadroomError(f"no .subckt {block} in the netlists")


def instance(name, block, port_names, nets):
    missing = [port for port in port_names if port not in nets]
    if missing:
        raise HeadroomError(f"{block} has ports the bench does not wire: {', '.join(missing)}")
    return f"{name} {' '.join(nets[port] for port in port_names)} {block}"


def netlists(setup):
    """The setup's netlists, with the CT amp's schematic where none of them defines it."""
    paths = [Path(path) for path in setup.netlists]
    text = "\n".join(path.read_text() for path in paths)
    if not re.search(r"^\s*\.subckt\s+ctamp\s", text, re.I | re.M):
        paths.append(ROOT / "circuits/ctamp.spice")
        text += "\n" + paths[-1].read_text()
    return paths, text


def deck(setup):
    paths, text = netlists(setup)
    lines = ["* CT amp headroom on the preamp, inputs balanced, trim at its reset code", setup.header.rstrip()]
    lines += [f".include {path}" for path in paths]
    lines.append(".option method=gear reltol=1e-4")
    lines += [instance(f"X{block}", block, ports(text, block), NETS[block]) for block in BLOCKS]

    # supplies, reference and inputs as the fixture has them
    lines += ["Vdd vdd 0 {vdd}", "Vddct vddct 0 {vdd}", "Iref irefsrc 0 5u", "Ciref irefsrc 0 1p",
              "Riref iref irefsrc 1k", f"Vcm cm 0 {setup.vcm:g}", "Rinp inp cm 1k", "Rinn inn cm 1k",
              f"Cct ct 0 {HYSTERESIS_LOAD_F:g}"]

    # A second CT amp on sources at the first one's input voltages gives its input capacitance.
    lines += [instance("Xprobe", "ctamp", ports(text, "ctamp"),
                       {**NETS["ctamp"], "vdd": "vdd", "outp": "probep", "outn": "proben", "on": "probeon",
                        "ct": "probect"}),
              "Vprobep probep 0 dc 0 ac 1", "Vproben proben 0 dc 0 ac 1 180", "Vprobeon probeon 0 {vdd}",
              f"Cprobe probect 0 {HYSTERESIS_LOAD_F:g}"]

    def device(path, field):
        return f"@n.{path}.nsg13_lv_nmos[{field}]"

    control = [".control", "op",
               f"let tail_vds_v = {device(TAIL, 'vds')}", f"let tail_vdsat_v = {device(TAIL, 'vdss')}",
               f"let tail_current_ua = 1e6 * {device(TAIL, 'ids')}",
               "let ctamp_current_ua = -1e6 * i(vddct)", "let output_cm_v = (v(outp) + v(outn)) / 2"]
    for side, path in PAIR.items():
        control += [f"let pair{side}_vds_v = {device(path, 'vds')}", f"let pair{side}_vdsat_v = {device(path, 'vdss')}"]
    control += [f'echo "{name} = $&{name}"' for name in RAW if "capacitance" not in name]

    # each ac run solves its own operating point, the probe's inputs now at the preamp's outputs
    control += ["let probe_p = v(outp)", "let probe_n = v(outn)", "alter vprobep dc = $&probe_p",
                "alter vproben dc = $&probe_n"]
    for label, on in (("", f"{setup.vdd:g}"), ("_off", "0")):
        control += [f"alter vprobeon dc = {on}", f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}",
                    f"let input_capacitance{label}_ff = 1e15 * imag(-i(vprobep)) / (2 * pi * {PROBE_HZ:g})",
                    f'echo "input_capacitance{label}_ff = $&input_capacitance{label}_ff"']
    control.append(".endc")
    return "\n".join(lines + control + [".end", ""])


def margins(found):
    """Headroom figures from the raw operating-point values of one run.

    Each margin is Vds - Vdsat, and pair_margin_v is the worse of the two pair devices."""
    missing = [name for name in RAW if name not in found]
    if missing:
        raise HeadroomError(f"missing from the run: {', '.join(missing)}")
    bad = [name for name in RAW if not math.isfinite(found[name])]
    if bad:
        raise HeadroomError(f"not a number: {', '.join(bad)}")
    for name in ("tail_vdsat_v", "pairp_vdsat_v", "pairn_vdsat_v", "tail_current_ua"):
        if found[name] <= 0:
            raise HeadroomError(f"{name} = {found[name]:g} is not positive")
    figures = {
        "tail_vds_v": found["tail_vds_v"],
        "tail_margin_v": found["tail_vds_v"] - found["tail_vdsat_v"],
        "pairp_margin_v": found["pairp_vds_v"] - found["pairp_vdsat_v"],
        "pairn_margin_v": found["pairn_vds_v"] - found["pairn_vdsat_v"],
    }
    figures["pair_margin_v"] = min(figures["pairp_margin_v"], figures["pairn_margin_v"])
    for name in ("tail_current_ua", "ctamp_current_ua", "output_cm_v", "input_capacitance_ff",
                 "input_capacitance_off_ff"):
        figures[name] = found[name]
    return figures


def run(setup):
    log = spice.run(deck(setup), setup.folder, "ctamp_headroom")
    return margins(spice.values(log))


def table(rows):
    lines = ["| Condition | V_oc (V) | Tail Vds (V) | Tail Vds - Vdsat (V) | Pair Vds - Vdsat (V) | Tail (uA) | "
             "CT amp (uA) | Input C on / off (fF) |", "|---|---|---|---|---|---|---|---|"]
    for label, corner, figures in rows:
        lines.append(f"| {label} ({corner.process}, {corner.temp:g} C, {corner.vdd:g} V) | {figures['output_cm_v']:.3f} | "
                     f"{figures['tail_vds_v']:.3f} | {figures['tail_margin_v']:.3f} | {figures['pair_margin_v']:.3f} | "
                     f"{figures['tail_current_ua']:.2f} | {figures['ctamp_current_ua']:.2f} | "
                     f"{figures['input_capacitance_ff']:.1f} / {figures['input_capacitance_off_ff']:.1f} |")
    return "\n".join(lines)


def main(argv=None):
    if os.environ.get("SIGNOFF_DIR"):
        figures = run(bench.from_signoff())
    else:
        parser = argparse.ArgumentParser()
        parser.add_argument("--corner", default="typical", help="a corner name, or 'all' for the table")
        parser.add_argument("--vcm", type=float, default=0.25)
        args = parser.parse_args(argv)
        folder = ROOT / "build/run/ctamp/headroom"
        if args.corner == "all":
            rows = []
            for label, name, temp, vdd in CONDITIONS:
                corner = spice.corner(name, temp, vdd)
                setup = bench.standalone(name, temp, vdd, folder=folder / label, vcm=args.vcm)
                rows.append((label, corner, run(setup)))
            print(table(rows))
            return 0
        figures = run(bench.standalone(args.corner, folder=folder / args.corner, vcm=args.vcm))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
