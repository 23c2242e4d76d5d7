"""Genetic module choice tests"""

import json
import shutil
from pathlib import Path

import pytest

from rutile.build import place_template
from rutile.modules import Frame, Rules, overlap
from rutile.netlist import parse
from rutile.place import needs_contact, place
from rutile.tech import load
from rutile.template import TemplateError, read

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "templates" / "rut_maj3_1.toml"
NETLIST = ROOT / "tests" / "cases" / "rut_maj3_1.spice"
NMOS = [f"MN{i}" for i in range(1, 7)]
PMOS = [f"MP{i}" for i in range(1, 7)]
PLAIN = {("MN4", "MN5"): "n2", ("MP4", "MP5"): "p2"}


@pytest.fixture(scope="module")
def tech():
    return load()


@pytest.fixture(scope="module")
def netlist():
    return parse(NETLIST.read_text())["rut_maj3_1"]


@pytest.fixture(scope="module")
def template(netlist):
    return read(TEMPLATE, netlist=netlist)


@pytest.fixture(scope="module")
def best(template, tech):
    placement = place(template, tech)
    print(f"rut_maj3_1: {placement.width} nm, {placement.sites} sites, {placement.candidates} candidates, "
          f"{placement.cpu_seconds:.3f} s CPU")
    return placement


def gate_positions(placement, names, net):
    return sorted(placement.x[name] + gate for name in names
                  for gate in placement.modules[name].gates if placement.modules[name].gate_net == net)


def test_needs_contact(netlist):
    cases = [("n2", "MN4", "MN5", False), ("p2", "MP4", "MP5", False), ("n2", "MN5", "MN4", False),
             ("n1", "MN2", "MN3", True), ("yb", "MN3", "MN4", True), ("VSS", "MN5", "MN6", True),
             ("Y", "MN6", "MP6", True), ("n2", "MN4", "MN6", True)]
    for net, left, right, expected in cases:
        print(f"{net} between {left} and {right}: contact {needs_contact(netlist, net, left, right)}")
        assert needs_contact(netlist, net, left, right) is expected


def test_same_seed_same_placement(template, tech):
    first, second = place(template, tech, seed=11), place(template, tech, seed=11)
    print(f"seed 11 twice: {first.width} and {second.width} nm")
    assert first.modules == second.modules
    assert first.x == second.x and first.level == second.level
    assert first.history == second.history
    assert first.candidates == second.candidates


def test_other_seed(template, tech, best):
    other = place(template, tech, seed=12345)
    print(f"seed 12345: {other.width} nm against {best.width} nm for seed {template.seed}")
    assert set(other.modules) == set(best.modules)
    assert all(x >= 0 for x in other.x.values())


def test_maj3_joints_shared(template, tech, best):
    rules = Rules.from_tech(tech)
    joints = {(left, right): (net, contacted) for left, right, net, contacted in best.shared}
    for chain in (NMOS, PMOS):
        for left, right in zip(chain, chain[1:]):
            assert (left, right) in joints, f"{left} and {right} share no column"
            net, contacted = joints[(left, right)]
            print(f"{left}-{right}: {net}, contact {contacted}")
            assert contacted == ((left, right) not in PLAIN)
            if not contacted:
                assert net == PLAIN[(left, right)]
            gap = overlap(rules, best.modules[left], best.modules[right], contacted)
            assert best.x[right] == best.x[left] + best.modules[left].width - gap
    assert len(best.shared) == 10
    assert all(level == 0 for level in best.level.values())
    assert best.sites <= 8
    assert best.sites == -(-best.width // tech.row.site)


def test_maj3_gates_line_up(best):
    for net in ("A", "B", "C", "yb"):
        lower, upper = gate_positions(best, NMOS, net), gate_positions(best, PMOS, net)
        print(f"gates of {net}: NMOS {lower}, PMOS {upper}")
        assert lower and lower == upper


def test_maj3_in_bands(tech, best):
    frame = Frame.from_tech(tech)
    for name, module in best.modules.items():
        assert module.band == name[1].lower()
        assert best.level[name] + module.height <= frame.band_room(module.band)


def test_maj3_budget(template, best):
    counts = template.genetic
    print(f"history {best.history}")
    assert len(best.history) == counts["generations"] + 1
    assert best.history == sorted(best.history, reverse=True)
    assert best.candidates <= counts["population"] * (counts["generations"] + 1)
    assert best.cpu_seconds < 2.0
    assert best.operations > 0


def test_group_takes_one_module(tmp_path, netlist, tech):
    text = TEMPLATE.read_text() + '\n[[group]]\nkind = "matching"\ndevices = ["MN1", "MN2"]\n'
    path = tmp_path / "rut_maj3_1.toml"
    path.write_text(text)
    placement = place(read(path, netlist=netlist), tech, seed=3)
    first, second = placement.modules["MN1"], placement.modules["MN2"]
    print(f"matched: {first.name} and {second.name}")
    assert (first.fingers, first.flip) == (second.fingers, second.flip)


def test_missing_genetic_counts(tmp_path, netlist, tech):
    text = TEMPLATE.read_text().replace("population = 24\n", "")
    path = tmp_path / "rut_maj3_1.toml"
    path.write_text(text)
    with pytest.raises(TemplateError, match=r"\[genetic\] has no population"):
        place(read(path, netlist=netlist), tech)


def test_command_writes_outputs(tmp_path):
    (tmp_path / "templates").mkdir()
    (tmp_path / "build" / "schem").mkdir(parents=True)
    shutil.copytree(TEMPLATE.parent.parent / "xschem", tmp_path / "xschem")
    shutil.copy(TEMPLATE, tmp_path / "templates")
    shutil.copy(NETLIST, tmp_path / "build" / "schem")
    placement = place_template(tmp_path / "templates" / TEMPLATE.name, tmp_path)

    folder = tmp_path / "build" / "place" / "rut_maj3_1"
    data = json.loads((folder / "placement.json").read_text())
    print(f"wrote {sorted(p.name for p in folder.iterdir())}")
    assert data["width"] == placement.width and data["sites"] == placement.sites
    assert data["modules"]["MN1"] == {"name": placement.modules["MN1"].name,
                                      "fingers": placement.modules["MN1"].fingers,
                                      "flip": placement.modules["MN1"].flip, "band": "n"}
    assert len(data["shared"]) == len(placement.shared)
    report = (folder / "report.md").read_text()
    assert f"{placement.sites} sites" in report and "um2" in report
    assert (folder / "placement.png").read_bytes()[:4] == b"\x89PNG"
