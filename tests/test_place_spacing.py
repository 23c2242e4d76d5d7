"""Copy spacing tests"""

import math
import random
import shutil
from pathlib import Path

import klayout.db as kdb
import pytest

from rutile.modules import Frame, Rules
from rutile.nest import Nested, placed
from rutile.netlist import parse
from rutile.place import PlaceError, place, write_report
from rutile.place.bstar import Block
from rutile.place.genetic import Problem
from rutile.place.spacing import critical_shapes, gap, nearest, spacing_limit
from rutile.tech import load
from rutile.template import read

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CELL = "rut_spacing_test"
NESTED = "rut_spacing_copy"
FIGURE = f"spacing.{CELL}_min_um"
TECH = load()
WIDTH = 4800

ROW = """
[[spec]]
name = "spacing_{cell}"
figure = "spacing.{cell}_min_um"
min = {limit}
unit = "um"
"""


def stand_in(width: int = WIDTH, inset: int = 100, extra: list | None = None) -> Nested:
    """A flip-flop stand-in whose critical node s sits inset nm from its right (output) edge."""
    shapes = [("activ", kdb.Box(0, 300, 200, 900), None),
              ("metal1", kdb.Box(100, 1000, 300, 2500), "A"),
              ("metal1", kdb.Box(width // 2 - 100, 1000, width // 2 + 100, 2500), "Y"),
              ("metal1", kdb.Box(width - inset - 200, 1000, width - inset, 2500), "s")]
    return Nested(cell=NESTED, seed=1, width=width, shapes=shapes + (extra or []), gate_areas=[],
                  ports=["A", "Y", "VDD", "VSS"], pads={}, classes={}, critical={"s"})


def netlist(count: int = 2, device: bool = False):
    lines = [f".subckt {CELL} A Y VDD VSS"]
    if device:
        lines.append("XMN1 m1 A VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1")
    nets = ["A"] + [f"m{number}" for number in range(1, count)] + ["Y"]
    lines += [f"x{number} {nets[number - 1]} {nets[number]} VDD VSS {NESTED}" for number in range(1, count + 1)]
    return parse("\n".join(lines + [".ends"]))[CELL]


def template(tmp_path: Path, *edits, count: int = 2, device: bool = False):
    """The test template in a project of its own, after text edits (old, new)."""
    folder = tmp_path / "templates"
    folder.mkdir(exist_ok=True)
    shutil.copy(CASES / f"{NESTED}.toml", folder)
    text = (CASES / f"{CELL}.toml").read_text()
    for old, new in edits:
        assert old in text, old
        text = text.replace(old, new, 1)
    path = folder / f"{CELL}.toml"
    path.write_text(text)
    return read(path, netlist(count, device))


def facing():
    return ('copy = 2\norientation = "R0"', 'copy = 2\norientation = "MY"')


def third(copy: int | None = 3, orientation: str = "R0"):
    line = f"copy = {copy}\n" if copy else ""
    return ('x1 = { right = "x2" }', 'x1 = { right = "x2" }\nx2 = { right = "x3" }\n\n'
            f'[[instance]]\nname = "x3"\ntemplate = "{NESTED}"\nseed = 1\n{line}orientation = "{orientation}"')


def limits_file(tmp_path: Path, rows: dict) -> Path:
    path = tmp_path / "signoff" / "rutile.limits.toml"
    path.parent.mkdir(exist_ok=True)
    text = 'kind = "cells"\n\n[[spec]]\nname = "area_rut_a"\nfigure = "rut_a.area_um2"\nmax = 9.0\n'
    path.write_text(text + "".join(ROW.format(cell=cell, limit=limit) for cell, limit in rows.items()))
    return path


# orientation and order
def test_facing_output_edges_are_rejected(tmp_path):
    chosen = template(tmp_path, facing())
    layouts = {"x1": stand_in(), "x2": stand_in()}
    print("x1 R0 and x2 MY: both critical nodes at the shared edge, 200 nm apart")
    with pytest.raises(PlaceError, match=rf"{FIGURE} is 0\.200 um, under the limit of 2\.0 um, "
                                         r"between x1_s \(copy 1\) and x2_s \(copy 2\)"):
        place(chosen, TECH, nested=layouts)


def test_intended_order_is_kept(tmp_path):
    chosen = template(tmp_path)
    placement = place(chosen, TECH, nested={"x1": stand_in(), "x2": stand_in()})
    spacing = placement.spacing

    # x1 s ends at 4800 - 100, x2 s starts at 4800 + 4800 - 300
    by_hand = (WIDTH + WIDTH - 300) - (WIDTH - 100)
    print(f"x1 and x2 both R0: {spacing.value:.3f} um ({spacing.nearest}), by hand {by_hand} nm")
    assert spacing.figure == FIGURE and spacing.limit == 2.0
    assert spacing.nearest.distance == by_hand == 4600
    assert (spacing.nearest.first, spacing.nearest.first_copy) == ("x1_s", 1)
    assert (spacing.nearest.second, spacing.nearest.second_copy) == ("x2_s", 2)

    # the unnamed active of x2 lies 100 nm from x1 s and must not set the figure
    unnamed = [box for _, box, net in placed("x2", stand_in(), WIDTH, "R0", ["m1", "Y", "VDD", "VSS"], 2).shapes()
               if net is None][0]
    print(f"x2 unnamed active at {unnamed}, x1 s ends at {WIDTH - 100}")
    assert unnamed.left - (WIDTH - 100) == 100


def test_report_names_the_figure(tmp_path):
    chosen = template(tmp_path)
    placement = place(chosen, TECH, nested={"x1": stand_in(), "x2": stand_in()})
    report = tmp_path / "report.md"
    write_report(placement, TECH, chosen.seed, report)
    line = [text for text in report.read_text().splitlines() if text.startswith("| copy spacing")]
    print(line)
    assert line == [f"| copy spacing | 4.600 um ({FIGURE}, limit 2.0 um), x1_s copy 1 to x2_s copy 2 |"]


# exactly at the limit
@pytest.mark.parametrize("width,kept", [(2195, False), (2200, True)])
def test_limit_edge(tmp_path, width, kept):
    chosen = template(tmp_path)
    layouts = {"x1": stand_in(width), "x2": stand_in(width)}
    print(f"nested width {width} nm, gap {width - 200} nm, kept {kept}")
    if kept:
        placement = place(chosen, TECH, nested=layouts)
        assert placement.spacing.nearest.distance == 2000
        assert placement.spacing.value == 2.0
    else:
        with pytest.raises(PlaceError, match=r"is 1\.995 um, under the limit of 2\.0 um"):
            place(chosen, TECH, nested=layouts)


# the least of several pairs
@pytest.mark.parametrize("widths,pair", [((4800, 3000, 2600), ("x2_s", "x3_s")),
                                         ((4800, 2600, 3000), ("x1_s", "x2_s"))])
def test_nearest_pair_wins_in_either_order(tmp_path, widths, pair):
    chosen = template(tmp_path, third(), count=3)
    layouts = {f"x{number}": stand_in(width) for number, width in enumerate(widths, 1)}
    spacing = place(chosen, TECH, nested=layouts).spacing
    print(f"widths {widths}: {spacing.nearest}")
    assert spacing.nearest.distance == 2400
    assert (spacing.nearest.first, spacing.nearest.second) == pair

    # hand the same shapes over in both orders
    here = [placed(f"x{number}", layouts[f"x{number}"], sum(widths[:number - 1]), "R0", ["A", "Y", "VDD", "VSS"],
                   number) for number in (1, 2, 3)]
    shapes = critical_shapes(here)
    for order in (shapes, shapes[::-1]):
        assert nearest(order).distance == 2400


# shapes that do not count
def test_one_copy_has_no_figure(tmp_path):
    chosen = template(tmp_path, facing(), ("copy = 2\n", ""))
    placement = place(chosen, TECH, nested={"x1": stand_in(), "x2": stand_in()})
    print("x2 without a copy, facing x1: spacing", placement.spacing)
    assert placement.spacing is None


def test_instance_without_copy_is_left_out(tmp_path):
    # x3 faces x2 with its critical node, but has no copy of its own
    chosen = template(tmp_path, third(None, "MY"), count=3)
    placement = place(chosen, TECH, nested={name: stand_in() for name in ("x1", "x2", "x3")})
    print("x1 copy 1, x2 copy 2, x3 MY without a copy:", placement.spacing.nearest)
    assert placement.spacing.nearest.distance == 4600


def test_unnamed_shapes_and_one_copy_never_count():
    unnamed = ("gatpoly", kdb.Box(4700, 1000, 4900, 2500), None)
    first = placed("x1", stand_in(extra=[unnamed]), 0, "R0", ["A", "m1", "VDD", "VSS"], 1)
    second = placed("x2", stand_in(extra=[unnamed]), WIDTH, "R0", ["m1", "Y", "VDD", "VSS"], 1)
    shapes = critical_shapes([first, second])
    print("critical shapes of one copy:", [(net, copy) for _, net, copy in shapes])
    assert sorted(net for _, net, _ in shapes) == ["x1_s", "x2_s"]
    assert nearest(shapes) is None


def test_deeper_copies_take_parent_names():
    inner = stand_in(extra=[("metal1", kdb.Box(1000, 3000, 1200, 3400), "t"),
                            ("metal1", kdb.Box(2000, 3000, 2200, 3400), "Y")])
    inner.copies = {"t": 3, "Y": 2}
    here = placed("x4", inner, 0, "R0", ["A", "q", "VDD", "VSS"], None)
    shapes = critical_shapes([here])
    found = nearest(shapes)
    print("deeper copies:", sorted({(net, copy) for _, net, copy in shapes}), found)
    assert {(net, copy) for _, net, copy in shapes} == {("x4_t", 3), ("q", 2)}
    assert (found.first, found.first_copy, found.second, found.second_copy) == ("q", 2, "x4_t", 3)


# layers together
def test_metal1_against_gatpoly_counts(tmp_path):
    chosen = template(tmp_path)
    gate = Nested(cell=NESTED, seed=1, width=WIDTH, gate_areas=[], ports=["A", "Y", "VDD", "VSS"], pads={},
                  classes={}, critical={"m1"},
                  shapes=[("gatpoly", kdb.Box(400, 2800, 530, 3400), "m1"),
                          ("metal1", kdb.Box(100, 1000, 300, 2500), "A")])

    # x1 s ends at x = 4700 and y = 2500, x2 m1 starts at x = 5200 and y = 2800
    by_hand = math.hypot(500, 300)
    print(f"Metal1 of copy 1 against GatPoly of copy 2, {by_hand:.1f} nm by hand")
    with pytest.raises(PlaceError, match=r"is 0\.583 um.*between x1_s \(copy 1\) and x2_m1 \(copy 2\)"):
        place(chosen, TECH, nested={"x1": stand_in(), "x2": gate})
    here = [placed("x1", stand_in(), 0, "R0", ["A", "m1", "VDD", "VSS"], 1),
            placed("x2", gate, WIDTH, "R0", ["m1", "Y", "VDD", "VSS"], 2)]
    assert nearest(critical_shapes(here)).distance == pytest.approx(by_hand)


# the search itself
def test_search_gives_up_width_for_spacing(tmp_path):
    edits = ('x1 = { right = "x2" }', 'x1 = { right = "MN1" }\nMN1 = { right = "x2" }\n\n'
                                      '[[device]]\nname = "MN1"\nfingers = [1, 2]\nflip = [false]')
    chosen = template(tmp_path, edits, facing(), device=True)

    # size the insets so that one finger is short of the limit and two meet it
    frame, rules = Frame.from_tech(TECH), Rules.from_tech(TECH)
    blocks = {name: Block("np", WIDTH, 1) for name in ("x1", "x2")}
    one, two = sorted(m.width for m in Problem(chosen, rules, frame, blocks).options[0])
    inset = (4000 - one - two) // 4
    print(f"MN1 is {one} or {two} nm wide, insets {inset} nm, gaps {2 * inset + one} and {2 * inset + two} nm")
    assert 2 * inset + one < 2000 <= 2 * inset + two

    layouts = {"x1": stand_in(inset=inset), "x2": stand_in(inset=inset)}
    placement = place(chosen, TECH, nested=layouts)
    print(f"chosen {placement.modules['MN1'].name}, spacing {placement.spacing.nearest}")
    assert placement.modules["MN1"].fingers == 2
    assert placement.spacing.nearest.distance == 2 * inset + two

    # without copies the narrow module wins
    plain = template(tmp_path, edits, facing(), ("copy = 1\n", ""), ("copy = 2\n", ""), device=True)
    assert place(plain, TECH, nested=layouts).modules["MN1"].fingers == 1


# limits file
def test_limit_of_a_cell_and_of_a_test_cell(tmp_path):
    path = limits_file(tmp_path, {"rut_tmrdff_1": 2.5, "rut_tmrdff_2": 2.25})
    print(f"rut_tmrdff_1 {spacing_limit('rut_tmrdff_1', path)} um, test cell {spacing_limit(CELL, path)} um")
    assert spacing_limit("rut_tmrdff_1", path) == 2.5
    assert spacing_limit(CELL, path) == 2.25


def test_project_limits_file_is_used(tmp_path):
    limits_file(tmp_path, {CELL: 5.0})
    chosen = template(tmp_path)
    print("the test project asks for 5.0 um, the stand-ins keep 4.6 um")
    with pytest.raises(PlaceError, match=r"is 4\.600 um, under the limit of 5\.0 um"):
        place(chosen, TECH, nested={"x1": stand_in(), "x2": stand_in()})


def test_missing_limits_file_fails(tmp_path):
    chosen = template(tmp_path)
    missing = tmp_path / "signoff" / "none.toml"
    print(f"limits from {missing}")
    with pytest.raises(PlaceError, match="can't read the spacing limit"):
        spacing_limit(CELL, missing)
    with pytest.raises(PlaceError, match="can't read the spacing limit"):
        place(chosen, TECH, nested={"x1": stand_in(), "x2": stand_in()}, limits=missing)


def test_limits_file_without_spacing_row_fails(tmp_path):
    path = limits_file(tmp_path, {})
    print(f"limits from {path}, no spacing row")
    with pytest.raises(PlaceError, match="has no spacing row"):
        spacing_limit(CELL, path)


def test_single_copy_reads_no_limits(tmp_path):
    chosen = template(tmp_path, ("copy = 2\n", ""))
    placement = place(chosen, TECH, nested={"x1": stand_in(), "x2": stand_in()}, limits=tmp_path / "none.toml")
    print("one copy, a missing limits file: spacing", placement.spacing)
    assert placement.spacing is None


def test_pruned_search_matches_every_pair():
    rng = random.Random(11)
    for trial in range(20):
        shapes = []
        for number in range(20):
            x, y = rng.randrange(0, 40000), rng.randrange(0, 3780)
            box = kdb.Box(x, y, x + rng.randrange(100, 800), y + rng.randrange(100, 400))
            shapes.append((box, f"n{number}", rng.choice((1, 2, 3))))
        least = min(gap(a, b) for i, (a, _, ca) in enumerate(shapes) for b, _, cb in shapes[i + 1:] if ca != cb)
        found = nearest(shapes)
        if trial % 5 == 0:
            print(f"trial {trial}: pruned {found.distance:.1f} nm, every pair {least:.1f} nm")
        assert found.distance == least
