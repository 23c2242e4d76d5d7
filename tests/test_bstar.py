"""B*-tree packer tests"""

import math
import random

import pytest

from rutile.modules import Frame, Rules, build_module, overlap
from rutile.netlist import Device
from rutile.place.bstar import Block, band_span, pack
from rutile.tech import load

# contour operations per n log2 n, for every tree size
RATIO_BOUND = 2.0


@pytest.fixture(scope="module")
def tech():
    return load()


def r1_tree(p_width):
    """N1 with N2..N6 on its right spine, P1 above N1 with P2..P6 on its own."""
    tree = {"N1": {"above": "P1", "right": "N2"}}
    for i in range(2, 6):
        tree[f"N{i}"] = {"right": f"N{i + 1}"}
        tree[f"P{i - 1}"] = {"right": f"P{i}"}
    tree["P5"] = {"right": "P6"}
    boxes = {f"N{i}": Block("n", 1020, 720) for i in range(1, 7)}
    boxes.update({f"P{i}": Block("p", p_width, 1000) for i in range(1, 7)})
    return tree, boxes


def random_tree(count, seed, bands="np"):
    rng = random.Random(seed)
    names = [f"D{i}" for i in range(count)]
    boxes = {name: Block(rng.choice(bands), rng.randrange(500, 3000, 5), rng.randrange(300, 1200, 5))
             for name in names}
    tree = {name: {"above": None, "right": None} for name in names}
    free = [(names[0], "above"), (names[0], "right")]
    for name in names[1:]:
        slot = rng.randrange(len(free))
        free[slot], free[-1] = free[-1], free[slot]
        parent, side = free.pop()
        tree[parent][side] = name
        free += [(name, "above"), (name, "right")]
    return tree, names[0], boxes


@pytest.mark.parametrize("p_width", [1020, 1530], ids=["equal", "wider_pmos"])
def test_r1_bands(tech, p_width):
    frame = Frame.from_tech(tech)
    tree, boxes = r1_tree(p_width)
    packing = pack(tree, "N1", boxes)
    print(f"R1 tree, PMOS {p_width} nm wide: order {' '.join(packing.order)}")

    # check preorder packs the whole PMOS chain before N2
    assert packing.order == ["N1", "P1", "P2", "P3", "P4", "P5", "P6", "N2", "N3", "N4", "N5", "N6"]

    for name, box in boxes.items():
        bottom, top = band_span(frame, box.band, packing.level[name], box.height)
        print(f"  {name}: x {packing.x[name]}, level {packing.level[name]}, y {bottom}..{top}")
        assert packing.level[name] == 0
        assert packing.x[name] >= 0
        assert packing.band[name] == name[0].lower()
        if box.band == "p":
            assert bottom >= frame.p_bottom > tech.row.nwell_bottom
        else:
            assert top <= frame.n_top < tech.row.nwell_bottom

    # check each chain abuts from the origin
    for i in range(1, 7):
        assert packing.x[f"N{i}"] == 1020 * (i - 1)
        assert packing.x[f"P{i}"] == p_width * (i - 1)
    assert packing.width == 6 * max(1020, p_width)


def test_contour_operations_scale():
    ratios = {}
    for power in (8, 10, 12, 14):
        count = 2 ** power
        tree, root, boxes = random_tree(count, seed=power)
        packing = pack(tree, root, boxes)
        ratios[count] = packing.operations / (count * math.log2(count))
        print(f"{count} nodes: {packing.operations} contour operations, "
              f"{ratios[count]:.3f} per n log2 n")
        assert min(packing.x.values()) >= 0
    assert max(ratios.values()) <= RATIO_BOUND


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_no_overlap(seed):
    tree, root, boxes = random_tree(300, seed, bands="nnpp" + "x")
    boxes = {name: Block("np" if box.band == "x" else box.band, box.width, box.height)
             for name, box in boxes.items()}
    packing = pack(tree, root, boxes)
    print(f"seed {seed}: 300 boxes, width {packing.width} nm")

    # compare every pair of boxes that meet in a band
    rects = {"n": [], "p": []}
    for name, box in boxes.items():
        lanes = ("n", "p") if box.band == "np" else (box.band,)
        for lane in lanes:
            rects[lane].append((name, packing.x[name], packing.x[name] + box.width,
                                packing.level[name], packing.level[name] + box.height))
    for lane, boxes_in_band in rects.items():
        for i, (name, x0, x1, y0, y1) in enumerate(boxes_in_band):
            for other, u0, u1, v0, v1 in boxes_in_band[i + 1:]:
                assert not (x0 < u1 and u0 < x1 and y0 < v1 and v0 < y1), f"{name} overlaps {other} in {lane}"


def test_unequal_widths():
    tree = {"R": {"above": "A", "right": "B"}}

    # narrow root, wide module above it: the right child lands on the wide one
    boxes = {"R": Block("n", 1000, 500), "A": Block("n", 2000, 400), "B": Block("n", 1000, 500)}
    packing = pack(tree, "R", boxes)
    print(f"narrow then wide: x {packing.x}, level {packing.level}")
    assert packing.x == {"R": 0, "A": 0, "B": 1000}
    assert packing.level == {"R": 0, "A": 500, "B": 900}
    assert packing.width == 2000

    # wide root, narrow module above it: the right child stays on the floor
    boxes = {"R": Block("n", 2000, 500), "A": Block("n", 1000, 400), "B": Block("n", 1000, 500)}
    packing = pack(tree, "R", boxes)
    print(f"wide then narrow: x {packing.x}, level {packing.level}")
    assert packing.x == {"R": 0, "A": 0, "B": 2000}
    assert packing.level == {"R": 0, "A": 500, "B": 0}
    assert packing.width == 3000


def test_nested_instance_raises_both_bands():
    tree = {"N": {"above": "P", "right": "I"}, "I": {"above": "Q"}}
    boxes = {"N": Block("n", 1000, 700), "P": Block("p", 1500, 900), "I": Block("np", 2000, 1000),
             "Q": Block("p", 500, 300)}
    packing = pack(tree, "N", boxes)
    print(f"instance: x {packing.x}, level {packing.level}")
    assert packing.x["I"] == 1000
    assert packing.level["I"] == 900
    assert packing.level["Q"] == 1900


@pytest.mark.parametrize("contacted", [True, False], ids=["contacted", "plain"])
def test_shared_column(tech, contacted):
    rules = Rules.from_tech(tech)
    first = Device("M1", "sg13_lv_nmos", "n", "x", "A", "VSS", "VSS", 720, 130)
    second = Device("M2", "sg13_lv_nmos", "n", "Y", "B", "x", "VSS", 720, 130)
    left, right = build_module(rules, first, 1, False), build_module(rules, second, 1, False)
    assert left.right_net == right.left_net == "x"
    shared = overlap(rules, left, right, contacted)
    packing = pack({"M1": {"right": "M2"}}, "M1", {"M1": left, "M2": right}, {("M1", "M2"): shared})
    print(f"shared x, contacted {contacted}: overlap {shared} nm, M2 at {packing.x['M2']}")
    assert packing.x["M2"] == left.width - shared
    assert packing.level["M2"] == 0
    assert packing.shared == {("M1", "M2"): shared}
    assert packing.width == left.width + right.width - shared
