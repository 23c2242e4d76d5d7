"""Pin access check in OpenROAD"""

from pathlib import Path

import pytest

from rutile.studies.access import OFFSETS, ORIENTATIONS, measure

pytestmark = pytest.mark.xdist_group("access")

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "access" / "rut_tmrdff_1.lef"

# CLK before the pin redraw: offsets in nm of the left edge from a Metal2 track
CLK_MISSES = {"R0": (0, 180, 240, 360), "MY": (60, 120, 300, 360), "MX": (0, 180, 240, 360),
              "R180": (60, 120, 300, 360)}


def test_the_flop_before_the_pin_redraw_misses_clk_at_sixteen_placements(tmp_path):
    print("rut_tmrdff_1 before the pin redraw: CLK has no access point at 16 placements, D and Q have one at all")
    found = measure(ROOT, ["rut_tmrdff_1"], CASE, tmp_path / "run")["rut_tmrdff_1"]
    expected = sorted(((orientation, offset, "CLK") for orientation, offsets in CLK_MISSES.items()
                       for offset in offsets), key=lambda miss: (ORIENTATIONS.index(miss[0]), miss[1]))
    print(f"misses: {found.misses}")
    assert found.misses == expected
    assert found.pins == ("CLK", "D", "Q")
    assert len(found.points) == 3 * len(ORIENTATIONS) * len(OFFSETS)
    assert all(count >= 1 for (_, _, pin), (count, _) in found.points.items() if pin != "CLK")


def test_the_committed_filter_reaches_every_pin(tmp_path):
    print("the committed rut_filt_1 LEF has an access point for A and Y at all 28 placements")
    found = measure(ROOT, ["rut_filt_1"], ROOT / "lef", tmp_path / "run")["rut_filt_1"]
    assert found.misses == []
    assert len(found.points) == 2 * 28
    assert all(count >= 1 for count, _ in found.points.values())
    assert any(on_track >= 1 for _, on_track in found.points.values())
