"""rut_maj3_1 generated end to end"""

import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from generated import generate_in
from lefread import read_lef
from rutile.layout import NET_PROPERTY
from rutile.netlist import read_subckt
from rutile.tech import load

ROOT = Path(__file__).resolve().parent.parent
CELL = "rut_maj3_1"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    figures, layout = generate_in(tmp_path_factory.mktemp("cell"), CELL)
    return figures, layout, layout.cell(CELL), read_lef(Path(figures["lef"]).read_text())


# devices of the schematic whose gate is A: W and L in nm, fingers, multiplier
GATES_OF_A = {"MN1": (720, 130, 1, 1), "MN4": (720, 130, 1, 1), "MP1": (1000, 130, 1, 1), "MP4": (1000, 130, 1, 1)}


def spec_limit(name):
    limits = tomllib.loads((ROOT / "signoff" / "rutile.limits.toml").read_text())
    return next(row for row in limits["spec"] if row["name"] == name)["max"]


def boundary(layout, cell):
    tech = load()
    return kdb.Region(cell.begin_shapes_rec(layout.layer(*tech.layer("boundary")))).bbox()


def test_router_leaves_nothing(built):
    figures, *_ = built
    print(f"router: {dict(figures['violations'])} violations, {figures['open_count']} opens")
    assert not figures["violations"] and figures["open_count"] == 0


@pytest.mark.parametrize("name", ["rut_maj3_1", "rut_filt_1"])
def test_area_within_the_specification(tmp_path, name):
    """Own check of the specification's area row, taken at the row boundary.

    It stands in for sign-off's spec row, which measures the drawn bounding
    box with the well and rail overhangs that every row cell carries.
    """
    _, layout = generate_in(tmp_path, name)
    box = boundary(layout, layout.cell(name))
    area = box.width() * box.height() / 1e6
    limit = spec_limit(f"area_{name}")
    print(f"area {area:.3f} um2 in {box.width() // 480} sites, limit {limit} um2")
    assert box.left == 0 and box.bottom == 0 and box.width() % 480 == 0
    assert area <= limit


def test_gate_area_of_pin_a_equals_the_schematic(built):
    figures, _, _, macro = built

    # hold the hand table against the netlist that the build read
    netlist = Path(figures["gds"]).parents[1] / "schem" / f"{CELL}.spice"
    devices = read_subckt(netlist, CELL).devices.values()
    found = {device.name: (device.w, device.l, device.ng, device.m) for device in devices if device.g == "A"}
    assert found == GATES_OF_A

    # The kit's model splits w among the fingers (w/ng each), so the fingers don't multiply the area
    hand = sum(width * length * count for width, length, _, count in GATES_OF_A.values())
    written, layer = macro["pins"]["A"]["ANTENNAGATEAREA"]
    print(f"pin A: {written} um2 in LEF, {hand / 1e6:.4f} um2 by hand from {', '.join(GATES_OF_A)}")
    assert layer == "Metal1" and macro["pins"]["A"]["ANTENNAMODEL"] == "OXIDE1"
    assert round(written * 1e4) == round(hand / 100)


def test_output_bar_spans_a_track_pitch(built):
    from rutile.lef import landing_centres

    *_, macro = built
    pin = kdb.Region([kdb.Box(*rect) for rect in macro["pins"]["Y"]["layers"]["Metal1"]]).merged()
    wiring = kdb.Region([kdb.Box(*rect) for rect in macro["obs"].get("Metal2", [])])
    centres = landing_centres(pin, wiring, load())
    span = max(piece.bbox().width() for piece in centres.decompose_trapezoids_to_region().each())
    width = macro["SIZE"][0]
    print(f"Y: via centres span {span} nm along x, bar ends {width - pin.bbox().right} nm short of the right edge")
    assert span >= 420
    assert width - pin.bbox().right >= load().nm("m1_space") // 2
