import importlib.util

import pytest

from sikomp.spice import ROOT

spec_file = importlib.util.spec_from_file_location("results", ROOT / "doc/results.py")
results = importlib.util.module_from_spec(spec_file)
spec_file.loader.exec_module(results)

SPECS = {"preamp_gain": {"name": "preamp_gain", "min": 10, "max": 14, "unit": "dB"},
         "residual_offset": {"name": "residual_offset", "min": -1.5, "max": 1.5, "unit": "mV"}}


def test_margin_takes_the_nearer_bound_and_goes_negative_outside():
    assert results.margin(SPECS["preamp_gain"], 11.5) == pytest.approx(1.5)
    assert results.margin(SPECS["preamp_gain"], 13.5) == pytest.approx(0.5)
    assert results.margin(SPECS["preamp_gain"], 9.5) == pytest.approx(-0.5)
    assert results.margin({"name": "delay", "max": 4}, 1.0) == pytest.approx(3.0)
    with pytest.raises(ValueError):
        results.margin({"name": "bare"}, 1.0)


def test_table_groups_by_corner_with_the_worst_margin():
    lines = results.table(results.read_values(ROOT / "tests/cases/results_values.csv"), SPECS)
    assert "| preamp_gain | slow_hot | 1 | 9.5 dB | 10 to 14 dB | -0.5 | extracted core |" in lines
    assert "| preamp_gain | typical | 2 | 11.5 to 13.5 dB | 10 to 14 dB | 0.5 | extracted core |" in lines
    # the worst of two residuals is the one nearer a bound, whichever order they come in
    assert "| residual_offset | typical | 2 | -1.2 to 0.9 mV | -1.5 to 1.5 mV | 0.3 | extracted core |" in lines
    reversed_lines = results.table(results.read_values(ROOT / "tests/cases/results_values.csv")[::-1], SPECS)
    assert "| residual_offset | typical | 2 | -1.2 to 0.9 mV | -1.5 to 1.5 mV | 0.3 | extracted core |" in reversed_lines


def test_unknown_row_or_garbled_values_fail(tmp_path):
    with pytest.raises(ValueError):
        results.table([{"row": "nothing", "where": "typical", "value": "1", "unit": "", "netlist": "schematic"}], SPECS)
    with pytest.raises(ValueError):
        results.table([{"row": "preamp_gain", "where": "typical", "value": "nan", "unit": "dB",
                        "netlist": "schematic"}], SPECS)
    bad = tmp_path / "values.csv"
    bad.write_text("row,value\npreamp_gain,1\n")
    with pytest.raises(ValueError):
        results.read_values(bad)


def hysteresis_values(order=1):
    entries = []
    for corner, widths, centre in (("typical", (5.1, 10.4, 20.8), 0.05), ("slow_hot", (5.9, 11.9, 23.9), -0.3)):
        for hyst, width in zip((1, 2, 3), widths):
            entries.append({"row": f"hysteresis_width_{hyst}", "where": corner, "value": str(width), "unit": "mV",
                            "netlist": "schematic"})
        entries.append({"row": "hysteresis_centre", "where": corner, "value": str(centre), "unit": "mV",
                        "netlist": "schematic"})
    return entries[::order]


def test_hysteresis_table_a_line_a_corner_in_corner_order():
    for order in (1, -1):
        lines = results.hysteresis_table(hysteresis_values(order), ["typical", "slow_hot"])
        assert lines[2] == "| typical | 5.1 mV | 10.4 mV | 20.8 mV | +0.05 mV |"
        assert lines[3] == "| slow_hot | 5.9 mV | 11.9 mV | 23.9 mV | -0.30 mV |"


def test_hysteresis_table_refuses_a_missing_or_doubled_value():
    values = hysteresis_values()
    with pytest.raises(ValueError):
        results.hysteresis_table([v for v in values if not (v["row"] == "hysteresis_centre" and v["where"] == "typical")])
    with pytest.raises(ValueError):
        results.hysteresis_table(values + values[:1])
    with pytest.raises(ValueError):
        results.hysteresis_table([])
