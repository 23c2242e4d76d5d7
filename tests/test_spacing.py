"""Copy spacing study on layouts written here"""

import math
import random
from pathlib import Path

import klayout.db as kdb
import pytest

from rutile.cli import main
from rutile.layout import COPY_PROPERTY, NET_PROPERTY
from rutile.studies.spacing import SpacingError, gap, measure
from rutile.tech import load

CELL = "rut_gap_test"
TECH = load()
LAYERS = TECH.kit_layers

NETLIST = f""".subckt {CELL} A VDD VSS
XMN1 a1 A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMN2 a2 A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMN3 a3 A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
.ends
"""

NETS = """
[[net]]
name = "a1"
class = "sensitive"
copy = 1

[[net]]
name = "a2"
class = "sensitive"
copy = 2

[[net]]
name = "a3"
class = "sensitive"
copy = 3
"""

TEMPLATE = f"""# {CELL} template
cell = "{CELL}"
schematic = "xschem/{CELL}.sch"
seed = 1

[[device]]
name = "MN1"

[[device]]
name = "MN2"

[[device]]
name = "MN3"

[tree]
MN1 = {{ right = "MN2" }}
MN2 = {{ right = "MN3" }}
"""


def project(root: Path, shapes: list, nets: str = NETS, properties: bool = True) -> Path:
    """A project with the test template, its netlist and a GDS of the given shapes.

    Each shape is (kit layer, box in nm, net, copy property or None).
    """
    (root / "templates").mkdir(parents=True)
    (root / "xschem").mkdir()
    (root / "templates" / f"{CELL}.toml").write_text(TEMPLATE + nets)
    schem = root / "build" / "schem"
    schem.mkdir(parents=True)
    (schem / f"{CELL}.spice").write_text(NETLIST)

    # draw the shapes with their nets
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)
    for layer, box, net, copy in shapes:
        shape = top.shapes(layout.layer(*LAYERS[layer])).insert(box)
        if properties and net is not None:
            shape.set_property(NET_PROPERTY, net)
            if copy is not None:
                shape.set_property(COPY_PROPERTY, copy)
    gds = root / "build" / "gds" / f"{CELL}.gds"
    gds.parent.mkdir(parents=True)
    layout.write(str(gds))
    return root


def bar(x: int, y: int = 0, width: int = 200, height: int = 1000) -> kdb.Box:
    return kdb.Box(x, y, x + width, y + height)


def study(root: Path, limit=None):
    found = measure(root, CELL, LAYERS, limit)
    pair = found.nearest
    print(f"{pair.um:.3f} um between {pair.first.net} ({pair.first.layer}) and {pair.second.net} ({pair.second.layer})")
    return found


def figure(output: str) -> float:
    lines = [line for line in output.splitlines() if line.startswith(f"{CELL}_min_um = ")]
    assert len(lines) == 1, output
    return float(lines[0].split("=")[1])


def command(capsys, monkeypatch, root: Path, *argv):
    monkeypatch.chdir(root)
    capsys.readouterr()
    code = main(["spacing", CELL, *argv])
    out, err = capsys.readouterr()
    print(out + err)
    return code, out, err


# figures against hand calculations
def test_distance_against_the_hand_figure(tmp_path, capsys, monkeypatch):
    # corners 300 nm apart in x and 400 nm in y: 500 nm by Pythagoras
    root = project(tmp_path, [("Metal1.drawing", bar(0), "a1", "1"), ("Metal1.drawing", bar(500, 1400), "a2", "2"),
                              ("Metal1.drawing", bar(4000), "a3", "3")])
    code, out, _ = command(capsys, monkeypatch, root)
    assert code == 0 and figure(out) == 0.5
    page = (root / "build" / "spacing" / f"{CELL}.md").read_text()
    assert "| least distance | 0.500 um |" in page and "| first | a1 (copy 1) on Metal1.drawing |" in page
    assert "(0.200, 1.000) to (0.500, 1.400) um" in page


def test_layers_are_compared_with_each_other(tmp_path):
    # Activ of copy 1 to GatPoly of copy 2, 130 nm side by side
    root = project(tmp_path, [("Activ.drawing", bar(0), "a1", None), ("GatPoly.drawing", bar(330), "a2", None),
                              ("Metal1.drawing", bar(3000), "a3", None)])
    pair = study(root).nearest
    assert pair.distance == 130
    assert (pair.first.layer, pair.second.layer) == ("Activ.drawing", "GatPoly.drawing")


def test_polygon_gap_against_the_hand_figure():
    # an L whose inner corner faces a box: 100 nm across the notch, not the 300 nm to the bounding box
    shape = kdb.Polygon([kdb.Point(0, 0), kdb.Point(1000, 0), kdb.Point(1000, 200), kdb.Point(200, 200),
                         kdb.Point(200, 1000), kdb.Point(0, 1000)])
    box = kdb.Polygon(kdb.Box(300, 300, 500, 500))
    distance, near, far = gap(shape, box)
    print(f"{distance:.1f} nm from {near} to {far}")
    assert distance == pytest.approx(100) and far == (300, 300)
    assert gap(box, shape)[0] == pytest.approx(100)
    assert gap(box, kdb.Polygon(kdb.Box(500, 500, 600, 600)))[0] == 0


def test_least_of_two_pairs_in_either_order(tmp_path):
    near_pair = [("Metal1.drawing", bar(0), "a1", "1"), ("Metal1.drawing", bar(600), "a2", "2")]        # 400 nm
    far_pair = [("Metal1.drawing", bar(3000), "a3", "3"), ("Metal1.drawing", bar(3800), "a2", "2")]     # 600 nm
    figures = []
    for index, shapes in enumerate((near_pair + far_pair, far_pair + near_pair)):
        found = study(project(tmp_path / str(index), shapes))
        figures.append((found.nearest.distance, found.nearest.first.net, found.nearest.second.net))
    assert figures[0] == figures[1] == (400, "a1", "a2")

    # and with the closer pair on the right
    far_left = [("Metal1.drawing", bar(0), "a1", "1"), ("Metal1.drawing", bar(800), "a2", "2")]           # 600 nm
    near_right = [("Metal1.drawing", bar(3000), "a3", "3"), ("Metal1.drawing", bar(3550), "a2", "2")]     # 350 nm
    found = study(project(tmp_path / "right", far_left + near_right))
    assert found.nearest.distance == 350 and (found.nearest.first.net, found.nearest.second.net) == ("a2", "a3")
    assert found.by_copies[(1, 2)].distance == 600


def test_shapes_of_one_copy_are_ignored(tmp_path):
    # a1 and a2 both belong to copy 1 and overlap; a3 of copy 2 lies 1200 nm from a2
    nets = NETS.replace("copy = 2", "copy = 1").replace("copy = 3", "copy = 2")
    shapes = [("Metal1.drawing", bar(0), "a1", "1"), ("Metal1.drawing", bar(100), "a2", "1"),
              ("Metal1.drawing", bar(1500), "a3", "2")]
    found = study(project(tmp_path, shapes, nets))
    assert found.nearest.distance == 1200
    assert (found.nearest.first.net, found.nearest.second.net) == ("a2", "a3")


def test_touching_copies_give_zero(tmp_path):
    root = project(tmp_path, [("Metal1.drawing", bar(0), "a1", "1"), ("Metal2.drawing", bar(100), "a2", "2"),
                              ("Metal1.drawing", bar(3000), "a3", "3")])
    assert study(root).nearest.distance == 0


# limits
def test_a_figure_just_under_the_limit_fails(tmp_path, capsys, monkeypatch):
    root = project(tmp_path, [("Metal1.drawing", bar(0), "a1", "1"), ("Metal1.drawing", bar(700), "a2", "2"),
                              ("Metal1.drawing", bar(3000), "a3", "3")])
    code, out, _ = command(capsys, monkeypatch, root, "--limit", "0.501")
    assert code == 1 and figure(out) == 0.5 and "under the limit: 0.500 um against 0.501 um" in out
    code, out, _ = command(capsys, monkeypatch, root, "--limit", "0.5")
    assert code == 0 and "under the limit" not in out


def test_the_limit_comes_from_the_specification_row(tmp_path, capsys, monkeypatch):
    root = project(tmp_path, [("Metal1.drawing", bar(0), "a1", "1"), ("Metal1.drawing", bar(700), "a2", "2"),
                              ("Metal1.drawing", bar(3000), "a3", "3")])
    (root / "signoff").mkdir()
    rows = (f'[[spec]]\nname = "spacing_{CELL}"\nfigure = "spacing.{CELL}_min_um"\nmin = {{}}\n'
            '[[spec]]\nname = "spacing_other"\nfigure = "spacing.other_min_um"\nmin = 0.1\n')
    (root / "signoff" / "rutile.limits.toml").write_text(rows.format(0.6))
    code, out, _ = command(capsys, monkeypatch, root)
    assert code == 1 and "0.500 um against 0.600 um (specification row of spacing.rut_gap_test_min_um)" in out
    (root / "signoff" / "rutile.limits.toml").write_text(rows.format(0.45))
    code, out, _ = command(capsys, monkeypatch, root)
    assert code == 0 and "met" in (root / "build" / "spacing" / f"{CELL}.md").read_text()


# inputs that can't give a figure
def error(root: Path, capsys, monkeypatch) -> str:
    code, out, err = command(capsys, monkeypatch, root)
    assert code == 2 and f"{CELL}_min_um" not in out
    return err


def test_a_critical_net_without_a_shape_fails(tmp_path, capsys, monkeypatch):
    root = project(tmp_path, [("Metal1.drawing", bar(0), "a1", "1"), ("Metal1.drawing", bar(700), "a2", "2")])
    assert "critical net a3 has no shape" in error(root, capsys, monkeypatch)


def test_a_layout_without_net_properties_fails(tmp_path, capsys, monkeypatch):
    shapes = [("Metal1.drawing", bar(0), "a1", "1"), ("Metal1.drawing", bar(700), "a2", "2"),
              ("Metal1.drawing", bar(3000), "a3", "3")]
    root = project(tmp_path, shapes, properties=False)
    assert "carries a net property" in error(root, capsys, monkeypatch)


def test_a_garbled_layout_fails(tmp_path, capsys, monkeypatch):
    root = project(tmp_path, [("Metal1.drawing", bar(0), "a1", "1")])
    gds = root / "build" / "gds" / f"{CELL}.gds"
    gds.write_bytes(gds.read_bytes()[:40] + b"\x00garbled")
    assert "can't read" in error(root, capsys, monkeypatch)


def test_a_missing_layout_fails(tmp_path, capsys, monkeypatch):
    root = project(tmp_path, [("Metal1.drawing", bar(0), "a1", "1")])
    (root / "build" / "gds" / f"{CELL}.gds").unlink()
    assert "missing layout" in error(root, capsys, monkeypatch)


def test_a_cell_without_critical_nets_fails(tmp_path, capsys, monkeypatch):
    root = project(tmp_path, [("Metal1.drawing", bar(0), "a1", None)], nets="")
    assert "has no critical net with a copy" in error(root, capsys, monkeypatch)


def test_a_single_copy_fails(tmp_path, capsys, monkeypatch):
    nets = NETS.replace("copy = 2", "copy = 1").replace("copy = 3", "copy = 1")
    shapes = [("Metal1.drawing", bar(0), "a1", "1"), ("Metal1.drawing", bar(700), "a2", "1"),
              ("Metal1.drawing", bar(3000), "a3", "1")]
    assert "all belong to copy 1" in error(project(tmp_path, shapes, nets), capsys, monkeypatch)


def test_a_copy_property_against_the_templates_fails(tmp_path, capsys, monkeypatch):
    shapes = [("Metal1.drawing", bar(0), "a1", "1"), ("Metal1.drawing", bar(700), "a2", "3"),
              ("Metal1.drawing", bar(3000), "a3", "3")]
    assert "carries copy 3, but the templates give copy 2" in error(project(tmp_path, shapes), capsys, monkeypatch)


def test_a_missing_netlist_fails(tmp_path, capsys, monkeypatch):
    root = project(tmp_path, [("Metal1.drawing", bar(0), "a1", "1")])
    (root / "build" / "schem" / f"{CELL}.spice").unlink()
    assert "missing netlist" in error(root, capsys, monkeypatch)


def test_gap_of_boxes_against_their_corners():
    generator = random.Random(11)
    for _ in range(50):
        x0, y0 = generator.randrange(0, 3000, 5), generator.randrange(0, 3000, 5)
        x1, y1 = generator.randrange(0, 3000, 5), generator.randrange(0, 3000, 5)
        first, second = kdb.Box(x0, y0, x0 + 200, y0 + 300), kdb.Box(x1, y1, x1 + 150, y1 + 100)
        dx = max(0, second.left - first.right, first.left - second.right)
        dy = max(0, second.bottom - first.top, first.bottom - second.top)
        assert gap(kdb.Polygon(first), kdb.Polygon(second))[0] == pytest.approx(math.hypot(dx, dy))
        assert gap(kdb.Polygon(second), kdb.Polygon(first))[0] == pytest.approx(math.hypot(dx, dy))
