"""Liberty reader on flip-flops"""

import os
import re
from pathlib import Path

import pytest

from rutile.libread import LibertyError, read_library

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
FLOP = ROOT / "tests" / "cases" / "verilog" / "rutile_flop_1p20V_25C.lib"
KIT = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
DATA_SLEWS = [0.0186, 0.174, 0.6408, 1.263]
CLOCK_SLEWS = [0.0186, 1.263]


def edited(tmp_path, old: str, new: str, count: int = 1) -> Path:
    """The flop fixture with the first count occurrences of old replaced."""
    text = FLOP.read_text()
    assert text.count(old) >= count, f"{old!r} is not in the fixture"
    path = tmp_path / FLOP.name
    path.write_text(text.replace(old, new, count))
    return path


def flop(path=FLOP):
    return read_library(path).cells["rut_tmrdff_1"]


def test_flop_group_read_whole():
    cell = flop()
    print("ff group")
    assert cell.sequential and cell.ff.state == "IQ" and cell.ff.inverse == "IQN"
    assert (cell.ff.clocked_on, cell.ff.next_state, cell.ff.clear, cell.ff.preset) == ("CLK", "D", "", "")
    assert [p.name for p in cell.inputs] == ["CLK", "D"] and [p.name for p in cell.outputs] == ["Q"]
    assert cell.pins["CLK"].clock and not cell.pins["D"].clock and cell.pins["D"].nextstate_type == "data"
    assert cell.pins["CLK"].rise_capacitance == pytest.approx(0.01715)

    print("  CLK: pulse widths as scalars, high on rise_constraint and low on fall_constraint")
    pulse = cell.timing("CLK", "min_pulse_width", "CLK")
    assert pulse.constraints["rise_constraint"].at() == pytest.approx(0.085)
    assert pulse.constraints["fall_constraint"].at() == pytest.approx(0.12)
    assert pulse.constraints["rise_constraint"].template == "scalar"

    print("  D: setup and hold on their own 4 by 2 grid, rows data slew and columns clock slew")
    for kind in ("setup_rising", "hold_rising"):
        for name in ("rise_constraint", "fall_constraint"):
            table = cell.timing("D", kind, "CLK").constraints[name]
            assert table.index_1 == DATA_SLEWS and table.index_2 == CLOCK_SLEWS and table.values.shape == (4, 2)
            assert table.variables == ("constrained_pin_transition", "related_pin_transition")
    hold = cell.timing("D", "hold_rising", "CLK")
    assert hold.constraints["rise_constraint"].values[3, 0] == pytest.approx(-0.15)
    assert hold.constraints["fall_constraint"].values[0, 1] == pytest.approx(0.03)

    print("  Q: the clock arc on the 7 by 7 delay grid")
    arc = cell.timing("Q", "rising_edge", "CLK")
    assert arc.sense == "non_unate" and set(arc.tables) == {"cell_rise", "cell_fall", "rise_transition",
                                                           "fall_transition"}
    assert arc.tables["cell_rise"][1, 1] == pytest.approx(0.40292)
    assert arc.tables["cell_fall"][1, 1] == pytest.approx(0.40792)
    assert arc.slews[1] == pytest.approx(0.0966) and arc.loads[1] == pytest.approx(0.0234)

    print("  internal power by when on the inputs, and by related pin on Q")
    assert [(p.related, p.when) for p in cell.pins["CLK"].power] == [("", "!D&!Q"), ("", "D&Q")]
    clock = cell.pins["CLK"].power[1]
    assert clock.rise.values.shape == (7,) and clock.rise.at(0.0966) == pytest.approx(0.013)
    assert clock.fall.variables == ("input_transition_time",) and clock.fall.at(2.5074) == pytest.approx(0.008)
    assert [p.when for p in cell.pins["D"].power] == ["!CLK", "CLK"]
    output = cell.pins["Q"].power[0]
    assert output.related == "CLK" and output.rise.values.shape == (7, 7) and output.fall.at(0.0966, 0.0234) == 0.025
    assert len(cell.leakage_states) == 8 and cell.leakage_states["CLK&D&Q"] == 4000


def test_table_interpolates_within_its_indices():
    table = flop().timing("D", "setup_rising", "CLK").constraints["fall_constraint"]
    print("  grid points give their entries, and a point between them the bilinear mean")
    assert table.at(0.174, 1.263) == pytest.approx(0.06)
    assert table.at((0.0186 + 0.174) / 2, (0.0186 + 1.263) / 2) == pytest.approx((0.045 + 0.03 + 0.08 + 0.06) / 4)
    print("  by variable name, in either order")
    point = {"constrained_pin_transition": 0.174, "related_pin_transition": 0.0186}
    assert table.lookup(**point) == table.lookup(**dict(reversed(point.items()))) == pytest.approx(0.08)
    with pytest.raises(LibertyError, match="varies with constrained_pin_transition, related_pin_transition"):
        table.lookup(input_net_transition=0.1, related_pin_transition=0.1)
    print("  each end of each index holds, and a point just past it fails")
    assert table.at(0.0186, 0.0186) == pytest.approx(0.045) and table.at(1.263, 1.263) == pytest.approx(0.22)
    for point, index in (((0.0185, 0.1), "index_1"), ((1.2631, 0.1), "index_1"), ((0.1, 0.0185), "index_2"),
                         ((0.1, 1.2631), "index_2")):
        with pytest.raises(LibertyError, match=f"pin D setup_rising from CLK: fall_constraint {index} runs"):
            table.at(*point)
    with pytest.raises(LibertyError, match="takes 2 index values, not 1"):
        table.at(0.1)


def test_missing_constraint_table_fails(tmp_path):
    print("hold_rising without its fall_constraint")
    text = FLOP.read_text()
    start = text.index("fall_constraint", text.index("timing_type : hold_rising;"))
    end = text.index("}", start) + 1
    path = tmp_path / FLOP.name
    path.write_text(text[:start] + text[end:])
    with pytest.raises(LibertyError, match="cell rut_tmrdff_1 pin D hold_rising from CLK has no fall_constraint"):
        flop(path)


GARBLED = {
    "a word for a figure": ('"0.06, 0.05", \\', '"0.06, x", \\', "pin D setup_rising from CLK: garbled rise_constraint"),
    "a row short": ('"0.06, 0.05", \\', '"0.06", \\', "pin D setup_rising from CLK: garbled rise_constraint, rows of"),
    "a row missing": ('"0.06, 0.05", \\\n', "", "pin D setup_rising from CLK: rise_constraint is 3 by 2, not 4 by 2"),
    "a falling index": ('      index_2 ("0.0186, 1.263");', '      index_2 ("1.263, 0.0186");', "pin D setup_rising from CLK "
                        "rise_constraint: index_2 is not increasing"),
    "an unknown template": ("rise_constraint (constraint_4x2)", "rise_constraint (constraint_4x3)",
                            "template 'constraint_4x3', which the library does not define"),
    "a pulse width of two values": ('values ("0.085");', 'values ("0.085, 0.09");',
                                    "pin CLK min_pulse_width from CLK: rise_constraint is 1 by 2, not one value"),
    "an unknown timing type": ("timing_type : hold_rising;", "timing_type : hold_sideways;",
                               "pin D: timing_type hold_sideways is not read"),
    "an energy table without values": ('values ("0.012, 0.012, 0.012, 0.012, 0.012, 0.012, 0.012");', "",
                                       "pin CLK internal_power when !D&!Q: rise_power has no values"),
    "an ff group of one variable": ("ff (IQ, IQN)", "ff (IQ)", "cell rut_tmrdff_1 ff must name its state and inverse"),
    "an ff group without a clock": ('clocked_on : "CLK";', "", "cell rut_tmrdff_1 ff needs clocked_on"),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_flop_fails(tmp_path, case):
    old, new, message = GARBLED[case]
    print(f"the flop fixture with {case}")
    with pytest.raises(LibertyError, match=re.escape(message)):
        flop(edited(tmp_path, old, new))


def test_table_takes_the_template_index(tmp_path):
    print("a setup table without index_2 takes the template's")
    path = edited(tmp_path, '          index_2 ("0.0186, 1.263");\n', "")
    assert flop(path).timing("D", "setup_rising").constraints["rise_constraint"].index_2 == CLOCK_SLEWS


def test_arc_lookup_names_what_is_missing():
    cell = flop()
    with pytest.raises(LibertyError, match="cell rut_tmrdff_1 pin D has no setup_falling timing from CLK"):
        cell.timing("D", "setup_falling", "CLK")
    with pytest.raises(LibertyError, match="cell rut_tmrdff_1 has no pin RESET_B"):
        cell.timing("RESET_B", "recovery_rising")
    with pytest.raises(LibertyError, match="hold_rising from CLK has no cell_rise"):
        cell.timing("D", "hold_rising").table("cell_rise")


def test_kit_flop_reads():
    print(f"sg13g2_dfrbp_1 from {KIT.name}")
    library = read_library(KIT, ["sg13g2_dfrbp_1"])
    assert list(library.cells) == ["sg13g2_dfrbp_1"]
    cell = library.cells["sg13g2_dfrbp_1"]
    assert (cell.ff.clocked_on, cell.ff.next_state, cell.ff.clear) == ("CLK", "D", "!RESET_B")

    print("  pulse widths on a one-dimensional grid of the clock's slew")
    high = cell.timing("CLK", "min_pulse_width", "CLK").constraints["rise_constraint"]
    assert high.template == "mpw_CONSTRAINT_4x4" and high.index_1 == [0.0186, 0.51636, 1.263, 2.5074]
    assert high.at(0.0186) == pytest.approx(0.111847)

    print("  setup and hold on 4 by 4 grids")
    hold = cell.timing("D", "hold_rising", "CLK").constraints["rise_constraint"]
    assert hold.values.shape == (4, 4) and hold.values[0, 0] == pytest.approx(-0.0562394)
    assert cell.timing("D", "setup_rising", "CLK").constraints["fall_constraint"].values[3, 3] \
        == pytest.approx(0.336475)

    print("  recovery and removal with one edge, the clear arc with its falling tables alone")
    assert list(cell.timing("RESET_B", "recovery_rising", "CLK").constraints) == ["rise_constraint"]
    assert list(cell.timing("RESET_B", "min_pulse_width").constraints) == ["fall_constraint"]
    clear = cell.timing("Q", "clear", "RESET_B")
    assert set(clear.tables) == {"cell_fall", "fall_transition"}
    assert cell.timing("Q", "rising_edge", "CLK").tables["cell_rise"][1, 1] == pytest.approx(0.286641)

    print("  internal power: a scalar rise and a 7 by 7 fall from RESET_B, energy by state on CLK")
    reset = [p for p in cell.pins["Q"].power if p.related == "RESET_B"][0]
    assert reset.rise.template == "scalar" and reset.rise.at() == 0 and reset.fall.values.shape == (7, 7)
    assert len(cell.pins["CLK"].power) == 7 and cell.pins["CLK"].power[0].when == "(D * RESET_B * Q * !Q_N)"


def test_kit_arc_with_two_grids_gives_each_table_its_own():
    print("sg13g2_ebufn_2 loads its rise and fall tables differently")
    arc = read_library(KIT, ["sg13g2_ebufn_2"]).cells["sg13g2_ebufn_2"].timing("Z", "combinational", "A")
    assert arc.table("cell_rise").index_2[0] == pytest.approx(0.0054993)
    assert arc.table("cell_fall").index_2[0] == pytest.approx(0.00840361)
    with pytest.raises(LibertyError, match="its delay tables differ in index"):
        arc.loads


def test_named_cell_missing_fails():
    with pytest.raises(LibertyError, match="no cell sg13g2_none_1"):
        read_library(KIT, ["sg13g2_dfrbp_1", "sg13g2_none_1"])
