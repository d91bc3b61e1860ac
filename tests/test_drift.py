import pytest

from benches import drift
from sikomp import bench, spice

CASES = spice.ROOT / "tests/cases"
HEADER = (CASES / "drift_header.spice").read_text()
STAND_IN = CASES / "drift_comparator.spice"


# temperature in the header

def test_only_the_temperature_line_changes():
    cold = drift.at_temperature(HEADER, -40)
    changed = [(a, b) for a, b in zip(HEADER.splitlines(), cold.splitlines()) if a != b]
    assert changed == [(".temp 25", ".temp -40")]
    assert len(cold.splitlines()) == len(HEADER.splitlines())
    assert ".temp 85\n" in drift.at_temperature(HEADER, 85)


@pytest.mark.parametrize("header", [
    HEADER.replace(".temp 25\n", ""),
    HEADER.replace(".temp 25\n", ".temp 25\n.temp 85\n"),
    HEADER.replace(".temp 25\n", ".TEMP 25\n.param t=1\n  .temp 27\n"),
    HEADER.replace(".temp 25\n", ".temp hot\n"),
    HEADER.replace(".temp 25\n", ".temp 25 85\n"),
    HEADER.replace(".temp 25\n", ".temp\n"),
    HEADER + ".option reltol=1e-4 temp=27\n",
])
def test_missing_repeated_or_garbled_temperature_fails(header):
    with pytest.raises(ValueError):
        drift.at_temperature(header, -40)


# the larger change

def test_known_drift_with_cold_worse():
    trips = {25: 0.4e-3, -40: -0.8e-3, 85: 1.0e-3}
    assert drift.drift(trips) == pytest.approx(1.2e-3, abs=1e-9)


def test_known_drift_with_hot_worse():
    trips = {25: 0.4e-3, -40: 1.0e-3, 85: -0.9e-3}
    assert drift.drift(trips) == pytest.approx(1.3e-3, abs=1e-9)


@pytest.mark.parametrize("cold, hot, expected", [
    (-1.5e-3, 0.5e-3, 1.5e-3),
    (0.5e-3, -1.5e-3, 1.5e-3),
    (1.5e-3, -0.5e-3, 1.5e-3),
    (-0.5e-3, 1.5e-3, 1.5e-3),
])
def test_the_worst_change_wins_in_either_order_and_sign(cold, hot, expected):
    assert drift.drift({25: 0.0, -40: cold, 85: hot}) == pytest.approx(expected, abs=1e-9)
    assert drift.drift({85: hot + 2e-3, -40: cold + 2e-3, 25: 2e-3}) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("trips", [{-40: 1e-3, 85: 2e-3}, {25: 1e-3}, {25: 0.0, -40: float("nan"), 85: 0.0},
                                   {25: 0.0, -40: None, 85: 0.0}])
def test_missing_or_garbled_trip_points_fail(trips):
    with pytest.raises(ValueError):
        drift.drift(trips)


# the session's log

def test_trip_points_are_read_by_temperature():
    trips, at_end = drift.read_trips((CASES / "drift_trips.log").read_text(), (25, -40, 85))
    assert trips == {25: pytest.approx(0.429688e-3), -40: pytest.approx(-0.742188e-3), 85: pytest.approx(1.13281e-3)}
    assert at_end == []
    assert drift.drift(trips) == pytest.approx(1.171876e-3, abs=1e-8)


def test_a_missing_trip_line_fails():
    with pytest.raises(ValueError):
        drift.read_trips((CASES / "drift_trips_missing.log").read_text(), (25, -40, 85))


def test_a_trip_point_at_a_window_end_is_flagged():
    _, at_end = drift.read_trips((CASES / "drift_trips_at_end.log").read_text(), (25, -40, 85))
    assert at_end == [85]


def test_prefixes_name_the_temperature():
    assert [drift.prefix(t) for t in (25, -40, 85)] == ["trip_25", "trip_m40", "trip_85"]


# searches on a stand-in whose trip point moves with temperature

def stand_in(tmp_path, slope):
    setup = bench.standalone("typical", folder=tmp_path, vcm=0.25)
    setup.netlists, setup.top = [], STAND_IN
    setup.header += f".param drift_slope={slope:g}\n"
    return setup


def test_session_follows_each_temperature(tmp_path):
    trips = drift.trip_points(stand_in(tmp_path, 20e-6), 32, 0)
    assert trips[25] == pytest.approx(3.3e-3, abs=0.04e-3)
    assert trips[-40] == pytest.approx(2.0e-3, abs=0.04e-3)
    assert trips[85] == pytest.approx(4.5e-3, abs=0.04e-3)
    assert drift.drift(trips) == pytest.approx(1.3e-3, abs=0.06e-3)


def test_search_at_a_window_end_widens_with_a_warning(tmp_path, capsys):
    # 150 uV/K puts 85 C at 12.3 mV, past the first window
    trips = drift.trip_points(stand_in(tmp_path, 150e-6), 32, 0)
    assert "warning" in capsys.readouterr().out
    assert trips[85] == pytest.approx(12.3e-3, abs=0.04e-3)
    assert trips[-40] == pytest.approx(-6.45e-3, abs=0.04e-3)


def test_trip_point_beyond_the_wide_window_fails(tmp_path, capsys):
    with pytest.raises(RuntimeError):
        drift.trip_points(stand_in(tmp_path, 1e-3), 32, 0)
    assert "beyond" in capsys.readouterr().out
