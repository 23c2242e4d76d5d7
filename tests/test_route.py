"""Wires, adaptation and routing mutations"""

from pathlib import Path

import pytest

from rutile import tech as techmod
from rutile.modules import Frame, Rules
from rutile.netlist import parse
from rutile.place import place
from rutile.route import initial_routes
from rutile.route.adapt import Route, adapt
from rutile.route.cost import Limits
from rutile.route.optimise import Router
from rutile.route.wires import active_regions, build_plan, spanning_wires
from rutile.template import read

ROOT = Path(__file__).resolve().parent.parent
TECH = techmod.load()
RULES, FRAME, LIMITS = Rules.from_tech(TECH), Frame.from_tech(TECH), Limits.from_tech(TECH)


@pytest.fixture(scope="module")
def cell():
    netlist = parse((ROOT / "tests" / "cases" / "rut_maj3_1.spice").read_text())["rut_maj3_1"]
    template = read(ROOT / "templates" / "rut_maj3_1.toml", netlist)
    placement = place(template, TECH)
    plan = build_plan(placement, netlist, template, RULES, FRAME, TECH.row.site, template.pins)
    return template, plan


def test_shared_column_is_one_terminal(cell):
    print("MN2.d and MN3.s share one diffusion column")
    _, plan = cell
    assert plan.by_name["MN2.d"] == plan.by_name["MN3.s"]
    assert plan.terminals[plan.by_name["MN2.d"]].net == "n1"


def test_plain_column_has_no_terminal(cell):
    print("n2, shared without a contact, needs no wire")
    _, plan = cell
    assert plan.net_terminals("n2") == []
    assert spanning_wires(plan, "n2", set()) == []


def test_supply_columns_go_to_the_rail(cell):
    print("every VSS column gets its own wire to the rail")
    _, plan = cell
    edges = spanning_wires(plan, "VSS", set())
    assert edges and all("VSS" in edge for edge in edges)


def test_template_path_is_scaled_and_moved(cell):
    print("a template path lands on the placed pins")
    _, plan = cell
    start, end = plan.terminals[plan.by_name["MN1.d"]], plan.terminals[plan.by_name["MN2.d"]]
    route = adapt(plan, "n1", "Metal1", start, end, 160, [(0.0, 0.34), (0.5, 0.34)], 5)
    points = route.points()
    assert points[0][0] == start.x and points[-1][0] == end.x
    assert start.areas["Metal1"].y0 <= points[0][1] <= start.areas["Metal1"].y1
    assert route.template


def test_points_are_rectilinear():
    print("moved ends keep every segment horizontal or vertical")
    route = Route("n", "Metal1", "a", "b", [[500, 400], [900, 400]], ["v", "h", "v"], 160,
                  head=(480, 100), tail=(930, 800))
    points = route.points()
    assert points[0] == (480, 100) and points[-1] == (930, 800)
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        assert x0 == x1 or y0 == y1
    assert points[1] == (480, 400) and points[2] == (930, 400)


def test_mutations_keep_ends_on_their_pins(cell):
    print("slides, moves and translations never leave a pin area")
    template, plan = cell
    routes = initial_routes(plan, template, TECH, 5)
    router = Router(plan, RULES, TECH.row, LIMITS, 5, seed=3)
    for _ in range(300):
        route = routes[router.random.randrange(len(routes))]
        router.mutate(route)
        head_area = plan.terminals[route.start].area(route.layer)
        tail_area = plan.terminals[route.end].area(route.layer)
        assert head_area.clamp(*route.head) == tuple(route.head)
        assert tail_area.clamp(*route.tail) == tuple(route.tail)


def test_router_is_deterministic(cell):
    print("one seed, one routing")
    template, plan = cell
    results = []
    for _ in range(2):
        routes = initial_routes(plan, template, TECH, 5)
        router = Router(plan, RULES, TECH.row, LIMITS, 5, seed=11)
        best = router.run(routes, 6, 4).best
        results.append([(r.head, r.tail, r.shift, dict(r.tags)) for r in best.routes])
    assert results[0] == results[1]


def test_template_routing_is_clean(cell):
    print("the rut_maj3_1 template routes with no router violation or open")
    template, plan = cell
    routes = initial_routes(plan, template, TECH, 5)
    router = Router(plan, RULES, TECH.row, LIMITS, 5, template.seed)
    result = router.run(routes, template.routing["population"], template.routing["generations"])
    print(f"  {result.candidates} candidates, {result.cpu_seconds:.2f} s CPU")
    assert result.best.score.clean, [m.rule for m in result.best.score.violations]
    assert result.window_checks > result.full_checks


def test_long_gates_are_joined_at_their_length():
    print("A's gate column is drawn at l = 0.5u once MN1 and MP1 are long, its link to MN4 stays at poly width")
    text = (ROOT / "tests" / "cases" / "rut_maj3_1.spice").read_text()
    for device in ("XMN1", "XMP1"):
        line = next(line for line in text.splitlines() if line.startswith(device))
        text = text.replace(line, line.replace("l=0.13u", "l=0.5u"))
    netlist = parse(text)["rut_maj3_1"]
    template = read(ROOT / "templates" / "rut_maj3_1.toml", netlist)
    plan = build_plan(place(template, TECH), netlist, template, RULES, FRAME, TECH.row.site, template.pins)
    widths = {frozenset((r.start, r.end)): r.width for r in initial_routes(plan, template, TECH, 5)
              if r.layer == "GatPoly"}
    assert widths[frozenset(("MN1.g", "MP1.g"))] == 500
    assert widths[frozenset(("MN1.g", "MN4.g"))] == LIMITS.poly_width
    assert widths[frozenset(("MN2.g", "MP2.g"))] == LIMITS.poly_width


def test_mutations_go_mostly_to_wires_at_a_violation(cell):
    print("with one violation on one wire, most picks go to the wires in or next to it")
    import klayout.db as kdb
    from rutile.layout import segment_boxes
    from rutile.route.cost import Marker, Score
    from rutile.route.optimise import NEAR_RATE, Candidate

    template, plan = cell
    routes = initial_routes(plan, template, TECH, 5)
    router = Router(plan, RULES, TECH.row, LIMITS, 5, 3)
    target = next(i for i, r in enumerate(routes) if r.net == "yb" and r.layer == "Metal1")
    box = next(iter(segment_boxes(routes[target].points(), routes[target].width)))
    violated = Candidate(routes, Score(violations=[Marker("M1.b", kdb.Box(box.left, box.bottom, box.left + 10,
                                                                           box.bottom + 10), 10)]))
    near = set(router.near(violated, LIMITS.m1_space))
    assert target in near and len(near) < len(routes)
    picks = [router.pick(violated) for _ in range(400)]
    share = sum(pick in near for pick in picks) / len(picks)
    print(f"  {len(near)} of {len(routes)} wires near the violation take {share:.0%} of the picks")
    assert share >= NEAR_RATE - 0.05

    print("with no violation, the picks spread over every wire")
    clean = Candidate(routes, Score())
    picks = [router.pick(clean) for _ in range(400)]
    assert sum(pick in near for pick in picks) / len(picks) < NEAR_RATE - 0.2


def cut(actives, gates, sides) -> list:
    pieces = active_regions(actives, gates, sides)
    for piece in pieces:
        print(piece)
    return pieces


def test_active_pieces_of_a_two_finger_module():
    # one active of two fingers, gates 130 nm long at x = 1300 and 1800
    pieces = cut([("n", 1000, 300, 2100, 720)],
                 [("M1.g0", "a", 1300, 300, 720, 130), ("M1.g1", "a", 1800, 300, 720, 130)],
                 [(1234, 510, "VSS"), (1366, 510, "y"), (1734, 510, "y"), (1866, 510, "VSS")])
    assert pieces == [(1000, 300, 1235, 720, "VSS"), (1235, 300, 1365, 720, None), (1365, 300, 1735, 720, "y"),
                      (1735, 300, 1865, 720, None), (1865, 300, 2100, 720, "VSS")]


def test_a_neighbour_reaching_past_a_gate_is_cut_there():
    # the left device's active reaches over the right device's gate, as beside a shared column without contact
    pieces = cut([("p", 1000, 300, 2450, 720), ("p", 1950, 300, 2760, 720)],
                 [("A.g", "a", 2045, 300, 720, 130), ("B.g", "b", 2355, 300, 720, 130)],
                 [(1979, 510, "VDD"), (2111, 510, "p2"), (2289, 510, "p2"), (2421, 510, "VDD")])
    assert [(x0, x1, net) for x0, _, x1, _, net in pieces] == [
        (1000, 1980, "VDD"), (1980, 2110, None), (2110, 2290, "p2"), (2290, 2420, None), (2420, 2760, "VDD")]


def test_a_diffusion_of_two_nets_stops_the_plan():
    with pytest.raises(ValueError, match="holds VSS, y"):
        active_regions([("n", 0, 0, 1000, 400)], [("M1.g", "a", 300, 0, 400, 130)],
                       [(234, 200, "VSS"), (366, 200, "y"), (900, 200, "VSS")])


def test_active_pieces_carry_their_column_nets(cell):
    _, plan = cell
    print(f"{len(plan.regions)} active pieces for {len(plan.actives)} actives")
    gates = {(x, y0, y1) for _, _, x, y0, y1, _ in plan.gates}
    for x0, y0, x1, y1, net in plan.regions:
        if net is None:
            assert ((x0 + x1) // 2, y0, y1) in gates
    for terminal in plan.terminals.values():
        if terminal.kind == "diff":
            assert any(x0 < terminal.x < x1 and net == terminal.net for x0, _, x1, _, net in plan.regions)


def test_a_diffusion_in_two_boxes_keeps_its_net():
    # a taller neighbour makes the shared diffusion an L, which is drawn as two boxes of one net
    pieces = cut([("n", 0, 0, 600, 400), ("n", 400, 0, 1000, 700)],
                 [("A.g", "a", 200, 0, 400, 130), ("B.g", "b", 800, 0, 700, 130)],
                 [(134, 200, "VSS"), (266, 200, "m"), (734, 200, "m"), (866, 200, "y")])
    shared = [piece for piece in pieces if piece[4] == "m"]
    assert len(shared) == 2
    assert sum((x1 - x0) * (y1 - y0) for x0, y0, x1, y1, _ in shared) == (735 - 265) * 400 + (735 - 400) * 300
