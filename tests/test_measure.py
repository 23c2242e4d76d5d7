"""Waveform measurements on written waveforms"""

import numpy as np
import pytest

from rutile.char.characterise import read_leakage
from rutile.char.measure import (MeasureError, Thresholds, check_levels, crossing, edge, integral,
                                 read_wrdata, slowest)

VDD = 1.2
COLUMNS = ["v(a)", "v(y)", "i(vvdd)", "i(va)"]


def ramp_wave(top=VDD, settle=VDD, supply=-1e-6):
    """A rises from 1 to 2 ns; Y rises from 2 to 3 ns to `top`, then moves to `settle` by 4 ns."""
    time = np.linspace(0, 5e-9, 5001)
    a = np.clip((time - 1e-9) / 1e-9, 0, 1) * VDD
    y = np.clip((time - 2e-9) / 1e-9, 0, 1) * top + np.clip((time - 3e-9) / 1e-9, 0, 1) * (settle - top)
    return {"time": time, "v(a)": a, "v(y)": y, "i(vvdd)": np.full_like(time, supply),
            "i(va)": np.zeros_like(time)}


def test_crossing_of_a_linear_ramp():
    print("a ramp from 1 to 2 ns passes 0.6 V at 1.5 ns")
    wave = ramp_wave()
    assert crossing(wave["time"], wave["v(a)"], 0.6, True, 0) == pytest.approx(1.5e-9, abs=1e-15)
    with pytest.raises(MeasureError, match="falling"):
        crossing(wave["time"], wave["v(a)"], 0.6, False, 0)


def test_delay_and_slew_of_written_edges():
    print("delay 50% to 50% and slew 20% to 80% of two straight ramps")
    found = edge(ramp_wave(), "a", "y", "vvdd", VDD, (1e-9, 5e-9), True, True, 0.0, Thresholds())
    assert found.delay == pytest.approx(1e-9, rel=1e-6)
    assert found.slew == pytest.approx(0.6e-9, rel=1e-6)


def test_threshold_just_missed_fails():
    print("an output that stops at 79.9% of the supply has no 20% to 80% slew")
    wave = ramp_wave(top=0.799 * VDD, settle=0.799 * VDD)
    with pytest.raises(MeasureError):
        edge(wave, "a", "y", "vvdd", VDD, (1e-9, 5e-9), True, True, 0.0, Thresholds(settle=0.25))
    print("at 80.1% it has one")
    wave = ramp_wave(top=0.801 * VDD, settle=0.801 * VDD)
    found = edge(wave, "a", "y", "vvdd", VDD, (1e-9, 5e-9), True, True, 0.0, Thresholds(settle=0.25))
    assert found.slew > 0


def test_unsettled_output_fails():
    print("an output 2.1% short of its rail at the end of the window fails, 1.9% passes")
    with pytest.raises(MeasureError, match="ends at"):
        edge(ramp_wave(settle=0.979 * VDD), "a", "y", "vvdd", VDD, (1e-9, 5e-9), True, True, 0.0, Thresholds())
    edge(ramp_wave(settle=0.981 * VDD), "a", "y", "vvdd", VDD, (1e-9, 5e-9), True, True, 0.0, Thresholds())


def test_energy_less_leakage_and_load():
    print("a steady 1 uA draw is leakage only, so the internal energy is the load's share removed")
    wave = ramp_wave(supply=-1e-6)
    found = edge(wave, "a", "y", "vvdd", VDD, (1e-9, 5e-9), True, True, 0.0, Thresholds())
    assert found.energy == pytest.approx(0.0, abs=1e-21)
    print("a 1 mA pulse for 10 ps on top of it gives 1.2 V x 1 mA x 10 ps = 12 fJ")
    wave["i(vvdd)"] = wave["i(vvdd)"] - 1e-3 * ((wave["time"] >= 2.5e-9) & (wave["time"] < 2.51e-9))
    found = edge(wave, "a", "y", "vvdd", VDD, (1e-9, 5e-9), True, True, 0.0, Thresholds())
    assert found.energy == pytest.approx(12e-15, rel=0.02)
    print("a 10 fF load charged by the same pulse leaves 12 fJ - 10 fF x 1.2 V x 1.2 V = -2.4 fJ")
    found = edge(wave, "a", "y", "vvdd", VDD, (1e-9, 5e-9), True, True, 10e-15, Thresholds())
    assert found.energy == pytest.approx(12e-15 - 14.4e-15, rel=0.02)


def test_integral_with_interpolated_ends():
    print("integral of t over 0.5 to 1.5 on a grid of whole numbers")
    time = np.array([0.0, 1.0, 2.0])
    assert integral(time, time, 0.5, 1.5) == pytest.approx(1.0)
    with pytest.raises(MeasureError):
        integral(time, time, 1.5, 0.5)


@pytest.mark.parametrize("order", ["ab", "ba"])
def test_slowest_takes_each_larger_entry(order):
    print(f"two side states in the order {order}, each slower at one entry")
    first = np.array([[1.0, 5.0], [3.0, 2.0]])
    second = np.array([[2.0, 4.0], [3.5, 1.0]])
    tables = [first, second] if order == "ab" else [second, first]
    assert np.array_equal(slowest(tables), np.array([[2.0, 5.0], [3.5, 2.0]]))


def test_slowest_of_nothing_or_unequal_shapes_fails():
    with pytest.raises(MeasureError):
        slowest([])
    with pytest.raises(MeasureError, match="unequal"):
        slowest([np.zeros((2, 2)), np.zeros((2, 3))])


def test_steady_input_that_strays_fails():
    print("a side input 20 mV off its level fails, 5 mV passes")
    wave = {"v(b)": np.full(10, VDD - 0.02)}
    with pytest.raises(MeasureError, match="strays"):
        check_levels(wave, {"b": 1}, VDD)
    check_levels({"v(b)": np.full(10, VDD - 0.005)}, {"b": 1}, VDD)


def write(path, rows, header="time v(a) v(y) i(vvdd) i(va)"):
    path.write_text(header + "\n" + "\n".join(" ".join(f"{v:.8e}" for v in row) for row in rows) + "\n")


def test_wrdata_read_back(tmp_path):
    path = tmp_path / "point0.txt"
    write(path, [[0, 0, 0, 0, 0], [1e-9, 1, 1, 0, 0], [2e-9, 1, 1, 0, 0]])
    wave = read_wrdata(path, COLUMNS, 2e-9)
    assert list(wave) == ["time"] + COLUMNS and len(wave["time"]) == 3


def test_truncated_wrdata_fails(tmp_path):
    print("a file that ends at 1 ns of a 2 ns run fails")
    path = tmp_path / "point0.txt"
    write(path, [[0, 0, 0, 0, 0], [1e-9, 1, 1, 0, 0]])
    with pytest.raises(MeasureError, match="before the stop time"):
        read_wrdata(path, COLUMNS, 2e-9)
    print("a last line cut in the middle fails")
    path.write_text(path.read_text() + "2e-9 1 1\n")
    with pytest.raises(MeasureError, match="ragged"):
        read_wrdata(path, COLUMNS, 2e-9)


@pytest.mark.parametrize("case", ["missing", "empty", "header", "words"])
def test_garbled_wrdata_fails(tmp_path, case):
    path = tmp_path / "point0.txt"
    if case == "empty":
        path.write_text("")
    elif case == "header":
        write(path, [[0, 0, 0, 0, 0], [2e-9, 1, 1, 0, 0]], header="time v(a) v(y) i(vvdd)")
    elif case == "words":
        path.write_text("time v(a) v(y) i(vvdd) i(va)\n0 0 0 0 0\n2e-9 1 nan? 0 0\n")
    print(f"read a {case} file")
    with pytest.raises(MeasureError):
        read_wrdata(path, COLUMNS, 2e-9)


def test_leakage_lines():
    print("two inputs, four states, as the leakage run prints them")
    log = "\n".join(["leakage 0 0 1e-10", "leakage 0 1.2 2e-10", "leakage 1.2 0 3e-10", "leakage 1.2 1.2 4e-10"])
    table = read_leakage(log, ["A", "B"], VDD)
    assert [power for _, power in table] == [1e-10, 2e-10, 3e-10, 4e-10]
    assert table[2][0] == {"A": 1, "B": 0}


@pytest.mark.parametrize("case", ["cut", "garbled", "zero"])
def test_bad_leakage_lines_fail(case):
    lines = ["leakage 0 0 1e-10", "leakage 0 1.2 2e-10", "leakage 1.2 0 3e-10", "leakage 1.2 1.2 4e-10"]
    if case == "cut":
        lines = lines[:3]
    elif case == "garbled":
        lines[1] = "leakage 0 1.2"
    else:
        lines[3] = "leakage 1.2 1.2 0"
    print(f"a {case} leakage log")
    with pytest.raises(MeasureError):
        read_leakage("\n".join(lines), ["A", "B"], VDD)


def release_wave(floor=0.0):
    """A rises from 1 to 2 ns; the forced node's driver current of 10 uA falls to `floor` of it from 1.5 to 2.5 ns."""
    time = np.linspace(0, 5e-9, 5001)
    a = np.clip((time - 1e-9) / 1e-9, 0, 1) * VDD
    share = 1 - np.clip((time - 1.5e-9) / 1e-9, 0, 1) * (1 - floor)
    return {"time": time, "v(a)": a, "i(vforce_y)": -10e-6 * share}


def test_release_of_a_forced_driver():
    print("the current falls to 20% at 2.3 ns and from 80% to 20% in 0.6 ns; A is at 50% at 1.5 ns")
    from rutile.char.measure import release
    found = release(release_wave(), "a", "y", VDD, (1e-9, 5e-9), True, Thresholds())
    assert found.delay == pytest.approx(0.8e-9, rel=1e-6)
    assert found.slew == pytest.approx(0.6e-9, rel=1e-6)


def test_release_that_stops_short_fails():
    print("a driver that keeps 21% of its current has not let go; at 19% it has")
    from rutile.char.measure import release
    with pytest.raises(MeasureError, match="still gives"):
        release(release_wave(floor=0.21), "a", "y", VDD, (1e-9, 5e-9), True, Thresholds())
    release(release_wave(floor=0.19), "a", "y", VDD, (1e-9, 5e-9), True, Thresholds())
