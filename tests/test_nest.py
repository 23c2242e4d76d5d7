"""Nested templates, Metal2 and the three-voter test cell"""

import shutil
from pathlib import Path
from types import SimpleNamespace

import klayout.db as kdb
import pytest

from lefread import read_lef
from rutile.build import blocked_tracks, check_tracks, crossings, generate, lay_out, nested_layout, track_count
from rutile.errors import BuildError
from rutile.layout import COPY_PROPERTY, NET_PROPERTY, assemble, pad_box
from rutile.modules import Rules
from rutile.route import cost
from rutile.route.cost import Limits
from rutile.geometry import Box
from rutile.route.wires import Terminal
from rutile.tech import load
from rutile.template import TemplateError, nesting, read

# The module's fixtures build a layout once, so its tests share one pytest worker.
pytestmark = pytest.mark.xdist_group("nest")

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CELL = "rut_vote3_test"
TECH = load()
RULES, LIMITS = Rules.from_tech(TECH), Limits.from_tech(TECH)


def project(folder: Path, critical: bool = False) -> Path:
    """A project copy holding the test cell, its voters' yb marked critical if asked."""
    for name in ("templates", "xschem"):
        shutil.copytree(ROOT / name, folder / name)
    for suffix in (".sch", ".sym"):
        shutil.copy(CASES / f"{CELL}{suffix}", folder / "xschem")
    text = (CASES / f"{CELL}.toml").read_text()
    if critical:
        voter = folder / "templates" / "rut_maj3_1.toml"
        voter.write_text(voter.read_text().replace('class = "sensitive"', 'class = "sensitive"\ncritical = true', 1))
        for copy in (1, 2, 3):
            text = text.replace(f'name = "x{copy}"\ntemplate', f'name = "x{copy}"\ncopy = {copy}\ntemplate', 1)
    (folder / "templates" / f"{CELL}.toml").write_text(text)
    return folder


def shapes_of(gds: Path, cell: str) -> list:
    """(layer name, box, net, copy) of every drawn shape."""
    layout = kdb.Layout()
    layout.read(str(gds))
    names = {TECH.layer(name): name for name in ("activ", "gatpoly", "cont", "metal1", "via1", "metal2")}
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        name = names.get((info.layer, info.datatype))
        if name is None:
            continue
        for shape in layout.cell(cell).shapes(index).each():
            copy = shape.property(COPY_PROPERTY)
            found.append((name, shape.bbox(), shape.property(NET_PROPERTY), None if copy is None else int(copy)))
    return found


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    root = project(tmp_path_factory.mktemp("vote3"))
    print(f"building {CELL} under {root}")
    figures = generate(CELL, None, root)
    return root, figures


@pytest.fixture(scope="module")
def copies(tmp_path_factory):
    root = project(tmp_path_factory.mktemp("copies"), critical=True)
    print(f"building {CELL} with the voters' yb critical and copy numbers 1 to 3")
    return shapes_of(generate(CELL, None, root)["gds"], CELL)


def test_test_cell_is_routed_clean(built):
    _, figures = built
    print(f"{figures['sites']} sites, router violations {dict(figures['violations'])}, opens {figures['open_count']}")
    assert figures["sites"] == 24
    assert not figures["violations"] and figures["open_count"] == 0


def test_nested_nets_take_the_instance_prefix(built):
    root, figures = built
    nets = {net for _, _, net, _ in shapes_of(figures["gds"], CELL)}
    print("nested inner nets:", sorted(n for n in nets if n and n.startswith("x")))
    for name in ("x1", "x2", "x3"):
        assert {f"{name}_yb", f"{name}_n1", f"{name}_p1"} <= nets
    assert {"y1", "y2", "A", "G", "Y"} <= nets
    assert "yb" not in nets and not any(n and n.startswith("x1_y1") for n in nets)


def test_critical_nets_take_the_copy_number(copies):
    marked = {(net, copy) for _, _, net, copy in copies if copy is not None}
    print("nets with a copy property:", sorted(marked))
    assert marked == {("x1_yb", 1), ("x2_yb", 2), ("x3_yb", 3)}
    assert all(copy is not None for _, _, net, copy in copies if net and net.endswith("_yb"))


def test_metal2_crosses_the_middle_voter(built):
    _, figures = built
    metal2 = [(box, net) for layer, box, net, _ in shapes_of(figures["gds"], CELL) if layer == "metal2"]
    print("Metal2 nets:", sorted({net for _, net in metal2}))
    span = [box for box, net in metal2 if net == "y1"]
    assert span and min(b.left for b in span) < 3840 and max(b.right for b in span) > 2 * 3840


def test_every_metal2_shape_keeps_out_of_the_grid_pads(built):
    _, figures = built
    keep, side = LIMITS.m2_keep, LIMITS.m2_space // 2
    width = figures["sites"] * TECH.row.site
    metal2 = [box for layer, box, _, _ in shapes_of(figures["gds"], CELL) if layer == "metal2"]
    print(f"{len(metal2)} Metal2 shapes, {keep} nm from top and bottom, {side} nm from the sides")
    assert metal2
    for box in metal2:
        assert box.bottom >= keep and box.top <= TECH.row.height - keep
        assert box.left >= side and box.right <= width - side


def test_no_metal2_over_an_access_pad(built):
    _, figures = built
    macro = read_lef(Path(figures["lef"]).read_text())
    wiring = kdb.Region([kdb.Box(*box) for box in macro["obs"]["Metal2"]])
    for name, pin in macro["pins"].items():
        if pin["USE"] in ("POWER", "GROUND"):
            continue
        pad = kdb.Region([kdb.Box(*box) for box in pin["layers"]["Metal1"]])
        print(f"pin {name}: {pad.count()} rectangles, Metal2 over it {(pad & wiring).area()} nm2")
        assert (pad & wiring).is_empty()


def test_same_seed_same_nested_layout(tmp_path):
    root = project(tmp_path)
    first = nested_layout("rut_maj3_1", 5, root, TECH)
    second = nested_layout("rut_maj3_1", 5, root, TECH)
    print(f"rut_maj3_1 seed 5 twice: {len(first.shapes)} and {len(second.shapes)} shapes")
    assert first.shapes == second.shapes and first.pads == second.pads


@pytest.mark.parametrize("frame", [True, False])
def test_nested_router_sees_the_rails(tmp_path, frame):
    root = project(tmp_path)
    laid = lay_out(root / "templates" / "rut_maj3_1.toml", None, root, TECH)
    geometry = assemble(laid.plan, laid.result.best.routes, RULES, TECH.row, frame=frame)
    rail_bottom = TECH.row.height - TECH.row.rail_width // 2
    pad = pad_box(RULES, 1200, 0)
    pad = pad.moved(0, rail_bottom - 105 - pad.top)
    geometry.add("metal1", pad, "x")
    spaces = [m for m in cost.violations(geometry, LIMITS) if m.rule == "M1.b" and m.box.touches(pad)]
    print(f"gate pad 105 nm under the VDD rail, frame {'drawn' if frame else 'left out'}: {len(spaces)} M1.b")
    assert bool(spaces) == frame


@pytest.mark.parametrize("edge,offset", [("bottom", 0), ("bottom", -5), ("top", 0), ("top", -5),
                                         ("left", 0), ("left", -5), ("right", 0), ("right", -5)])
def test_metal2_keep_out(edge, offset):
    """A Metal2 wire exactly at the keep-out passes, 5 nm inside it fails."""
    from rutile.layout import Geometry

    width, height = 4800, TECH.row.height
    keep, side = LIMITS.m2_keep, LIMITS.m2_space // 2
    print(f"Metal2 {offset} nm past the {edge} keep-out ({keep} nm top and bottom, {side} nm sides)")
    box = {"bottom": kdb.Box(1000, keep + offset, 3000, keep + offset + 200),
           "top": kdb.Box(1000, height - keep - offset - 200, 3000, height - keep - offset),
           "left": kdb.Box(side + offset, 1500, side + offset + 2000, 1700),
           "right": kdb.Box(width - side - offset - 2000, 1500, width - side - offset, 1700)}[edge]
    geometry = Geometry(width=width, height=height)
    geometry.add("metal2", box, "a")
    edges = [m for m in cost.violations(geometry, LIMITS) if m.rule == "Mn.b edge"]
    assert bool(edges) == (offset < 0)
    if edges:
        assert edges[0].deficit == 5


def test_keep_out_is_the_grid_pad_and_a_space():
    print(f"keep-out {LIMITS.m2_keep} nm = 145 nm pad reach + Mn.b {LIMITS.m2_space} nm")
    assert LIMITS.m2_keep == 355


def test_metal2_over_a_pin_pad_is_a_violation():
    from rutile.layout import Geometry

    geometry = Geometry(width=4800, height=TECH.row.height)
    pad = pad_box(RULES, 1000, 1750)
    geometry.add("metal1", pad, "A")
    geometry.pin_pads.append((pad, "A"))
    for left, over in ((pad.right + 5, False), (pad.right - 5, True)):
        print(f"Metal2 from x = {left}, pad right edge {pad.right}")
        trial = Geometry(width=geometry.width, height=geometry.height, pin_pads=list(geometry.pin_pads))
        trial.add("metal1", pad, "A")
        trial.add("metal2", kdb.Box(left, 1650, left + 1000, 1850), "y")
        found = [m for m in cost.violations(trial, LIMITS) if m.rule.startswith("M2 over pin")]
        assert bool(found) == over


def test_track_count_by_hand():
    # (3780 - 2 * 355 - 200) / (200 + 210) + 1
    print(f"{track_count(TECH.row.height, LIMITS)} Metal2 tracks across the row")
    assert track_count(TECH.row.height, LIMITS) == 8


def flop(extra: int = 0):
    """Spans and terminal extents of a scan flip-flop: three copies and the voter."""
    width = 17 * 480
    spans = {f"copy{n}": ((n - 1) * width, n * width) for n in (1, 2, 3)}
    spans["voter"] = (3 * width, 3 * width + 3840)
    nets = {}
    for net in ("D", "CLK", "SE", "SI"):
        nets[net] = [(100, 100)] + [((n - 1) * width + 900, (n - 1) * width + 900) for n in (1, 2, 3)]
    for n in (1, 2, 3):
        nets[f"c{n}"] = [(n * width - 300, n * width - 300), (3 * width + 500 + 500 * n, 3 * width + 500 + 500 * n)]
    for number in range(extra):
        nets[f"z{number}"] = [(200, 200), (3 * width + 3000, 3 * width + 3000)]
    return spans, nets


def test_flop_nets_over_copy_three():
    spans, nets = flop()
    over = crossings(spans, nets)
    print("densest point over each instance:", over)
    assert over["copy3"] == ["CLK", "D", "SE", "SI", "c1", "c2"]
    assert over["copy1"] == ["CLK", "D", "SE", "SI", "c1"]
    assert over["voter"] == ["c1", "c2", "c3"]


def test_crossings_take_the_densest_point_in_either_order():
    spans = {"x": (0, 4000)}
    first = {"a": [(-100, -100), (1000, 1000)], "b": [(-100, -100), (500, 500)], "c": [(3000, 3000), (5000, 5000)]}
    second = dict(reversed(list(first.items())))
    for nets in (first, second):
        print("nets given as", list(nets))
        assert crossings(spans, nets) == {"x": ["a", "b"]}


def fake_plan(spans, nets):
    instances = {name: SimpleNamespace(x=left, nested=SimpleNamespace(width=right - left))
                 for name, (left, right) in spans.items()}
    terminals = {}
    for net, extents in nets.items():
        for index, (low, high) in enumerate(extents):
            key = f"{net}.{index}"
            terminals[key] = Terminal(key, net, "port", areas={"Metal2": Box(low, 1750, high, 1750)})
    return SimpleNamespace(cell="rut_tmrsdff_1", instances=instances, terminals=terminals, height=TECH.row.height)


def test_flop_nets_fit_the_tracks():
    print("six nets over copy 3 against eight tracks")
    check_tracks(fake_plan(*flop()), LIMITS)


def test_eight_nets_fit_exactly():
    spans, nets = flop(extra=2)
    print(f"{len(crossings(spans, nets)['copy3'])} nets over copy 3 against eight tracks")
    check_tracks(fake_plan(spans, nets), LIMITS)


def test_instance_metal2_takes_tracks():
    # two copy lanes at 0.70 and 1.61 um take the tracks at 0.455, 0.865, 1.275 and 1.685 um
    spans, nets = flop()
    lanes = [kdb.Box(9000, 600, 12000, 800), kdb.Box(9000, 1510, 12000, 1710)]
    plan = fake_plan(spans, nets)
    print(f"{[blocked_tracks(lanes, x, TECH.row.height, LIMITS) for x in (8999, 9000, 12000, 12001)]} tracks taken")
    assert [blocked_tracks(lanes, x, TECH.row.height, LIMITS) for x in (8999, 9000, 12000, 12001)] == [0, 4, 4, 0]

    # copy 2 carries five nets where the lanes lie, 5 + 4 > 8
    plan.fixed = [("metal2", box, "x2_cn") for box in lanes]
    with pytest.raises(BuildError, match=r"instance copy2 .*where its own Metal2 takes 4"):
        check_tracks(plan, LIMITS)

    # one lane, 5 + 2 fits, and a lane beside the copies takes nothing
    plan.fixed = [("metal2", lanes[0], "x2_cn"), ("metal2", kdb.Box(30000, 1510, 31000, 1710), "x")]
    check_tracks(plan, LIMITS)


def test_one_net_more_than_the_tracks_stops():
    spans, nets = flop(extra=3)
    print(f"{len(crossings(spans, nets)['copy3'])} nets over copy 3 against eight tracks")
    with pytest.raises(BuildError, match=r"9 nets run over instance copy3 \(CLK, D, SE, SI, c1, c2, z0, z1, z2\)"
                                         r".*only 8 Metal2 tracks"):
        check_tracks(fake_plan(spans, nets), LIMITS)


# bad instances
def bad_project(tmp_path, old, new, cell=CELL):
    root = project(tmp_path)
    path = root / "templates" / f"{cell}.toml"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return root, path


def netlist():
    from rutile.netlist import parse

    text = (CASES / "rut_maj3_1.spice").read_text() + """
.subckt rut_vote3_test A B C D E F G Y VDD VSS
x1 A B C y1 VDD VSS rut_maj3_1
x2 D E F y2 VDD VSS rut_maj3_1
x3 y1 y2 G Y VDD VSS rut_maj3_1
.ends
"""
    return parse(text)["rut_vote3_test"]


def test_good_test_cell_reads(tmp_path):
    root = project(tmp_path)
    template = read(root / "templates" / f"{CELL}.toml", netlist())
    print("instances:", [(i.name, i.template, i.seed, i.orientation) for i in template.instances])
    assert [i.name for i in template.instances] == ["x1", "x2", "x3"]
    assert nesting(root / "templates" / f"{CELL}.toml") == [(root / "templates" / "rut_maj3_1.toml").resolve()]


def test_instance_without_seed_fails(tmp_path):
    root, path = bad_project(tmp_path, 'seed = 7\norientation = "R0"', 'orientation = "R0"')
    print("x1 without a seed")
    with pytest.raises(TemplateError, match="instance x1 has no seed"):
        read(path, netlist())


def test_unknown_template_fails(tmp_path):
    root, path = bad_project(tmp_path, 'template = "rut_maj3_1"', 'template = "rut_maj9_1"')
    print("x1 names a template that does not exist")
    with pytest.raises(TemplateError, match="x1 names the unknown template rut_maj9_1"):
        read(path, netlist())
    with pytest.raises(TemplateError, match="unknown template rut_maj9_1"):
        nesting(path)


def test_template_nesting_itself_fails(tmp_path):
    root, path = bad_project(tmp_path, 'template = "rut_maj3_1"', f'template = "{CELL}"')
    print("x1 nests the test cell in itself")
    with pytest.raises(TemplateError, match=f"template {CELL} nests itself"):
        nesting(path)
    with pytest.raises(TemplateError, match=f"{CELL} nests itself"):
        read(path, netlist())


def looping_project(tmp_path):
    """The test cell nests rut_maj3_1, which is made to nest the test cell."""
    root = project(tmp_path)
    voter = root / "templates" / "rut_maj3_1.toml"
    voter.write_text(voter.read_text() + f'\n[[instance]]\nname = "x9"\ntemplate = "{CELL}"\nseed = 1\n'
                                          'orientation = "R0"\n')
    return root


def test_nesting_through_another_template_fails(tmp_path):
    root = looping_project(tmp_path)
    print("rut_maj3_1 nests the test cell, which nests rut_maj3_1")
    with pytest.raises(TemplateError, match=f"nests itself: {CELL} nests rut_maj3_1 nests {CELL}"):
        nesting(root / "templates" / f"{CELL}.toml")


@pytest.mark.parametrize("line", ['orientation = "R90"', ""])
def test_bad_or_missing_orientation_fails(tmp_path, line):
    root, path = bad_project(tmp_path, 'orientation = "R0"', line)
    print(f"x1 with {line or 'no orientation'}")
    with pytest.raises(TemplateError, match="x1: orientation must be one of MY, R0"):
        read(path, netlist())


def test_instance_missing_from_template_fails(tmp_path):
    old = '[[instance]]\nname = "x3"\ntemplate = "rut_maj3_1"\nseed = 7\norientation = "R0"\n'
    root, path = bad_project(tmp_path, old, "")
    text = path.read_text().replace('x2 = { right = "x3" }\n', "")
    path.write_text(text)
    with pytest.raises(TemplateError, match="schematic instance x3 is not in the template"):
        read(path, netlist())


def test_build_stops_on_a_nesting_loop(tmp_path):
    root = looping_project(tmp_path)
    print("generate stops before any placement")
    with pytest.raises(TemplateError, match="nests itself"):
        generate(CELL, None, root)


@pytest.mark.parametrize("orientation,left,right", [("R0", 1100, 1300), ("MY", 4540, 4740)])
def test_orientation_places_shapes_and_ports(orientation, left, right):
    from rutile.nest import Nested, placed

    nested = Nested(cell="rut_one_1", seed=1, width=3840, shapes=[("metal1", kdb.Box(100, 1000, 300, 2500), "Y"),
                                                                   ("metal1", kdb.Box(500, 1600, 760, 1950), "A"),
                                                                   ("metal1", kdb.Box(900, 900, 1060, 1200), "n1")],
                    gate_areas=[], ports=["A", "Y", "VDD", "VSS"], pads={"A": (630, 1775)}, classes={},
                    critical={"n1"})
    here = placed("x2", nested, 1000, orientation, ["D", "q", "VDD", "VSS"], 2)
    shapes = {net: box for _, box, net in here.shapes()}
    print(f"{orientation}: Y at {shapes['q']}, A pad at {here.area('A', 290)}, Y area {here.area('Y', 290)}")
    assert (shapes["q"].left, shapes["q"].right) == (left, right)
    assert set(shapes) == {"q", "D", "x2_n1"}
    pad_x = 1630 if orientation == "R0" else 1000 + 3840 - 630
    assert here.area("A", 290) == Box(pad_x, 1775, pad_x, 1775)
    assert here.area("Y", 290) == Box((left + right) // 2, 1145, (left + right) // 2, 2355)
    assert here.copies() == {"x2_n1": 2}


def test_nested_supply_must_be_the_rail():
    from rutile.nest import NestError, Nested, placed

    nested = Nested(cell="rut_one_1", seed=1, width=480, shapes=[], gate_areas=[], ports=["A", "VDD", "VSS"],
                    pads={}, classes={}, critical=set())
    print("an instance whose VDD is tied to a signal")
    with pytest.raises(NestError, match="ties its VDD to A"):
        placed("x1", nested, 0, "R0", ["A", "A", "VSS"], None)


def test_metal2_path_to_a_rail_stops(tmp_path):
    from rutile.route import RouteError

    root = project(tmp_path)
    voter = root / "templates" / "rut_maj3_1.toml"
    text = voter.read_text().replace('net = "VSS"\nlayer = "Metal1"\nfrom = "VSS"\nto = "MN1.s"',
                                     'net = "VSS"\nlayer = "Metal2"\nfrom = "VSS"\nto = "MN1.s"', 1)
    assert "Metal2" in text
    voter.write_text(text)
    print("a Metal2 path that ends on a rail")
    with pytest.raises(RouteError, match="takes no Metal2 wire"):
        lay_out(voter, None, root, TECH)


def test_mutations_keep_metal2_ends_on_their_ports(tmp_path):
    from rutile.build import STEP_NM
    from rutile.modules import Frame
    from rutile.place import place
    from rutile.route import initial_routes
    from rutile.route.optimise import Router
    from rutile.route.wires import build_plan
    from rutile.schem import current_netlist

    root = project(tmp_path)
    path = root / "templates" / f"{CELL}.toml"
    template = read(path, current_netlist(CELL, root, path))
    layout = nested_layout("rut_maj3_1", 7, root, TECH)
    placement = place(template, TECH, None, {name: layout for name in ("x1", "x2", "x3")})
    plan = build_plan(placement, template.netlist, template, RULES, Frame.from_tech(TECH), TECH.row.site,
                      template.pins)
    routes = [r for r in initial_routes(plan, template, TECH, STEP_NM) if r.layer == "Metal2"]
    print("Metal2 wires:", [(r.net, r.start, r.end) for r in routes])
    assert {r.net for r in routes} == {"y1", "y2"}
    router = Router(plan, RULES, TECH.row, LIMITS, STEP_NM, 11)
    for _ in range(300):
        for route in routes:
            router.mutate(route)
            for end in ("head", "tail"):
                area = plan.terminals[route.key(end)].areas["Metal2"]
                x, y = route.point(end)
                assert area.x0 <= x <= area.x1 and area.y0 <= y <= area.y1
