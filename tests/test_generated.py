import importlib.util
import itertools

import pytest

from sikomp.spice import ROOT


def trimdac_script():
    spec = importlib.util.spec_from_file_location("trimdac", ROOT / "circuits/trimdac.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_trimdac_netlist_is_what_its_script_writes():
    assert (ROOT / "circuits/trimdac.spice").read_text() == trimdac_script().text()


# Switch-level check of the hysteresis steering

def subcircuit(text, name):
    """Lines of one subcircuit, split into words."""
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            return lines
        elif inside and words and not words[0].startswith("*"):
            lines.append(words)
    raise ValueError(f"no complete subcircuit {name}")


def levels(devices, inputs):
    """Logic level of the nets that the kit MOS devices drive, settled from the given inputs.

    A net is 1 when a chain of conducting devices joins it to vdd, 0 when one joins it to vss. A net
    joined to both raises, and so does a gate that is left floating.
    """
    known = {"vdd": 1, "vss": 0, **inputs}
    for _ in range(len(devices) + 1):
        conducting = [(drain, source) for _, drain, gate, source, _, model, *_ in devices
                      if known.get(gate) == (1 if model == "sg13_lv_nmos" else 0)]
        reached = {}
        for rail in ("vdd", "vss"):
            found, frontier = {rail}, [rail]
            while frontier:
                net = frontier.pop()
                for pair in conducting:
                    if net in pair:
                        other = pair[1] if pair[0] == net else pair[0]
                        if other not in found and other not in ("vdd", "vss"):
                            found.add(other)
                            frontier.append(other)
            reached[rail] = found - {rail}
        if fought := reached["vdd"] & reached["vss"]:
            raise ValueError(f"nets driven both ways: {sorted(fought)}")
        settled = {**known, **{net: 1 for net in reached["vdd"]}, **{net: 0 for net in reached["vss"]}}
        if settled == known:
            break
        known = settled
    if floating := sorted({gate for _, _, gate, *_ in devices} - set(known)):
        raise ValueError(f"gates left floating: {floating}")
    return known


def drivers(text):
    return [words for words in subcircuit(text, "trimdac") if words[0].startswith("XM") and words[2] != "nbias"]


def units_on_outn(text, inputs):
    """Hysteresis units that sink from outn, for each group."""
    script = trimdac_script()
    known = levels(drivers(text), inputs)
    cell = subcircuit(text, "trimhyst")
    assert ["XMSWN", "outn", "on", "unit", "vss", "sg13_lv_nmos"] == cell[1][:6]
    counts = dict.fromkeys(script.GROUPS, 0)
    for words in subcircuit(text, "trimdac"):
        if words[-1] == "trimhyst":
            group = int(words[0][2])
            counts[group] += known[words[4]]
    return counts


def test_steering_follows_ct_when_a_group_is_on():
    script = trimdac_script()
    text = script.text()
    bits = {f"trim{bit}": 0 for bit in script.BITS} | {"half": 0}
    for ct, enables in itertools.product((0, 1), itertools.product((0, 1), repeat=len(script.GROUPS))):
        inputs = bits | {"ct": ct} | {f"group{group}": on for group, on in zip(script.GROUPS, enables)}
        counts = units_on_outn(text, inputs)
        for (group, units), on in zip(script.GROUPS.items(), enables):
            assert counts[group] == (units * ct if on else units // 2), (ct, enables, group)


def test_swapped_ct_in_a_driver_is_caught():
    text = trimdac_script().text()
    swapped = text.replace("XMNANDP1AC group1a_d ct_b", "XMNANDP1AC group1a_d ct").replace(
        "XMNANDN1AC group1a_d ct_b", "XMNANDN1AC group1a_d ct")
    assert swapped != text
    inputs = {f"trim{bit}": 0 for bit in range(6)} | {"half": 0, "ct": 0, "group0": 1, "group1": 1, "group2": 1}
    assert units_on_outn(swapped, inputs)[1] == 2
    assert units_on_outn(text, inputs)[1] == 0


def test_fight_and_undriven_net_raise():
    inverter = [["XMP", "out", "in", "vdd", "vdd", "sg13_lv_pmos"], ["XMN", "out", "in", "vss", "vss", "sg13_lv_nmos"]]
    assert levels(inverter, {"in": 0})["out"] == 1
    assert levels(inverter, {"in": 1})["out"] == 0
    with pytest.raises(ValueError):
        levels(inverter, {})
    with pytest.raises(ValueError):
        levels(inverter + [["XMS", "out", "vdd", "vss", "vss", "sg13_lv_nmos"]], {"in": 0})
