"""rut_tmrdff_1 generated from its copy and voter templates"""

import shutil
import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from generated import generate_in
from lefread import read_lef
from rutile.build import track_count
from rutile.layout import COPY_PROPERTY, NET_PROPERTY
from rutile.route.cost import Limits
from rutile.place.spacing import spacing_rows
from rutile.studies.spacing import measure
from rutile.tech import load

# The module's fixtures build a layout once, so its tests share one pytest worker.
pytestmark = pytest.mark.xdist_group("flop")

ROOT = Path(__file__).resolve().parent.parent
CELL = "rut_tmrdff_1"
SITES = 81
TECH = load()


@pytest.fixture(scope="module")
def flop(tmp_path_factory):
    figures, layout = generate_in(tmp_path_factory.mktemp("flop"), CELL)
    return figures, layout, layout.cell(CELL), read_lef(Path(figures["lef"]).read_text())


def region(layout, cell, name):
    return kdb.Region(cell.begin_shapes_rec(layout.layer(*TECH.layer(name))))


def test_router_leaves_nothing(flop):
    figures, *_ = flop
    print(f"{figures['sites']} sites, violations {dict(figures['violations'])}, opens {figures['open_count']}")
    assert not figures["violations"] and figures["open_count"] == 0


def test_area_within_81_sites(flop):
    """Own check of the specification's area row, taken at the row boundary."""
    _, layout, cell, _ = flop
    box = region(layout, cell, "boundary").bbox()
    limits = tomllib.loads((ROOT / "signoff" / "rutile.limits.toml").read_text())
    limit = next(row for row in limits["spec"] if row["name"] == f"area_{CELL}")["max"]
    area = box.width() * box.height() / 1e6
    print(f"boundary {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um = {area:.2f} um2 in "
          f"{box.width() // TECH.row.site} sites, limit {limit} um2 ({SITES} sites)")
    assert box.left == 0 and box.bottom == 0 and box.width() % TECH.row.site == 0
    assert box.width() // TECH.row.site <= SITES and area <= limit


def test_copies_keep_the_specified_spacing(flop):
    figures, *_ = flop
    spacing = figures["spacing"]
    print(f"copy spacing {spacing.value:.3f} um between {spacing.nearest.first} and {spacing.nearest.second}")
    assert spacing.met and spacing.limit == 2.0
    assert {spacing.nearest.first_copy, spacing.nearest.second_copy} == {1, 2}


def test_study_agrees_with_the_placer(flop):
    """The spacing study reads the GDS; the placer measured the nested layouts before routing.

    This is also the own check of the specification row spacing_rut_tmrdff_1, which sign-off
    can't judge from its bench (see signoff/pending).
    """
    figures, *_ = flop
    root = Path(figures["gds"]).parents[2]
    limit = spacing_rows(ROOT / "signoff" / "rutile.limits.toml")[f"spacing.{CELL}_min_um"]
    study = measure(root, CELL, TECH.kit_layers, limit)
    assert study.met and limit == 2.0
    placer, pair = figures["spacing"].nearest, study.nearest
    print(f"study {pair.um:.3f} um ({pair.first.net} on {pair.first.layer}, {pair.second.net} on "
          f"{pair.second.layer}), placer {placer}")
    assert pair.distance == pytest.approx(placer.distance)
    assert (pair.first.net, pair.second.net) == (placer.first, placer.second)
    assert len(study.nets) == 12 and set(study.nets.values()) == {1, 2, 3}


def test_storage_nodes_carry_their_copy(flop):
    _, layout, cell, _ = flop
    found = {}
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            net, copy = shape.property(NET_PROPERTY), shape.property(COPY_PROPERTY)
            if net is not None:
                found.setdefault(str(net), set()).add(None if copy is None else int(copy))
    for copy in (1, 2, 3):
        for node in ("m1", "m2", "s1", "s2"):
            print(f"x{copy}_{node}: copies {found.get(f'x{copy}_{node}')}")
            assert found[f"x{copy}_{node}"] == {copy}
        assert found[f"x{copy}_cn"] == {None} and found[f"x{copy}_db"] == {None}
    assert found["z1"] == {None} and found["x4_yb"] == {None}


def test_storage_node_diffusion_carries_its_net(flop):
    _, layout, cell, _ = flop
    pieces = {}
    for shape in cell.shapes(layout.layer(*TECH.layer("activ"))).each():
        net, copy = shape.property(NET_PROPERTY), shape.property(COPY_PROPERTY)
        if net is not None:
            pieces.setdefault(str(net), []).append((shape.box, None if copy is None else int(copy)))
    for copy in (1, 2, 3):
        for node in ("m1", "m2", "s1", "s2"):
            found = pieces.get(f"x{copy}_{node}", [])
            print(f"x{copy}_{node}: {len(found)} Activ pieces")
            assert found and {own for _, own in found} == {copy}

    # pieces of different nets never overlap
    regions = {net: kdb.Region([box for box, _ in found]) for net, found in pieces.items()}
    for first in sorted(regions):
        for second in sorted(regions):
            if first < second:
                assert (regions[first] & regions[second]).is_empty(), (first, second)


def test_order_copies_then_voter(flop):
    _, layout, cell, _ = flop
    width = region(layout, cell, "boundary").bbox().width()
    voter = region(layout, cell, "metal1")
    print(f"cell {width} nm wide")

    # each copy's storage nodes lie in its own third of the copy span, the voter's node at the right end
    spans = {}
    for shape in cell.shapes(layout.layer(*TECH.layer("metal1"))).each():
        net = shape.property(NET_PROPERTY)
        if net is not None:
            box = shape.bbox()
            low, high = spans.get(str(net), (box.left, box.right))
            spans[str(net)] = (min(low, box.left), max(high, box.right))
    assert spans["x1_m1"][1] < spans["x2_m1"][0] < spans["x2_m1"][1] < spans["x3_m1"][0]
    assert spans["x3_s2"][1] < spans["x4_yb"][0]
    assert not voter.is_empty()


def test_copy_two_takes_every_metal2_track(flop):
    figures, *_ = flop
    tracks = track_count(TECH.row.height, Limits.from_tech(TECH))
    for name, (over, taken) in sorted(figures["tracks"].items()):
        print(f"{name}: {len(over)} crossing nets ({', '.join(over)}) and {taken} own lanes, "
              f"{len(over) + taken} of {tracks} tracks")
    over, taken = figures["tracks"]["x2"]
    assert tracks == 8 and len(over) + taken == 8


def test_lef_pins_reach_the_tracks(flop):
    from rutile.lef import landing_centres

    *_, lef = flop
    print(f"pins {sorted(lef['pins'])}, obstruction layers {sorted(lef['obs'])}")
    assert set(lef["pins"]) == {"CLK", "D", "Q", "VDD", "VSS"}
    assert "Metal2" in lef["obs"]
    wiring = kdb.Region([kdb.Box(*rect) for rect in lef["obs"]["Metal2"]])
    blocked = kdb.Region([kdb.Box(*rect) for rect in lef["obs"]["Metal1"]])
    space, pitch = TECH.nm("m1_space"), 420
    spans = {}
    for name in ("CLK", "D", "Q"):
        pin = kdb.Region([kdb.Box(*rect) for rect in lef["pins"][name]["layers"]["Metal1"]]).merged()
        centres = landing_centres(pin, wiring, TECH)
        spans[name] = max(box.width() for box in
                          (piece.bbox() for piece in centres.decompose_trapezoids_to_region().each()))
        print(f"{name}: via centres span {spans[name]} nm along x; nearest Metal1 OBS "
              f"{'beyond' if (blocked & pin.sized(space - 1)).is_empty() else 'within'} {space} nm")
        assert (blocked & pin.sized(space - 1)).is_empty()

    # a span of one Metal2 pitch meets a track at every offset
    assert spans["CLK"] >= pitch


def test_fresh_lef_gives_q_as_an_output(flop):
    *_, lef = flop
    directions = {name: pin["DIRECTION"] for name, pin in lef["pins"].items()}
    print(f"LEF directions {directions}")
    assert directions == {"CLK": "INPUT", "D": "INPUT", "Q": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}


def test_templates_match_their_writer():
    import subprocess
    import sys

    print("tools/flop_templates.py --check")
    done = subprocess.run([sys.executable, "tools/flop_templates.py", "--check"], cwd=ROOT, capture_output=True, text=True)
    print(done.stdout, done.stderr)
    assert done.returncode == 0


def test_writer_finds_a_stale_template(tmp_path):
    import subprocess
    import sys

    for folder in ("templates", "tests/cases", "tools"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    stale = tmp_path / "templates" / "rut_tmrdff_1.toml"
    stale.write_text(stale.read_text().replace("seed = 7", "seed = 8"))
    done = subprocess.run([sys.executable, "tools/flop_templates.py", "--check"], cwd=tmp_path, capture_output=True,
                          text=True)
    print(done.stderr)
    assert done.returncode == 1 and "rut_tmrdff_1.toml differs" in done.stderr
