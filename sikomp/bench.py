"""Bench set-up shared by the command benches and `make sim`: models, netlist and the standard fixture."""

import argparse
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from sikomp import sequence, spice

ROOT = spice.ROOT
LEAF_BLOCKS = ["bias", "preamp", "clamp", "trimdac", "latch", "srlatch", "ctamp", "outsel"]
CLOCK_NS = 20.0
EDGE_PS = 50
FIXTURE = ROOT / "benches/fixture.spice"
COSIM_INCLUDE = ROOT / "benches/cosim/sikomp_cal_logic.spice"
LOGIC_CELLS = ROOT / "build/rtl/sikomp_cal_cells.spice"
WAVES = ["v(out)", "v(done)", "v(trim5)", "v(trim4)", "v(trim3)", "v(trim2)", "v(trim1)", "v(trim0)", "v(half)"]


@dataclass
class Setup:
    folder: Path
    header: str
    netlists: list
    vdd: float
    temp: float
    corner: str
    seed: int = 0
    params: dict = field(default_factory=dict)
    top: Path = ROOT / "circuits/sikomp.spice"

    @property
    def vcm(self):
        return float(self.params.get("vcm", 0.25))


def from_signoff():
    """The run that the sign-off tool asked for, from its SIGNOFF_* variables."""
    env = os.environ
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP")
               if not env.get(name)]
    if missing:
        raise RuntimeError(f"not run by signoff: {', '.join(missing)} unset")
    known = {"SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_SEED",
             "SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_RES", "SIGNOFF_CAP", "SIGNOFF_HBT"}
    params = {key[len("SIGNOFF_"):].lower(): value for key, value in env.items()
              if key.startswith("SIGNOFF_") and key not in known}
    netlist = Path(env["SIGNOFF_NETLIST"])
    return Setup(folder=Path(env["SIGNOFF_DIR"]),
                 header=Path(env["SIGNOFF_HEADER"]).read_text(),
                 netlists=[str(netlist)] + schematics_missing_from(netlist.read_text()),
                 vdd=float(env["SIGNOFF_VDD"]), temp=float(env["SIGNOFF_TEMP"]),
                 corner=env.get("SIGNOFF_CORNER", "?"), seed=int(env.get("SIGNOFF_SEED") or 0), params=params)


def schematics_missing_from(netlist_text):
    """Schematics of the leaf blocks that a sign-off netlist does not define.

    A configuration of one drawn block hands over that block alone, and its bench needs the rest
    as schematics for load and drive."""
    return [str(ROOT / "circuits" / f"{block}.spice") for block in LEAF_BLOCKS
            if not re.search(rf"^\s*\.subckt\s+{block}\s", netlist_text, re.I | re.M)]


DRAWN_BLOCKS = ["preamp", "latch", "trimdac"]


def standalone(corner="typical", temp=None, vdd=None, seed=0, folder=None, extracted=False, **params):
    """Our own run of the schematic at a corner, for `make sim` and the design decks. extracted=True takes
    the drawn blocks from build/extracted/ (`signoff extract signoff/sikomp.toml preamp latch trimdac`)."""
    c = spice.corner(corner, temp, vdd)
    folder = Path(folder or ROOT / "build/run/sim" / c.name)
    header = spice.header(c, seed or None)
    header += "".join(f".param {name}={value}\n" for name, value in params.items())
    netlists = []
    for block in LEAF_BLOCKS:
        path = ROOT / ("build/extracted" if extracted and block in DRAWN_BLOCKS else "circuits") / f"{block}.spice"
        if not path.exists():
            raise RuntimeError(f"{path} is missing: run signoff extract signoff/sikomp.toml {' '.join(DRAWN_BLOCKS)}")
        netlists.append(str(path))
    return Setup(folder=folder, header=header, netlists=netlists, vdd=c.vdd, temp=c.temp, corner=c.name,
                 seed=seed, params={name: str(value) for name, value in params.items()})


def setup_from_environment(argv=None):
    """The sign-off tool's run where it set one up, else our own from the command line."""
    if os.environ.get("SIGNOFF_DIR"):
        return from_signoff()
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--vcm", type=float, default=0.25)
    parser.add_argument("--seed", type=int, default=0)
    parser.add_argument("--folder")
    parser.add_argument("--extracted", action="store_true", help="the drawn blocks from build/extracted/")
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE",
                        help="a bench parameter, as a sign-off row's `at` sets it")
    args = parser.parse_args(argv)
    params = {"vcm": args.vcm}
    for item in args.param:
        name, equals, value = item.partition("=")
        if not equals or not name.isidentifier():
            parser.error(f"--param takes NAME=VALUE, not {item!r}")
        params[name] = value
    return standalone(args.corner, args.temp, args.vdd, args.seed, args.folder, args.extracted, **params)


def deck(setup, title, body, logic=False):
    """A whole deck: models, leaf cells, the top netlist, the logic if asked, then the bench body."""
    lines = [f"* {title}", setup.header.rstrip()]
    if "vcm" not in setup.params:
        # mid common mode where a row names none, as the plain decks have it
        lines.append(f".param vcm={setup.vcm:g}")
    lines += [f".include {path}" for path in setup.netlists]
    lines.append(f".include {setup.top}")
    if logic:
        text = COSIM_INCLUDE.read_text().replace("$ROOT", str(ROOT))
        lines.append(text.rstrip())
    lines += [".option method=gear reltol=1e-4", body.rstrip(), ".end", ""]
    return "\n".join(lines)


def swept_inputs(sign=1):
    """Inputs from a differential source Vvid that a DC analysis can sweep, `alter` can set and .noise can refer to."""
    return ["Vcm cm 0 {vcm}", "Vvid vid 0 dc 0 ac 1", f"Einp srcp cm vid 0 {0.5 * sign:g}", f"Einn srcn cm vid 0 {-0.5 * sign:g}"]


def code_alters(code, vdd, half=0):
    """Control lines that set fixture()'s trim sources to another code. Unlike alterparam, alter needs
    no reset, which costs more than the analysis on the extracted core."""
    if not 0 <= int(code) < 64 or half not in (0, 1):
        raise ValueError(f"no trim code {code} with half {half}")
    return [f"alter vtrim{bit} = {((int(code) >> bit) & 1) * vdd:g}" for bit in range(6)] + [f"alter vhalf = {half * vdd:g}"]


def pwl_inputs(points, vcm):
    """Inputs stepping through (time in s, differential in V) points, each side carrying half."""
    def side(sign):
        pairs = " ".join(f"{t:.6g} {vcm + sign * v / 2:.9g}" for t, v in points)
        return f"pwl({pairs})"
    return [f"Vinp srcp 0 {side(1)}", f"Vinn srcn 0 {side(-1)}"]


def fixture_text(mode=0, en=None, iref=None):
    """The committed fixture with its mode, enable and reference sources set for one deck.

    en and iref, where given, replace the sources' values (a PWL for a power-down, say)."""
    text = FIXTURE.read_text()
    swaps = {"Vmode mode 0 0": f"Vmode mode 0 {{{int(mode)}*vdd}}"}
    if en is not None:
        swaps["Ven en 0 {vdd}"] = f"Ven en 0 {en}"
    if iref is not None:
        swaps["Iref irefsrc 0 5u"] = f"Iref irefsrc 0 {iref}"
    for old, new in swaps.items():
        if text.count(old + "\n") != 1:
            raise RuntimeError(f"{FIXTURE.name} no longer has the line '{old}'")
        text = text.replace(old + "\n", new + "\n")
    return text


def group_sources(groups=0):
    """Sources for the hysteresis group enables where no logic drives them."""
    return "".join(f"Vgroup{bit} group{bit} 0 {{{(int(groups) >> bit) & 1}*vdd}}\n" for bit in (2, 1, 0))


def fixture(inputs=None, clock=True, trim_code=None, half=0, first_edge_ns=CLOCK_NS / 2, mode=0, groups=0,
            en=None, iref=None):
    """The decks' fixture (supply, IREF, 1 kohm sources, the comparator) with inputs and a clock.

    trim_code None leaves trim5..trim0, half and the group enables to the logic; a number drives them
    from sources, the groups from the bits of groups. mode 1 selects the continuous mode."""
    edge = f"{EDGE_PS}p"
    high_ns = CLOCK_NS / 2 - EDGE_PS / 1000
    # The SR latch is held low for the operating point of every transient, which would otherwise leave
    # it at its metastable point. A nodeset was not enough after a change of temperature, but it is what
    # an operating point or a DC sweep takes, where a metastable SR latch would add its crowbar current.
    lines = [fixture_text(mode, en, iref).rstrip(), ".ic v(xdut.q)=0 v(xdut.qb)={vdd}",
             ".nodeset v(xdut.q)=0 v(xdut.qb)={vdd}"]
    lines += inputs or swept_inputs()
    if clock:
        lines.append(f"Vclk clksrc 0 pulse(0 {{vdd}} {first_edge_ns:g}n {edge} {edge} {high_ns:g}n {CLOCK_NS:g}n)")
    else:
        lines.append("Vclk clksrc 0 0")
    if trim_code is not None:
        for bit in range(6):
            lines.append(f"Vtrim{bit} trim{bit} 0 {{{(int(trim_code) >> bit) & 1}*vdd}}")
        lines.append(f"Vhalf half 0 {{{int(half)}*vdd}}")
        lines.append(group_sources(groups).rstrip())
    return "\n".join(lines) + "\n"


def run(setup, text, name="run"):
    return spice.run(text, setup.folder, name)


def decision_steps(stop_s, step_s, window_s=2e-9, edges=None):
    """A bench source, loaded by a resistor and by nothing of the IP, whose corners every step_s in the
    window after each rising clock edge are breakpoints of the transient. It holds the time step at
    step_s where the latch decides and lets the rest of the cycle take longer steps.

    edges, where given, lists the edge indices that get a window (sequence.edge numbering)."""
    count = int(round(window_s / step_s))
    points, index = [], 0
    while sequence.edge(index) < stop_s:
        if edges is None or index in edges:
            points += [(sequence.edge(index) + k * step_s, k % 2) for k in range(count + 1)]
        index += 1
    pairs = " ".join(f"{time:.6g} {value}" for time, value in [(0.0, 0)] + points)
    return f"Vsteps steps 0 pwl({pairs})\nRsteps steps 0 1meg\n"


@dataclass
class Pins:
    """The microcontroller's side of a whole-circuit run: static mode bits and PWL sources where given."""
    mode: int = 0
    hyst: int = 0
    en: str = None
    iref: str = None
    cal: str = None
    clock: str = None


def whole_circuit(setup, title, points, stop_s, name, average_from_s=None, cells=False, max_step="100p",
                  decision_step=None, until_done=False, pins=None, decision_edges=None, waves=()):
    """The comparator with the calibration logic in the loop, from reset, on a PWL differential input.

    The logic runs through d_cosim, or as the kit's standard cells in transistors with cells=True.
    max_step bounds the time step (doc/notes/time-step.md has what each run needs).
    decision_step, where given, holds the step there for 2 ns after each rising edge (or after the
    edges in decision_edges), and max_step then bounds it only in the rest of the cycle.
    until_done ends the run 2 ns after DONE rises, or at stop_s if it never does.
    pins sets MODE, HYST, EN, IREF, CAL and CLK (Pins); waves names more vectors to return.
    Returns the log's figures and a dict of waveforms on one time axis, resampled every 100 ps."""
    pins = pins or Pins()
    names = WAVES + [wave for wave in waves if wave not in WAVES]
    body = fixture(pwl_inputs(points, setup.vcm), mode=pins.mode, en=pins.en, iref=pins.iref)
    if pins.clock is not None:
        body = re.sub(r"^Vclk clksrc 0 .*$", f"Vclk clksrc 0 {pins.clock}", body, count=1, flags=re.M)
    body += sequence.reset_source(setup.vdd) + f"\nVcal cal 0 {pins.cal or 0}\n"
    body += "".join(f"Vhyst{bit} hyst{bit} 0 {{{(int(pins.hyst) >> bit) & 1}*vdd}}\n" for bit in (1, 0))
    if decision_step is not None:
        body += decision_steps(stop_s, decision_step, edges=decision_edges)
    logic = "sikomp_cal_cells" if cells else "sikomp_cal_logic"
    body += (f"Xlogic vdd 0 clk rst_n cal out mode en hyst1 hyst0 trim5 trim4 trim3 trim2 trim1 trim0 half done "
             f"group2 group1 group0 {logic}\n")
    if cells:
        if not LOGIC_CELLS.exists():
            raise RuntimeError(f"{LOGIC_CELLS} is missing: run make logic-cells")
        body = f".include {LOGIC_CELLS}\n" + body
    wave_file = f"{name}_waves.txt"
    control = [".control", f"save {' '.join(names)} i(vdd)"]
    if until_done:
        if average_from_s is not None:
            raise ValueError("a run that ends at DONE has no fixed span to average over")
        # The code settles on the edge that raises DONE, so the run goes on 2 ns to read it. delete
        # drops the first stop, which would hold again at once, and leaves the saved vectors as they are.
        control += [f"stop when v(done) > {setup.vdd / 2:.6g}", f"tran 0.1n {stop_s:.6g} 0 {max_step}",
                    "let done_end = time[length(time) - 1] + 2n", 'set done_end_s = "$&done_end"', "delete all",
                    "stop when time > $done_end_s", "resume"]
    else:
        control.append(f"tran 0.1n {stop_s:.6g} 0 {max_step}")
    if average_from_s is not None:
        control.append(f"meas tran idd_avg_a avg i(vdd) from={average_from_s:.6g} to={stop_s:.6g}")
        control += ["let idd_ua = -idd_avg_a * 1e6", 'echo "idd_ua = $&idd_ua"']
    # linearize would pad a run stopped early with zeros up to stop_s, so that one is resampled here
    if not until_done:
        control.append(f"linearize {' '.join(names)}")
    control += [f"wrdata {wave_file} {' '.join(names)}", ".endc"]
    log = run(setup, deck(setup, title, body + "\n".join(control) + "\n", logic=not cells), name)
    data = np.loadtxt(setup.folder / wave_file, ndmin=2)
    if data.shape[1] != 2 * len(names):
        raise RuntimeError(f"{wave_file}: {data.shape[1]} columns, expected {2 * len(names)}")
    time_s = data[:, 0]
    labels = [label[2:-1] if label.startswith("v(") else label for label in names]
    if until_done:
        grid = np.arange(0.0, time_s[-1], 1e-10)
        result = {label: np.interp(grid, time_s, data[:, 2 * i + 1]) for i, label in enumerate(labels)}
        result["time"] = grid
    else:
        result = {label: data[:, 2 * i + 1] for i, label in enumerate(labels)}
        result["time"] = time_s
    return spice.values(log), result


def calibration_from_reset(setup, force_v=0.0):
    """The calibration with its inputs shorted, or held force_v apart, from reset release until DONE, with
    50 ps steps where the latch decides. Returns the time DONE rose and the code and half state read 1 ns
    before the end."""
    stop = sequence.edge(sequence.STIMULUS_EDGE)
    _, waves = whole_circuit(setup, "calibration from reset", [(0.0, force_v)], stop, "calibration",
                             max_step="500p", decision_step=50e-12, until_done=True)
    return sequence.calibrated(waves["time"], waves, setup.vdd, waves["time"][-1] - 1e-9)


def plain_deck(setup, path, **params):
    """One of the sign-off decks as our own run: models and leaf cells after its title, parameters last."""
    lines = Path(path).read_text().replace("$ROOT", str(ROOT)).splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    extra = [f".param {name}={value}" for name, value in params.items()]
    cells = [f".include {netlist}" for netlist in setup.netlists]
    return "\n".join([lines[0], setup.header.rstrip(), *cells, *body, *extra, ".end", ""])
