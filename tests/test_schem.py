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
    for name, (d, g, s, b, w) in DEVICES.items():
        device = cell.devices[name]
        print(f"  {name} {device.d} {device.g} {device.s} {device.b} w={device.w} l={device.l}")
        assert (device.d, device.g, device.s, device.b) == (d, g, s, b)
        assert (device.w, device.l, device.ng, device.m) == (w, 130, 1, 1)
        assert device.model == ("sg13_lv_nmos" if name.startswith("MN") else "sg13_lv_pmos")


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
