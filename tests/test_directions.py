"""Pin directions from the schematic"""

import re
from pathlib import Path

import pytest

from lefread import read_lef
from rutile.build import port_table
from rutile.errors import BuildError
from rutile.libread import read_library
from rutile.netlist import NetlistError, parse, port_directions

ROOT = Path(__file__).resolve().parent.parent
SHEET_PINS = {"ipin.sym": "INPUT", "opin.sym": "OUTPUT", "iopin.sym": "INOUT"}
LEF_CELLS = sorted(path.stem for path in (ROOT / "lef").glob("*.lef"))

# a cell whose top level holds only subcircuits, as the flip-flop's does
NESTED = """
.subckt inv A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XMP Y A VDD VDD sg13_lv_pmos w=0.64u l=0.13u
XMN Y A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
.ends
.subckt buf A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
x1 A mid VDD VSS inv
x2 mid Y VDD VSS inv
.ends
.subckt top D Q VDD VSS
*.PININFO D:I Q:O VDD:B VSS:B
x1 D Q VDD VSS buf
.ends
"""


def sheet_directions(cell: str) -> dict:
    """Port directions of xschem/CELL.sch from its ipin, opin and iopin instances."""
    found = {}
    for line in (ROOT / "xschem" / f"{cell}.sch").read_text().splitlines():
        match = re.match(r"C \{(\w+\.sym)\}.*\blab=([^\s}]+)", line)
        if match and match.group(1) in SHEET_PINS:
            found[match.group(2)] = SHEET_PINS[match.group(1)]
    assert found, f"{cell}: no pins in the schematic"
    return found


def test_cells_have_lef():
    print(f"cells with committed LEF: {', '.join(LEF_CELLS)}")
    assert "rut_tmrdff_1" in LEF_CELLS and "rut_maj3_1" in LEF_CELLS


@pytest.mark.parametrize("cell", LEF_CELLS)
def test_committed_lef_directions_equal_the_schematic(cell):
    pins = read_lef((ROOT / "lef" / f"{cell}.lef").read_text())["pins"]
    lef = {name: pin["DIRECTION"] for name, pin in pins.items()}
    print(f"{cell}: {lef}")
    assert lef == sheet_directions(cell)


@pytest.mark.parametrize("cell", LEF_CELLS)
def test_liberty_directions_equal_the_schematic(cell):
    sheet = sheet_directions(cell)
    for path in sorted((ROOT / "lib").glob("*.lib")):
        library = read_library(path)
        if cell not in library.cells:
            continue
        liberty = {name: pin.direction.upper() for name, pin in library.cells[cell].pins.items()}
        print(f"{path.name} {cell}: {liberty}")
        assert liberty == {name: way for name, way in sheet.items() if name in liberty}
        assert set(liberty) == {name for name in sheet if name not in ("VDD", "VSS")}


def test_nested_output_is_an_output():
    cells = parse(NESTED)
    assert port_directions(cells, "top") == {"D": "INPUT", "Q": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
    assert port_table(cells, "top") == [("D", "INPUT", "SIGNAL"), ("Q", "OUTPUT", "SIGNAL"),
                                        ("VDD", "INOUT", "POWER"), ("VSS", "INOUT", "GROUND")]


# a faulty variant of the nested netlist: (text replaced, replacement, error)
FAULTS = {
    "output that nothing drives": ("x1 D Q VDD VSS buf", "x1 D open VDD VSS buf\nx2 Q D VDD VSS inv",
                                   "Q is an output in the schematic, but no drain or source"),
    "port without a direction": ("*.PININFO D:I Q:O VDD:B VSS:B", "*.PININFO D:I VDD:B VSS:B",
                                 "no direction for Q"),
    "instance with a pin short": ("x1 D Q VDD VSS buf", "x1 D Q VDD buf", "x1 has 3 pins, but .subckt buf has 4"),
    "instance of a missing subcircuit": ("x1 D Q VDD VSS buf", "x1 D Q VDD VSS nobuf",
                                         "x1 calls nobuf, which has no .subckt"),
}


@pytest.mark.parametrize("fault", sorted(FAULTS))
def test_faulty_netlist_fails(fault):
    old, new, error = FAULTS[fault]
    print(f"{fault} must fail")
    with pytest.raises(NetlistError, match=error):
        port_directions(parse(NESTED.replace(old, new)), "top")


@pytest.mark.parametrize("entry", ["Q:X", "Z:O", "Q"])
def test_garbled_pin_entry_fails(entry):
    text = NESTED.replace("*.PININFO D:I Q:O VDD:B VSS:B", f"*.PININFO D:I {entry} VDD:B VSS:B")
    with pytest.raises(NetlistError, match="can't read pin"):
        parse(text)


def test_supply_given_as_input_fails():
    text = NESTED.replace("*.PININFO D:I Q:O VDD:B VSS:B\nx1", "*.PININFO D:I Q:O VDD:I VSS:B\nx1")
    with pytest.raises(BuildError, match="supply VDD is an input"):
        port_table(parse(text), "top")
