"""Power grid stack over the rails"""

from collections import Counter
from pathlib import Path

import klayout.db as kdb
import klayout.rdb as rdb
import pytest

import rutile.studies.stack as grid
from clirun import run
from rutile.studies.stack import (GAP_NM, Drawn, Region, Result, Spot, Stack, StackError, arrange, check_layout,
                                  locate, markers, platform_folder, platform_stack, positions, read_cell, read_stack,
                                  stride)
from rutile.tech import load

# The module's fixture runs OpenROAD once and one test runs the kit's DRC deck, so its tests share one worker.
pytestmark = pytest.mark.xdist_group("stack")

TECH = load()
HEIGHT = TECH.row.height
WIDTH = 10 * TECH.row.site
LANE = round(TECH.rules["Mn_a"] * 1000)


@pytest.fixture(scope="module")
def platform(tmp_path_factory):
    folder = tmp_path_factory.mktemp("grid") / "grid"
    print(f"running the platform's pdngen in {folder}")
    stack = platform_stack(folder, platform_folder(TECH.kit), TECH)
    return stack, (folder / "grid.def").read_text()


def lane_cell(path: Path, name: str, top: int | None):
    """A cell of rails and boundary, with one Metal2 lane whose top edge lies at top nm."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)

    def draw(layer, *box):
        cell.shapes(layout.layer(*TECH.layer(layer))).insert(kdb.Box(*box))

    draw("boundary", 0, 0, WIDTH, HEIGHT)
    half = TECH.row.rail_width // 2
    for level in (0, HEIGHT):
        draw("metal1", 0, level - half, WIDTH, level + half)
    if top is not None:
        draw("metal2", 500, top - LANE, WIDTH - 500, top)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


def project(folder: Path, lanes: dict) -> Path:
    for name in ("templates", "xschem"):
        (folder / name).mkdir(parents=True, exist_ok=True)
    for name, top in lanes.items():
        lane_cell(folder / "build" / "gds" / f"{name}.gds", name, top)
    return folder


# the platform's stack
def test_platform_stack_keeps_the_grid_assumption(platform):
    stack, _ = platform
    pad = stack.box("Metal2")
    print(f"vias {stack.vias}, Metal2 pad {pad}, rail {stack.rail_width}, stripe {stack.stripe_width}, "
          f"pitch {stack.pitch}")
    assert stack.vias[0].startswith("via1_2_") and stack.vias[-1].startswith("via5_6_") and len(stack.vias) == 5
    assert pad.top == -pad.bottom == TECH.row.m2_grid_pad == 145
    assert pad.height() < round(TECH.rules["Mn_e_w"] * 1000)
    assert (stack.rail_width, stack.stripe_width, stack.pitch) == (440, 2200, 420)
    assert stack.box("Metal1") == kdb.Box(-965, -220, 965, 220)
    assert stack.box("TopMetal1") == kdb.Box(-1100, -630, 1100, 630)
    assert Counter(layer for layer, _ in stack.shapes)["Via1"] == 5


def test_lane_at_the_limit_is_clean_and_five_nm_closer_fails(platform, tmp_path):
    """One run of the kit's deck over both lanes and bare rails, each in its own region."""
    stack, _ = platform
    pad = stack.box("Metal2")
    space = round(TECH.rules["Mn_b"] * 1000)
    assert HEIGHT - pad.top - space == 3425
    regions = []
    for name, top in (("lane_3425", 3425), ("lane_3430", 3430)):
        source = read_cell(lane_cell(tmp_path / f"{name}.gds", name, top), name, TECH)
        regions.append(Region(name, source.width, source))
    regions.append(Region("bare", WIDTH))
    result = check_layout("lanes", regions, stack, TECH, tmp_path / "lanes")
    for region in ("lane_3425", "lane_3430", "bare"):
        print(f"{region}: {len(result.drawn.positions[region])} positions, {dict(result.errors(region))}")
    assert not result.errors("lane_3425") and not result.errors("bare")

    # the deck reports Mn.b on Metal2 as M2.b
    assert set(result.errors("lane_3430")) == {"M2.b"}
    hits = [f for f in result.findings if f.region == "lane_3430"]
    assert {f.spot.rail for f in hits} == {"VDD"}
    print("M2.b at k =", sorted({f.spot.k for f in hits}))
    assert {0, 5, 10} <= {f.spot.k for f in hits}
    assert sum(result.errors().values()) == len(hits)


# positions and instances
def square(half: int) -> Stack:
    return Stack(("via",), (("Metal2", kdb.Box(-half, -145, half, 145)),), 440, 2 * half, 420, ("VDD", 0, 0))


def test_a_stack_that_only_touches_an_edge_is_not_over_the_cell():
    stack = square(1260)
    print(f"k from {positions(4800, stack)[0]} to {positions(4800, stack)[-1]} over 4800 nm")
    assert positions(4800, stack)[0] == -2 and positions(4800, stack)[-1] == 14
    assert positions(5040, stack)[-1] == 14
    assert positions(5045, stack)[-1] == 15


def test_stacks_of_one_instance_keep_the_gap():
    stack = square(1100)
    ks = positions(31200, stack)
    groups = arrange(ks, stack)
    step = stride(stack)
    print(f"{len(ks)} positions in {len(groups)} instances, every {step} tracks")
    assert sorted(k for group in groups for k in group) == ks
    assert step * stack.pitch - stack.outline().width() >= GAP_NM
    assert (step - 1) * stack.pitch - stack.outline().width() < GAP_NM
    for group in groups:
        assert all(b - a == step for a, b in zip(group, group[1:]))


def spot(k: int, rail: str, x: int) -> Spot:
    return Spot("cell", 0, k, rail, x, kdb.Box(x - 1000, -600, x + 1000, 600))


@pytest.mark.parametrize("reverse", [False, True])
def test_the_nearest_stack_is_named_in_either_order(reverse):
    spots = [spot(0, "VSS", 0), spot(5, "VSS", 2100)]
    frames = [("cell", 0, (0, 0), kdb.Box(-2000, -1000, 5000, 4500))]
    drawn = Drawn(None, spots[::-1] if reverse else spots, frames, {}, {})
    found = locate("M2.b", kdb.DBox(2.0, 0.7, 2.1, 0.8), drawn)
    print(f"stacks given as {[s.k for s in drawn.spots]}: {found.spot.k} at {found.distance} nm")
    assert found.spot.k == 5 and found.distance == 100

    # a marker halfway between them goes to the first by rail and position
    tie = locate("M2.b", kdb.DBox(1.05, 0.7, 1.05, 0.7), drawn)
    assert tie.spot.k == 0


def test_a_marker_outside_every_instance_is_still_an_error():
    drawn = Drawn(None, [spot(0, "VDD", 0)], [("cell", 0, (0, 0), kdb.Box(0, 0, 4800, 3780))], {}, {})
    found = locate("M1.b", kdb.DBox(100, 100, 101, 101), drawn)
    print(grid.where(found))
    assert found.region is None and found.rule == "M1.b" and found.where == (100500, 100500)
    assert grid.where(locate("M1.b", None, drawn)).startswith("no place")


# the command
@pytest.fixture
def lanes(tmp_path, monkeypatch):
    root = project(tmp_path, {"lane_3425": 3425, "lane_3430": 3430})
    monkeypatch.chdir(root)
    return root


def fake_result(name, regions, findings):
    positions = {region.name: [0, 1] for region in regions}
    drawn = Drawn(None, [], [], positions, {region.name: 2 for region in regions})
    return Result(name, drawn, findings, ["main"], 0.0)


def test_an_error_fails_the_command_and_names_rule_cell_and_position(lanes, capsys, monkeypatch):
    def fake(name, regions, stack, tech, folder):
        if name != "lane_3430_stack":
            return fake_result(name, regions, [])
        hit = Spot("lane_3430", 0, 3, "VDD", 1260, kdb.Box(160, 3150, 2360, 4410))
        return fake_result(name, regions, [grid.Finding("M2.b", "lane_3430", hit, 0.0, (1260, 3430))])

    monkeypatch.setattr(grid, "check_layout", fake)
    code, text = run(capsys, "stack", "lane_3425", "lane_3430")
    assert code == 1
    assert "| lane_3430_stack | lane_3430 | 2 (k = 0 to 1) | 2 | M2.b 1 | M2.b VDD k = 3 |" in text
    assert "| lane_3425_stack | lane_3425 | 2 (k = 0 to 1) | 2 | none |" in text
    assert "lane_3430_stack: M2.b at lane_3430, VDD stack k = 3 (x = 1.26 um)" in text


def test_errors_of_the_control_alone_fail_the_command(lanes, capsys, monkeypatch):
    def fake(name, regions, stack, tech, folder):
        if name != "stack_control":
            return fake_result(name, regions, [])
        return fake_result(name, regions, [grid.Finding("TM1.a", "lane_3425", None, None, (0, 0))])

    monkeypatch.setattr(grid, "check_layout", fake)
    code, text = run(capsys, "stack", "lane_3425")
    assert code == 1 and "the stacks over bare rails alone raise errors (TM1.a 1)" in text


def test_clean_results_pass(lanes, capsys, monkeypatch):
    monkeypatch.setattr(grid, "check_layout", lambda name, regions, *rest: fake_result(name, regions, []))
    code, text = run(capsys, "stack", "lane_3425")
    assert code == 0 and "every cell is clean" in text


# inputs that must fail
def test_missing_layout_fails(lanes, capsys):
    code, text = run(capsys, "stack", "lane_3425", "nocell")
    assert code == 2 and "missing layout" in text and "nocell.gds" in text


def test_missing_openroad_fails(lanes, capsys, monkeypatch, tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    code, text = run(capsys, "stack", "lane_3425")
    assert code == 2 and "openroad is not on PATH" in text


def test_missing_platform_fails(lanes, capsys, monkeypatch, tmp_path):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "noflow"))
    code, text = run(capsys, "stack", "lane_3425")
    assert code == 2 and "no flow platform" in text


def test_platform_without_its_grid_script_fails(tmp_path, monkeypatch):
    real = platform_folder(TECH.kit)
    fake = tmp_path / "flow" / "platforms" / TECH.kit
    fake.mkdir(parents=True)
    for name in ("lef", "make_tracks.tcl"):
        (fake / name).symlink_to(real / name)
    with pytest.raises(StackError, match="openroad stopped with status"):
        platform_stack(tmp_path / "grid", fake, TECH)


@pytest.mark.parametrize("text", [b"", b"not a layout at all"])
def test_garbled_layout_fails(tmp_path, text):
    path = tmp_path / "lane.gds"
    path.write_bytes(text)
    with pytest.raises(StackError, match="can't read"):
        read_cell(path, "lane", TECH)


def test_layout_without_the_cell_or_boundary_fails(tmp_path):
    path = lane_cell(tmp_path / "lane.gds", "lane", 3425)
    with pytest.raises(StackError, match="has no cell other"):
        read_cell(path, "other", TECH)
    layout = kdb.Layout()
    layout.read(str(path))
    layout.cell("lane").shapes(layout.layer(*TECH.layer("boundary"))).clear()
    layout.write(str(path))
    with pytest.raises(StackError, match="no boundary"):
        read_cell(path, "lane", TECH)


def cut(text: str, word: str) -> str:
    return "\n".join(line for line in text.splitlines() if word not in line)


GARBLED = [
    (lambda t: cut(t, "via5_6_2200"), "has no via from Metal5 up"),
    (lambda t: cut(t, "- via5_6_2200"), "not defined in VIAS"),
    (lambda t: t.replace("UNITS DISTANCE MICRONS 1000", "UNITS DISTANCE MICRONS thousand"), "not a whole number"),
    (lambda t: cut(t, "UNITS DISTANCE"), "no UNITS"),
    (lambda t: t.replace("END VIAS", "END OF VIAS"), "no complete VIAS section"),
    (lambda t: t.replace("+ ROWCOL 1 5", "+ PATTERN 2_F0_1_1", 1), "PATTERN"),
    (lambda t: t.replace("CUTSIZE 190 190", "CUTSIZE 190", 1), "CUTSIZE takes 2 values"),
    (lambda t: cut(t, "LAYER Metal2 ;"), "no TRACKS X for Metal2"),
    (lambda t: t.replace("TopMetal1 2200 + SHAPE STRIPE", "TopMetal1 2200 + SHAPE RING"), "no TopMetal1 stripe"),
    (lambda t: t.replace("( 71560 94500 ) via1_2_2200_440_1_5_410_410", "( 71560 94500 ) via1_2_5000_440_1_12_410_410"),
     "the stacks differ"),
    (lambda t: t.replace("( 71560 94500 ) via1_2_2200", "( 71560 abc ) via1_2_2200"), "not a whole number"),
    (lambda t: t.replace("( 71560 94500 ) via1_2_2200", "( 71560 94500 0 ) via1_2_2200"), "extension"),
    (lambda t: t.replace("via1_2_2200_440_1_5_410_410\n", "via1_2_2200_440_1_5_410_410 FS\n", 1), "rotates"),
    (lambda t: t[:t.index("END SPECIALNETS") - 40], "no complete SPECIALNETS"),
]


@pytest.mark.parametrize("change, message", GARBLED)
def test_garbled_grid_fails(platform, change, message):
    _, text = platform
    changed = change(text)
    assert changed != text
    with pytest.raises(StackError, match=message):
        read_stack(changed, "grid.def")


def test_rule_via_with_origin_and_rect_via_read(platform):
    text = """VERSION 5.8 ;
UNITS DISTANCE MICRONS 2000 ;
TRACKS X 840 DO 10 STEP 840 LAYER Metal2 ;
VIAS 2 ;
    - lower + VIARULE r + CUTSIZE 380 380 + LAYERS Metal1 Via1 TopMetal1 + CUTSPACING 440 440
      + ENCLOSURE 100 250 10 100 + ROWCOL 1 2 + ORIGIN 20 0 ;
    - upper + RECT Metal1 ( -10 -10 ) ( 10 10 ) + RECT Via1 ( -4 -4 ) ( 4 4 ) + RECT TopMetal1 ( -8 -8 ) ( 8 8 ) ;
END VIAS
SPECIALNETS 1 ;
    - VDD ( * VDD ) + USE POWER
      + ROUTED TopMetal1 4400 + SHAPE STRIPE ( 1000 0 ) ( 1000 20000 )
      NEW Metal1 880 + SHAPE FOLLOWPIN ( 0 5000 ) ( 30000 5000 )
      NEW Metal1 0 + SHAPE STRIPE ( 1000 5000 ) lower ;
END SPECIALNETS
END DESIGN
"""
    stack = read_stack(text, "tiny.def")
    print(stack)
    assert stack.vias == ("lower",) and stack.pitch == 420 and stack.rail_width == 440
    assert stack.box("Via1") == kdb.Box(-290, -95, 310, 95)
    assert stack.box("Metal1") == kdb.Box(-340, -220, 360, 220)
    assert read_stack(text.replace("lower ;", "upper ;"), "tiny.def").box("Metal1") == kdb.Box(-5, -5, 5, 5)
    with pytest.raises(StackError, match="off the nm grid"):
        read_stack(text.replace("( 1000 5000 ) lower", "( 1001 5000 ) lower"), "tiny.def")


# the deck's result database
def database(folder: Path, name: str, items: list) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}_{name}_main.log").write_text("Executing rule M2.b\n")
    report = rdb.ReportDatabase("DRC")
    cells = {}
    for rule, cell, box in items:
        owner = cells.setdefault(cell, report.create_cell(cell))
        item = report.create_item(owner.rdb_id(), report.create_category(rule).rdb_id())
        item.add_value(box)
    report.save(str(folder / f"{name}_{name}_full.lyrdb"))
    return folder


def test_markers_read_their_places(tmp_path):
    folder = database(tmp_path, "lanes", [("M2.b", "lanes", kdb.DBox(1, 3.4, 2, 3.6))])
    assert markers(folder, "lanes", "lanes") == [("M2.b", kdb.DBox(1, 3.4, 2, 3.6))]


def test_marker_in_another_cell_fails(tmp_path):
    folder = database(tmp_path, "lanes", [("M2.b", "inner", kdb.DBox(1, 3.4, 2, 3.6))])
    with pytest.raises(StackError, match="lies in cell inner"):
        markers(folder, "lanes", "lanes")


def test_garbled_result_database_fails(tmp_path):
    folder = database(tmp_path, "lanes", [])
    (folder / "lanes_lanes_full.lyrdb").write_text("<report-database><items><item>")
    with pytest.raises(StackError, match="can't read"):
        markers(folder, "lanes", "lanes")
