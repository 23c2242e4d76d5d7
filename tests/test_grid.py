"""Table index growth between grid points"""

import math

import numpy as np
import pytest

from rutile.char import grid

SLEWS = [10e-12, 100e-12, 1000e-12]
LOADS = [1e-15, 20e-15, 300e-15]


def plane(slew, load):
    return 50e-12 + 0.2 * slew + 3e3 * load


def table_of(function, slews=SLEWS, loads=LOADS):
    return np.array([[function(s, c) for c in loads] for s in slews])


def test_middles_of_neighbours():
    assert grid.middles([1.0, 3.0, 7.0]) == [2.0, 5.0]


def test_check_grids_hold_every_edge_and_cell_middle_and_no_grid_point():
    (slews_a, loads_a), (slews_b, loads_b) = grid.check_grids(SLEWS, LOADS)
    points = {(s, c) for s in slews_a for c in loads_a} | {(s, c) for s in slews_b for c in loads_b}
    print(f"{len(points)} check points for a 3 by 3 grid")
    middle_slews, middle_loads = grid.middles(SLEWS), grid.middles(LOADS)
    for s in SLEWS:
        for c in middle_loads:
            assert (s, c) in points
    for s in middle_slews:
        for c in LOADS + middle_loads:
            assert (s, c) in points
    assert not any(s in SLEWS and c in LOADS for s, c in points)


def test_interpolation_is_exact_on_a_plane_and_bilinear_in_a_cell():
    assert grid.interpolate(table_of(plane), SLEWS, LOADS, 55e-12, 10.5e-15) == pytest.approx(plane(55e-12, 10.5e-15))
    bent = table_of(lambda s, c: s * c)
    # the middle of the first cell: the mean of its four corners
    corners = [SLEWS[0] * LOADS[0], SLEWS[0] * LOADS[1], SLEWS[1] * LOADS[0], SLEWS[1] * LOADS[1]]
    assert grid.interpolate(bent, SLEWS, LOADS, 55e-12, 10.5e-15) == pytest.approx(np.mean(corners))


@pytest.mark.parametrize("slew, load", [(5e-12, 10e-15), (1100e-12, 10e-15), (50e-12, 0.5e-15), (50e-12, 301e-15)])
def test_interpolation_outside_the_table_fails(slew, load):
    with pytest.raises(grid.GridError, match="outside"):
        grid.interpolate(table_of(plane), SLEWS, LOADS, slew, load)


def test_table_that_does_not_fit_its_index_fails():
    with pytest.raises(grid.GridError, match="does not fit"):
        grid.interpolate(np.zeros((2, 3)), SLEWS, LOADS, 50e-12, 10e-15)


@pytest.mark.parametrize("simulated, interpolated, missed", [
    (100e-12, 104.1e-12, True), (100e-12, 103.9e-12, False), (100e-12, 95.9e-12, True), (100e-12, 96.1e-12, False),
    (20e-12, 21.7e-12, True), (20e-12, 21.5e-12, False), (20e-12, 18.3e-12, True), (20e-12, 18.5e-12, False)])
def test_miss_just_past_four_percent_or_1p6_ps(simulated, interpolated, missed):
    print(f"{interpolated * 1e12:.1f} ps against {simulated * 1e12:.1f} ps: {'miss' if missed else 'holds'}")
    assert grid.misses(simulated, interpolated) is missed


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_missing_figure_fails(value):
    with pytest.raises(grid.GridError):
        grid.misses(value, 1e-12)


def test_compare_marks_the_points_that_miss():
    table = table_of(plane)
    slews, loads = [55e-12], [10.5e-15, 160e-15]
    checked = np.array([[plane(55e-12, 10.5e-15), plane(55e-12, 160e-15) * 1.2]])
    found = grid.compare("test", table, SLEWS, LOADS, checked, slews, loads)
    assert [bad for _, bad in found] == [False, True]
    assert found[1][0].share == pytest.approx(1 / 1.2 - 1)


def test_compare_of_a_short_check_table_fails():
    with pytest.raises(grid.GridError, match="check figures"):
        grid.compare("test", table_of(plane), SLEWS, LOADS, np.zeros((1, 1)), [55e-12], [10.5e-15, 160e-15])


def miss(slew, load, share=0.1):
    return grid.Miss("test", slew, load, 100e-12, 100e-12 * (1 + share))


def test_growth_adds_a_load_on_a_grid_slew_a_slew_on_a_grid_load_and_both_inside_a_cell():
    slews, loads = grid.grow(SLEWS, LOADS, [miss(100e-12, 10.5e-15)])
    assert (slews, loads) == (SLEWS, sorted(LOADS + [10.5e-15]))
    slews, loads = grid.grow(SLEWS, LOADS, [miss(55e-12, 20e-15)])
    assert (slews, loads) == (sorted(SLEWS + [55e-12]), LOADS)
    slews, loads = grid.grow(SLEWS, LOADS, [miss(55e-12, 10.5e-15)])
    assert (slews, loads) == (sorted(SLEWS + [55e-12]), sorted(LOADS + [10.5e-15]))


def test_growth_stops_at_the_most_points_an_axis_holds():
    loads = [float(n) * 1e-15 for n in range(1, grid.MOST_POINTS)]
    missed = [miss(100e-12, loads[0] + 0.5e-15), miss(100e-12, loads[1] + 0.5e-15)]
    _, grown = grid.grow(SLEWS, loads, missed)
    print(f"{len(loads)} loads and two misses give {len(grown)} loads")
    assert len(grown) == grid.MOST_POINTS


def test_growth_at_a_grid_point_fails():
    with pytest.raises(grid.GridError, match="lies on the grid"):
        grid.grow(SLEWS, LOADS, [miss(100e-12, 20e-15)])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_point_in_both_orders(order):
    found = [(miss(55e-12, 10.5e-15, 0.03), False), (miss(55e-12, 160e-15, -0.09), True)][::order]
    assert grid.worst(found).load == 160e-15
    assert grid.worst([]) is None


@pytest.mark.parametrize("table, expected", [("typ rut_gg_1 B to Y three_state_disable cell_rise", False),
                                             ("typ rut_gg_1 B to Y three_state_enable cell_fall", True),
                                             ("typ rut_maj3_1 C to Y combinational rise_transition", True)])
def test_only_tables_that_points_can_mend_grow_the_index(table, expected):
    from rutile.char.characterise import grows

    assert grows(grid.Miss(table, 38.1e-12, 1.4e-15, 31.75e-12, 15.67e-12)) is expected


def test_check_runs_cover_each_table_run_twice_between_its_points(tmp_path):
    import os
    from pathlib import Path

    from rutile.cells import Cell
    from rutile.char import decks
    from rutile.char.characterise import check_runs, plan
    from rutile.char.logic import Function

    root = Path(__file__).resolve().parent.parent
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    corner = decks.pick(decks.corners(root / "signoff" / "rutile.limits.toml"), "typ")[0]
    cell = Cell("rc_line", "test case", 1, {"Y": Function("A")}, loads_pf=[0.005])
    job = plan(cell, corner, root / "tests" / "cases" / "rc_line.spice", 1.0, pdk_root, tmp_path)
    print(f"rc_line: {len(job.slews_ns)} slews by {len(job.loads_pf)} loads, 5 fF among them")
    assert 0.005 in job.loads_pf and len(job.loads_pf) == 8
    tables = [run for run in job.runs if run.meta["kind"] in ("arc", "event")]
    checks = check_runs(job)
    assert len(checks) == 2 * len(tables)
    first, second = (next(run for run in checks if run.meta["grid"] == name) for name in "ab")
    assert len(first.meta["slews"]) == 2 * len(job.slews_ns) - 1 and len(first.meta["loads"]) == 7
    assert len(second.meta["slews"]) == len(job.slews_ns) - 1 and second.meta["loads"] == job.loads
    assert first.deck.count("foreach load") == 1 and "between grid points" in first.deck


@pytest.mark.parametrize("interpolated", [100e-12, 30e-12, 0.5e-12, 0.0, -12e-12, -100e-12])
def test_band_ends_hold_and_just_past_them_miss(interpolated):
    low, high = grid.band(interpolated)
    print(f"{interpolated * 1e12:g} ps: band {low * 1e12:.3f} to {high * 1e12:.3f} ps")
    assert low < interpolated < high
    for end, outward in ((low, -1), (high, 1)):
        assert not grid.misses(end - outward * 1e-18, interpolated)
        assert grid.misses(end + outward * 0.01e-12, interpolated)


def test_band_against_hand_values():
    # 100 ps: 4% of the simulated figure, so 100/1.04 and 100/0.96
    assert grid.band(100e-12) == pytest.approx((96.1538e-12, 104.1667e-12), abs=1e-16)
    # -100 ps: the same, mirrored
    assert grid.band(-100e-12) == pytest.approx((-104.1667e-12, -96.1538e-12), abs=1e-16)
    # 20 ps: 1.6 ps either side
    assert grid.band(20e-12) == pytest.approx((18.4e-12, 21.6e-12), abs=1e-16)


def test_band_of_no_figure_fails():
    with pytest.raises(grid.GridError):
        grid.band(float("nan"))


def test_growth_takes_its_own_cap():
    missed = [grid.Miss("t", 55e-12, 10.5e-15, 1.0, 2.0), grid.Miss("t", 550e-12, 160e-15, 1.0, 2.0)]
    slews, loads = grid.grow(SLEWS, LOADS, missed, most=4)
    assert slews == [10e-12, 55e-12, 100e-12, 1000e-12] and loads == [1e-15, 10.5e-15, 20e-15, 300e-15]
