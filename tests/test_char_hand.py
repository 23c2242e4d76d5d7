"""Characterisation against hand calculations and a second simulation"""

import math
import os
from pathlib import Path

import numpy as np
import pytest

from rutile.cells import Cell
from rutile.char import decks
from rutile.char.characterise import collect, plan
from rutile.char.logic import Function
from rutile.char.measure import Thresholds, edge, read_wrdata
from rutile.char.runs import Run, RunError, execute, run_all

# The module's fixtures run their characterisations once, so its tests share one pytest worker.
pytestmark = pytest.mark.xdist_group("char_hand")

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
RESISTANCE = 3e3


def typical():
    return decks.pick(decks.corners(ROOT / "signoff" / "rutile.limits.toml"), "typ")[0]


def characterise_case(folder, name, function):
    cell = Cell(name, "test case", 1, {"Y": Function(function)})
    job = plan(cell, typical(), CASES / f"{name}.spice", 1.0, PDK_ROOT, folder)
    print(f"{name}: {len(job.runs)} runs")
    run_all(job.runs, PDK_ROOT)
    return job, collect(job)


def ramp_response(ramp_s, tau, share):
    """Time after the start of a 0 to 1 ramp of length ramp_s at which an RC of tau reaches the share."""
    def level(t):
        if t <= ramp_s:
            return (t - tau * (1 - math.exp(-t / tau))) / ramp_s
        return 1 - tau / ramp_s * (math.exp(ramp_s / tau) - 1) * math.exp(-t / tau)
    low, high = 0.0, ramp_s + 50 * tau
    for _ in range(200):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if level(middle) < share else (low, middle)
    return 0.5 * (low + high)


@pytest.fixture(scope="module")
def rc_line(tmp_path_factory):
    return characterise_case(tmp_path_factory.mktemp("rc_line"), "rc_line", "A")


def test_rc_delay_and_slew_tables(rc_line):
    print("every entry of the delay and slew tables against the ramp response of R times the load")
    job, result = rc_line
    arc = result.arcs[0]
    worst = 0.0
    for i, ramp_s in enumerate(job.ramps):
        for j, load in enumerate(job.loads):
            print(f"  slew index {i}, load index {j}: rise {arc.cell_rise[i, j] * 1e12:.2f} ps")
            tau = RESISTANCE * load
            delay = ramp_response(ramp_s, tau, 0.5) - ramp_s / 2
            slew = ramp_response(ramp_s, tau, 0.8) - ramp_response(ramp_s, tau, 0.2)
            for measured, expected in ((arc.cell_rise[i, j], delay), (arc.cell_fall[i, j], delay),
                                       (arc.rise_transition[i, j], slew), (arc.fall_transition[i, j], slew)):
                error = abs(measured - expected)
                worst = max(worst, error / expected)
                assert error <= max(0.01 * expected, 0.5e-12), (i, j, measured, expected)
    print(f"largest error {worst:.2%}")


def test_rc_step_against_069_and_22_rc(rc_line):
    print("the fastest ramp into the largest load: 0.69 RC, ln 4 RC between 20% and 80%, 2.2 RC between 10% and 90%")
    job, result = rc_line
    arc = result.arcs[0]
    tau = RESISTANCE * job.loads[-1]
    print(f"  RC {tau * 1e12:.0f} ps, delay {arc.cell_rise[0, -1] * 1e12:.1f} ps, "
          f"slew {arc.rise_transition[0, -1] * 1e12:.1f} ps")
    assert arc.cell_rise[0, -1] == pytest.approx(0.69 * tau, rel=0.01)
    assert arc.rise_transition[0, -1] == pytest.approx(math.log(4) * tau, rel=0.01)

    run = job.runs[0]
    index = len(job.loads) - 1
    hold = decks.hold(job.ramps[0], job.loads[-1], 1)
    middle = decks.START + job.ramps[0] + hold
    wave = read_wrdata(run.folder / f"point{index}.txt", decks.vectors(["A"], ["Y"]), decks.stop(job.ramps[0], hold))
    wide = edge(wave, "A", "Y", "vvdd", job.corner.vdd, (decks.START, middle), True, True, job.loads[-1],
                Thresholds(slew_low=0.1, slew_high=0.9))
    assert wide.slew == pytest.approx(2.2 * tau, rel=0.01)


def test_rc_capacitance_is_the_load(rc_line):
    print("A charges the first load through R: charge over swing is that load")
    job, result = rc_line
    cap = result.capacitance["A"]
    print(f"  rise {cap.rise * 1e15:.4f} fF, fall {cap.fall * 1e15:.4f} fF")
    assert cap.rise == pytest.approx(job.loads[0], rel=0.01)
    assert cap.fall == pytest.approx(job.loads[0], rel=0.01)


def test_rc_leakage_is_v_squared_over_r(rc_line):
    print("1 Gohm across the supply leaks vdd squared over 1 Gohm in both states")
    job, result = rc_line
    for state, power in result.leakage:
        assert power == pytest.approx(job.corner.vdd ** 2 / 1e9, rel=1e-3), state


def test_rc_cut_output_fails(rc_line, tmp_path):
    print("a point file cut short stops collection with the deck's name")
    job, _ = rc_line
    path = job.runs[0].folder / "point3.txt"
    text = path.read_text()
    try:
        path.write_text("\n".join(text.splitlines()[:-40]) + "\n")
        with pytest.raises(RunError, match=job.runs[0].name):
            collect(job)
    finally:
        path.write_text(text)


@pytest.fixture(scope="module")
def ideal_inv(tmp_path_factory):
    return characterise_case(tmp_path_factory.mktemp("ideal_inv"), "ideal_inv", "!A")


def test_energy_is_the_inner_capacitor(ideal_inv):
    print("the supply charges C1 = 10 fF and the load, so the internal rise energy is C1 vdd squared")
    job, result = ideal_inv
    arc = result.arcs[0]
    assert arc.sense == "negative_unate"
    expected = 10e-15 * job.corner.vdd ** 2
    print(f"  rise {arc.rise_energy.min() * 1e15:.3f} to {arc.rise_energy.max() * 1e15:.3f} fJ, "
          f"expected {expected * 1e15:.3f} fJ; fall within {np.abs(arc.fall_energy).max() * 1e15:.4f} fJ of 0")
    assert np.allclose(arc.rise_energy, expected, rtol=0.02, atol=0)
    assert np.abs(arc.fall_energy).max() < 0.01 * expected


def test_capacitance_is_the_pin_capacitor(ideal_inv):
    print("A sees C2 = 3 fF and nothing else")
    _, result = ideal_inv
    cap = result.capacitance["A"]
    assert cap.rise == pytest.approx(3e-15, rel=0.01)
    assert cap.fall == pytest.approx(3e-15, rel=0.01)


def test_leakage_against_a_transient(tmp_path):
    print("kit_inv: the leakage run's operating point against the end of a 20 ns transient in the same state")
    corner = typical()
    netlist = CASES / "kit_inv.spice"
    cell = Cell("kit_inv", "test case", 1, {"Y": Function("!A")})
    job = plan(cell, corner, netlist, 1.0, PDK_ROOT, tmp_path / "char")
    leakage = [run for run in job.runs if run.meta["kind"] == "leakage"]
    run_all(leakage, PDK_ROOT)
    from rutile.char.characterise import read_leakage
    table = dict((tuple(state.values()), power) for state, power in read_leakage(leakage[0].log, ["A"], corner.vdd))

    for level in (0, 1):
        lines = decks.header("kit_inv steady", corner, PDK_ROOT, netlist)
        lines += decks.fixture("kit_inv", ["A", "Y", "VDD", "VSS"], ["A"], ["Y"], corner,
                               {"A": (level * corner.vdd,) * 2})
        lines += [".control", "set wr_singlescale", "set wr_vecnames", "tran 10p 20n",
                  "wrdata steady.txt i(vvdd) i(vA)", "quit", ".endc", ".end"]
        run = execute(Run(f"steady{level}", tmp_path / f"steady{level}", "\n".join(lines) + "\n"), PDK_ROOT)
        wave = read_wrdata(run.folder / "steady.txt", ["i(vvdd)", "i(vA)"], 20e-9)
        power = -(corner.vdd * wave["i(vvdd)"][-1] + level * corner.vdd * wave["i(va)"][-1])
        print(f"  A = {level}: operating point {table[(level,)] * 1e12:.2f} pW, transient {power * 1e12:.2f} pW")
        assert table[(level,)] == pytest.approx(power, rel=0.01)


def test_failed_run_names_its_deck(tmp_path):
    print("a deck that calls an unknown subcircuit stops with its name")
    corner = typical()
    lines = decks.header("broken", corner, PDK_ROOT, CASES / "kit_inv.spice")
    lines += ["xdut A Y VDD VSS no_such_cell", "vvdd VDD 0 1.2", ".control", "op", "quit", ".endc", ".end"]
    with pytest.raises(RunError, match="broken_deck"):
        execute(Run("broken_deck", tmp_path / "broken", "\n".join(lines) + "\n"), PDK_ROOT)


@pytest.fixture(scope="module")
def ideal_gg(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ideal_gg")
    cell = Cell("ideal_gg", "test case", 1, {"Y": Function("!A")}, three_state={"Y": Function("(A&!B)|(!A&B)")})
    job = plan(cell, typical(), CASES / "ideal_gg.spice", 1.0, PDK_ROOT, folder)
    print(f"ideal_gg: {len(job.runs)} runs")
    run_all(job.runs, PDK_ROOT)
    return job, collect(job)


def test_enable_is_an_rc_from_the_other_rail(ideal_gg):
    print("an enabled output starts at the other rail and charges through 1 kohm: 0.69 RC and ln 4 RC")
    job, result = ideal_gg
    arcs = {(arc.pin, arc.kind): arc for arc in result.arcs}
    enable = arcs[("A", "three_state_enable")]
    assert enable.sense == "non_unate"
    for j, load in enumerate(job.loads):
        tau = 1e3 * (load + 10e-15)
        for delay, slew in ((enable.cell_rise[0, j], enable.rise_transition[0, j]),
                            (enable.cell_fall[0, j], enable.fall_transition[0, j])):
            print(f"  load {load * 1e15:.1f} fF: delay {delay * 1e12:.2f} ps, 0.69 RC {0.693 * tau * 1e12:.2f} ps")
            assert delay == pytest.approx(math.log(2) * tau, rel=0.02, abs=1e-12)
            assert slew == pytest.approx(math.log(4) * tau, rel=0.02, abs=1e-12)
    print("  the supply charges C1 besides the load on Z to 1: 14.4 fJ")
    assert np.allclose(enable.rise_energy, 10e-15 * job.corner.vdd ** 2, rtol=0.02, atol=0)


def test_disable_is_where_the_driver_lets_go(ideal_gg):
    print("the pull-up's current falls to 20% at A = 0.6 V + 50 mV ln 4, and from 80% in 2 x 50 mV ln 4 of ramp")
    job, result = ideal_gg
    disable = {(arc.pin, arc.kind): arc for arc in result.arcs}[("A", "three_state_disable")]
    for i, ramp_s in enumerate(job.ramps):
        rate = job.corner.vdd / ramp_s
        delay = (0.6 + 0.05 * math.log(4) - job.corner.vdd / 2) / rate
        slew = 2 * 0.05 * math.log(4) / rate
        print(f"  ramp {ramp_s * 1e12:.0f} ps: 1 to Z {disable.cell_fall[i, 3] * 1e12:.2f} ps "
              f"(hand {delay * 1e12:.2f}), 0 to Z {disable.cell_rise[i, 3] * 1e12:.2f} ps")
        for values, expected in ((disable.cell_fall, delay), (disable.cell_rise, delay),
                                 (disable.fall_transition, slew), (disable.rise_transition, slew)):
            assert np.allclose(values[i], expected, rtol=0.02, atol=0.2e-12)


def test_floating_output_capacitance(ideal_gg):
    print("with the driver off, Y is C1 = 10 fF")
    _, result = ideal_gg
    cap = result.output_capacitance["Y"]
    assert cap.rise == pytest.approx(10e-15, rel=0.01) and cap.fall == pytest.approx(10e-15, rel=0.01)
