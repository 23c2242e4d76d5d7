"""Schematic export"""

import shutil
from pathlib import Path

import pytest

from rutile.errors import BuildError
from rutile.netlist import read_subckt
from rutile.schem import export, symbol_pins

REPOSITORY = Path(__file__).resolve().parent.parent
CELL = "rut_maj3_1"

# name: (d, g, s, b, w in nm)
DEVICES = {
    "MN1": ("n1", "A", "VSS", "VSS", 720),
    "MN2": ("n1", "B", "VSS", "VSS", 720),
    "MN3": ("yb", "C", "n1", "VSS", 720),
    "MN4": ("yb", "A", "n2", "VSS", 720),
    "MN5": ("n2", "B", "VSS", "VSS", 720),
    "MN6": ("Y", "yb", "VSS", "VSS", 720),
    "MP1": ("p1", "A", "VDD", "VDD", 1000),
    "MP2": ("p1", "B", "VDD", "VDD", 1000),
    "MP3": ("yb", "C", "p1", "VDD", 1000),
    "MP4": ("yb", "A", "p2", "VDD", 1000),
    "MP5": ("p2", "B", "VDD", "VDD", 1000),
    "MP6": ("Y", "yb", "VDD", "VDD", 1000),
}


def check_devices(cell, table):
    """Every device's nets, size and model as the table gives them."""
    for name, (d, g, s, b, w) in table.items():
        device = cell.devices[name]
        print(f"  {name} {device.d} {device.g} {device.s} {device.b} w={device.w} l={device.l}")
        assert (device.d, device.g, device.s, device.b) == (d, g, s, b)
        assert (device.w, device.l, device.ng, device.m) == (w, 130, 1, 1)
        assert device.model == ("sg13_lv_nmos" if name.startswith("MN") else "sg13_lv_pmos")


def test_r4_export_writes_live_subckt_into_build(tmp_path, monkeypatch):
    print(f"copy the xschem folder to {tmp_path}")
    shutil.copytree(REPOSITORY / "xschem", tmp_path / "xschem")
    monkeypatch.chdir(tmp_path)

    print(f"export {CELL}")
    path = export(CELL, tmp_path)
    assert path == tmp_path / "build" / "schem" / f"{CELL}.spice"
    assert not (tmp_path / "simulations").exists()

    print("check that no .subckt line is commented out")
    text = path.read_text()
    assert not [line for line in text.splitlines() if line.startswith("**.subckt")]

    print("check the port order against the symbol")
    cell = read_subckt(path, CELL)
    pins = symbol_pins(tmp_path / "xschem" / f"{CELL}.sym")
    assert pins == ["A", "B", "C", "Y", "VDD", "VSS"]
    assert cell.ports == pins

    print("check the twelve devices")
    assert sorted(cell.devices) == sorted(DEVICES)
    check_devices(cell, DEVICES)


def test_missing_schematic_fails(tmp_path):
    print("export a made-up cell")
    with pytest.raises(BuildError, match="missing schematic"):
        export("rut_nocell_1", tmp_path)


def test_missing_xschem_fails(tmp_path, monkeypatch):
    print("export with xschem off PATH")
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(BuildError, match="xschem is not on PATH"):
        export(CELL, tmp_path)


FLOP = "rut_tmrdff_copy"

# name: (d, g, s, b, w in nm)
FLOP_DEVICES = {
    "MN1": ("cn", "CLK", "VSS", "VSS", 960), "MP1": ("cn", "CLK", "VDD", "VDD", 1240),
    "MN2": ("cp", "cn", "VSS", "VSS", 480), "MP2": ("cp", "cn", "VDD", "VDD", 980),
    "MN3": ("db", "D", "VSS", "VSS", 420), "MP3": ("db", "D", "VDD", "VDD", 640),
    "MN4": ("m1", "cn", "db", "VSS", 420), "MP4": ("m1", "cp", "db", "VDD", 420),
    "MN6": ("m1", "cp", "xn", "VSS", 420), "MN5": ("xn", "m2", "VSS", "VSS", 480),
    "MP6": ("m1", "cn", "xp", "VDD", 800), "MP5": ("xp", "m2", "VDD", "VDD", 980),
    "MN7": ("m2", "m1", "VSS", "VSS", 480), "MP7": ("m2", "m1", "VDD", "VDD", 980),
    "MN8": ("s1", "cp", "m2", "VSS", 480), "MP8": ("s1", "cn", "m2", "VDD", 980),
    "MN10": ("s1", "cn", "yn", "VSS", 420), "MN9": ("yn", "s2", "VSS", "VSS", 480),
    "MP10": ("s1", "cp", "yp", "VDD", 800), "MP9": ("yp", "s2", "VDD", "VDD", 980),
    "MN11": ("s2", "s1", "VSS", "VSS", 480), "MP11": ("s2", "s1", "VDD", "VDD", 980),
    "MN12": ("Z", "s2", "VSS", "VSS", 960), "MP12": ("Z", "s2", "VDD", "VDD", 1240),
}

# name: (cell, pins)
VOTED = {
    "x1": (FLOP, ["CLK", "D", "z1", "VDD", "VSS"]),
    "x2": (FLOP, ["CLK", "D", "z2", "VDD", "VSS"]),
    "x3": (FLOP, ["CLK", "D", "z3", "VDD", "VSS"]),
    "x4": ("rut_maj3_1", ["z3", "z2", "z1", "Q", "VDD", "VSS"]),
}


def test_flip_flop_copy_and_its_vote(tmp_path, monkeypatch):
    print(f"copy the xschem folder to {tmp_path}")
    shutil.copytree(REPOSITORY / "xschem", tmp_path / "xschem")
    monkeypatch.chdir(tmp_path)

    print(f"export {FLOP}")
    cell = read_subckt(export(FLOP, tmp_path), FLOP)
    assert cell.ports == ["CLK", "D", "Z", "VDD", "VSS"]

    print("check the 24 devices")
    assert sorted(cell.devices) == sorted(FLOP_DEVICES)
    check_devices(cell, FLOP_DEVICES)

    print("export rut_tmrdff_1 and check the three copies and the voter")
    top = read_subckt(export("rut_tmrdff_1", tmp_path), "rut_tmrdff_1")
    assert top.ports == ["CLK", "D", "Q", "VDD", "VSS"]
    assert not top.devices
    for name, (model, pins) in sorted(top.instances.items()):
        print(f"  {name} {' '.join(pins)} {model}")
    assert top.instances == VOTED
