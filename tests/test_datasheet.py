"""Datasheets"""

import os
import re
from pathlib import Path

import pytest

from rutile.cells import cell as read_cell
from rutile.cells import read_cells
from rutile.datasheet import kit_widths, render
from rutile.libread import LibertyError
from rutile.tech import load

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIBRARIES = [ROOT / "lib" / "rutile_typ_1p20V_25C.lib", ROOT / "lib" / "rutile_slow_1p08V_125C.lib"]
CASES = ROOT / "tests" / "cases" / "datasheet"
SHEET = CASES / "rutile_sheet_1p20V_25C.lib"
SECTIONS = ["## Function", "## Ports", "## Area", "## Timing", "## Drive", "## Limits", "## Leakage"]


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


def sheet(libraries):
    tech = load()
    return render(read_cell(CASES / "cells.toml", "rut_nand2_test"), libraries, ROOT, PDK_ROOT,
                  tech.row.height / 1000, tech.row.site / 1000)


def changed(tmp_path, old, new, name="rutile_sheet_1p20V_25C.lib"):
    """The test library with one text changed, in a file of its own."""
    text = SHEET.read_text()
    assert old in text, old
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


def row(text, start):
    """The figures of the page's table row that begins with start."""
    found = [line for line in text.splitlines() if line.startswith(start)]
    assert len(found) == 1, f"{len(found)} rows begin with {start}"
    return [cell.strip() for cell in found[0][len(start):].strip(" |").split("|")]


def table_row(liberty, cell, output, pin, kind, slew_index):
    """One row of a timing table and its loads, read from the Liberty text without the reader."""
    text = liberty[liberty.index(f"cell ({cell})"):]
    text = text[text.index(f"pin ({output})"):]
    text = text[text.index(f'related_pin : "{pin}"'):]
    text = text[text.index(f"{kind} ("):]
    text = text[:text.index("}")]
    loads = [float(v) for v in re.search(r'index_2 \("([^"]*)"\)', text).group(1).split(",")]
    rows = re.findall(r'"([-0-9.e, ]+)"', text[text.index("values"):])
    return loads, [float(v) for v in rows[slew_index].split(",")]


def hand_slope(loads, delays):
    count = len(loads)
    mean_load, mean_delay = sum(loads) / count, sum(delays) / count
    return (sum((x - mean_load) * (y - mean_delay) for x, y in zip(loads, delays))
            / sum((x - mean_load) ** 2 for x in loads))


def test_drive_slope_against_hand_calculation():
    print("rut_maj3_1 at typ, A to Y, at the second slew: least-squares slope from the Liberty text")
    liberty = LIBRARIES[0].read_text()
    text = page()
    for edge, kind in (("rise", "cell_rise"), ("fall", "cell_fall")):
        loads, delays = table_row(liberty, "rut_maj3_1", "Y", "A", kind, 1)
        slope = hand_slope(loads, delays)
        figures = row(text, f"| typ_1p20V_25C | A to Y | {edge} |")
        print(f"  {edge}: hand {slope:.4f} kohm, page {figures[-1]} kohm; delays {delays[0]}, {delays[3]}, "
              f"{delays[6]} ns, page {figures[:3]} ps")
        assert float(figures[-1]) == pytest.approx(slope, abs=0.006)
        assert [float(f) for f in figures[:3]] == pytest.approx([1000 * delays[n] for n in (0, 3, 6)], abs=0.06)
    rise = hand_slope(*table_row(liberty, "rut_maj3_1", "Y", "A", "cell_rise", 1))
    fall = hand_slope(*table_row(liberty, "rut_maj3_1", "Y", "A", "cell_fall", 1))
    print(f"  rise and fall slopes differ by {abs(rise - fall) / fall:.0%}, so a swap shows")
    assert abs(rise - fall) > 0.1 * fall


def test_page_for_a_new_cell():
    print("render rut_nand2_test from its own cell table and Liberty")
    text = sheet([SHEET])
    positions = [text.index(section) for section in SECTIONS]
    assert positions == sorted(positions)
    print("  drive: planes in load give slopes 2, 1, 4 and 0.5 kohm, loads smallest first")
    assert "| delay at 1.00 fF (ps) | delay at 50.00 fF (ps) | delay at 100.00 fF (ps) | slope (kohm) |" in text
    assert row(text, "| sheet_1p20V_25C | A to Y | rise |") == ["42.0", "140.0", "240.0", "2.00"]
    assert row(text, "| sheet_1p20V_25C | A to Y | fall |") == ["31.0", "80.0", "130.0", "1.00"]
    assert row(text, "| sheet_1p20V_25C | B to Y | rise |") == ["64.0", "260.0", "460.0", "4.00"]
    assert row(text, "| sheet_1p20V_25C | B to Y | fall |") == ["50.5", "75.0", "100.0", "0.50"]
    print("  limits: the pins' own, and the library default on Y")
    assert row(text, "| Y | max_capacitance (fF) |") == ["100.00"]
    assert row(text, "| Y | max_transition (ps) |") == ["500.0 (default)"]
    assert row(text, "| A | max_transition (ps) |") == ["500.0"]
    assert row(text, "| B | max_transition (ps) |") == ["400.0"]
    print("  leakage: one figure, the mean of 10, 20, 30 and 40 pW")
    assert "| sheet_1p20V_25C | 25.0 |" in text.splitlines()
    assert "The cell's leakage is its cell_leakage_power in Liberty" in text


@pytest.mark.parametrize("old, new, error", [
    ("      max_capacitance : 0.1;\n", "", "pin Y has no max_capacitance"),
    ("max_capacitance : 0.1;", "max_capacitance : abc;", "garbled max_capacitance 'abc'"),
    ("      max_transition : 0.4;\n", "      max_transition : 0.4x;\n", "garbled max_transition"),
    ("  default_max_transition : 0.5;\n", "", "pin Y has no max_transition and the library no default"),
    ("    cell_leakage_power : 25;\n", "", "has no cell_leakage_power"),
    ("cell_leakage_power : 25;", "cell_leakage_power : \"2 5\";", "garbled cell_leakage_power"),
    ("cell_leakage_power : 25;", "cell_leakage_power : 26;", "not the mean of its states, 25 pW"),
    ("value : 40;", "value : forty;", "garbled value"),
    ('"0.034, 0.132, 0.232"', '"0.034, x, 0.232"', "garbled cell_rise"),
])
def test_missing_or_garbled_attribute_fails(tmp_path, old, new, error):
    print(f"{old.strip()!r} becomes {new.strip()!r}")
    with pytest.raises(LibertyError, match=re.escape(error)):
        sheet([changed(tmp_path, old, new)])


def test_loads_in_both_orders(tmp_path):
    print("increasing loads: the smallest heads the drive table; swapped loads fail")
    assert "| delay at 1.00 fF (ps) | delay at 50.00 fF (ps) | delay at 100.00 fF (ps) |" in sheet([SHEET])
    with pytest.raises(LibertyError, match="index_2 is not increasing"):
        sheet([changed(tmp_path, 'index_2 ("0.001, 0.05, 0.1")', 'index_2 ("0.05, 0.001, 0.1")')])
    with pytest.raises(LibertyError, match="index_1 is not increasing"):
        sheet([changed(tmp_path, 'index_1 ("0.02, 0.1, 0.5")', 'index_1 ("0.1, 0.02, 0.5")')])


def test_corners_must_share_tables_and_states(tmp_path):
    print("a second corner with other loads, or other leakage states, fails")
    other = changed(tmp_path, 'index_2 ("0.001, 0.05, 0.1")', 'index_2 ("0.001, 0.06, 0.1")', "rutile_other.lib")
    with pytest.raises(LibertyError, match="other slews or loads"):
        sheet([SHEET, other])
    other = changed(tmp_path, 'when : "A&B";', 'when : "A|B";', "rutile_other.lib")
    with pytest.raises(LibertyError, match="other input states"):
        sheet([SHEET, other])


def test_every_cell_has_a_page_with_the_sections():
    for name in read_cells(ROOT / "cells.toml"):
        path = ROOT / "doc" / "datasheets" / f"{name}.md"
        print(f"{path.relative_to(ROOT)}")
        assert path.is_file()
        text = path.read_text()
        assert all(section in text for section in SECTIONS)
