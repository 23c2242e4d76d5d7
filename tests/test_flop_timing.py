"""Flip-flop timing benches"""

import math
import os
from pathlib import Path

import numpy as np
import pytest

from rutile.char.decks import Corner
from rutile.char.runs import Run
from rutile.studies import flop

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_SPICE = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
TYP = Corner("typ_1p20V_25C", "tt", 1.2, 25)

# The tests that share the kit flop's bench run in one pytest worker, so that the bench is built once.
kit_group = pytest.mark.xdist_group("kit_toggle")


def kit_bench(folder: Path, inverter: bool = False) -> flop.Bench:
    """The kit flop's own netlist on both sides, which keeps the runs short."""
    return flop.prepare(KIT_SPICE, flop.KIT_FLOP, KIT_SPICE, flop.header(TYP, PDK_ROOT), TYP.vdd, folder, PDK_ROOT,
                        KIT_SPICE if inverter else None)


# picks

@pytest.mark.parametrize("first, second", [(1.0, 2.0), (2.0, 1.0)])
def test_later_and_larger_pick_the_greater_in_both_orders(first, second):
    assert flop.later(first, second) == 2.0
    assert flop.larger(first, second) == 2.0


@pytest.mark.parametrize("kit", [0.0, -1.0, math.nan])
def test_ratio_over_no_kit_figure_fails(kit):
    with pytest.raises(flop.FlopError):
        flop.ratio(1.0, kit)


def test_ratio_is_rutile_over_kit():
    assert flop.ratio(3.0, 2.0) == pytest.approx(1.5)


# inputs

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(flop.FlopError, match="missing netlist"):
        flop.side(tmp_path / "none.spice", "rut_tmrdff_1", "r")


def test_missing_subcircuit_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt other CLK D Q VDD VSS\n.ends\n")
    with pytest.raises(flop.FlopError, match="no .subckt rut_tmrdff_1"):
        flop.side(path, "rut_tmrdff_1", "r")


def test_flop_without_a_clock_fails(tmp_path):
    path = tmp_path / "latch.spice"
    path.write_text(".subckt latch EN D Q VDD VSS\n.ends\n")
    with pytest.raises(flop.FlopError, match="no port CLK"):
        flop.side(path, "latch", "r")


def test_kit_flop_has_reset_tied_high_and_q_n_open():
    side = flop.Side(flop.KIT_FLOP, ("Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"), "k")
    assert side.instance() == "xk Q_k Q_N_k CLK_k D_k VDD_k VDD_k 0 sg13g2_dfrbp_1"


def test_failed_measure_fails():
    log = "Error: measure  qend_r  find(AT) : out of interval\n meas tran qend_r find v(Q_r) at=1e-9 failed!\n"
    with pytest.raises(flop.FlopError, match="failed"):
        flop.read_measures(log, ["qend_r"])


def test_missing_and_garbled_measures_fail():
    with pytest.raises(flop.FlopError, match="no measure qend_k"):
        flop.read_measures("qend_r = 1.2\n", ["qend_r", "qend_k"])
    with pytest.raises(flop.FlopError, match="garbled"):
        flop.read_measures("qend_r = 1.2x\n", ["qend_r"])


class CannedBench(flop.Bench):
    """A bench whose runs leave the files given, in place of ngspice."""

    def __init__(self, folder, log, rows):
        side = flop.Side("dut", ("CLK", "D", "Q", "VDD", "VSS"), "r")
        super().__init__([side], [], "", 1.2, folder, PDK_ROOT)
        self.states[(0, 1)] = {"r": []}
        self.canned = (log, rows)

    def run(self, name, text, stop):
        folder = self.folder / "canned"
        folder.mkdir(parents=True, exist_ok=True)
        log, rows = self.canned
        (folder / "edge.txt").write_text("time v(CLK_r) v(Q_r)\n" + "".join(f"{t:g} {c:g} {q:g}\n" for t, c, q in rows))
        return Run(name, folder, text, log=log)


def clock_edge(folder, final, rows):
    """One canned clk2q edge from (0, 1): Q must end high."""
    bench = CannedBench(folder, f"qend_r = {final}\n", rows)
    return flop.edge_run(bench, "canned", {"r": flop.Trial((0, 1), flop.CLOCK_AT, None, 1)})


STOP = flop.whole_ps(flop.CLOCK_AT + flop.EDGE_WINDOW)


def test_output_cut_short_fails(tmp_path):
    with pytest.raises(flop.FlopError, match="before the stop time"):
        clock_edge(tmp_path, 1.2, [(0.0, 0.0, 0.0), (0.1e-9, 0.0, 0.0), (0.2e-9, 1.2, 0.0)])


def test_q_at_its_level_without_a_crossing_fails(tmp_path):
    with pytest.raises(flop.FlopError, match="never crosses"):
        clock_edge(tmp_path, 1.2, [(0.0, 0.0, 1.2), (flop.CLOCK_AT, 0.6, 1.2), (STOP, 1.2, 1.2)])


def test_q_short_of_its_level_is_no_capture(tmp_path):
    found = clock_edge(tmp_path, 0.9, [(0.0, 0.0, 0.0), (flop.CLOCK_AT, 0.6, 0.0), (STOP, 1.2, 0.9)])
    assert found["r"].delay is None


def test_deck_past_its_limit_is_refused(tmp_path):
    bench = CannedBench(tmp_path, "", [])
    with pytest.raises(flop.FlopError, match="past 3 ns"):
        flop.edge_run(bench, "long", {"r": flop.Trial((0, 1), 2e-9, None, 1)})


def test_garbled_rawfile_fails(tmp_path):
    path = tmp_path / "state.raw"
    path.write_text("Title: x\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\n"
                    "Values:\n 0\t0\n\t1\n 1\t1e-9\n")
    with pytest.raises(flop.FlopError, match="garbled"):
        flop.read_raw(path)


# searches on a model of push-out

def push_out(margin, fail=50e-12, reference=300e-12, scale=8e-12):
    """Clock-to-Q that grows as the margin nears the capture failure, and None past it."""
    if margin <= fail:
        return None
    return reference * (1 + 0.02 * math.exp(-(margin - fail - 30e-12) / scale) * 5)


def model_root(reference=300e-12):
    low, high = 50e-12, 500e-12
    for _ in range(80):
        middle = (low + high) / 2
        value = push_out(middle)
        if value is not None and value <= reference * 1.1:
            high = middle
        else:
            low = middle
    return high


def drive(entry):
    while not entry.done():
        margin = entry.next()
        entry.points.append(flop.Point(margin, push_out(margin)))
    return entry


# Listed miss: a guess near four times the setup point spends five runs on
# widening steps and leaves one run for the bracket, so the search ends 45 ps wide.
FAR_GUESS = pytest.param(300e-12, marks=pytest.mark.xfail(reason="listed miss: a guess far above the point "
                                                              "leaves the bracket open", strict=False))


@pytest.mark.parametrize("guess", [40e-12, 90e-12, FAR_GUESS])
def test_search_closes_on_the_model_within_its_runs(guess):
    entry = drive(flop.Search(300e-12, guess, 25e-12))
    value, (low, high) = entry.result()
    root = model_root()
    assert len(entry.points) <= flop.SEARCH_RUNS
    assert low < root <= high == value
    assert value - root < 2e-12


def test_search_figure_is_the_passing_end():
    entry = flop.Search(300e-12, 0.0, 1e-12, points=[flop.Point(90e-12, 320e-12), flop.Point(80e-12, 340e-12)])
    assert entry.result() == (90e-12, (80e-12, 90e-12))


def test_search_without_a_bracket_fails():
    entry = flop.Search(300e-12, 0.0, 1e-12, points=[flop.Point(90e-12, 320e-12), flop.Point(80e-12, 325e-12)])
    with pytest.raises(flop.FlopError, match="no bracket"):
        entry.result()


def test_capture_that_is_just_past_the_push_out_limit_fails():
    limit = 300e-12 * 1.1
    assert flop.Point(0.0, limit).passes(limit)
    assert not flop.Point(0.0, limit * 1.0001).passes(limit)
    assert not flop.Point(0.0, None).passes(limit)


def test_toggle_search_reports_a_period_it_tried():
    entry = flop.Toggle(400e-12)
    for _ in range(flop.TOGGLE_RUNS):
        period = entry.next()
        entry.tried.append((period, period >= 523e-12))
    rate, (below, shortest) = entry.result()
    assert shortest in [period for period, _ in entry.tried]
    assert rate == pytest.approx(1 / shortest)
    assert below < 523e-12 <= shortest


def test_toggle_search_with_no_passing_period_fails():
    entry = flop.Toggle(400e-12, tried=[(400e-12, False), (500e-12, False)])
    with pytest.raises(flop.FlopError, match="no period passed"):
        entry.result()


# the eight-cycle check

def square(period, cycles, short=None, vdd=1.2):
    time = np.linspace(0, (cycles + 1) * period, 4000)
    level = np.where((np.floor(time / period) % 2) == 0, vdd, 0.0)
    if short is not None:
        inside = (time >= short * period) & (time < (short + 1) * period)
        level[inside] = np.where(level[inside] > 0, 0.8 * vdd, 0.2 * vdd)
    return time, level


def test_full_swings_pass():
    time, q = square(500e-12, 8)
    edges = [index * 500e-12 for index in range(9)]
    assert flop.swings(time, q, edges, 1.2) == [True] * 8


@pytest.mark.parametrize("cycle", [0, 7])
def test_one_short_swing_fails_its_cycle(cycle):
    time, q = square(500e-12, 8, short=cycle)
    edges = [index * 500e-12 for index in range(9)]
    found = flop.swings(time, q, edges, 1.2)
    assert found[cycle] is False and sum(found) == 7


# second simulations on the kit flop's own netlist

@pytest.fixture(scope="module")
def kit_toggle(tmp_path_factory):
    """The kit flop through the whole toggle bench: clock-to-Q, both setup searches and the toggle search."""
    bench = kit_bench(tmp_path_factory.mktemp("kit_toggle"), inverter=True)
    clk2q = flop.clk2q_figures(bench)
    setups = flop.constraint_figures(bench, "setup", clk2q)
    entry = flop.toggle_figures(bench, clk2q, setups)["r"]
    return bench, clk2q, setups, entry


@kit_group
def test_stored_state_gives_the_clock_to_q_of_a_written_state(kit_toggle):
    bench, clk2q, _, _ = kit_toggle
    stored = clk2q["r"][0]

    # write Q low with a first clock edge, raise D, and time the second edge
    vdd = TYP.vdd
    first, second = 0.2e-9, 1.4e-9
    body = [flop.ramp_source("clkr", "CLK_r", [(0, 0), *flop.edge_points(0, vdd, first),
                                                *flop.edge_points(vdd, 0, 0.8e-9), *flop.edge_points(0, vdd, second)]),
            flop.ramp_source("dr", "D_r", [(0, 0), *flop.edge_points(0, vdd, 0.9e-9)]),
            "vclkk CLK_k 0 0", "vdk D_k 0 0"]
    control = [f"meas tran delay trig v(CLK_r) val={vdd / 2:g} rise=2 targ v(Q_r) val={vdd / 2:g} rise=1"]
    run = bench.run("written", bench.deck("written state", body, 2.2e-9, control), 2.2e-9)
    written = flop.read_measures(run.log, ["delay"])["delay"]
    print(f"clock to Q rise: stored state {stored * 1e12:.2f} ps, written state {written * 1e12:.2f} ps")
    assert stored == pytest.approx(written, abs=1e-12)


@kit_group
def test_setup_search_agrees_with_a_bisection_of_12_runs(kit_toggle):
    bench, clk2q, setups, _ = kit_toggle
    references = {key: value[0] for key, value in clk2q.items()}
    searched = setups["r"]["rise"]
    bisected = flop.search(bench, "setup", True, references, runs=12, bounds=(0.0, 400e-12))["r"]
    value, _ = searched.result()
    low, high = bisected.bracket()
    print(f"setup D rise: search {value * 1e12:.2f} ps in {len(searched.points)} runs, "
          f"bisection {low * 1e12:.2f} to {high * 1e12:.2f} ps")
    assert len(searched.points) <= flop.SEARCH_RUNS
    assert abs(value - high) <= 2e-12
    assert value >= low


@kit_group
def test_hold_search_finds_a_bracket(kit_toggle):
    bench, clk2q, _, _ = kit_toggle
    references = {key: value[1] for key, value in clk2q.items()}
    value, (low, high) = flop.search(bench, "hold", True, references)["r"].result()
    print(f"hold D rise: {value * 1e12:.2f} ps, bracket {low * 1e12:.2f} to {high * 1e12:.2f} ps")
    assert low < high == value


@kit_group
def test_toggle_result_against_five_fixed_periods(kit_toggle):
    bench, _, _, entry = kit_toggle
    _, (below, shortest) = entry.result()
    print(f"toggle: passes at {shortest * 1e12:.1f} ps, fails at {below * 1e12:.1f} ps")

    # both sides hold the same flop, so each run tries two periods of the sweep
    sweep = [400e-12, 425e-12, 450e-12, 475e-12, 500e-12]
    passed = {}
    for pair in (sweep[0:2], sweep[2:4], sweep[4:5] * 2):
        found = flop.toggle_run(bench, {"r": pair[0], "k": pair[1]}, f"sweep {pair[0] * 1e12:.0f}")
        passed[pair[0]], passed[pair[1]] = all(found["r"]), all(found["k"])
    for period in sweep:
        print(f"toggle sweep {period * 1e12:.0f} ps: {'pass' if passed[period] else 'fail'}")
        if period >= shortest:
            assert passed[period]
        if period <= below:
            assert not passed[period]


@kit_group
def test_period_just_past_the_toggle_limit_fails_the_eight_cycle_check(kit_toggle):
    bench, _, _, entry = kit_toggle
    _, (below, shortest) = entry.result()
    assert shortest - below < 0.06 * shortest
    found = flop.toggle_run(bench, {"r": below, "k": shortest}, "just past")
    print(f"just past the limit ({below * 1e12:.1f} ps): {found['r']}")
    assert not all(found["r"])
    assert all(found["k"])


# rutile toggle

def test_toggle_report_gives_both_rates_and_the_ratio():
    from rutile.studies.toggle import report
    found = {"rut_tmrdff_1_mhz": 1775.7, "sg13g2_dfrbp_1_mhz": 2211.7, "rut_tmrdff_1_ratio": 0.8029,
             "rut_tmrdff_1_fail_period_ps": 548.7, "runs": 21, "cpu_s": 132.3}
    text = report("rut_tmrdff_1", [(TYP, found)])
    assert "| typ_1p20V_25C | 1776 | 2212 | 0.803 | 548.7 | none | 21 | 132 |" in text


def test_toggle_command_with_an_unknown_corner_fails(capsys):
    from clirun import run
    code, text = run(capsys, "toggle", "rut_tmrdff_1", "--corner", "nokit")
    assert code == 2
    assert "corner 'nokit'" in text


def test_toggle_command_refuses_a_path(capsys):
    from clirun import run
    with pytest.raises(SystemExit):
        run(capsys, "toggle", "build/gds/rut_tmrdff_1")


# pin load against the kit's own Liberty

def kit_liberty_capacitance(pin):
    import re
    path = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    text = path.read_text()
    cell = text[re.search(r'cell \("?sg13g2_dfrbp_1"?\)', text).start():]
    block = cell[re.search(rf'pin \("?{pin}"?\)', cell).start():]
    return float(re.search(r"\n\s*capacitance\s*:\s*([\d.]+)", block).group(1)) * 1e-12


@kit_group
def test_pin_capacitance_of_the_kit_flop_is_near_its_liberty(kit_toggle):
    bench = kit_toggle[0]
    found = flop.pin_capacitance(bench)["r"]
    for pin in ("CLK", "D"):
        rise, fall = found[pin]
        liberty = kit_liberty_capacitance(pin)
        print(f"{pin}: rise {rise * 1e15:.2f} fF, fall {fall * 1e15:.2f} fF, kit Liberty {liberty * 1e15:.2f} fF")
        for value in (rise, fall):
            assert liberty / 1.5 <= value <= liberty * 1.5


class Recorder:
    """Stands in for the search and keeps the references that it was given."""

    def __init__(self):
        self.calls = {}

    def __call__(self, bench, kind, d_rises, references):
        self.calls[(kind, d_rises)] = references
        return {"r": None}


@pytest.mark.parametrize("kind, d_rises, expected", [("setup", True, 1.0), ("setup", False, 2.0),
                                                     ("hold", True, 2.0), ("hold", False, 1.0)])
def test_each_search_is_held_to_the_clock_to_q_of_its_q_edge(monkeypatch, kind, d_rises, expected):
    recorder = Recorder()
    monkeypatch.setattr(flop, "search", recorder)
    bench = flop.Bench([flop.Side("dut", ("CLK", "D", "Q", "VDD", "VSS"), "r")], [], "", 1.2, Path("."), PDK_ROOT)
    flop.constraint_figures(bench, kind, {"r": (1.0, 2.0, 2.0)})
    assert recorder.calls[(kind, d_rises)] == {"r": expected}
