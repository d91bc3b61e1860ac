"""One characterisation run each: the deck on the extracted core at one corner, and its figures."""

import re
from pathlib import Path

import numpy as np

from benches import char_measure, function
from sikomp import bench, measure, recovery, sequence, spice

ROOT = bench.ROOT
CORE = ["preamp", "latch", "trimdac"]
TRIM_CODE = 32

# times of the delay deck, whose edges are at 10, 30, 50 and 70 ns
DELAY_STOP_NS = 90
DELAY_READS_NS = [(25, False), (45, True), (65, True), (85, False)]

# times of benches/recovery.sp
RECOVERY_DECIDE_S = 30e-9
RECOVERY_READ_S = 45e-9
RECOVERY_FINAL_S = 87e-9
RECOVERY_MARGIN_S = 3e-9

# input capacitance with the clock running: 20 mV between the inputs and a 5 mV tone on one of them
TONE_HZ = 12.5e6
TONE_START_S = 160e-9
TONE_PERIODS = 8
TONE_OFFSET_V = 0.02
TONE_AMPLITUDE_V = 0.005

STARTUP_RAMP_S = 1e-6
STARTUP_STOP_S = 10e-6
STARTUP_FLAT_S = 8e-6


def core_setup(corner, folder, extracted, vdd=None, **params):
    """A run of our own with the drawn blocks as extracted and the rest as schematics."""
    extracted = Path(extracted)
    netlists = []
    for cell in CORE:
        netlist = extracted / f"{cell}.spice"
        layout = ROOT / f"build/gds/{cell}.gds"
        if not netlist.exists():
            raise RuntimeError(f"{netlist} is missing: run signoff extract signoff/sikomp.toml {' '.join(CORE)}")
        if layout.exists() and layout.stat().st_mtime > netlist.stat().st_mtime:
            raise RuntimeError(f"{netlist} is older than {layout}: extract it again")
        netlists.append(str(netlist))
    setup = bench.standalone(corner, vdd=vdd, folder=folder, **params)
    setup.netlists = netlists + [str(ROOT / f"circuits/{block}.spice") for block in bench.LEAF_BLOCKS
                                 if block not in CORE]
    return setup


def bench_deck(setup, name, replacements=(), **params):
    """One of the sign-off decks on our own netlists: its own block includes dropped, parameters last."""
    lines = (ROOT / f"benches/{name}.sp").read_text().splitlines()
    dropped = {".end", ".include $root/benches/blocks.spice"}
    text = "\n".join(line for line in lines[1:] if line.strip().lower() not in dropped)
    text = text.replace("$ROOT", str(ROOT))
    for old, new in replacements:
        if text.count(old) != 1:
            raise RuntimeError(f"benches/{name}.sp no longer holds exactly one '{old}'")
        text = text.replace(old, new)
    text += "".join(f"\n.param {key}={value}" for key, value in params.items())
    return bench.deck(setup, lines[0], text)


def waves(path, columns):
    """A wrdata file as a time axis and its waves, checked for the expected column count."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns or len(data) < 2:
        raise RuntimeError(f"{Path(path).name}: {data.shape[1]} columns and {len(data)} rows, expected {2 * columns}")
    return data[:, 0], [data[:, 2 * i + 1] for i in range(columns)]


def gain(setup, vcm):
    """Preamp gain and its operating point from the gain deck."""
    figures = spice.values(bench.run(setup, bench_deck(setup, "gain", vcm=vcm), "gain"))
    missing = {"gain_db", "bandwidth_hz", "output_cm", "vsd_inp"} - set(figures)
    if missing:
        raise RuntimeError(f"gain deck printed no {', '.join(sorted(missing))}")
    return {key: figures[key] for key in ("gain_db", "bandwidth_hz", "output_cm", "vsd_inp")}


def delay(setup, vcm, overdrives_mv, window_mv=30):
    """Decision delays, rising and falling, at overdrives about the preamp's DC trip point at code 32.

    The input sits below the trip point, steps above it 1.1 ns after the first edge and back 1.1 ns
    after the third, so the edges at 30 and 70 ns decide a rising and a falling OUT."""
    tokens = [f"{od * 1e-3:g}" for od in overdrives_mv]
    inputs = ["Vcm cm 0 {vcm}", "Vvid vid 0 dc 0 pwl(0 0 200n 0)", "Einp srcp cm vid 0 0.5", "Einn srcn cm vid 0 -0.5"]
    body = bench.fixture(inputs, clock=True, trim_code=TRIM_CODE)
    body += f"""
.control
dc vvid {-window_mv * 1e-3:g} {window_mv * 1e-3:g} 0.0001
let vout = v(xdut.outp) - v(xdut.outn)
meas dc trip_v when vout=0
echo "trip_v = $&trip_v"
set tripv = "$&trip_v"
foreach od {' '.join(tokens)}
  let low = $tripv - $od
  let high = $tripv + $od
  alter vvid dc = $&low
  alter @vvid[pwl] = [ 0 $&low 11e-9 $&low 11.1e-9 $&high 51e-9 $&high 51.1e-9 $&low 200e-9 $&low ]
  tran 10p {DELAY_STOP_NS}n 0 20p
  wrdata delay_{{$od}}.txt v(clk) v(out)
end
.endc
.param vcm={vcm}
"""
    log = bench.run(setup, bench.deck(setup, "decision delay against overdrive, code 32", body), "delay")
    trip = spice.values(log).get("trip_v")
    if trip is None:
        raise RuntimeError(f"no DC trip point within +-{window_mv} mV")
    level = setup.vdd / 2
    points = []
    for od, token in zip(overdrives_mv, tokens):
        time_s, (clock, out) = waves(setup.folder / f"delay_{token}.txt", 2)
        reads = [float(np.interp(at * 1e-9, time_s, out)) for at, _ in DELAY_READS_NS]
        right = sum((value > level) == high for value, (_, high) in zip(reads, DELAY_READS_NS))
        point = {"overdrive_mv": od, "correct": right, "decisions": len(DELAY_READS_NS)}
        if right == len(DELAY_READS_NS):
            point["rise_ns"] = char_measure.decision_delay(time_s, clock, out, level, 29e-9, True) * 1e9
            point["fall_ns"] = char_measure.decision_delay(time_s, clock, out, level, 69e-9, False) * 1e9
        points.append(point)
    return {"trip_mv": trip * 1e3, "points": points}


def recovery_run(setup, folder_data, large="-0.3"):
    """The recovery deck at code 32 for one held input, then 5 mV of the other sign."""
    replacements = [("foreach code 0 32 63", f"foreach code {TRIM_CODE}"),
                    ("foreach large -0.1 -0.3 0.1 0.3", f"foreach large {large}")]
    log = bench.run(setup, bench_deck(setup, "recovery", replacements, vcm=setup.vcm), "recovery")
    figures = spice.values(log)
    time_s, (difference, out, nbias, clock) = waves(setup.folder / f"recovery_{TRIM_CODE}_{large}.txt", 4)
    level = float(np.interp(RECOVERY_READ_S, time_s, out))
    if abs(level - setup.vdd / 2) < 0.3 * setup.vdd:
        raise RuntimeError("OUT is between levels after the deciding edge")
    final = float(np.interp(RECOVERY_FINAL_S, time_s, difference))
    error = recovery.error_before(time_s, difference, RECOVERY_DECIDE_S - RECOVERY_MARGIN_S, final)
    table = np.column_stack([time_s * 1e9, difference * 1e3, out, clock])
    path = Path(folder_data) / f"recovery_{setup.corner}.csv"
    np.savetxt(path, table, delimiter=",", fmt="%.6g", header="time_ns,difference_mv,out_v,clk_v", comments="")
    return {"trip_mv": figures[f"trip_code{TRIM_CODE}_v"] * 1e3,
            "gain_at_trip_db": figures[f"gain_trip_code{TRIM_CODE}_db"],
            "held_mv": float(large) * 1e3,
            "decided_right": (level > setup.vdd / 2) == (float(large) < 0),
            "error_pct": 100 * error,
            "final_mv": final * 1e3,
            "data": path.name}


def capacitance_ac(setup, pin, apart_v=0.0):
    """Capacitance at INP or INN with the clock low, from an AC run with the other input held.
    apart_v puts INP that far above INN, as in the tone runs."""
    other = "inn" if pin == "inp" else "inp"
    levels = {"inp": setup.vcm + apart_v / 2, "inn": setup.vcm - apart_v / 2}
    sources = {"inp": "Vinp srcp 0 dc %g ac %d", "inn": "Vinn srcn 0 dc %g ac %d"}
    inputs = [sources[pin] % (levels[pin], 1), sources[other] % (levels[other], 0)]
    source = f"v{pin}"
    body = bench.fixture(inputs, clock=False, trim_code=TRIM_CODE)
    body += f"""
.control
ac dec 10 1meg 1g
let current_re = real(i({source}))
let current_im = imag(i({source}))
let voltage_re = real(v({pin}))
let voltage_im = imag(v({pin}))
wrdata cin_{pin}.txt current_re current_im voltage_re voltage_im
.endc
.param vcm={setup.vcm}
"""
    bench.run(setup, bench.deck(setup, f"input capacitance at {pin}, clock low", body), f"cin_{pin}")
    frequency, columns = waves(setup.folder / f"cin_{pin}.txt", 4)
    farads = char_measure.capacitance_ac(frequency, *columns)

    def at(hz):
        return float(np.interp(np.log(hz), np.log(frequency), farads) * 1e15)

    return {"cin_ff": at(10e6), "cin_1mhz_ff": at(1e6), "cin_tone_ff": at(TONE_HZ), "cin_100mhz_ff": at(100e6)}


def capacitance_tone(setup, pin, clocked):
    """Capacitance at INP or INN in a transient, from a small tone on that input, with the clock
    running or held low. The inputs stay 20 mV apart, so every decision is the same."""
    vcm = setup.vcm
    levels = {"inp": vcm + TONE_OFFSET_V / 2, "inn": vcm - TONE_OFFSET_V / 2}
    lines = []
    for name, node in (("inp", "srcp"), ("inn", "srcn")):
        if name == pin:
            lines.append(f"V{name} {node} 0 dc {levels[name]:g} sin({levels[name]:g} {TONE_AMPLITUDE_V:g} {TONE_HZ:g} 0)")
        else:
            lines.append(f"V{name} {node} 0 dc {levels[name]:g}")
    stop_s = TONE_START_S + TONE_PERIODS / TONE_HZ
    body = bench.fixture(lines, clock=clocked, trim_code=TRIM_CODE)
    body += f"""
.control
save i(v{pin}) v({pin}) v(out)
tran 0.1n {stop_s:.6g} 0 100p
wrdata tone_{pin}.txt i(v{pin}) v({pin}) v(out)
.endc
"""
    name = f"tone_{pin}_{'clocked' if clocked else 'low'}"
    bench.run(setup, bench.deck(setup, f"input capacitance at {pin} from a tone", body), name)
    time_s, (current, voltage, out) = waves(setup.folder / f"tone_{pin}.txt", 3)
    result = {"cin_ff": 1e15 * char_measure.capacitance_tone(time_s, current, voltage, TONE_HZ, TONE_START_S,
                                                             TONE_PERIODS)}
    if clocked:
        reads = [sequence.edge(k) + sequence.SAMPLE_LAG_S for k in range(int(stop_s / sequence.PERIOD_S) - 1)]
        levels_out = np.interp(reads, time_s, out)
        result["decisions_high"] = int(np.sum(levels_out > setup.vdd / 2))
        result["decisions"] = len(reads)
    return result


def startup(setup):
    """Bias settling after VDD and IREF ramp together from zero over 1 us, clock low, code 32."""
    text = bench.FIXTURE.read_text()
    ramps = [(f"Vdd vdd 0 {{vdd}}", f"Vdd vdd 0 pwl(0 0 {STARTUP_RAMP_S:g} {{vdd}})"),
             ("Iref irefsrc 0 5u", f"Iref irefsrc 0 pwl(0 0 {STARTUP_RAMP_S:g} 5u)")]
    for old, new in ramps:
        if text.count(old) != 1:
            raise RuntimeError(f"{bench.FIXTURE.name} no longer holds exactly one '{old}'")
        text = text.replace(old, new)
    # trim5 follows the supply, so no input sits above a ramping vdd
    trims = ["Vtrim5 trim5 vdd 0"] + [f"Vtrim{bit} trim{bit} 0 0" for bit in range(5)] + ["Vhalf half 0 0"]
    body = "\n".join([text.rstrip(), *bench.swept_inputs(), "Vclk clksrc 0 0", *trims])
    body += f"""
.control
tran 10n {STARTUP_STOP_S:g} 0 10n
wrdata startup.txt v(xdut.nbias) v(iref)
.endc
.param vcm={setup.vcm}
"""
    bench.run(setup, bench.deck(setup, "start-up of the bias lines", body), "startup")
    time_s, (nbias, pbias) = waves(setup.folder / "startup.txt", 2)
    result = {}
    for name, wave in (("nbias", nbias), ("pbias", pbias)):
        drift = char_measure.drift(time_s, wave, STARTUP_FLAT_S)
        if drift > 1e-4:
            raise RuntimeError(f"{name} still moves by {drift:.2%} in the last {(STARTUP_STOP_S - STARTUP_FLAT_S) * 1e6:g} us")
        result[f"{name}_v"] = float(wave[-1])
        result[f"{name}_1pct_us"] = 1e6 * char_measure.settling_time(time_s, wave, STARTUP_RAMP_S, 0.01)
        result[f"{name}_0p1pct_us"] = 1e6 * char_measure.settling_time(time_s, wave, STARTUP_RAMP_S, 0.001)
    result["settled_1pct_us"] = max(result["nbias_1pct_us"], result["pbias_1pct_us"])
    return result


def source_fixture(resistance, folder):
    """The bench fixture with both source resistors set to another value, in the run folder."""
    text = bench.FIXTURE.read_text()
    for side in ("inp srcp", "inn srcn"):
        pattern = rf"^(R{side.split()[0]} {side}) 1k$"
        text, count = re.subn(pattern, rf"\g<1> {resistance:g}", text, flags=re.M)
        if count != 1:
            raise RuntimeError(f"{bench.FIXTURE.name} no longer has a 1 kohm source resistor at {side.split()[0]}")
    path = Path(folder) / "fixture.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* Bench fixture with {resistance:g} ohm sources, written by benches/char_runs.py\n" + text)
    return path


def function_run(setup, resistance):
    """The function bench's calibration and 58 decisions, with both inputs driven through resistance."""
    committed = bench.FIXTURE
    bench.FIXTURE = source_fixture(resistance, setup.folder)
    try:
        points = sequence.held_values(function.VALUES)
        stop = sequence.stop_time(len(function.VALUES))
        _, traces = bench.whole_circuit(setup, f"calibration, then decisions, {resistance:g} ohm sources",
                                        points, stop, "function")
    finally:
        bench.FIXTURE = committed
    t, vdd = traces["time"], setup.vdd
    done_s, code, half = sequence.calibrated(t, traces, vdd, sequence.edge(sequence.STIMULUS_EDGE))
    levels = sequence.decisions(t, traces["out"], vdd, sequence.STIMULUS_EDGE + 1, len(function.VALUES))
    wrong = [(index, round(value * 1e3, 3)) for index, (level, value) in enumerate(zip(levels, function.VALUES))
             if bool(level) != (value > 0)]
    return {"resistance_ohm": resistance, "trim_code": code, "half": half,
            "cycles": measure.cycles(sequence.RESET_RELEASE_S, done_s, sequence.PERIOD_S),
            "correct": sequence.correct(levels, function.VALUES), "decisions": len(function.VALUES),
            "wrong": wrong}
