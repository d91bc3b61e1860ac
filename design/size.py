#!/usr/bin/env python3
"""Device sizes of bias, preamp, trim DAC cells and CT amp from the gm/ID tables, and the latch's regeneration from the delay table."""

import bisect
import json
import math
import sys
import tomllib
from dataclasses import dataclass, asdict, replace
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


def minimum(name, kind, process):
    return Device(name, MODELS[kind], process["switch_w_um"], process["min_l_um"], 1, 1)


# Blocks

def given(name, block, process):
    """Devices of a block whose sizes are set elsewhere, checked against the process minima."""
    devices = []
    for instance, entry in block.items():
        where = f"[{name}] {instance}"
        if not isinstance(entry, dict) or set(entry) != {"kind", "w_um", "l_um", "ng"}:
            raise SizingError(f"{where}: expected kind, w_um, l_um and ng")
        if entry["kind"] not in MODELS:
            raise SizingError(f"{where}: kind {entry['kind']!r} is neither nmos nor pmos")
        ng = entry["ng"]
        if not isinstance(ng, int) or isinstance(ng, bool) or ng < 1:
            raise SizingError(f"{where}: ng must be a positive integer, got {ng!r}")
        w, length = entry["w_um"], entry["l_um"]
        if not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in (w, length)):
            raise SizingError(f"{where}: w_um and l_um must be numbers")
        if length < process["min_l_um"] or w / ng < process["min_finger_um"]:
            raise SizingError(f"{where}: {w:g} um / {length:g} um with {ng} fingers is below the process minimum")
        if on_grid(w, process["grid_um"]) != round(w, 6) or on_grid(length, process["grid_um"]) != round(length, 6):
            raise SizingError(f"{where}: {w:g} um / {length:g} um is off the {process['grid_um']:g} um grid")
        devices.append(Device(instance.upper(), MODELS[entry["kind"]], float(w), float(length), ng, 1))
    if not devices:
        raise SizingError(f"[{name}] lists no devices")
    return devices


def latch_tau(delay, temp, nmos, pmos):
    """Regeneration tau of the latch's cross-coupled pair from the delay table, log-interpolated in W.

    The table holds pairs with the PMOS as wide as the NMOS, so any other pair raises.
    """
    if abs(pmos.w_um - nmos.w_um) > 1e-6:
        raise SizingError(f"delay table has PMOS as wide as NMOS only, latch has {pmos.w_um:g} and {nmos.w_um:g} um")
    rows = sorted((row for row in delay if row["temp_c"] == temp and abs(row["ln_um"] - nmos.l_um) < 1e-6
                   and abs(row["lp_um"] - pmos.l_um) < 1e-6), key=lambda row: row["wn_um"])
    widths = [row["wn_um"] for row in rows]
    if len(set(widths)) != len(widths):
        raise SizingError(f"delay table repeats a pair at {temp:g} C")
    for row in rows:
        if abs(row["wn_um"] - nmos.w_um) < 1e-6:
            return row["tau_s"]
    for low, high in zip(rows, rows[1:]):
        if low["wn_um"] < nmos.w_um < high["wn_um"]:
            share = math.log(nmos.w_um / low["wn_um"]) / math.log(high["wn_um"] / low["wn_um"])
            return math.exp(math.log(low["tau_s"]) * (1 - share) + math.log(high["tau_s"]) * share)
    raise SizingError(f"delay table does not cover an NMOS of {nmos.w_um:g} um / {nmos.l_um:g} um "
                      f"with a PMOS of L {pmos.l_um:g} um at {temp:g} C")


def size_ctamp(nmos, pmos, targets, reference, load):
    """CT amp devices: feeds as fractions of a reference finger, tail and pair replicas as single fingers of
    their originals, the common-mode replica at the preamp load's density, inverters as given."""
    process, ct = targets["process"], targets["ctamp"]
    temp, grid = process["size_temp_c"], process["grid_um"]
    finger_w = on_grid(reference.w_um / reference.ng, grid)
    finger_current = reference.id_a / reference.ng

    def feed(name, current):
        width = on_grid(finger_w * current / finger_current, grid)
        return characterize(pmos, Device(name, MODELS["pmos"], width, reference.l_um, 1, 1, current), temp,
                            vds=ct["feed_vds_v"])

    # tail in fingers at its density, and one finger of it for the replica
    tail_current = ct["tail_current_a"]
    tail_l = on_grid(ct["tail_l_um"], grid)
    tail_ng, tail_w = fingers(tail_current * 1e6 / ct["tail_density_ua_um"], ct["tail_finger_um"], process)
    tail_finger = on_grid(tail_w / tail_ng, grid)
    tail = characterize(nmos, Device("XMTAIL", MODELS["nmos"], tail_w, tail_l, tail_ng, 1, tail_current), temp,
                        vds=ct["tail_vds_v"])

    def tail_fingers(name, count):
        return characterize(nmos, Device(name, MODELS["nmos"], on_grid(tail_finger * count, grid), tail_l, count, 1,
                                         tail_current / tail_ng * count), temp, vds=ct["tail_vds_v"])

    # pair, and one finger of it for the replica
    pair_w, pair_l, pair_ng = on_grid(ct["pair_w_um"], grid), on_grid(ct["pair_l_um"], grid), ct["pair_fingers"]
    if pair_w / pair_ng < process["min_finger_um"]:
        raise SizingError(f"[ctamp] pair finger of {pair_w / pair_ng:g} um below the minimum")
    pair = [characterize(nmos, Device(name, MODELS["nmos"], pair_w, pair_l, pair_ng, 1, tail_current / 2), temp,
                         vds=ct["pair_vds_v"]) for name in ("XMINP", "XMINN")]
    replica_current = tail_current / 2 / pair_ng
    replica_pair = characterize(nmos, Device("XMREPPAIR", MODELS["nmos"], on_grid(pair_w / pair_ng, grid), pair_l, 1, 1,
                                             replica_current), temp, vds=ct["replica_vds_v"])

    # common-mode replica: a preamp load finger at the load's own density
    load_finger = load.w_um / load.ng
    common_current = finger_current * ct["common_feed_fingers"]
    common_load = characterize(pmos, Device("XMCMLOAD", MODELS["pmos"],
                                            on_grid(load_finger * common_current / ct["load_current_a"] * load.ng, grid),
                                            load.l_um, 1, 1, common_current), temp)

    # diode loads, their copies and the NMOS mirror, all alike
    branch = tail_current / 2
    mirror_w, mirror_l = on_grid(ct["mirror_w_um"], grid), on_grid(ct["mirror_l_um"], grid)
    mirrors = [characterize(pmos, Device(name, MODELS["pmos"], mirror_w, mirror_l, 1, 1, branch), temp)
               for name in ("XMLOADP", "XMLOADN", "XMCOPYP", "XMCOPYN")]
    mirrors += [characterize(nmos, Device(name, MODELS["nmos"], mirror_w, mirror_l, 1, 1, branch), temp)
                for name in ("XMMIRROR", "XMSINK")]

    switches = [minimum(name, kind, process) for name, kind in
                (("XMONP", "pmos"), ("XMONN", "nmos"), ("XMCMSW", "pmos"), ("XMFEEDSW", "pmos"), ("XMBIASOFF", "nmos"),
                 ("XMOFFP", "pmos"), ("XMOFFN", "pmos"), ("XMOFFX", "pmos"), ("XMOFFZ", "pmos"))]
    starving = [feed("XMSTARVE", ct["starve_current_a"]), feed("XMSTARVE2", ct["starve_current_a"]),
                feed("XMHOLDSTARVE", ct["hold_current_a"])]
    devices = [feed("XMCMFEED", common_current), common_load, feed("XMFEED", replica_current), replica_pair,
               tail_fingers("XMREPTAIL", 1), tail] + pair + mirrors + starving + switches
    return devices + given("ctamp.given", ct["given"], process)


def size_all(nmos, pmos, delay, targets):
    process, bias, preamp, dac = (targets[key] for key in ("process", "bias", "preamp", "trimdac"))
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

    ndiode = characterize(nmos, Device("XMNDIODE", MODELS["nmos"], unit_w, unit_l, 1, bias["ndiode_units"],
                                       unit_current * bias["ndiode_units"]), temp)
    copy = characterize(pmos, Device("XMCOPY", MODELS["pmos"], reference.w_um, mirror_l, reference.ng, 1, iref), temp,
                        vds=process["vdd"] - ndiode.vgs_v)

    # power-down switches and the inverter that drives the NMOS one
    off_w, off_l = on_grid(bias["powerdown_w_um"], grid), on_grid(bias["powerdown_l_um"], grid)
    powerdown = [Device("XMOFFP", MODELS["pmos"], off_w, off_l, 1, 1), Device("XMOFFN", MODELS["nmos"], off_w, off_l, 1, 1),
                 minimum("XMENINVP", "pmos", process), minimum("XMENINVN", "nmos", process)]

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

    # bias decoupling, kit MIM capacitors repeated as instances
    side = on_grid(bias["decoupling_side_um"], grid)
    decoupling = [Device(f"XCPBIAS{index}" if bias["pbias_decoupling"] > 1 else "XCPBIAS", "cap_cmim", side, side, 1, 1)
                  for index in range(1, bias["pbias_decoupling"] + 1)]
    decoupling += [Device(f"XCNBIAS{index}" if bias["nbias_decoupling"] > 1 else "XCNBIAS", "cap_cmim", side, side, 1, 1)
                   for index in range(1, bias["nbias_decoupling"] + 1)]

    # output clamp: followers biased from a replica of the load fed by fingers of the reference
    clamp = targets["clamp"]
    feed_current = iref * clamp["feed_fingers"] / reference.ng
    feed = characterize(pmos, Device("XMFEED", MODELS["pmos"], on_grid(reference.w_um / reference.ng * clamp["feed_fingers"], grid),
                                     mirror_l, clamp["feed_fingers"], 1, feed_current), temp, vds=preamp["tail_vds_v"])
    follower_w, follower_l = on_grid(clamp["follower_w_um"], grid), on_grid(clamp["follower_l_um"], grid)
    replica_n = characterize(nmos, Device("XMREPN", MODELS["nmos"], follower_w, follower_l, 1, 1, feed_current), temp)
    replica_p = characterize(pmos, Device("XMREPP", MODELS["pmos"], on_grid(finger * clamp["replica_fingers"], grid), pair_l,
                                          clamp["replica_fingers"], 1, feed_current), temp)
    followers = [Device(name, MODELS["nmos"], follower_w, follower_l, 1, 1) for name in ("XMCLAMPP", "XMCLAMPN")]

    # trim DAC cells, each unit with its own switch pair, and a hysteresis unit with a dummy on each switch
    if len({dac["unit_cell"], dac["half_cell"], dac["hysteresis_cell"], "trimdac"}) != 4:
        raise SizingError("[trimdac] unit_cell, half_cell, hysteresis_cell and the DAC itself need four different names")
    if any(units % 2 for units in dac["groups"]):
        raise SizingError(f"[trimdac] groups {dac['groups']}: every group needs an even number of units")
    switches = [minimum("XMSWN", "nmos", process), minimum("XMSWP", "nmos", process)]
    unit_cell = [unit("XMUNIT", 1)] + switches
    half_cell = [unit("XMHALF", 1, width=on_grid(unit_w / 2, grid), current=unit_current / 2)] + \
        [replace(device) for device in switches]
    dummy_w = on_grid(process["switch_w_um"] * dac["dummy_ratio"], grid)
    hysteresis_cell = [unit("XMUNIT", 1)] + [replace(device) for device in switches] + \
        [Device(name, MODELS["nmos"], dummy_w, process["min_l_um"], 1, 1) for name in ("XMDUMN", "XMDUMP")]

    # trim DAC top: bleed, bit drivers and the cell calls
    dac_devices = [unit(name, dac["bleed_units"]) for name in ("XMBLEEDP", "XMBLEEDN")]
    for k in [str(bit) for bit in range(len(dac["bits"]))] + ["H"]:
        dac_devices += [minimum(f"XMINVP{k}", "pmos", process), minimum(f"XMINVN{k}", "nmos", process),
                        minimum(f"XMBUFP{k}", "pmos", process), minimum(f"XMBUFN{k}", "nmos", process)]
    dac_devices += [minimum("XMINVPCT", "pmos", process), minimum("XMINVNCT", "nmos", process)]
    for group in range(len(dac["groups"])):
        for half in "AB":
            name = f"{group}{half}"
            dac_devices += [minimum(f"XMNANDP{name}G", "pmos", process), minimum(f"XMNANDP{name}C", "pmos", process),
                            minimum(f"XMNANDN{name}C", "nmos", process), minimum(f"XMNANDN{name}G", "nmos", process),
                            minimum(f"XMINVP{name}", "pmos", process), minimum(f"XMINVN{name}", "nmos", process)]
    calls = {f"XU{bit}_{index}": dac["unit_cell"]
             for bit, count in zip(range(len(dac["bits"]) - 1, -1, -1), dac["bits"]) for index in range(count)}
    calls["XUH"] = dac["half_cell"]
    calls |= {f"XH{group}{half}_{index}": dac["hysteresis_cell"]
              for group, units in enumerate(dac["groups"]) for half in "AB" for index in range(units // 2)}

    # latch and SR latch, as given
    latch_devices = given("latch", targets["latch"], process)
    srlatch_devices = given("srlatch", targets["srlatch"], process)

    # CT amp, and the output select's gates as given
    ctamp_devices = size_ctamp(nmos, pmos, targets, reference, loads[0])
    outsel_devices = given("outsel", targets["outsel"], process)
    by_name = {device.name: device for device in latch_devices}
    regeneration = targets["regeneration"]
    cross = []
    for key in ("cross_nmos", "cross_pmos"):
        name = regeneration[key].upper()
        if name not in by_name:
            raise SizingError(f"[regeneration] {key} = {regeneration[key]!r} is not a device of [latch]")
        cross.append(by_name[name])
    if (cross[0].model, cross[1].model) != (MODELS["nmos"], MODELS["pmos"]):
        raise SizingError("[regeneration] cross_nmos must be an NMOS and cross_pmos a PMOS")

    blocks = {
        "bias": [reference, copy, ndiode] + powerdown + decoupling,
        "preamp": [tail] + pair + loads,
        "clamp": [feed, replica_n, replica_p] + followers,
        dac["unit_cell"]: unit_cell,
        dac["half_cell"]: half_cell,
        dac["hysteresis_cell"]: hysteresis_cell,
        "trimdac": dac_devices,
        "latch": latch_devices,
        "srlatch": srlatch_devices,
        "ctamp": ctamp_devices,
        "outsel": outsel_devices,
    }

    figures = predict(nmos, pmos, delay, targets, pair[0], loads[0], unit_current, cross)
    figures["latch_output_cm_v"] = loads[0].vgs_v
    return blocks, {"trimdac": calls}, figures


def predict(nmos, pmos, delay, targets, pair, load, unit_current, cross):
    """Gain, trim reach and step at each temperature, and the latch delay, from the sized devices."""
    preamp, dac, regeneration, process = (targets[key] for key in ("preamp", "trimdac", "regeneration", "process"))
    bits = sum(dac["bits"])
    growth = math.log(process["vdd"] / 2 / regeneration["input_v"])

    # The load is sized for a quarter of the branch, but carries what the bleed, half the DAC and half
    # the hysteresis groups leave.
    sink = unit_current * (dac["bleed_units"] + (sum(dac["groups"]) + bits + 0.5) / 2)
    if sink >= pair.id_a:
        raise SizingError(f"bleed and DAC sink {sink * 1e6:.2f} uA of a {pair.id_a * 1e6:.2f} uA branch")
    load = replace(load, id_a=pair.id_a - sink)
    figures = {"tau_target_s": regeneration["delay_s"] / growth, "load_current_a": load.id_a}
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
        tau = latch_tau(delay, temp, *cross)
        figures[f"latch_tau_{label}_s"] = tau
        figures[f"latch_delay_{label}_s"] = tau * growth
    return figures


# Output

def table_text(blocks, instances):
    lines = [f"{'block':8} {'device':12} {'model':13} {'W um':>8} {'L um':>6} {'ng':>3} {'m':>3} "
             f"{'I uA':>7} {'VGS V':>6} {'gm/ID':>6} {'Vdsat V':>7}"]
    for block, devices in blocks.items():
        for d in devices:
            current = f"{d.id_a * 1e6:7.2f}" if d.id_a else f"{'':7}"
            operating_point = (f"{d.vgs_v:6.3f} {d.gm_id:6.1f} {d.vdsat_v:7.3f}" if not math.isnan(d.gm_id)
                               else f"{'':6} {'':6} {'':7}")
            lines.append(f"{block:8} {d.name:12} {d.model:13} {d.w_um:8.2f} {d.l_um:6.2f} {d.ng:3d} {d.m:3d} "
                         f"{current} {operating_point}")
    for block, calls in instances.items():
        counts = {}
        for cell in calls.values():
            counts[cell] = counts.get(cell, 0) + 1
        lines.append(f"{block:8} calls " + ", ".join(f"{count} x {cell}" for cell, count in counts.items()))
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
    lines.append(f"load current at mid code {figures['load_current_a'] * 1e6:.2f} uA, "
                 f"latch tau target {figures['tau_target_s'] * 1e12:.0f} ps, "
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
        blocks, instances, figures = size_all(nmos, pmos, delay, targets)
    except (TableError, SizingError) as error:
        sys.exit(f"size: {error}")
    except KeyError as error:
        sys.exit(f"size: {error} is missing from {TARGETS}")
    print(table_text(blocks, instances))
    print(figures_text(figures, targets["process"]["temps_c"]))
    result = {
        "generated": "by design/size.py from build/tables and design/targets.toml",
        "blocks": {block: {d.name: d.sizes() for d in devices} for block, devices in blocks.items()},
        "instances": instances,
        "operating_points": {block: {d.name: asdict(d) for d in devices} for block, devices in blocks.items()},
        "figures": figures,
    }
    SIZES.parent.mkdir(parents=True, exist_ok=True)
    SIZES.write_text(json.dumps(result, indent=1, allow_nan=True) + "\n")


if __name__ == "__main__":
    main()
