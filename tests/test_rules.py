import math
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import rules  # noqa: E402
from mos import ACTIV, METAL1, METAL2, NWELL, PSD  # noqa: E402

NSD_BLOCK = (7, 21)
PWELL_BLOCK = (46, 21)
IND = (27, 0)
TOPMETAL2 = (134, 0)


def shapes(*boxes, swap=False):
    """{layer: polygons} from (layer, x0, y0, x1, y1), optionally mirrored about y = x."""
    found = {}
    for layer, x0, y0, x1, y1 in boxes:
        if swap:
            x0, y0, x1, y1 = y0, x0, y1, x1
        found.setdefault(layer, []).append(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    return found


def tie(x0, y0, x1, y1):
    return [(ACTIV, x0, y0, x1, y1), (PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)]


def write(path, by_layer, cells=1):
    library = gdstk.Library()
    for index in range(cells):
        cell = library.new_cell(f"top{index}")
        for polygons in by_layer.values():
            cell.add(*polygons)
    library.write_gds(path)
    return path


def run(*paths):
    return subprocess.run([sys.executable, str(ROOT / "layout/rules.py"), *map(str, paths)],
                          capture_output=True, text=True, timeout=60)


# LU.b

def test_lu_b_passing_distance_is_euclidean():
    figure, violations = rules.lu_b_distance(shapes((ACTIV, 0, 0, 4, 3), *tie(-2, -2, -1, -1)))
    assert figure == pytest.approx(math.hypot(5, 4), abs=2e-3)
    assert violations == []


@pytest.mark.parametrize("swap", [False, True])
@pytest.mark.parametrize("sign", [1, -1])
def test_lu_b_far_corner_fails(swap, sign):
    xs, ys = sorted([2 * sign, 13.3 * sign]), sorted([2 * sign, 17.4 * sign])
    nplus = (ACTIV, xs[0], ys[0], xs[1], ys[1])
    figure, violations = rules.lu_b_distance(shapes(nplus, *tie(-0.5, -0.5, 0.5, 0.5), swap=swap))
    assert figure == pytest.approx(math.hypot(12.8, 16.9), abs=2e-3)
    assert len(violations) == 1
    _, _, place, distance = violations[0]
    corner = (13.3 * sign, 17.4 * sign)[::-1] if swap else (13.3 * sign, 17.4 * sign)
    assert distance == pytest.approx(figure, abs=2e-3)
    assert place == pytest.approx(corner, abs=0.01)


def test_lu_b_twenty_and_a_half_fails():
    figure, violations = rules.lu_b_distance(shapes((ACTIV, 2, 2, 13.3, 17.4), *tie(0, 0, 1, 1)))
    assert figure == pytest.approx(20.5, abs=2e-3)
    assert [round(distance, 2) for *_, distance in violations] == [20.5]


def test_lu_b_far_point_between_two_ties():
    figure, violations = rules.lu_b_distance(shapes((ACTIV, 0.5, 0, 40.5, 1), *tie(-1, 0, 0, 1), *tie(41, 0, 42, 1)))
    assert figure == pytest.approx(20.5, abs=3e-3)
    assert len(violations) == 1
    assert violations[0][2][0] == pytest.approx(20.5, abs=0.05)


@pytest.mark.parametrize("order", [1, -1])
def test_lu_b_worst_of_two(order):
    areas = [(ACTIV, 2, 2, 13.3, 17.4), (ACTIV, -12.6, -16.8, -1, -1)][::order]
    figure, violations = rules.lu_b_distance(shapes(*areas, *tie(0, 0, 1, 1)))
    assert figure == pytest.approx(21.0, abs=2e-3)
    assert sorted(round(distance, 2) for *_, distance in violations) == [20.5, 21.0]


@pytest.mark.parametrize("cover", [NWELL, PWELL_BLOCK, NSD_BLOCK])
def test_lu_b_covered_activ_is_no_nplus(cover):
    far = (ACTIV, 2, 2, 13.3, 17.4)
    near = (ACTIV, 2, -3, 4, -1)
    assert rules.lu_b_distance(shapes(far, *tie(0, 0, 1, 1), (cover, 1.5, 1.5, 14, 18))) == (None, [])
    figure, violations = rules.lu_b_distance(shapes(far, near, *tie(0, 0, 1, 1), (cover, 1.5, 1.5, 14, 18)))
    assert figure == pytest.approx(math.hypot(3, 3), abs=2e-3)
    assert violations == []


def test_lu_b_tie_needs_psd_outside_a_well():
    nplus = (ACTIV, 3, 0, 5, 2)
    assert rules.lu_b_distance(shapes(nplus, *tie(0, 0, 1, 1)))[0] == pytest.approx(math.hypot(4, 1), abs=2e-3)
    assert rules.lu_b_distance(shapes(nplus, (ACTIV, 0, 0, 1, 1)))[0] == math.inf
    figure, violations = rules.lu_b_distance(shapes(nplus, *tie(0, 0, 1, 1), (NWELL, -1, -1, 2, 2)))
    assert figure == math.inf
    assert len(violations) == 1


# wide-metal spacing

def spacing(layer, *boxes, swap=False):
    return rules.wide_spacing(shapes(*boxes, swap=swap))[layer]


@pytest.mark.parametrize("swap", [False, True])
@pytest.mark.parametrize("side", [1, -1])
def test_metal1_wide_space_fails(swap, side):
    neighbour = (METAL1, 0, 0.7, 2, 0.9) if side > 0 else (METAL1, 0, -0.4, 2, -0.2)
    figure, violations = spacing("metal1", (METAL1, 0, 0, 2, 0.5), neighbour, swap=swap)
    assert figure == pytest.approx(0.2, abs=1e-6)
    assert [(rule, round(distance, 6)) for rule, _, _, distance in violations] == [("M1.e", 0.2)]
    place = violations[0][2][::-1] if swap else violations[0][2]
    assert place == pytest.approx((1.0, 0.6 if side > 0 else -0.1), abs=1e-6)


@pytest.mark.parametrize("start, fails", [(2.2, False), (1.8, True)])
def test_metal1_parallel_run(start, fails):
    figure, violations = spacing("metal1", (METAL1, 0, 0, 3, 0.5), (METAL1, start, 0.7, 5, 0.9))
    assert bool(violations) == fails
    assert figure == (pytest.approx(0.2, abs=1e-6) if fails else None)


@pytest.mark.parametrize("width", [0.2, 0.3])
def test_metal1_narrow_pair_is_no_wide_case(width):
    assert spacing("metal1", (METAL1, 0, 0, 3, width), (METAL1, 0, width + 0.2, 3, width + 0.4)) == (None, [])


def test_metal2_needs_more_space_than_metal1():
    boxes = [(0, 0, 2, 0.5), (0, 0.73, 2, 0.93)]
    figure, violations = spacing("metal1", *[(METAL1, *box) for box in boxes])
    assert figure == pytest.approx(0.23, abs=1e-6)
    assert violations == []
    figure, violations = spacing("metal2", *[(METAL2, *box) for box in boxes])
    assert figure == pytest.approx(0.23, abs=1e-6)
    assert [(rule, round(distance, 6)) for rule, _, _, distance in violations] == [("M2.e", 0.23)]


def test_metal2_wide_threshold():
    assert spacing("metal2", (METAL2, 0, 0, 2, 0.35), (METAL2, 0, 0.58, 2, 0.78)) == (None, [])


@pytest.mark.parametrize("width, length, fails", [(11, 12, True), (11, 9, False), (9, 12, False)])
def test_metal1_very_wide_space(width, length, fails):
    figure, violations = spacing("metal1", (METAL1, 0, 0, length, width), (METAL1, 0, width + 0.5, length, width + 0.7))
    assert figure == pytest.approx(0.5, abs=1e-6)
    assert [(rule, round(distance, 6)) for rule, _, _, distance in violations] == ([("M1.f", 0.5)] if fails else [])


@pytest.mark.parametrize("order", [1, -1])
def test_metal1_worst_of_two(order):
    neighbours = [(METAL1, 0, 0.7, 3, 0.9), (METAL1, 0, -0.41, 3, -0.21)][::order]
    figure, violations = spacing("metal1", (METAL1, 0, 0, 3, 0.5), *neighbours)
    assert figure == pytest.approx(0.2, abs=1e-6)
    assert sorted(round(distance, 6) for *_, distance in violations) == [0.2, 0.21]


def test_gap_between_two_wide_lines_is_one_violation():
    figure, violations = spacing("metal1", (METAL1, 0, 0, 12, 11), (METAL1, 0, 11.5, 12, 22.5))
    assert figure == pytest.approx(0.5, abs=1e-6)
    assert [(rule, round(distance, 6)) for rule, _, _, distance in violations] == [("M1.f", 0.5)]


def test_ring_with_hole_measures_only_real_edges():
    ring = gdstk.boolean(gdstk.rectangle((0, 0), (10, 10)), gdstk.rectangle((2, 2), (8, 8)), "not")
    assert len(ring) == 1
    alone = rules.wide_spacing({METAL1: ring})["metal1"]
    assert alone[0] == pytest.approx(6.0, abs=1e-6)
    inner = rules.wide_spacing({METAL1: ring + [gdstk.rectangle((2.3, 3), (2.5, 7))]})["metal1"]
    assert inner[0] == pytest.approx(0.3, abs=1e-6)
    assert inner[1] == []


@pytest.mark.parametrize("inductor, fails", [(False, True), (True, False)])
def test_topmetal2_wide_space(inductor, fails):
    boxes = [(TOPMETAL2, 0, 0, 60, 6), (TOPMETAL2, 0, 10, 60, 12)] + [(IND, -1, -1, 61, 7)] * inductor
    figure, violations = spacing("topmetal2", *boxes)
    assert [(rule, round(distance, 6)) for rule, _, _, distance in violations] == ([("TM2.bR", 4.0)] if fails else [])


def test_slanted_metal_cannot_be_judged():
    slanted = {METAL1: [gdstk.Polygon([(0, 0), (2, 0), (3, 1), (0, 1)], layer=8)]}
    with pytest.raises(rules.RuleError):
        rules.wide_spacing(slanted)


# command line

def test_command_prints_figures(tmp_path):
    layout = shapes((ACTIV, 0, 0, 4, 3), *tie(-2, -2, -1, -1), (METAL1, 0, 0, 2, 0.5), (METAL1, 0, 0.8, 2, 1.0))
    done = run(write(tmp_path / "good.gds", layout))
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert "good.lu_b_max_um = 6.40" in lines
    assert "good.metal1_wide_space_min_um = 0.300" in lines
    assert "good.violations = 0" in lines
    assert not any("violation " in line for line in lines)


def test_command_reports_violations(tmp_path):
    layout = shapes((ACTIV, 2, 2, 13.3, 17.4), *tie(0, 0, 1, 1), (METAL1, 0, 0, 2, 0.5), (METAL1, 0, 0.7, 2, 0.9))
    done = run(write(tmp_path / "bad.gds", layout))
    assert done.returncode == 1
    lines = done.stdout.splitlines()
    assert "bad.lu_b_max_um = 20.50" in lines
    assert "bad.violations = 2" in lines
    assert any(line.startswith("bad violation LU.b") and "20.500 um" in line for line in lines)
    assert any(line.startswith("bad violation M1.e metal1") and "0.200 um" in line for line in lines)


def test_command_flattens_the_top_cell(tmp_path):
    library = gdstk.Library()
    child = library.new_cell("nplus")
    child.add(gdstk.rectangle((0, 0), (4, 3), layer=ACTIV[0], datatype=ACTIV[1]))
    top = library.new_cell("top")
    top.add(gdstk.Reference(child, (10, 0)))
    for polygons in shapes(*tie(-2, -2, -1, -1)).values():
        top.add(*polygons)
    library.write_gds(tmp_path / "tree.gds")
    done = run(tmp_path / "tree.gds")
    assert done.returncode == 0, done.stderr
    assert f"tree.lu_b_max_um = {math.hypot(15, 4):.2f}" in done.stdout.splitlines()


def test_command_without_nplus_says_so(tmp_path):
    done = run(write(tmp_path / "wells.gds", shapes((ACTIV, 0, 0, 2, 2), (NWELL, -1, -1, 3, 3))))
    assert done.returncode == 0, done.stderr
    assert "wells.lu_b: no N+ area outside a well, nothing to judge" in done.stdout.splitlines()
    assert "lu_b_max_um" not in done.stdout


def test_command_fails_on_bad_input(tmp_path):
    good = write(tmp_path / "good.gds", shapes((ACTIV, 0, 0, 4, 3), *tie(-2, -2, -1, -1)))
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream file at all")
    two_tops = write(tmp_path / "two.gds", shapes((METAL1, 0, 0, 1, 1)), cells=2)
    empty = write(tmp_path / "empty.gds", {})
    for path in [tmp_path / "missing.gds", garbled, two_tops, empty]:
        done = run(good, path)
        assert done.returncode != 0, path
        assert "good.violations = 0" in done.stdout.splitlines()
        assert "error: " in done.stderr, path
