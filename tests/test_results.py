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
