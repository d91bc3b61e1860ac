import pytest

from sikomp import bench, spice, trip

STAND_IN = spice.ROOT / "tests/cases/trip_comparator.spice"


def search(tmp_path, low, high, steps=12, vid_sign=1):
    setup = bench.standalone("typical", folder=tmp_path, vcm=0.25)
    setup.netlists, setup.top = [], STAND_IN
    body = bench.fixture(bench.swept_inputs(vid_sign), trim_code=32, first_edge_ns=trip.FIRST_EDGE_NS)
    body += ".control\n" + trip.control(low, high, steps, setup.vdd) + ".endc\n"
    return trip.parse(bench.run(setup, bench.deck(setup, "trip search test", body), "trip"))


def test_known_trip_point_is_found(tmp_path):
    value, at_end = search(tmp_path, -0.04, 0.04)
    assert value == pytest.approx(3.3e-3, abs=0.05e-3)
    assert not at_end


def test_swapped_inputs_drive_the_search_to_an_end(tmp_path):
    value, at_end = search(tmp_path, -0.04, 0.04, vid_sign=-1)
    assert at_end and abs(value) > 0.039


def test_trip_outside_the_range_is_flagged(tmp_path):
    value, at_end = search(tmp_path, -0.002, 0.002, steps=8)
    assert at_end and value > 0.0019


def test_garbled_or_missing_result_fails():
    with pytest.raises(ValueError):
        trip.parse("trip_v = 0.001\n")
    with pytest.raises(ValueError):
        trip.parse("nothing here\n")
    with pytest.raises(ValueError):
        trip.control(0.01, -0.01, 10, 1.2)


def test_code_alters_set_each_bit():
    lines = bench.code_alters(37, 1.2, half=1)
    assert lines == ["alter vtrim0 = 1.2", "alter vtrim1 = 0", "alter vtrim2 = 1.2", "alter vtrim3 = 0",
                     "alter vtrim4 = 0", "alter vtrim5 = 1.2", "alter vhalf = 1.2"]
    assert bench.code_alters(26, 1.08)[:6] == ["alter vtrim0 = 0", "alter vtrim1 = 1.08", "alter vtrim2 = 0",
                                               "alter vtrim3 = 1.08", "alter vtrim4 = 1.08", "alter vtrim5 = 0"]


@pytest.mark.parametrize("code, half", [(64, 0), (-1, 0), (32, 2)])
def test_code_alters_refuse_codes_out_of_range(code, half):
    with pytest.raises(ValueError):
        bench.code_alters(code, 1.2, half)


def test_decision_steps_mark_two_ns_after_each_rising_edge():
    line = bench.decision_steps(50e-9, 0.5e-9).splitlines()[0]
    numbers = [float(x) for x in line[line.index("(") + 1:line.index(")")].split()]
    times, values = numbers[0::2], numbers[1::2]
    # edges at 10 and 30 ns, five corners each from the edge to 2 ns after it
    assert times == pytest.approx([0, 10e-9, 10.5e-9, 11e-9, 11.5e-9, 12e-9, 30e-9, 30.5e-9, 31e-9, 31.5e-9, 32e-9])
    assert values[1:6] == [0, 1, 0, 1, 0]


def test_window_about_a_centre_variable(tmp_path):
    setup = bench.standalone("typical", folder=tmp_path, vcm=0.25)
    setup.netlists, setup.top = [], STAND_IN
    body = bench.fixture(bench.swept_inputs(), trim_code=32, first_edge_ns=trip.FIRST_EDGE_NS)
    control = "set centre = -0.004\n" + trip.control(0.005, 0.009, 10, setup.vdd, centre="centre")
    log = bench.run(setup, bench.deck(setup, "trip search test", body + f".control\n{control}.endc\n"), "trip")
    value, at_end = trip.parse(log)
    assert value == pytest.approx(3.3e-3, abs=0.01e-3)
    assert not at_end
    assert "trip_bounds = 0.001 0.005 10" in log


def test_search_that_starts_high_or_reads_no_decision_fails():
    log = "trip_start = 3e-07\ntrip_start = 2e-07\ntrip_v = 0.001\ntrip_bounds = -0.01 0.01 2\n"
    assert trip.parse(log) == (pytest.approx(0.001), False)
    with pytest.raises(ValueError):
        trip.parse(log.replace("2e-07", "1.08"))
    with pytest.raises(ValueError):
        trip.parse(log + "trip_undecided at 0.0005\n")
    with pytest.raises(ValueError):
        trip.parse(log.replace("trip_start = 3e-07\n", ""))
