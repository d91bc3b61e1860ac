#!/usr/bin/env python3
"""Device sizes of bias, preamp, trim DAC and latch from the gm/ID and delay tables."""

import bisect
import json
import math
import sys
import tomllib
from dataclasses import dataclass, asdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from design.tables import TableError, read_delay, read_gmid  # noqa: E402

TABLES = ROOT / "build/tables"
TARGETS = ROOT / "design/targets.toml"
SIZES = ROOT / "build/sizes.json"

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
SEARCH_STEPS = 60


class SizingError(RuntimeError):
    pass


# Table lookup

class DeviceTable:
    """One device's gm/ID table, interpolated in VGS along each curve and linearly in VDS between curves."""

    def __init__(self, rows):
        self.curves = {}
        for row in rows:
            key = (row["l_um"], row["temp_c"], row["vds_v"])
            self.curves.setdefault(key, []).append(row)
        for key, curve in self.curves.items():
            curve.sort(key=lambda row: row["vgs_v"])
        self.vds_values = sorted({key[2] for key in self.curves})

    def curve(self, length, temp, vds):
        found = self.curves.get((length, temp, vds))
        if not found:
            raise SizingError(f"no table curve at L={length} um, {temp} C, VDS={vds} V")
        return found

    @staticmethod
    def along(curve, vgs, column):
        gates = [row["vgs_v"] for row in curve]
        if not gates[0] <= vgs <= gates[-1]:
            raise SizingError(f"VGS {vgs:.3f} V outside the table")
        k = min(max(bisect.bisect_right(gates, vgs), 1), len(gates) - 1)
        low, high = curve[k - 1], curve[k]
        if column in ("id_a", "id_w_ua_um"):
            # Current is interpolated in log, because it is exponential in weak inversion.
            share = (vgs - low["vgs_v"]) / (high["vgs_v"] - low["vgs_v"])
            return math.exp(math.log(low[column]) * (1 - share) + math.log(high[column]) * share)
        share = (vgs - low["vgs_v"]) / (high["vgs_v"] - low["vgs_v"])
        return low[column] * (1 - share) + high[column] * share

    def value(self, length, temp, vgs, vds, column):
        vds = min(max(vds, self.vds_values[0]), self.vds_values[-1])
        k = min(max(bisect.bisect_left(self.vds_values, vds), 1), len(self.vds_values) - 1)
        low, high = self.vds_values[k - 1], self.vds_values[k]
        share = (vds - low) / (high - low)
        first = self.along(self.curve(length, temp, low), vgs, column)
        second = self.along(self.curve(length, temp, high), vgs, column)
        return first * (1 - share) + second * share

    def solve(self, length, temp, column, target, vds=None, rising=True):
        """VGS at which column reaches target, with vds=None meaning a diode (VDS = VGS)."""
        curves = [self.curve(length, temp, value) for value in self.vds_values]
        low = max(curve[0]["vgs_v"] for curve in curves)
        high = min(curve[-1]["vgs_v"] for curve in curves)
        curve = curves[0]
        if column == "gm_id":
            peak = max(curve, key=lambda row: row["gm_id"])
            low, rising = max(peak["vgs_v"], 0.1), False

        def at(vgs):
            return self.value(length, temp, vgs, vgs if vds is None else vds, column)

        if not min(at(low), at(high)) <= target <= max(at(low), at(high)):
            raise SizingError(f"{column} = {target:g} is out of the table at L={length} um, {temp} C")
        for _ in range(SEARCH_STEPS):
            middle = 0.5 * (low + high)
            if (at(middle) < target) == rising:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)


@dataclass
class Device:
    name: str
    model: str
    w_um: float
    l_um: float
    ng: int
    m: int
    id_a: float = 0.0
    vgs_v: float = math.nan
    gm_id: float = math.nan
    vdsat_v: float = math.nan

    def sizes(self):
        return {"model": self.model, "w_um": self.w_um, "l_um": self.l_um, "ng": self.ng, "m": self.m}


# Grid and fingers

def on_grid(value_um, grid_um):
    return round(round(value_um / grid_um) * grid_um, 6)


def fingers(w_um, finger_max_um, process, multiple=1):
    """Finger count and total W on the grid, every finger at least the minimum finger width."""
    count = max(1, math.ceil(w_um / finger_max_um / multiple)) * multiple
    while count > multiple and w_um / count < process["min_finger_um"]:
        count -= multiple
    finger = on_grid(w_um / count, process["grid_um"])
    if finger < process["min_finger_um"]:
        raise SizingError(f"finger of {finger} um below {process['min_finger_um']} um")
    return count, on_grid(finger * count, process["grid_um"])


def operating(table, device, temp, vds=None):
    """VGS, gm/ID and Vdsat of a sized device at its current, from the table at temp."""
    density = device.id_a * 1e6 / (device.w_um * device.m)
    vgs = table.solve(device.l_um, temp, "id_w_ua_um", density, vds=vds)
    drain = vgs if vds is None else vds
    return (vgs, table.value(device.l_um, temp, vgs, drain, "gm_id"),
            table.value(device.l_um, temp, vgs, drain, "vdsat_v"),
            table.value(device.l_um, temp, vgs, drain, "gds_s") / table.value(device.l_um, temp, vgs, drain, "id_a"))


def characterize(table, device, temp, vds=None):
    device.vgs_v, device.gm_id, device.vdsat_v, _ = operating(table, device, temp, vds)
    return device


def biased(table, device, temp, vgs, vds):
    """Current, gm/ID and Vdsat of a device held at a given VGS and VDS."""
    device.vgs_v = vgs
    device.id_a = table.value(device.l_um, temp, vgs, vds, "id_w_ua_um") * device.w_um * device.m * 1e-6
    device.gm_id = table.value(device.l_um, temp, vgs, vds, "gm_id")
    device.vdsat_v = table.value(device.l_um, temp, vgs, vds, "vdsat_v")
    return device


def minimum(name, kind, process):
    return Device(name, MODELS[kind], process["switch_w_um"], process["min_l_um"], 1, 1)


# Blocks

def pick_cross(delay, temp, tau_target):
    """The cross-coupled pair of least gate area whose tau at temp meets the target, the faster on a tie."""
    candidates = [row for row in delay if row["temp_c"] == temp and row["tau_s"] <= tau_target]
    if not candidates:
        raise SizingError(f"no cross-coupled pair in the delay table reaches tau {tau_target:.3g} s at {temp} C")
    return min(candidates, key=lambda row: (row["wn_um"] * row["ln_um"] + row["wp_um"] * row["lp_um"], row["tau_s"]))


def size_all(nmos, pmos, delay, targets):
    process, bias, preamp, dac, latch = (targets[key] for key in ("process", "bias", "preamp", "trimdac", "latch"))
    temp = process["size_temp_c"]
    grid = process["grid_um"]

    # bias mirror
    iref = bias["iref_a"]
    mirror_l = on_grid(bias["mirror_l_um"], grid)
    vgs = pmos.solve(mirror_l, temp, "gm_id", bias["mirror_gm_id"])
    density = pmos.value(mirror_l, temp, vgs, vgs, "id_w_ua_um")
    ng, w = fingers(iref * 1e6 / density, bias["mirror_finger_um"], process)
    reference = characterize(pmos, Device("XMREF", MODELS["pmos"], w, mirror_l, ng, 1, iref), temp)

    # trim DAC unit, sized so that the half unit keeps the minimum finger width
    unit_current = iref / dac["units_per_iref"]
    unit_l = on_grid(dac["unit_l_um"], grid)
    vgs = nmos.solve(unit_l, temp, "gm_id", dac["unit_gm_id"], vds=dac["unit_vds_v"])
    unit_w = unit_current * 1e6 / nmos.value(unit_l, temp, vgs, dac["unit_vds_v"], "id_w_ua_um")
    unit_w = max(on_grid(unit_w / 2, grid), process["min_finger_um"]) * 2
    unit_w = on_grid(unit_w, grid)

    def unit(name, count, width=unit_w, current=unit_current):
        return characterize(nmos, Device(name, MODELS["nmos"], width, unit_l, 1, count, current * count), temp,
                            vds=dac["unit_vds_v"])

    units = {"XMUNIT": unit("XMUNIT", 1)}
    ndiode = characterize(nmos, Device("XMNDIODE", MODELS["nmos"], unit_w, unit_l, 1, bias["ndiode_units"],
                                       unit_current * bias["ndiode_units"]), temp)
    copy = characterize(pmos, Device("XMCOPY", MODELS["pmos"], reference.w_um, mirror_l, reference.ng, 1, iref), temp,
                        vds=process["vdd"] - ndiode.vgs_v)

    # preamp pair, shortest L that meets the area
    current = preamp["pair_current_a"]
    pair_vds = preamp["pair_vds_v"]
    choice = None
    for length in preamp["pair_l_um"]:
        length = on_grid(length, grid)
        vgs = pmos.solve(length, temp, "gm_id", preamp["pair_gm_id"], vds=pair_vds)
        w = current * 1e6 / pmos.value(length, temp, vgs, pair_vds, "id_w_ua_um")
        if w * length >= preamp["pair_min_area_um2"]:
            choice = (length, w)
            break
    if choice is None:
        length = on_grid(preamp["pair_l_um"][-1], grid)
        choice = (length, preamp["pair_min_area_um2"] / length)
    pair_l, pair_w = choice
    ratio = preamp["load_ratio"]
    ng, pair_w = fingers(pair_w, preamp["pair_finger_um"], process, multiple=ratio)
    finger = on_grid(pair_w / ng, grid)
    pair = [characterize(pmos, Device(name, MODELS["pmos"], pair_w, pair_l, ng, 1, current), temp, vds=pair_vds)
            for name in ("XMINP", "XMINN")]
    load_w = on_grid(finger * (ng // ratio), grid)
    loads = [characterize(pmos, Device(name, MODELS["pmos"], load_w, pair_l, ng // ratio, 1, current / ratio), temp)
             for name in ("XMLOADP", "XMLOADN")]
    tail = characterize(pmos, Device("XMTAIL", MODELS["pmos"], reference.w_um, reference.l_um, reference.ng,
                                     preamp["tail_ratio"], iref * preamp["tail_ratio"]), temp, vds=preamp["tail_vds_v"])

    # trim DAC devices
    dac_devices = [unit(f"XMBIT{k}", count) for k, count in zip(range(len(dac["bits"]) - 1, -1, -1), dac["bits"])]
    dac_devices.append(unit("XMHALF", 1, width=on_grid(unit_w / 2, grid), current=unit_current / 2))
    dac_devices += [unit(name, dac["bleed_units"]) for name in ("XMBLEEDP", "XMBLEEDN")]
    for k in [str(bit) for bit in range(len(dac["bits"]))] + ["H"]:
        dac_devices += [minimum(f"XMSWP{k}", "nmos", process), minimum(f"XMSWN{k}", "nmos", process),
                        minimum(f"XMINVP{k}", "pmos", process), minimum(f"XMINVN{k}", "nmos", process)]

    # latch, from the delay table
    swing = process["vdd"] / 2
    tau_target = latch["delay_s"] / math.log(swing / latch["input_v"])
    cross = pick_cross(delay, temp, tau_target)
    output_cm = loads[0].vgs_v
    input_l = on_grid(latch["input_l_um"], grid)
    input_density = nmos.value(input_l, temp, output_cm, latch["input_vds_v"], "id_w_ua_um")
    input_w = on_grid(max(cross["id_a"] * 1e6 / input_density, process["min_finger_um"]), grid)
    metastable = cross["vm_v"]
    latch_devices = [Device("XMTAILL", MODELS["nmos"], on_grid(input_w * latch["tail_to_input"], grid),
                            on_grid(latch["tail_l_um"], grid), 1, 1)]
    latch_devices += [biased(nmos, Device(name, MODELS["nmos"], input_w, input_l, 1, 1), temp, output_cm,
                             latch["input_vds_v"]) for name in ("XMINL", "XMINR")]
    latch_devices += [biased(nmos, Device(name, MODELS["nmos"], on_grid(cross["wn_um"], grid),
                                          on_grid(cross["ln_um"], grid), 1, 1), temp, metastable, metastable)
                      for name in ("XMNL", "XMNR")]
    swing_p = process["vdd"] - metastable
    latch_devices += [biased(pmos, Device(name, MODELS["pmos"], on_grid(cross["wp_um"], grid),
                                          on_grid(cross["lp_um"], grid), 1, 1), temp, swing_p, swing_p)
                      for name in ("XMPL", "XMPR")]
    # The pair's own current and gm come from its transient run, because the 5 um wide sweep misses the
    # narrow-width shift of a 0.5 um device by tens of percent.
    for device in latch_devices[3:]:
        device.id_a = cross["id_a"]
        device.gm_id = (cross["gmn_s"] if device.model == MODELS["nmos"] else cross["gmp_s"]) / cross["id_a"]
    latch_devices += [minimum(f"XMPRE{k}", "pmos", process) for k in range(1, 5)]

    blocks = {
        "bias": [reference, copy, ndiode],
        "preamp": [tail] + pair + loads,
        "trimdac": dac_devices,
        "latch": latch_devices,
    }

    figures = predict(nmos, pmos, delay, targets, pair[0], loads[0], unit_current, cross, tau_target)
    figures["latch_output_cm_v"] = output_cm
    return blocks, units, figures


def predict(nmos, pmos, delay, targets, pair, load, unit_current, cross, tau_target):
    """Gain, trim reach and step at each temperature, and the latch delay, from the sized devices."""
    preamp, latch, process = targets["preamp"], targets["latch"], targets["process"]
    bits = sum(targets["trimdac"]["bits"])
    figures = {"tau_target_s": tau_target}
    for temp in process["temps_c"]:
        label = f"{temp:g}C".replace("-", "m")
        _, gm_id_in, _, gds_id_in = operating(pmos, pair, temp, vds=preamp["pair_vds_v"])
        _, gm_id_load, _, gds_id_load = operating(pmos, load, temp)
        gm_in = gm_id_in * pair.id_a
        gm_load = gm_id_load * load.id_a
        gain = gm_in / gm_load
        gain_gds = gm_in / (gm_load + gds_id_load * load.id_a + gds_id_in * pair.id_a)
        figures[f"gm_in_{label}_s"] = gm_in
        figures[f"gain_{label}_db"] = 20 * math.log10(gain)
        figures[f"gain_gds_{label}_db"] = 20 * math.log10(gain_gds)
        figures[f"reach_{label}_v"] = bits * unit_current / gm_in
        figures[f"step_{label}_v"] = 2 * unit_current / gm_in
        row = [r for r in delay if r["temp_c"] == temp and r["wn_um"] == cross["wn_um"] and r["ln_um"] == cross["ln_um"]]
        if len(row) != 1:
            raise SizingError(f"delay table has {len(row)} rows for the chosen pair at {temp} C")
        figures[f"latch_tau_{label}_s"] = row[0]["tau_s"]
        figures[f"latch_delay_{label}_s"] = row[0]["tau_s"] * math.log(process["vdd"] / 2 / latch["input_v"])
    return figures


# Output

def table_text(blocks, units):
    lines = [f"{'block':8} {'device':10} {'model':13} {'W um':>8} {'L um':>6} {'ng':>3} {'m':>3} "
             f"{'I uA':>7} {'VGS V':>6} {'gm/ID':>6} {'Vdsat V':>7}"]
    for block, devices in list(blocks.items()) + [("unit", list(units.values()))]:
        for d in devices:
            current = f"{d.id_a * 1e6:7.2f}" if d.id_a else f"{'':7}"
            operating_point = (f"{d.vgs_v:6.3f} {d.gm_id:6.1f} {d.vdsat_v:7.3f}" if not math.isnan(d.gm_id)
                               else f"{'':6} {'':6} {'':7}")
            lines.append(f"{block:8} {d.name:10} {d.model:13} {d.w_um:8.2f} {d.l_um:6.2f} {d.ng:3d} {d.m:3d} "
                         f"{current} {operating_point}")
    return "\n".join(lines)


def figures_text(figures, temps):
    lines = ["", f"{'temp C':>7} {'gm_in uS':>9} {'gain dB':>8} {'with gds':>9} {'reach mV':>9} {'step mV':>8} "
             f"{'tau ps':>7} {'delay ns':>9}"]
    for temp in temps:
        label = f"{temp:g}C".replace("-", "m")
        lines.append(f"{temp:7g} {figures[f'gm_in_{label}_s'] * 1e6:9.1f} {figures[f'gain_{label}_db']:8.2f} "
                     f"{figures[f'gain_gds_{label}_db']:9.2f} {figures[f'reach_{label}_v'] * 1e3:9.2f} "
                     f"{figures[f'step_{label}_v'] * 1e3:8.3f} {figures[f'latch_tau_{label}_s'] * 1e12:7.1f} "
                     f"{figures[f'latch_delay_{label}_s'] * 1e9:9.3f}")
    lines.append(f"latch tau target {figures['tau_target_s'] * 1e12:.0f} ps, "
                 f"latch input common mode {figures['latch_output_cm_v']:.3f} V")
    return "\n".join(lines)


def load_inputs(tables=TABLES, targets=TARGETS):
    targets = Path(targets)
    if not targets.is_file():
        raise SizingError(f"{targets}: no such file")
    with open(targets, "rb") as source:
        goals = tomllib.load(source)
    return DeviceTable(read_gmid(Path(tables) / "gmid_nmos.csv")), \
        DeviceTable(read_gmid(Path(tables) / "gmid_pmos.csv")), read_delay(Path(tables) / "delay.csv"), goals


def main():
    try:
        nmos, pmos, delay, targets = load_inputs()
        blocks, units, figures = size_all(nmos, pmos, delay, targets)
    except (TableError, SizingError) as error:
        sys.exit(f"size: {error}")
    print(table_text(blocks, units))
    print(figures_text(figures, targets["process"]["temps_c"]))
    result = {
        "generated": "by design/size.py from build/tables and design/targets.toml",
        "blocks": {block: {d.name: d.sizes() for d in devices} for block, devices in blocks.items()},
        "units": {d.name: d.sizes() for d in units.values()},
        "operating_points": {d.name: asdict(d) for devices in blocks.values() for d in devices},
        "figures": figures,
    }
    SIZES.parent.mkdir(parents=True, exist_ok=True)
    SIZES.write_text(json.dumps(result, indent=1, allow_nan=True) + "\n")


if __name__ == "__main__":
    main()
