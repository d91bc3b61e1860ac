import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from design import netlist, size  # noqa: E402

CASES = ROOT / "tests/cases"
SIZES = ROOT / "build/sizes.json"
CIRCUITS = ROOT / "circuits"
BLOCKS = ("bias", "preamp", "clamp", "trimunit", "trimhalf", "trimhyst", "trimdac", "latch", "srlatch", "ctamp",
          "outsel")


# Netlist parser

def test_known_netlist():
    blocks = netlist.parse_file(CASES / "netlist_known.spice")
    assert sorted(blocks) == ["pair", "sink"]
    pair, sink = blocks["pair"], blocks["sink"]
    assert sorted(pair) == ["XM1", "XM2", "XM3"]
    assert pair["XM1"] == {"model": "sg13_lv_pmos", "w_um": pytest.approx(12), "l_um": pytest.approx(0.5),
                           "ng": 4, "m": 1}
    assert pair["XM2"] == pair["XM1"]
    assert pair["XM3"]["m"] == 8 and pair["XM3"]["ng"] == 1
    assert pair["XM3"]["w_um"] == pytest.approx(2.5)
    assert sink["XMUNIT"]["w_um"] == pytest.approx(0.68) and sink["XMUNIT"]["l_um"] == pytest.approx(2)
    assert sink["XMBIG"] == {"model": "sg13_lv_nmos", "w_um": pytest.approx(0.68), "l_um": pytest.approx(2),
                             "ng": 2, "m": 32}


def test_capacitor_netlist():
    blocks = netlist.parse_file(CASES / "netlist_capacitor.spice")
    devices = blocks["decoupled"]
    assert devices["XC1"] == {"model": "cap_cmim", "w_um": pytest.approx(58), "l_um": pytest.approx(30), "ng": 1, "m": 1}
    assert devices["XC2"]["w_um"] == pytest.approx(58) and devices["XC2"]["l_um"] == pytest.approx(58)
    assert devices["XMREF"]["model"] == "sg13_lv_pmos"


@pytest.mark.parametrize("text, metres", [("1u", 1e-6), ("130n", 130e-9), ("2e-6", 2e-6), ("0.5U", 0.5e-6),
                                          (".25u", 0.25e-6), ("1", 1.0)])
def test_length_suffixes(text, metres):
    assert netlist.length(text, "case") == pytest.approx(metres)


@pytest.mark.parametrize("text", ["1x", "1um", "u", "", "1.2.3u", "1m"])
def test_bad_length_raises(text):
    with pytest.raises(netlist.NetlistError):
        netlist.length(text, "case")


def test_subcircuit_calls():
    devices, calls = netlist.read_file(CASES / "netlist_calls.spice")
    assert sorted(devices) == ["cell", "row"]
    assert sorted(devices["row"]) == ["XMBLEED"] and devices["row"]["XMBLEED"]["m"] == 4
    assert sorted(devices["cell"]) == ["XMSWN", "XMSWP", "XMUNIT"]
    assert calls["row"] == {"XU0": "cell", "XU1": "cell", "XLATCH": "latch"}
    assert calls["cell"] == {}


def test_call_of_unknown_subcircuit_raises():
    # latch is known only through circuits/
    text = (CASES / "netlist_calls.spice").read_text()
    with pytest.raises(netlist.NetlistError):
        netlist.parse(text, "case")
    assert "row" in netlist.parse(text, "case", subcircuits=["LATCH"])


def test_subcircuits_of_a_folder(tmp_path):
    (tmp_path / "one.spice").write_text(".subckt First a\n.ends\n.SUBCKT second a b\n.ends\n")
    (tmp_path / "notes.txt").write_text(".subckt third a\n.ends\n")
    assert netlist.circuit_subcircuits(tmp_path) == {"first", "second"}
    assert netlist.circuit_subcircuits(tmp_path / "absent") == set()


@pytest.mark.parametrize("case", ["bad_capacitor", "bad_number", "bad_nodes", "bad_multiplier", "no_length", "unclosed", "outside",
                                  "expression", "repeated", "unknown_model", "unknown_sized", "call_sized",
                                  "call_repeated", "call_self"])
def test_garbled_netlist_raises(case):
    with pytest.raises(netlist.NetlistError):
        netlist.parse_file(CASES / f"netlist_{case}.spice")


def test_missing_netlist_raises():
    with pytest.raises(FileNotFoundError):
        netlist.parse_file(CASES / "netlist_absent.spice")


# Comparison

def sized(w, l=0.5, ng=1, m=1, model="sg13_lv_nmos"):
    return {"model": model, "w_um": w, "l_um": l, "ng": ng, "m": m}


def test_differences_within_tolerance():
    assert netlist.differences({"XM1": sized(10.0)}, {"XM1": sized(10.09)}) == []


def test_differences_both_orders():
    assert netlist.differences({"XM1": sized(10.0)}, {"XM1": sized(10.2)})
    assert netlist.differences({"XM1": sized(10.2)}, {"XM1": sized(10.0)})
    assert netlist.differences({"XM1": sized(1.0, m=2)}, {"XM1": sized(1.0, m=1)})
    assert netlist.differences({"XM1": sized(1.0, ng=1)}, {"XM1": sized(1.0, ng=2)})
    assert netlist.differences({"XM1": sized(1.0)}, {"XM1": sized(1.0, model="sg13_lv_pmos")})


def test_differences_missing_device_either_side():
    assert netlist.differences({"XM1": sized(1.0), "XM2": sized(1.0)}, {"XM1": sized(1.0)})
    assert netlist.differences({"XM1": sized(1.0)}, {"XM1": sized(1.0), "XM2": sized(1.0)})


def test_call_differences():
    calls = {"XU0": "trimunit", "XUH": "trimhalf"}
    assert netlist.call_differences(calls, {"XU0": "trimunit", "XUH": "trimhalf"}) == []
    assert netlist.call_differences(calls, {"XU0": "trimunit"})
    assert netlist.call_differences({"XU0": "trimunit"}, calls)
    assert netlist.call_differences(calls, {"XU0": "trimhalf", "XUH": "trimunit"})


# Sizing helpers

PROCESS = {"grid_um": 0.01, "min_finger_um": 0.3}


def test_grid_and_fingers():
    assert size.on_grid(0.1249, 0.01) == pytest.approx(0.12)
    count, width = size.fingers(53.5, 5.0, PROCESS, multiple=4)
    assert count == 12 and width == pytest.approx(53.52)
    assert size.fingers(0.5, 5.0, PROCESS) == (1, 0.5)
    with pytest.raises(size.SizingError):
        size.fingers(0.2, 5.0, PROCESS)


PROCESS_MINIMA = {"grid_um": 0.01, "min_finger_um": 0.3, "min_l_um": 0.13}


def entry(kind="nmos", w=1.0, l=0.13, ng=1):
    return {"kind": kind, "w_um": w, "l_um": l, "ng": ng}


def test_given_sizes():
    devices = size.given("latch", {"Xcrossnp": entry(), "Xcrosspp": entry("pmos", 2.0, 0.5, 2)}, PROCESS_MINIMA)
    assert [d.name for d in devices] == ["XCROSSNP", "XCROSSPP"]
    assert devices[1].sizes() == {"model": "sg13_lv_pmos", "w_um": 2.0, "l_um": 0.5, "ng": 2, "m": 1}


@pytest.mark.parametrize("bad", [
    {"kind": "nmos", "w_um": 1.0, "l_um": 0.13},
    {**entry(), "m": 2},
    entry(kind="npn"),
    entry(ng=1.5),
    entry(ng=0),
    entry(w="1u"),
    entry(w=0.5, ng=2),
    entry(l=0.1),
    entry(w=1.005),
    "1u",
])
def test_given_garbled_raises(bad):
    with pytest.raises(size.SizingError):
        size.given("latch", {"Xgood": entry(), "Xbad": bad}, PROCESS_MINIMA)


def test_given_empty_raises():
    with pytest.raises(size.SizingError):
        size.given("srlatch", {}, PROCESS_MINIMA)


def row(w, l, tau, temp=25.0):
    return {"temp_c": temp, "wn_um": w, "ln_um": l, "wp_um": w, "lp_um": 0.13, "tau_s": tau}


def pair(w, l=0.13, wp=None):
    return (size.Device("XN", "sg13_lv_nmos", w, l, 1, 1), size.Device("XP", "sg13_lv_pmos", wp or w, 0.13, 1, 1))


def test_latch_tau_in_both_orders():
    rows = [row(1.0, 0.13, 80e-12), row(4.0, 0.13, 20e-12), row(1.0, 0.5, 300e-12), row(1.0, 0.13, 10e-12, 85.0)]
    for ordered in (rows, rows[::-1]):
        assert size.latch_tau(ordered, 25.0, *pair(1.0)) == pytest.approx(80e-12)
        assert size.latch_tau(ordered, 25.0, *pair(4.0)) == pytest.approx(20e-12)
        # halfway in log W is halfway in log tau
        assert size.latch_tau(ordered, 25.0, *pair(2.0)) == pytest.approx(40e-12)
        assert size.latch_tau(ordered, 25.0, *pair(1.0, 0.5)) == pytest.approx(300e-12)
        assert size.latch_tau(ordered, 85.0, *pair(1.0)) == pytest.approx(10e-12)


@pytest.mark.parametrize("case", [pair(0.5), pair(8.0), pair(1.0, 0.25), pair(1.0, wp=2.0)])
def test_latch_tau_outside_table_raises(case):
    rows = [row(1.0, 0.13, 80e-12), row(4.0, 0.13, 20e-12)]
    with pytest.raises(size.SizingError):
        size.latch_tau(rows, 25.0, *case)


def test_latch_tau_repeated_row_raises():
    with pytest.raises(size.SizingError):
        size.latch_tau([row(1.0, 0.13, 80e-12), row(1.0, 0.13, 70e-12)], 25.0, *pair(1.0))


def test_missing_targets_raise(tmp_path):
    with pytest.raises(size.SizingError):
        size.load_inputs(targets=tmp_path / "targets.toml")


# Netlists against the sizes

def circuit_netlists():
    devices, calls = {}, {}
    for path in sorted(CIRCUITS.glob("*.spice")):
        found, called = netlist.read_file(path)
        for name in found:
            assert name not in devices, f"subcircuit {name} is defined twice in circuits/"
        devices.update(found)
        calls.update(called)
    assert devices, f"no subcircuits in {CIRCUITS}"
    return devices, calls


def sizes():
    assert SIZES.is_file(), f"{SIZES} is missing, run make size"
    return json.loads(SIZES.read_text())


def block_of(found, block):
    subckts = {name: devices for name, devices in found.items() if name == block or name.endswith("_" + block)}
    assert len(subckts) == 1, f"expected one subcircuit {block}, found {sorted(subckts)}"
    return next(iter(subckts.values()))


def test_every_sized_block_is_compared():
    assert sorted(sizes()["blocks"]) == sorted(BLOCKS)


@pytest.mark.parametrize("block", BLOCKS)
def test_netlist_matches_sizes(block):
    expected = sizes()["blocks"][block]
    problems = netlist.differences(expected, block_of(circuit_netlists()[0], block))
    assert not problems, "\n".join(problems)


def test_calls_match_sizes():
    expected = sizes()["instances"]
    assert expected, "the sizes list no subcircuit calls"
    calls = circuit_netlists()[1]
    for block, cells in expected.items():
        problems = netlist.call_differences(cells, block_of(calls, block))
        assert not problems, f"{block}: " + "\n".join(problems)


# A circuit that drifts from the script must fail the comparison

def altered_trimdac(old, new):
    text = (CIRCUITS / "trimdac.spice").read_text()
    assert text.count(old) == 1, f"{old!r} is not exactly once in trimdac.spice"
    return netlist.read(text.replace(old, new), "altered trimdac.spice", netlist.circuit_subcircuits())


@pytest.mark.parametrize("block, old, new, device", [
    ("trimunit", "trimunit outp outn nbias on onb vss\nXMUNIT unit nbias vss vss sg13_lv_nmos w=1.02u",
     "trimunit outp outn nbias on onb vss\nXMUNIT unit nbias vss vss sg13_lv_nmos w=1.2u", "XMUNIT"),
    ("trimhalf", "XMHALF unit nbias vss vss sg13_lv_nmos w=0.51u l=8u",
     "XMHALF unit nbias vss vss sg13_lv_nmos w=0.51u l=4u", "XMHALF"),
    ("trimdac", "ng=1 m=24\nXMBLEEDN", "ng=1 m=23\nXMBLEEDN", "XMBLEEDP"),
    ("trimhyst", "XMDUMN outn onb outn vss sg13_lv_nmos w=0.15u", "XMDUMN outn onb outn vss sg13_lv_nmos w=0.3u",
     "XMDUMN"),
])
def test_changed_size_fails(block, old, new, device):
    expected = sizes()["blocks"][block]
    devices, _ = altered_trimdac(old, new)
    problems = netlist.differences(expected, devices[block])
    assert problems and all(problem.startswith(device + ":") for problem in problems)


def test_dropped_unit_fails():
    expected = sizes()["instances"]["trimdac"]
    _, calls = altered_trimdac("XU5_31 outp outn nbias trim5_d trim5_b vss trimunit\n", "")
    assert netlist.call_differences(expected, calls["trimdac"]) == ["XU5_31: in the sizes, not in the netlist"]


@pytest.mark.parametrize("block, old, new, device", [
    ("ctamp", "XMINP drainp outp tail vss sg13_lv_nmos w=7u", "XMINP drainp outp tail vss sg13_lv_nmos w=14u", "XMINP"),
    ("ctamp", "XMREPTAIL replica bias vss vss sg13_lv_nmos w=5u l=1u", "XMREPTAIL replica bias vss vss sg13_lv_nmos w=5u l=2u",
     "XMREPTAIL"),
    ("outsel", "XMCLKN latchclk clkn vss vss sg13_lv_nmos w=2u l=0.13u ng=1", "XMCLKN latchclk clkn vss vss sg13_lv_nmos w=2u l=0.13u ng=2",
     "XMCLKN"),
])
def test_changed_ct_size_fails(block, old, new, device):
    text = (CIRCUITS / f"{block}.spice").read_text()
    assert text.count(old) == 1, f"{old!r} is not exactly once in {block}.spice"
    devices, _ = netlist.read(text.replace(old, new), f"altered {block}.spice", netlist.circuit_subcircuits())
    problems = netlist.differences(sizes()["blocks"][block], devices[block])
    assert problems and all(problem.startswith(device + ":") for problem in problems)

