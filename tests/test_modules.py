"""Transistor module tests"""

import pytest

from rutile.modules import Rules, build_module, overlap
from rutile.netlist import Device
from rutile.tech import load

# rule values of the hand calculation, in um
CONT_ACTIVE = 0.07         # Cnt_c
CONT = 0.16                # Cnt_a
CONT_GATE = 0.11           # Cnt_f
ACTIVE_SPACE = 0.21        # Act_b
PSD_ENCLOSURE = 0.18       # pSD_c
PSD_OVERHANG = 0.07        # pSD past the cell edge in the kit's rows
POLY_SPACE = 0.18          # Gat_b
LENGTH = 0.13

# box edge to active, the larger of half the active space and the pSD need
MARGIN = max(ACTIVE_SPACE / 2, PSD_ENCLOSURE - PSD_OVERHANG)
END = CONT_ACTIVE + CONT + CONT_GATE
CONTACTED = 2 * CONT_GATE + CONT


def um(value):
    return int(round(value * 1000))


@pytest.fixture(scope="module")
def tech():
    return load()


@pytest.fixture(scope="module")
def rules(tech):
    return Rules.from_tech(tech)


def nmos(width, drain="x", source="VSS"):
    return Device("M1", "sg13_lv_nmos", "n", drain, "A", source, "VSS", um(width), um(LENGTH))


def test_rule_values(tech):
    found = {role: tech.um(role) for role in ("cont_active_enclosure", "cont_size", "active_cont_poly_space",
                                              "active_space", "psd_active_enclosure", "poly_space")}
    print(f"kit rules: {found}, pSD overhang {tech.row.psd_overhang} nm")
    assert found == {"cont_active_enclosure": CONT_ACTIVE, "cont_size": CONT, "active_cont_poly_space": CONT_GATE,
                     "active_space": ACTIVE_SPACE, "psd_active_enclosure": PSD_ENCLOSURE, "poly_space": POLY_SPACE}
    assert tech.row.psd_overhang == um(PSD_OVERHANG)


def test_one_finger(rules):
    module = build_module(rules, nmos(0.72), 1, False)
    width = 2 * END + LENGTH + 2 * MARGIN
    print(f"1 finger: {module.width} nm wide, {module.height} nm high, hand {width:.3f} um")
    assert module.width == um(width)
    assert module.height == um(0.72)
    assert module.gates == (um(MARGIN + END + LENGTH / 2),)


def test_two_fingers(rules):
    module = build_module(rules, nmos(1.44), 2, False)
    width = 2 * END + 2 * LENGTH + CONTACTED + 2 * MARGIN
    print(f"2 fingers: {module.width} nm wide, {module.height} nm high, hand {width:.3f} um")
    assert module.width == um(width)
    assert module.height == um(0.72)
    assert module.column_nets == ("VSS", "x", "VSS")


def test_overlap(rules):
    left = build_module(rules, nmos(0.72), 1, False)
    right = build_module(rules, nmos(0.72, drain="Y", source="x"), 1, False)
    alone = 2 * (END + MARGIN)
    contacted, plain = overlap(rules, left, right, True), overlap(rules, left, right, False)
    print(f"overlap: contacted {contacted} nm (hand {alone - CONTACTED:.3f} um), "
          f"plain {plain} nm (hand {alone - POLY_SPACE:.3f} um)")
    assert contacted == um(alone - CONTACTED)
    assert plain == um(alone - POLY_SPACE)

    # check that facing columns on different nets share nothing
    assert overlap(rules, right, left, True) == 0
