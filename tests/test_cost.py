"""Router cost terms"""

import klayout.db as kdb
import pytest

from rutile import tech as techmod
from rutile.layout import Geometry
from rutile.route import cost

TECH = techmod.load()
LIMITS = cost.Limits.from_tech(TECH)


def rules_of(geometry):
    return sorted({m.rule.split()[0] for m in cost.violations(geometry, LIMITS)})


def two_boxes(layer, gap, first="a", second="b", width=400, height=400):
    geometry = Geometry()
    geometry.add(layer, kdb.Box(0, 0, width, height), first)
    geometry.add(layer, kdb.Box(width + gap, 0, 2 * width + gap, height), second)
    return geometry


@pytest.mark.parametrize("layer,rule,limit", [
    ("metal1", "M1.b", LIMITS.m1_space),
    ("gatpoly", "Gat.b", LIMITS.poly_space),
    ("cont", "Cnt.b", LIMITS.cont_space),
    ("activ", "Act.b", LIMITS.active_space),
])
def test_space_just_under_and_over(layer, rule, limit):
    print(f"{rule}: spaces of {limit - 5} and {limit} nm")
    width = 160 if layer == "cont" else 400
    assert rule in rules_of(two_boxes(layer, limit - 5, width=width, height=width))
    assert rule not in rules_of(two_boxes(layer, limit, width=width, height=width))


@pytest.mark.parametrize("layer,rule,limit", [
    ("metal1", "M1.a", LIMITS.m1_width),
    ("gatpoly", "Gat.a", LIMITS.poly_width),
])
def test_width_just_under_and_over(layer, rule, limit):
    print(f"{rule}: widths of {limit - 5} and {limit} nm")
    for width, fails in ((limit - 5, True), (limit, False)):
        geometry = Geometry()
        geometry.add(layer, kdb.Box(0, 0, width, 2000), "a")
        assert (rule in rules_of(geometry)) == fails


@pytest.mark.parametrize("layer,rule,limit", [
    ("metal1", "M1.d", LIMITS.m1_area),
    ("gatpoly", "Gat.e", LIMITS.poly_area),
])
def test_area_just_under_and_over(layer, rule, limit):
    print(f"{rule}: areas of {limit - 1000} and {limit} nm2")
    for area, fails in ((limit - 1000, True), (limit, False)):
        geometry = Geometry()
        geometry.add(layer, kdb.Box(0, 0, 200, area // 200), "a")
        assert (rule in rules_of(geometry)) == fails


def test_wide_metal_space():
    print("M1.e: wide metal with a long run next to a narrow wire")
    limit = LIMITS.m1_wide_space
    for gap, fails in ((limit - 5, True), (limit, False)):
        geometry = Geometry()
        geometry.add("metal1", kdb.Box(0, 0, 3000, 440), "VSS")
        geometry.add("metal1", kdb.Box(0, 440 + gap, 3000, 600 + gap), "a")
        assert ("M1.e" in rules_of(geometry)) == fails


def test_poly_to_active():
    print("Gat.d: a poly pad beside an active")
    limit = LIMITS.poly_active
    for gap, fails in ((limit - 5, True), (limit, False)):
        geometry = Geometry()
        geometry.add("activ", kdb.Box(0, 0, 1000, 700), None)
        geometry.add("gatpoly", kdb.Box(0, 700 + gap, 300, 1000 + gap), "a")
        assert ("Gat.d" in rules_of(geometry)) == fails


def test_contact_on_active_to_gate():
    print("Cnt.f: a diffusion contact beside a gate")
    limit = LIMITS.cont_gate
    for gap, fails in ((limit - 5, True), (limit, False)):
        geometry = Geometry()
        geometry.add("activ", kdb.Box(0, 0, 1000, 700), None)
        geometry.add("gatpoly", kdb.Box(500, -180, 630, 880), "g")
        geometry.gate_areas.append(kdb.Box(500, 0, 630, 700))
        geometry.add("cont", kdb.Box(500 - gap - 160, 200, 500 - gap, 360), "a")
        assert ("Cnt.f" in rules_of(geometry)) == fails


def test_contact_on_poly_to_active():
    print("Cnt.e: a gate contact beside an active")
    limit = LIMITS.gate_cont_active
    for gap, fails in ((limit - 5, True), (limit, False)):
        geometry = Geometry()
        geometry.add("activ", kdb.Box(0, 0, 1000, 700), None)
        geometry.add("gatpoly", kdb.Box(200, 700 + 70, 500, 1200), "g")
        geometry.add("cont", kdb.Box(270, 700 + gap, 430, 860 + gap), "g")
        assert ("Cnt.e" in rules_of(geometry)) == fails


def test_short_and_stray_gate():
    print("touching wires of two nets and poly over active that is no gate")
    geometry = two_boxes("metal1", 0)
    assert "M1" in rules_of(geometry)
    geometry = Geometry()
    geometry.add("activ", kdb.Box(0, 0, 1000, 700), None)
    geometry.add("gatpoly", kdb.Box(-200, 300, 1200, 430), "a")
    assert "stray" in rules_of(geometry)


def test_window_keeps_only_nearby_markers():
    print("a window check sees the violation inside it and not the one far away")
    geometry = two_boxes("metal1", 100)
    geometry.add("metal1", kdb.Box(20000, 0, 20400, 400), "c")
    geometry.add("metal1", kdb.Box(20500, 0, 20900, 400), "d")
    assert len(cost.violations(geometry, LIMITS)) == 2
    inside = cost.violations(geometry, LIMITS, kdb.Box(0, 0, 1000, 400))
    assert len(inside) == 1 and inside[0].box.left < 1000


@pytest.mark.parametrize("near", ["b", "c"])
def test_separation_picks_the_closer_pair(near):
    print(f"separation: net a between b and c, {near} the closer")
    far = "c" if near == "b" else "b"
    geometry = Geometry()
    geometry.add("metal1", kdb.Box(0, 0, 160, 2000), "a")
    x_near, x_far = 160 + 200, -300 - 160
    geometry.add("metal1", kdb.Box(x_near, 0, x_near + 160, 2000), near)
    geometry.add("metal1", kdb.Box(x_far, 0, x_far + 160, 2000), far)
    pairs = []
    cost.separation(geometry, {}, 2 * LIMITS.m1_space, pairs=pairs)
    assert {pairs[0][0], pairs[0][1]} == {"a", near}
    assert pairs[0][2] == 200 and pairs[1][2] == 300
    assert pairs[0][3] > pairs[1][3]


def test_separation_weights_classes():
    print("separation: a sensitive net beside a generating one costs more")
    plain = two_boxes("metal1", 200, "x", "y", width=160, height=2000)
    classes = {"x": "sensitive", "y": "generating"}
    assert cost.separation(plain, classes, 360) > cost.separation(plain, {}, 360) > 0


@pytest.mark.parametrize("side", ["left", "right"])
def test_metal1_keeps_half_a_space_from_the_cell_edge(side):
    keep = LIMITS.m1_space // 2
    print(f"signal Metal1 {keep - 5} and {keep} nm from the {side} edge of a 1440 nm cell, under a full-width rail")
    for gap, fails in ((keep - 5, True), (keep, False)):
        geometry = Geometry(width=1440)
        geometry.add("metal1", kdb.Box(0, -220, 1440, 220), "VSS")
        left = gap if side == "left" else 1440 - gap - 200
        geometry.add("metal1", kdb.Box(left, 1000, left + 200, 2000), "Y")
        assert ("M1.b" in rules_of(geometry)) == fails
        assert not [m for m in cost.violations(geometry, LIMITS) if m.rule == "M1.b edge" and m.box.bottom < 500]


def test_separation_of_changed_nets_matches_the_whole_cell():
    import random

    print("pairs found for one net at a time against a whole-cell pass, on 30 random wires")
    rng = random.Random(5)
    geometry = Geometry()
    for index in range(30):
        x, y = rng.randrange(0, 4000, 5), rng.randrange(0, 3000, 5)
        layer = "metal1" if index % 3 else "metal2"
        geometry.add(layer, kdb.Box(x, y, x + rng.choice((160, 600)), y + rng.choice((200, 900))), f"n{index % 9}")
    classes, copies = {"n1": "sensitive", "n2": "generating"}, {"n3": 1, "n4": 2}
    whole = cost.pair_penalties(geometry, classes, 360, copies)
    assert whole
    for net in [f"n{index}" for index in range(9)]:
        some = cost.pair_penalties(geometry, classes, 360, copies, {net})
        assert some == {key: value for key, value in whole.items() if net in key[1:]}
    assert cost.total(whole) == cost.separation(geometry, classes, 360, copies)
