import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import ctamp_headroom as headroom  # noqa: E402
from sikomp import spice  # noqa: E402

CASES = ROOT / "tests/cases"


def raw(**changes):
    values = spice.values((CASES / "ctamp_headroom.log").read_text())
    values.update(changes)
    return values


# Margins from a run's operating point

def test_known_margins():
    figures = headroom.margins(raw())
    assert figures["tail_margin_v"] == pytest.approx(-0.009)
    assert figures["pairp_margin_v"] == pytest.approx(0.48)
    assert figures["pairn_margin_v"] == pytest.approx(0.51)
    assert figures["pair_margin_v"] == pytest.approx(0.48)
    assert figures["tail_vds_v"] == pytest.approx(0.122)
    assert figures["input_capacitance_ff"] == pytest.approx(16.5)
    assert figures["ctamp_current_ua"] == pytest.approx(6.28)


def test_worse_pair_device_in_both_orders():
    p_worse = headroom.margins(raw(pairp_vds_v=0.2, pairn_vds_v=0.6))
    n_worse = headroom.margins(raw(pairp_vds_v=0.6, pairn_vds_v=0.2))
    assert p_worse["pair_margin_v"] == pytest.approx(0.09)
    assert n_worse["pair_margin_v"] == pytest.approx(0.1)


def test_missing_value_raises():
    with pytest.raises(headroom.HeadroomError):
        headroom.margins(spice.values((CASES / "ctamp_headroom_missing.log").read_text()))


def test_garbled_value_raises():
    values = spice.values((CASES / "ctamp_headroom_garbled.log").read_text())
    assert math.isnan(values["pairn_vdsat_v"])
    with pytest.raises(headroom.HeadroomError):
        headroom.margins(values)


@pytest.mark.parametrize("name", ["tail_vdsat_v", "pairp_vdsat_v", "tail_current_ua"])
def test_zero_saturation_or_current_raises(name):
    with pytest.raises(headroom.HeadroomError):
        headroom.margins(raw(**{name: 0.0}))


def test_empty_log_raises():
    with pytest.raises(headroom.HeadroomError):
        headroom.margins(spice.values(""))


# Wiring the blocks by port name

def test_ports_over_continuation_lines():
    text = (CASES / "ctamp_ports.spice").read_text()
    assert headroom.ports(text, "trimdac") == ["vdd", "vss", "outp", "outn", "nbias", "trim5", "trim4", "trim3",
                                              "trim2", "trim1", "trim0", "half", "ct", "group2", "group1", "group0"]
    assert headroom.ports(text, "bias") == ["vdd", "vss", "pbias", "nbias", "en"]


def test_missing_block_raises():
    with pytest.raises(headroom.HeadroomError):
        headroom.ports((CASES / "ctamp_ports.spice").read_text(), "ctamp")


def test_instance_by_port_name():
    line = headroom.instance("Xbias", "bias", ["vdd", "vss", "pbias", "nbias", "en"], headroom.NETS["bias"])
    assert line == "Xbias vdd 0 iref nbias vdd bias"


def test_unwired_port_raises():
    with pytest.raises(headroom.HeadroomError):
        headroom.instance("Xbias", "bias", ["vdd", "vss", "pbias", "nbias", "sleep"], headroom.NETS["bias"])
