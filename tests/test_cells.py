"""Cell table reader: the index entry"""

import pytest

from rutile.cells import CellError, read_cells

GATE = '[rut_test_1]\ndrive = 1\nfunction = { Y = "A&B" }\n'
FLOP = '[rut_testff_1]\ndrive = 1\nfunction = { Q = "IQ" }\nff = { clocked_on = "CLK", next_state = "D" }\n'


def read(tmp_path, text):
    path = tmp_path / "cells.toml"
    path.write_text(text)
    return read_cells(path)


def test_flop_takes_constraint_points(tmp_path):
    cell = read(tmp_path, FLOP + "index = { constraint_data_ns = [0.0963], constraint_clock_ns = [0.0576, 0.213] }\n")
    assert cell["rut_testff_1"].constraint_data_ns == [0.0963]
    assert cell["rut_testff_1"].constraint_clock_ns == [0.0576, 0.213]


def test_gate_takes_slews_and_loads(tmp_path):
    cell = read(tmp_path, GATE + "index = { slews_ns = [0.0576], loads_pf = [0.0025] }\n")
    assert (cell["rut_test_1"].slews_ns, cell["rut_test_1"].loads_pf) == ([0.0576], [0.0025])
    assert cell["rut_test_1"].constraint_clock_ns == []


def test_gate_with_constraint_points_fails(tmp_path):
    with pytest.raises(CellError, match="only a flip-flop"):
        read(tmp_path, GATE + "index = { constraint_clock_ns = [0.0576] }\n")


@pytest.mark.parametrize("entry", ["{ constraint_clock_ns = [-0.0576] }", "{ constraint_clock_ns = ['0.05'] }",
                                   "{ constraint_clock_ns = [] }", "{ clock_ns = [0.0576] }", "[0.0576]"])
def test_garbled_index_fails(tmp_path, entry):
    print(f"index = {entry}")
    with pytest.raises(CellError, match="index must give"):
        read(tmp_path, FLOP + f"index = {entry}\n")
