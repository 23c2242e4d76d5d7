"""Liberty writer and reader on written figures"""

import math

import numpy as np
import pytest

from rutile.cells import Cell
from rutile.char.characterise import THRESHOLDS, Arc, PinCap, Result, Target, write_target
from rutile.char.decks import Corner
from rutile.char.liberty import head_text, header_difference, join_library, number, read_groups, write_library
from rutile.char.logic import Function, states
from rutile.libread import LibertyError, read_library

SLEWS = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
LOADS = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
CORNER = Corner("typ_1p20V_25C", "tt", 1.2, 25)


def grid(base):
    """Entry (i, j) is base + i + j / 10, in ns, so every entry tells its place."""
    return np.array([[(base + i + j / 10) * 1e-9 for j in range(7)] for i in range(7)])


def result(name="rut_test_1"):
    cell = Cell(name, "test cell", 1, {"Y": Function("!(A&B)")})
    arcs = [Arc(pin, "Y", "negative_unate", grid(10 * n + 1), grid(10 * n + 2), grid(10 * n + 3), grid(10 * n + 4),
                grid(10 * n + 5) * 1e-3, grid(10 * n + 6) * 1e-3) for n, pin in enumerate(["A", "B"])]
    caps = {"A": PinCap([2e-15, 2.2e-15], [1.8e-15, 2.0e-15]), "B": PinCap([3e-15], [3e-15])}
    leakage = [(state, (n + 1) * 1e-11) for n, state in enumerate(states(["A", "B"]))]
    return Result(cell, CORNER, 7.2576, ["A", "B"], [c * 1e-12 for c in LOADS], arcs, capacitance=caps,
                  leakage=leakage)


def test_tables_units_and_orientation(tmp_path):
    print("write a library whose every entry tells its place, and read it back")
    path = write_library(tmp_path / "test.lib", "rutile_test", CORNER, THRESHOLDS, SLEWS, LOADS, [result()], "tests")
    library = read_library(path)
    cell = library.cells["rut_test_1"]
    assert library.voltage == 1.2 and library.temperature == 25 and cell.area == pytest.approx(7.2576)
    timings = {t.pin: t for t in cell.pins["Y"].timings}
    assert set(timings) == {"A", "B"} and timings["B"].sense == "negative_unate"
    print("  rows are slews and columns loads, in ns")
    assert timings["A"].tables["cell_rise"][2, 5] == pytest.approx(1 + 2 + 0.5)
    assert timings["A"].tables["cell_fall"][2, 5] == pytest.approx(2 + 2 + 0.5)
    assert timings["B"].tables["rise_transition"][6, 0] == pytest.approx(13 + 6)
    assert timings["B"].tables["fall_transition"][0, 6] == pytest.approx(14 + 0.6)
    assert timings["A"].slews == SLEWS and timings["A"].loads == LOADS


def test_capacitance_energy_and_leakage_units(tmp_path):
    path = write_library(tmp_path / "test.lib", "rutile_test", CORNER, THRESHOLDS, SLEWS, LOADS, [result()], "tests")
    text = path.read_text()
    print("  capacitance in pF: A is the mean of its four charges, 2 fF")
    cell = read_library(path).cells["rut_test_1"]
    assert cell.pins["A"].capacitance == pytest.approx(0.002)
    assert "rise_capacitance_range (0.002, 0.0022);" in text
    print("  leakage in pW by state, mean 25 pW")
    assert cell.leakage_states == {"!A&!B": 10, "!A&B": 20, "A&!B": 30, "A&B": 40}
    assert cell.leakage == pytest.approx(25)
    print("  energy in pJ: grid(5) x 1e-3 ns read as J is 1e-12 J = 1 pJ per unit")
    assert "rise_power (energy_7x7)" in text
    assert '"5, 5.1, 5.2' in text
    print("  thresholds as the kit's: 50% delay, 20% and 80% slew")
    assert "input_threshold_pct_rise : 50;" in text and "slew_upper_threshold_pct_fall : 80;" in text


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_no_figure_that_is_not_finite(value):
    print(f"write {value}")
    with pytest.raises(ValueError):
        number(value)


def test_missing_and_garbled_liberty_fail(tmp_path):
    with pytest.raises(LibertyError, match="missing"):
        read_library(tmp_path / "none.lib")
    path = tmp_path / "bad.lib"
    path.write_text("library (x) { cell (y) { area : 1; pin (A) { direction : input; }\n")
    with pytest.raises(LibertyError, match="garbled"):
        read_library(path)


def two_cells(tmp_path):
    return write_library(tmp_path / "two.lib", "rutile_test", CORNER, THRESHOLDS, SLEWS, LOADS,
                         [result("rut_one_1"), result("rut_two_1")], "tests")


def test_groups_join_back_to_the_file(tmp_path):
    print("cut a written library into header and groups, and join them again")
    path = two_cells(tmp_path)
    groups = read_groups(path)
    assert list(groups.cells) == ["rut_one_1", "rut_two_1"]
    assert groups.head == head_text("rutile_test", CORNER, THRESHOLDS, SLEWS, LOADS, "tests")
    first = groups.cells["rut_one_1"]
    assert first.startswith("  cell (rut_one_1) {\n") and first.endswith("\n  }\n")
    assert join_library(groups.head, groups.cells) == path.read_text()


EDITS = {
    "group closed on a shared line": ("  }\n  cell (rut_two_1) {", "  } cell (rut_two_1) {",
                                      r"cell groups found \(rut_one_1\) are not the parser's"),
    "comment between groups": ("  }\n  cell (rut_two_1) {", "  }\n  /* note */\n  cell (rut_two_1) {",
                               "line [0-9]+ is neither a cell group"),
    "attribute after the groups": ("  }\n}\n", "  }\n  default_fanout_load : 1;\n}\n", "neither a cell group"),
    "cell twice": ("cell (rut_two_1)", "cell (rut_one_1)", "rut_one_1 appears twice"),
    "group after the library": ("  }\n}\n", "  }\n}\ncell (x) { }\n", "garbled"),
    "comment after the library": ("  }\n}\n", "  }\n}\n/* note */\n", "text after the library's closing brace"),
    "no line end": ("  }\n}\n", "  }\n}", "no line end"),
    "cut": ("  }\n}\n", "  }\n", "garbled"),
}


@pytest.mark.parametrize("edit", sorted(EDITS))
def test_groups_of_an_edited_file_fail(tmp_path, edit):
    old, new, message = EDITS[edit]
    print(f"a library with {edit} can't be cut into groups")
    path = two_cells(tmp_path)
    text = path.read_text()
    assert text.count(old) >= 1
    path.write_text(text[::-1].replace(old[::-1], new[::-1], 1)[::-1])
    with pytest.raises(LibertyError, match=message):
        read_groups(path)


def test_header_difference_names_the_line():
    head = head_text("rutile_test", CORNER, THRESHOLDS, SLEWS, LOADS, "tests")
    other = head.replace("nom_voltage : 1.2;", "nom_voltage : 1.08;")
    assert header_difference(head, head) is None
    print("  one line differs, in both orders")
    assert header_difference(other, head) == "line 24 is 'nom_voltage : 1.08;' and would now be 'nom_voltage : 1.2;'"
    assert header_difference(head, other) == "line 24 is 'nom_voltage : 1.2;' and would now be 'nom_voltage : 1.08;'"
    print("  one header a line longer")
    assert header_difference(head + "  /* more */\n", head) == f"it has {head.count(chr(10)) + 1} lines and would " \
        f"now have {head.count(chr(10))}"


@pytest.mark.parametrize("given", [["rut_a_1", "rut_c_1"], ["rut_c_1", "rut_a_1"]])
def test_new_cells_follow_the_cell_table(tmp_path, capsys, given):
    print(f"add {' and '.join(given)} to a library of rut_one_1 and rut_two_1; cells.toml lists rut_c_1 first")
    path = two_cells(tmp_path)
    base = read_groups(path)
    head = head_text("rutile_test", CORNER, THRESHOLDS, SLEWS, LOADS, "tests")
    target = Target(CORNER, tmp_path / "out.lib", head, SLEWS, base)
    order = ["rut_c_1", "rut_one_1", "rut_b_1", "rut_a_1", "rut_two_1"]
    write_target(target, [result(name) for name in [*given, "rut_two_1"]], order, tmp_path)
    assert list(read_groups(target.path).cells) == ["rut_one_1", "rut_two_1", "rut_c_1", "rut_a_1"]
    assert read_groups(target.path).cells["rut_one_1"] == base.cells["rut_one_1"]
    assert "replaced rut_two_1, added rut_c_1 rut_a_1, kept rut_one_1" in capsys.readouterr().out
    assert not list(tmp_path.glob("*.partial"))
