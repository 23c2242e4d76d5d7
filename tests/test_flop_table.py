"""Sizing table tool"""

import importlib.util
from pathlib import Path

import pytest

from rutile.studies.keeper import KeeperError

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("flop_table", ROOT / "tools" / "flop_table.py")
table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(table)

NETLIST = """* extracted
.subckt rut_tmrdff_1 CLK D Q VDD VSS
Cw0 CLK D 3.5e-15
Cw1 D CLK 0.5f
Cw2 CLK VSS 9e-15
.ends
"""


def test_coupling_sums_both_orders_and_units(tmp_path):
    path = tmp_path / "flop.spice"
    path.write_text(NETLIST)
    assert table.coupling(path, "rut_tmrdff_1", "CLK", "D") == pytest.approx(4.0e-15)
    assert table.coupling(path, "rut_tmrdff_1", "D", "CLK") == pytest.approx(4.0e-15)


def test_coupling_of_a_missing_cell_fails(tmp_path):
    path = tmp_path / "flop.spice"
    path.write_text(NETLIST)
    with pytest.raises(KeeperError):
        table.coupling(path, "rut_tmrdff_2", "CLK", "D")

