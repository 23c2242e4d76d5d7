"""Liberty writer and reader on written figures"""

import math

import numpy as np
import pytest

from rutile.cells import Cell
from rutile.char.characterise import THRESHOLDS, Arc, PinCap, Result
from rutile.char.decks import Corner
from rutile.char.liberty import number, write_library
from rutile.char.logic import Function, states
from rutile.libread import LibertyError, read_library

SLEWS = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
LOADS = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
CORNER = Corner("typ_1p20V_25C", "tt", 1.2, 25)


def grid(base):
    """Entry (i, j) is base + i + j / 10, in ns, so every entry tells its place."""
    return np.array([[(base + i + j / 10) * 1e-9 for j in range(7)] for i in range(7)])


def result():
    cell = Cell("rut_test_1", "test cell", 1, {"Y": Function("!(A&B)")})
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
