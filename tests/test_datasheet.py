"""Datasheets"""

import os
import re
from pathlib import Path

import pytest

from rutile.cells import cell as read_cell
from rutile.cells import read_cells
from rutile.datasheet import (held_energies, kit_widths, larger, least_strike, read_qcrit, render, render_flop,
                              worst_state)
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
        print(f"  {edge}: hand {slope:.4f} kohm, page {figures[-1]} kohm; delays {delays[0]}, "
              f"{delays[loads.index(0.0648)]}, {delays[-1]} ns, page {figures[:3]} ps")
        assert float(figures[-1]) == pytest.approx(slope, abs=0.006)
        assert [float(f) for f in figures[:3]] == pytest.approx([1000 * delays[loads.index(value)]
                                                                 for value in (0.001, 0.0648, 0.3)], abs=0.06)
    rise = hand_slope(*table_row(liberty, "rut_maj3_1", "Y", "A", "cell_rise", 1))
    fall = hand_slope(*table_row(liberty, "rut_maj3_1", "Y", "A", "cell_fall", 1))
    print(f"  rise and fall slopes differ by {abs(rise - fall) / fall:.0%}, so a swap shows")
    assert abs(rise - fall) > 0.1 * fall


def test_page_for_a_new_cell():
    print("render rut_nand2_test from its own cell table and Liberty")
    text = sheet([SHEET])
    positions = [text.index(section) for section in SECTIONS]
    assert positions == sorted(positions)
    print("  drive: planes in load give slopes 2, 1, 4 and 0.5 kohm, at the smallest load, 64.8 fF and the largest")
    print("  at 96.6 ps, which lies 0.34 ps under the 100 ps row, because the rows grow by 0.1 ps per ps")
    assert "| delay at 1.00 fF (ps) | delay at 64.80 fF (ps) | delay at 100.00 fF (ps) | slope (kohm) |" in text
    assert row(text, "| sheet_1p20V_25C | A to Y | rise |") == ["41.7", "169.3", "239.7", "2.00"]
    assert row(text, "| sheet_1p20V_25C | A to Y | fall |") == ["30.7", "94.5", "129.7", "1.00"]
    assert row(text, "| sheet_1p20V_25C | B to Y | rise |") == ["63.7", "318.9", "459.7", "4.00"]
    assert row(text, "| sheet_1p20V_25C | B to Y | fall |") == ["50.2", "82.1", "99.7", "0.50"]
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
    assert "| delay at 1.00 fF (ps) | delay at 64.80 fF (ps) | delay at 100.00 fF (ps) |" in sheet([SHEET])
    with pytest.raises(LibertyError, match="index_2 is not increasing"):
        sheet([changed(tmp_path, 'index_2 ("0.001, 0.05, 0.1")', 'index_2 ("0.05, 0.001, 0.1")')])
    with pytest.raises(LibertyError, match="index_1 is not increasing"):
        sheet([changed(tmp_path, 'index_1 ("0.02, 0.1, 0.5")', 'index_1 ("0.1, 0.02, 0.5")')])


def test_corners_must_share_tables_and_states(tmp_path):
    print("a second corner whose tables end at another load, or with other leakage states, fails")
    other = changed(tmp_path, 'index_2 ("0.001, 0.05, 0.1")', 'index_2 ("0.001, 0.05, 0.12")', "rutile_other.lib")
    with pytest.raises(LibertyError, match="other slews or loads"):
        sheet([SHEET, other])
    print("  one with another load between the same ends is read table by table")
    sheet([SHEET, changed(tmp_path, 'index_2 ("0.001, 0.05, 0.1")', 'index_2 ("0.001, 0.06, 0.1")',
                          "rutile_inner.lib")])
    other = changed(tmp_path, 'when : "A&B";', 'when : "A|B";', "rutile_other.lib")
    with pytest.raises(LibertyError, match="other input states"):
        sheet([SHEET, other])


def test_every_cell_has_a_page_with_the_sections():
    for name, cell in read_cells(ROOT / "cells.toml").items():
        path = ROOT / "doc" / "datasheets" / f"{name}.md"
        print(f"{path.relative_to(ROOT)}")
        assert path.is_file()
        text = path.read_text()
        assert all(section in text for section in (FLOP_SECTIONS if cell.sequential else SECTIONS))


# flip-flop page

FLOP = CASES / "rutile_flop_typ_1p20V_25C.lib"
KIT_LIBERTY = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
CORNERS = ["typ_1p20V_25C", "slow_1p08V_125C"]
FLOP_SECTIONS = ["## Function", "## Ports", "## Area", "## Against sg13g2_dfrbp_1", "## Critical charge",
                 "## Power grid"]


def flop_libraries(tmp_path, typ_text=None):
    """The fixture at typ and a copy of it renamed to slow, which the kit's slow Liberty matches."""
    text = typ_text if typ_text is not None else FLOP.read_text()
    typ = tmp_path / "rutile_typ_1p20V_25C.lib"
    typ.write_text(text)
    slow = tmp_path / "rutile_slow_1p08V_125C.lib"
    slow.write_text(text.replace("rutile_typ_1p20V_25C", "rutile_slow_1p08V_125C")
                    .replace("nom_temperature : 25;", "nom_temperature : 125;")
                    .replace("nom_voltage : 1.2;", "nom_voltage : 1.08;"))
    return [typ, slow]


def toggle_file(tmp_path, corners=CORNERS, rates=(800.0, 1000.0), ratio=None, drop=""):
    lines = ['command = "rutile datasheet --toggle rut_tmrdff_1"', 'netlist = "build/extracted/rut_tmrdff_1.spice"',
             f'netlist_sha256 = "{"0" * 64}"', 'kit_flop = "sg13g2_dfrbp_1"', 'kit_inverter = "sg13g2_inv_1"',
             "slew_ps = 96.6", "load_ff = 23.4", "rail_share = 0.1", "cycles = 8"]
    for corner in corners:
        lines += ["", "[[corner]]", f'name = "{corner}"', f"rut_tmrdff_1_mhz = {rates[0]}",
                  f"sg13g2_dfrbp_1_mhz = {rates[1]}",
                  f"rut_tmrdff_1_ratio = {ratio if ratio is not None else rates[0] / rates[1]}",
                  "runs = 21", "cpu_s = 113.0"]
    path = tmp_path / "rut_tmrdff_1.toggle.toml"
    path.write_text("\n".join(line for line in lines if not drop or not line.startswith(drop)) + "\n")
    return path


def qcrit_file(tmp_path, charges=None, held=None):
    """Every node of copy x1 flips at 20 fC, except those that charges names."""
    charges = charges or {}
    lines = ['command = "tools/qcrit_node.py --table FILE --copy x1"', 'netlist = "build/extracted/rut_tmrdff_1.spice"',
             f'netlist_sha256 = "{"1" * 64}"', 'corner = "typ_1p20V_25C"', "runs = 12", "ceiling_fc = 100",
             "tau_rise_ps = 5", "tau_fall_ps = 50", "cpu_s = 240.0"]
    for node in ("m1", "m2", "s1", "s2"):
        for value in (0, 1):
            flipped = charges.get((node, value), 20.0)
            lines += ["", "[[search]]", 'copy = "x1"', f'node = "{node}"', f"value = {value}",
                      f"held_fc = {held if held is not None else flipped - 0.1}", f"flipped_fc = {flipped}"]
    path = tmp_path / "rut_tmrdff_1.qcrit.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture(scope="module")
def kit_flop(tmp_path_factory):
    """The kit's Liberty of each corner cut down to its header and sg13g2_dfrbp_1, which reads in a moment."""
    folder = tmp_path_factory.mktemp("kit")
    paths = []
    for corner in CORNERS:
        text = (KIT_LIBERTY / f"sg13g2_stdcell_{corner}.lib").read_text()
        start = text.index("cell (sg13g2_dfrbp_1)")
        end = text.index("  cell (", start + 1)
        path = folder / f"sg13g2_stdcell_{corner}.lib"
        path.write_text(text[:text.index("  cell (")] + "  " + text[start:end] + "}\n")
        paths.append(path)
    return paths


@pytest.fixture
def flop_page(tmp_path, kit_flop):
    """A function that writes rut_tmrdff_1's page, with the fixture, cut kit Liberty and run files by default."""
    def make(libraries=None, kit=None, toggle=None, qcrit=None):
        return render_flop(read_cell(ROOT / "cells.toml", "rut_tmrdff_1"), libraries or flop_libraries(tmp_path),
                           kit or kit_flop, ROOT, PDK_ROOT, load(), toggle or toggle_file(tmp_path),
                           qcrit or qcrit_file(tmp_path))
    return make


def test_flop_page_has_its_sections(flop_page):
    print("render rut_tmrdff_1 from the fixture at typ and a renamed copy at slow")
    text = flop_page()
    positions = [text.index(section) for section in FLOP_SECTIONS]
    assert positions == sorted(positions)
    print("  function: D at the rising edge of CLK")
    assert "| rising edge | 1 | 1 |" in text and "| 0, 1 or falling edge | any | unchanged |" in text
    assert row(text, "| CLK | input |") == ["clock"]
    print("  clock to Q at the second slew and load of the fixture: 402.9 and 407.9 ps")
    assert row(text, "| typ_1p20V_25C | clock to Q rising (ps) |")[0] == "402.9"
    assert row(text, "| typ_1p20V_25C | clock to Q falling (ps) |")[0] == "407.9"
    assert row(text, "| typ_1p20V_25C | CLK capacitance (fF) |")[0] == "17.18"
    assert row(text, "| typ_1p20V_25C | leakage (pW) |")[0] == "2500.0"
    print("  toggle rate and ratio from the toggle file")
    assert row(text, "| slow_1p08V_125C | toggle rate (MHz) |") == ["800", "1000", "0.80"]


def test_flop_area_ratio_against_hand_value(flop_page):
    width, plain, voter, kit = 32.16, 12.96, 3.84, 13.92
    print(f"rut_tmrdff_1 {width} um against 3 x {plain} + {voter} um and {kit} um")
    text = flop_page()
    assert row(text, "| rut_tmrdff_1 |")[:3] == ["67", "32.16", f"{width * 3.78:.2f}"]
    assert row(text, "| three sg13g2_dfrbpq_1 and one rut_maj3_1, side by side |") == \
        ["89", "42.72", f"{42.72 * 3.78:.2f}", f"{width / (3 * plain + voter):.2f}"]
    assert row(text, "| one sg13g2_dfrbp_1 |")[-1] == f"{width / kit:.2f}" == "2.31"


def hand_constraint(rows, d_slew, clock_slew, d_index=(0.0186, 0.174), clock_index=(0.0186, 1.263)):
    """Bilinear value between the first two rows of a 4x2 constraint table."""
    share = (d_slew - d_index[0]) / (d_index[1] - d_index[0])
    columns = [rows[0][n] + share * (rows[1][n] - rows[0][n]) for n in (0, 1)]
    share = (clock_slew - clock_index[0]) / (clock_index[1] - clock_index[0])
    return columns[0] + share * (columns[1] - columns[0])


def test_setup_and_hold_are_interpolated_and_the_larger_edge(tmp_path, flop_page):
    rise = hand_constraint([(0.03, 0.02), (0.06, 0.05)], 0.0966, 0.0966)
    fall = hand_constraint([(0.045, 0.03), (0.08, 0.06)], 0.0966, 0.0966)
    print(f"setup by hand at 96.6 ps: D rising {rise * 1000:.2f} ps, D falling {fall * 1000:.2f} ps")
    assert fall > rise
    text = flop_page()
    assert row(text, "| typ_1p20V_25C | setup (ps) |")[0] == f"{fall * 1000:.1f}"

    print("  the same with the two edges swapped gives the same figure")
    swapped = FLOP.read_text()
    start = swapped.index("timing_type : setup_rising;")
    end = swapped.index("timing_type : hold_rising;")
    part = swapped[start:end].replace("rise_constraint", "EDGE").replace("fall_constraint", "rise_constraint")
    swapped = swapped[:start] + part.replace("EDGE", "fall_constraint") + swapped[end:]
    (tmp_path / "swapped").mkdir()
    text = flop_page(flop_libraries(tmp_path / "swapped", swapped))
    assert row(text, "| typ_1p20V_25C | setup (ps) |")[0] == f"{fall * 1000:.1f}"


def test_hold_has_no_ratio_where_a_figure_is_negative(flop_page):
    text = flop_page()
    line = next(line for line in text.splitlines() if line.startswith("| typ_1p20V_25C | hold (ps) |"))
    print(f"hold: {line}")
    assert float(row(text, "| typ_1p20V_25C | hold (ps) |")[1]) < 0
    assert line.endswith(" |  |")


@pytest.mark.parametrize("levels", [(0.015, 0.009), (0.009, 0.015)])
def test_clock_energy_is_the_larger_held_state(tmp_path, levels, flop_page):
    print(f"CLK rise energy {levels[0]} pJ with D = Q = 0 and {levels[1]} pJ with D = Q = 1")
    text = FLOP.read_text()
    text = text.replace('values ("0.012, 0.012, 0.012, 0.012, 0.012, 0.012, 0.012");',
                        'values ("{0}, {0}, {0}, {0}, {0}, {0}, {0}");'.format(levels[0]))
    text = text.replace('values ("0.013, 0.013, 0.013, 0.013, 0.013, 0.013, 0.013");',
                        'values ("{0}, {0}, {0}, {0}, {0}, {0}, {0}");'.format(levels[1]))
    page_text = flop_page(flop_libraries(tmp_path, text))
    level = 0 if levels[0] > levels[1] else 1
    fall = 0.009 if level == 0 else 0.008
    expected = f"{(max(levels) + fall) * 1000:.2f} at D = {level}"
    print(f"  expected {expected}")
    assert row(page_text, "| typ_1p20V_25C | energy a clock cycle (fJ) |")[0] == expected


def test_kit_clock_energy_skips_reset_and_switching_states():
    from rutile.libread import read_library
    view = read_library(KIT_LIBERTY / "sg13g2_stdcell_typ_1p20V_25C.lib", ["sg13g2_dfrbp_1"]).cells["sg13g2_dfrbp_1"]
    found = held_energies(view, "CLK", "D", "Q", 0.0966, 0.0234)
    print(f"sg13g2_dfrbp_1 CLK energy with D held: {found}")
    assert set(found) == {0, 1}
    assert all(0 < value < 0.1 for value in found.values())


@pytest.mark.parametrize("order", ["least first", "least last"])
def test_least_critical_charge_in_both_orders(tmp_path, order, flop_page):
    charges = {("m1", 0): 9.5, ("s2", 1): 11.0} if order == "least first" else {("m1", 0): 11.0, ("s2", 1): 9.5}
    least = "m1 of x1 holding 0" if order == "least first" else "s2 of x1 holding 1"
    print(f"{order}: {charges}, least at {least}")
    text = flop_page(qcrit=qcrit_file(tmp_path, charges))
    assert f"The least is 9.50 fC, at {least}." in text
    strikes = read_qcrit(qcrit_file(tmp_path, charges))["strikes"]
    assert least_strike(strikes).flipped == least_strike(list(reversed(strikes))).flipped == 9.5


def test_equal_least_critical_charges_are_all_named(tmp_path, flop_page):
    text = flop_page(qcrit=qcrit_file(tmp_path, {("m1", 0): 9.5, ("s2", 1): 9.5}))
    print([line for line in text.splitlines() if line.startswith("The least")])
    assert "The least is 9.50 fC, at m1 of x1 holding 0 and s2 of x1 holding 1." in text


@pytest.mark.parametrize("first, second", [(1.0, 2.0), (2.0, 1.0)])
def test_larger_and_worst_state_in_both_orders(first, second):
    assert larger(first, second) == 2.0
    assert worst_state({0: first, 1: second}) == ((1, 2.0) if second > first else (0, 2.0))


def test_missing_flop_group_fails(flop_page):
    print("a Liberty without rut_tmrdff_1 fails")
    with pytest.raises(LibertyError, match="no cell rut_tmrdff_1"):
        flop_page([SHEET, SHEET])


def test_missing_kit_liberty_fails(tmp_path, flop_page):
    with pytest.raises(LibertyError, match="missing Liberty"):
        flop_page(kit=[tmp_path / "none_typ.lib", tmp_path / "none_slow.lib"])


def test_kit_liberty_of_another_corner_fails(tmp_path, flop_page):
    kit = [KIT_LIBERTY / "sg13g2_stdcell_slow_1p08V_125C.lib", KIT_LIBERTY / "sg13g2_stdcell_typ_1p20V_25C.lib"]
    with pytest.raises(LibertyError, match="is at 1.2 V and 25 C"):
        flop_page(kit=kit)


def test_flop_group_without_held_clock_energy_fails(tmp_path, flop_page):
    text = FLOP.read_text().replace('when : "D&Q";', 'when : "D&!Q";')
    with pytest.raises(LibertyError, match="no internal_power with D and Q held at 1"):
        flop_page(flop_libraries(tmp_path, text))


@pytest.mark.parametrize("case, error", [
    ("missing", "missing toggle file"),
    ("one corner", "gives corners typ_1p20V_25C"),
    ("wrong ratio", "is not 800 MHz over 1000 MHz"),
    ("no rate", "no sg13g2_dfrbp_1_mhz"),
    ("garbled", "garbled TOML"),
])
def test_missing_or_garbled_toggle_file_fails(tmp_path, case, error, flop_page):
    path = {"missing": lambda: tmp_path / "none.toml",
            "one corner": lambda: toggle_file(tmp_path, corners=CORNERS[:1]),
            "wrong ratio": lambda: toggle_file(tmp_path, ratio=0.9),
            "no rate": lambda: toggle_file(tmp_path, drop="sg13g2_dfrbp_1_mhz"),
            "garbled": lambda: tmp_path / "garbled.toml"}[case]()
    if case == "garbled":
        path.write_text(toggle_file(tmp_path).read_text().replace("cycles = 8", "cycles = "))
    print(f"toggle file {case}: {error}")
    with pytest.raises(LibertyError, match=re.escape(error)):
        flop_page(toggle=path)


@pytest.mark.parametrize("case, error", [
    ("missing", "missing critical charge file"),
    ("no bracket", "which is no bracket"),
    ("a node short", "no search of x1 s2 holding 1"),
])
def test_missing_or_garbled_qcrit_file_fails(tmp_path, case, error, flop_page):
    if case == "missing":
        path = tmp_path / "none.toml"
    elif case == "no bracket":
        path = qcrit_file(tmp_path, held=25.0)
    else:
        path = qcrit_file(tmp_path)
        text = path.read_text()
        path.write_text(text[:text.rindex("[[search]]")])
    print(f"critical charge file {case}: {error}")
    with pytest.raises(LibertyError, match=re.escape(error)):
        flop_page(qcrit=path)


def test_grid_assumption_figures(flop_page):
    text = flop_page()
    grid = text[text.index("## Power grid"):]
    print(grid)
    assert "reaches at most 0.145 um into the row" in grid
    assert "under 0.39 um tall" in grid
    assert "Metal2 0.355 um from its top and bottom edges" in grid
    assert "- the rails carry no Metal2 strap." in grid
