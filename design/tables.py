#!/usr/bin/env python3
"""gm/ID and latch regeneration tables of sg13_lv_nmos and sg13_lv_pmos from ngspice sweeps at typical."""

import csv
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sikomp import spice  # noqa: E402

RUN = ROOT / "build/run/tables"
OUT = ROOT / "build/tables"

DEVICES = ("nmos", "pmos")
LENGTHS_UM = (0.13, 0.25, 0.5, 1.0, 2.0, 4.0, 8.0)
TEMPS_C = (-40.0, 25.0, 85.0)
VDS_V = (0.15, 0.3, 0.45, 0.6, 0.9, 1.2)
VGS_START_V = -0.3
VGS_STEP_V = 0.01
VDD = 1.2
SWEEP_W_UM = 5.0

DELAY_WN_UM = (0.5, 1.0, 2.0, 4.0)
DELAY_LN_UM = (0.13, 0.25, 0.5)
DELAY_LP_UM = 0.13
DELAY_LOAD_F = 5e-15

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

GMID_COLUMNS = ("device", "l_um", "temp_c", "vds_v", "vgs_v", "id_a", "id_w_ua_um", "gm_s", "gds_s",
                "cgg_f", "gm_id", "gm_gds", "ft_hz", "vdsat_v", "vov_v", "ic", "region")
DELAY_COLUMNS = ("temp_c", "wn_um", "ln_um", "wp_um", "lp_um", "load_f", "vm_v", "id_a", "gmn_s", "gmp_s",
                 "tau_s", "tau_late_s")
OP_VARS = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "vdss")


class TableError(RuntimeError):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def tag(length_um, vds):
    return f"l{round(length_um * 1000)}v{round(vds * 1000)}"


def instance(device, length_um, vds):
    return f"n.x{tag(length_um, vds)}.nsg13_lv_{device}"


# gm/ID sweeps

def gmid_deck(device, temp_c):
    """Every L and VDS of one device at one temperature, sharing one gate sweep.

    The PMOS has its source and bulk at ground and its gate and drain driven negative, so its columns
    read as VSG, VSD and the magnitude of the drain current.
    """
    sign = 1 if device == "nmos" else -1
    lines = [f"* gm/ID sweep of sg13_lv_{device} at {temp_c:g} C", spice.header(spice.corner("typical", temp=temp_c)),
             "Vg gate 0 0", f"Eg g 0 gate 0 {sign}"]
    for length in LENGTHS_UM:
        for vds in VDS_V:
            name = tag(length, vds)
            lines.append(f"Vd{name} d{name} 0 {sign * vds:g}")
            lines.append(f"X{name} d{name} g 0 0 sg13_lv_{device} w={SWEEP_W_UM:g}u l={length:g}u ng=1")
    probes = [f"@{instance(device, length, vds)}[{var}]" for length in LENGTHS_UM for vds in VDS_V for var in OP_VARS]
    lines += [".control", "save " + " ".join(probes), f"dc vg {VGS_START_V:g} {VDD:g} {VGS_STEP_V:g}",
              "set wr_singlescale", "set wr_vecnames", "wrdata sweep.txt " + " ".join(probes), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_wrdata(path):
    """Columns of a wrdata file with a header, by name. Any unparsed number raises."""
    text = Path(path).read_text().split("\n")
    names = text[0].split()
    rows = [line.split() for line in text[1:] if line.strip()]
    if not rows:
        raise TableError(f"{path}: no data rows")
    columns = {name: [] for name in names}
    for number, row in enumerate(rows, 2):
        if len(row) != len(names):
            raise TableError(f"{path}:{number}: {len(row)} fields, expected {len(names)}")
        for name, field in zip(names, row):
            try:
                columns[name].append(float(field))
            except ValueError:
                raise TableError(f"{path}:{number}: not a number: {field!r}") from None
    return columns


def inversion(gm_id, gm_id_peak, ut):
    """Inversion coefficient from the EKV relation of gm/ID, with n taken from the weak-inversion peak."""
    x = min(gm_id / gm_id_peak, 1.0)
    if x <= 0:
        return math.inf
    return (1 - x) / x ** 2


def region(ic):
    if ic < 0.1:
        return "weak"
    if ic <= 10:
        return "moderate"
    return "strong"


def gmid_rows(device, temp_c, columns):
    ut = thermal_voltage(temp_c)
    vgs = columns["v-sweep"]
    rows = []
    for length in LENGTHS_UM:
        for vds in VDS_V:
            probe = {var: columns[f"@{instance(device, length, vds)}[{var}]"] for var in OP_VARS}
            ids = [abs(value) for value in probe["ids"]]
            gm_id = [gm / i if i > 0 else 0.0 for gm, i in zip(probe["gm"], ids)]
            # Far below threshold the channel current changes sign in the leakage, and gm/ID leaves the
            # physical range of 0 to 1/UT. Those points are dropped.
            valid = [0 < value <= 1 / ut for value in gm_id]
            if sum(valid) < len(vgs) // 2:
                raise TableError(f"{device} L={length} T={temp_c}: most of the sweep has no usable current")
            peak = max(value for value, good in zip(gm_id, valid) if good)
            for k, gate in enumerate(vgs):
                i = ids[k]
                if not valid[k]:
                    continue
                gm = probe["gm"][k]
                gds = probe["gds"][k]
                cgg = probe["cgg"][k] + probe["cgsol"][k] + probe["cgdol"][k]
                ic = inversion(gm_id[k], peak, ut)
                rows.append({
                    "device": device, "l_um": length, "temp_c": temp_c, "vds_v": vds, "vgs_v": round(gate, 6),
                    "id_a": i, "id_w_ua_um": i * 1e6 / SWEEP_W_UM, "gm_s": gm, "gds_s": gds, "cgg_f": cgg,
                    "gm_id": gm_id[k], "gm_gds": gm / gds if gds > 0 else math.inf,
                    "ft_hz": gm / (2 * math.pi * cgg), "vdsat_v": abs(probe["vdss"][k]),
                    "vov_v": 2 / gm_id[k] if gm_id[k] > 0 else math.inf, "ic": ic, "region": region(ic)})
    return rows


def sweep_device(device, temp_c):
    folder = RUN / f"{device}_{temp_c:g}C"
    spice.run(gmid_deck(device, temp_c), folder, name="sweep")
    columns = read_wrdata(folder / "sweep.txt")
    expected = round((VDD - VGS_START_V) / VGS_STEP_V) + 1
    if len(columns["v-sweep"]) != expected:
        raise TableError(f"{folder}: {len(columns['v-sweep'])} sweep points, expected {expected}")
    return gmid_rows(device, temp_c, columns)


# Regeneration of a cross-coupled pair

def delay_name(wn, ln):
    return f"w{round(wn * 1000)}l{round(ln * 1000)}"


def delay_deck(temp_c):
    """Cross-coupled inverter pairs started from their metastable operating point by a small charge kick.

    The operating point of a symmetric pair is its metastable point, so no initial condition is needed.
    A 10 fC kick into one node starts the growth, and tau is fitted from 5 mV to 50 mV of imbalance.
    """
    lines = [f"* regeneration of cross-coupled inverter pairs at {temp_c:g} C",
             spice.header(spice.corner("typical", temp=temp_c)),
             ".option method=gear reltol=1e-4", f"Vdd vdd 0 {VDD:g}"]
    probes, measures = [], []
    for wn in DELAY_WN_UM:
        for ln in DELAY_LN_UM:
            n = delay_name(wn, ln)
            wp = wn
            lines += [f"XN{n}a a{n} b{n} 0 0 sg13_lv_nmos w={wn:g}u l={ln:g}u",
                      f"XP{n}a a{n} b{n} vdd vdd sg13_lv_pmos w={wp:g}u l={DELAY_LP_UM:g}u",
                      f"XN{n}b b{n} a{n} 0 0 sg13_lv_nmos w={wn:g}u l={ln:g}u",
                      f"XP{n}b b{n} a{n} vdd vdd sg13_lv_pmos w={wp:g}u l={DELAY_LP_UM:g}u",
                      f"C{n}a a{n} 0 {DELAY_LOAD_F:g}", f"C{n}b b{n} 0 {DELAY_LOAD_F:g}",
                      f"I{n} 0 a{n} pulse(0 1u 10p 5p 5p 5p)"]
            gmn = f"@n.xn{n}a.nsg13_lv_nmos[gm]"
            gmp = f"@n.xp{n}a.nsg13_lv_pmos[gm]"
            ids = f"@n.xn{n}a.nsg13_lv_nmos[ids]"
            probes += [f"v(a{n})", f"v(b{n})", gmn, gmp, ids]
            measures += [f"let vm_{n} = v(a{n})", f"let id_{n} = {ids}", f"let gmn_{n} = {gmn}",
                         f"let gmp_{n} = {gmp}",
                         f"echo \"vm_{n} = $&vm_{n}\"", f"echo \"id_{n} = $&id_{n}\"",
                         f"echo \"gmn_{n} = $&gmn_{n}\"", f"echo \"gmp_{n} = $&gmp_{n}\""]
    lines += [".control", "save " + " ".join(probes), "op"] + measures + ["tran 0.5p 2n"]
    for wn in DELAY_WN_UM:
        for ln in DELAY_LN_UM:
            n = delay_name(wn, ln)
            lines += [f"let d{n} = v(a{n}) - v(b{n})",
                      f"meas tran t5_{n} when d{n}=0.005", f"meas tran t50_{n} when d{n}=0.05",
                      f"meas tran t200_{n} when d{n}=0.2",
                      f"let tau_{n} = (t50_{n} - t5_{n}) / ln(10)",
                      f"let late_{n} = (t200_{n} - t50_{n}) / ln(4)",
                      f"echo \"tau_{n} = $&tau_{n}\"", f"echo \"late_{n} = $&late_{n}\""]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def delay_rows(temp_c, found):
    rows = []
    for wn in DELAY_WN_UM:
        for ln in DELAY_LN_UM:
            n = delay_name(wn, ln)
            keys = [f"{key}_{n}" for key in ("vm", "id", "gmn", "gmp", "tau", "late")]
            missing = [key for key in keys if key not in found]
            if missing:
                raise TableError(f"delay at {temp_c:g} C: no {', '.join(missing)} in the log")
            tau = found[f"tau_{n}"]
            if not 0 < tau < 1e-9:
                raise TableError(f"delay at {temp_c:g} C, {n}: tau {tau:g} s out of range")
            rows.append({"temp_c": temp_c, "wn_um": wn, "ln_um": ln, "wp_um": wn, "lp_um": DELAY_LP_UM,
                         "load_f": DELAY_LOAD_F, "vm_v": found[f"vm_{n}"], "id_a": abs(found[f"id_{n}"]),
                         "gmn_s": found[f"gmn_{n}"], "gmp_s": found[f"gmp_{n}"], "tau_s": tau,
                         "tau_late_s": found[f"late_{n}"]})
    return rows


def sweep_delay(temp_c):
    log = spice.run(delay_deck(temp_c), RUN / f"delay_{temp_c:g}C", name="delay")
    return delay_rows(temp_c, spice.values(log))


# Files

def write_csv(path, columns, rows, source):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as out:
        out.write(f"# generated by design/tables.py from ngspice ({source})\n")
        writer = csv.DictWriter(out, fieldnames=columns)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value) for key, value in row.items()})


def read_csv(path, columns):
    """Rows of a table with numbers as floats. A missing file, a missing column or a bad number raises."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such table, run make tables")
    with open(path, newline="") as source:
        lines = [line for line in source if not line.startswith("#")]
    reader = csv.DictReader(lines)
    if reader.fieldnames is None or any(column not in reader.fieldnames for column in columns):
        raise TableError(f"{path}: columns {reader.fieldnames}, expected {list(columns)}")
    rows = []
    for number, row in enumerate(reader, 2):
        parsed = {}
        for key in columns:
            field = row[key]
            if field is None:
                raise TableError(f"{path}: row {number} is short")
            if key in ("device", "region"):
                parsed[key] = field
                continue
            try:
                parsed[key] = float(field)
            except ValueError:
                raise TableError(f"{path}: row {number}, {key}: not a number: {field!r}") from None
        rows.append(parsed)
    if not rows:
        raise TableError(f"{path}: no rows")
    return rows


def read_gmid(path):
    return read_csv(path, GMID_COLUMNS)


def read_delay(path):
    return read_csv(path, DELAY_COLUMNS)


def main():
    start = time.monotonic()
    jobs = [(device, temp) for device in DEVICES for temp in TEMPS_C]
    with ThreadPoolExecutor(max_workers=2) as pool:
        gmid = list(pool.map(lambda job: sweep_device(*job), jobs))
        delay = list(pool.map(sweep_delay, TEMPS_C))

    for device in DEVICES:
        rows = [row for part, job in zip(gmid, jobs) if job[0] == device for row in part]
        note = (f"typical, W {SWEEP_W_UM:g} um, bulk on source, PSP operating-point values, PMOS as VSG and VSD, "
                f"vdsat_v is PSP vdss and vov_v is 2 ID/gm")
        write_csv(OUT / f"gmid_{device}.csv", GMID_COLUMNS, rows, note)
    write_csv(OUT / "delay.csv", DELAY_COLUMNS, [row for part in delay for row in part],
              "typical, cross-coupled pair transient")
    print(f"tables: {len(jobs) + len(TEMPS_C)} ngspice runs, {time.monotonic() - start:.1f} s")


if __name__ == "__main__":
    main()
