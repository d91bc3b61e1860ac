import pytest

from benches import offset
from sikomp import bench, spice

STAND_IN = spice.ROOT / "tests/cases/offset_comparator.spice"


def stand_in(tmp_path, dc_trip, latch_term):
    setup = bench.standalone("typical", folder=tmp_path, vcm=0.25)
    setup.netlists, setup.top = [], STAND_IN
    setup.header += f".param dc_trip={dc_trip:g} latch_term={latch_term:g}\n"
    return setup


@pytest.mark.parametrize("dc_trip, latch_term", [(3e-3, -0.6e-3), (-3e-3, -0.6e-3), (-3e-3, 0.9e-3)])
def test_search_about_the_dc_trip_point(tmp_path, capsys, dc_trip, latch_term):
    value, at_end = offset.offset(stand_in(tmp_path, dc_trip, latch_term))
    assert value == pytest.approx(dc_trip + latch_term, abs=0.26e-3)
    assert not at_end
    assert "searching" not in capsys.readouterr().out


def test_latch_term_beyond_the_window_falls_back_to_the_full_search(tmp_path, capsys):
    value, at_end = offset.offset(stand_in(tmp_path, 3e-3, 6e-3))
    assert value == pytest.approx(9e-3, abs=0.26e-3)
    assert not at_end
    assert "searching +-32 mV" in capsys.readouterr().out


def test_offset_beyond_every_window_is_flagged(tmp_path, capsys):
    value, at_end = offset.offset(stand_in(tmp_path, -50e-3, 0.0))
    assert at_end and value < -31e-3
    assert "searching" in capsys.readouterr().out
