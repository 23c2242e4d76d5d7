"""Datasheets"""

import os
from pathlib import Path

import pytest

from rutile.cells import cell as read_cell
from rutile.datasheet import kit_widths, render
from rutile.libread import LibertyError
from rutile.tech import load

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIBRARIES = [ROOT / "lib" / "rutile_typ_1p20V_25C.lib", ROOT / "lib" / "rutile_slow_1p08V_125C.lib"]


def page(libraries=LIBRARIES):
    tech = load()
    return render(read_cell(ROOT / "cells.toml", "rut_maj3_1"), libraries, ROOT, PDK_ROOT,
                  tech.row.height / 1000, tech.row.site / 1000)


def test_kit_netlist_widths():
    print("o21ai_1 and two nand2_1: 2.40 + 2 x 1.92 = 6.24 um, 13 sites")
    widths = kit_widths(PDK_ROOT, ["sg13g2_o21ai_1", "sg13g2_nand2_1"])
    assert widths == {"sg13g2_o21ai_1": 2.4, "sg13g2_nand2_1": 1.92}
    assert "| 13 | 6.24 | 23.59 |" in page()
    assert "| 17 | 8.16 | 30.84 |" in page()


def test_unknown_kit_cell_fails():
    with pytest.raises(LibertyError, match="sg13g2_none_1"):
        kit_widths(PDK_ROOT, ["sg13g2_none_1"])


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(LibertyError, match="missing"):
        page([tmp_path / "rutile_typ_1p20V_25C.lib"])
