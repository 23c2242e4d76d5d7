"""Flip-flop characterisation"""

import os
import re
import shutil
import subprocess
from concurrent.futures import Future
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from rutile.cells import Cell
from rutile.char import grid as index_grid
from rutile.char import sequential
from rutile.char.decks import CONSTRAINT_CLOCK, CONSTRAINT_DATA, PULSE_INDEX, Corner
from rutile.char.liberty import write_library
from rutile.char.logic import Function
from rutile.char.measure import Thresholds
from rutile.char.records import Arc, PinCap
from rutile.char.runs import Run
from rutile.studies import flop

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_SPICE = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
KIT_LIBERTY = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
TYP = Corner("typ_1p20V_25C", "tt", 1.2, 25)
KIT_CELL = Cell("sg13g2_dfrbp_1", "", 1, {"Q": Function("IQ")}, ff={"clocked_on": "CLK", "next_state": "D"})

# the kit's 7 by 7 delay index at typ
SLEWS_NS = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
LOADS_PF = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
SLEWS = [s * 1e-9 for s in SLEWS_NS]
LOADS = [c * 1e-12 for c in LOADS_PF]

# The simulation tests share the kit flop's stored states, so they run in one pytest worker.
kit_group = pytest.mark.xdist_group("kit_char")


# stand-ins for ngspice

class CannedBench(flop.Bench):
    """A bench whose runs leave the given files and log in place of ngspice."""

    def __init__(self, folder, files=None, log="", stored=True):
        side = flop.Side("dut", ("CLK", "D", "Q", "VDD", "VSS"), "r")
        super().__init__([side], [], "", TYP.vdd, folder, PDK_ROOT)
        if stored:
            self.states = {state: {"r": []} for state in ((0, 0), (0, 1), (1, 0), (1, 1))}
        self.settle = {("r", True): 160e-12, ("r", False): 170e-12}
        self.files, self.log = files or {}, log

    def run(self, name, text, stop):
        folder = self.folder / "canned"
        folder.mkdir(parents=True, exist_ok=True)
        for file, content in self.files.items():
            (folder / file).write_text(content)
        return Run(name, folder, text, log=self.log)


@pytest.fixture(autouse=True)
def no_sessions(monkeypatch, request):
    """Canned and fake searches run their trials one deck at a time, through sequential.trial."""
    if "kit_job" not in request.fixturenames:
        monkeypatch.setattr(sequential, "open_session", lambda job, state, name: None)


def canned_job(folder, files=None, log="", stored=True):
    bench = CannedBench(folder, files, log, stored)
    job = sequential.FlopJob(KIT_CELL, TYP, folder / "dut.spice", 1.0, SLEWS, LOADS, bench, bench.sides[0],
                             *sequential.constraint_slews(SLEWS))
    job.result = sequential.FlopResult(KIT_CELL, TYP, 1.0, ["CLK", "D"], LOADS, SLEWS)
    return job


def clock_trial(job):
    """A clock-to-Q trial from the stored state (0, 1), D held."""
    ramp = job.ramp(job.slews[1])
    return sequential.Trial((0, 1), 1, ramp, sequential.LEAD + ramp / 2 + sequential.LEAD)


def trial_stop(job):
    return flop.whole_ps(clock_trial(job).clock_mid + sequential.EDGE_WINDOW)


def edge_file(rows, columns=("v(CLK_r)", "v(Q_r)")):
    return "time " + " ".join(columns) + "\n" + "".join(" ".join(f"{v:g}" for v in row) + "\n" for row in rows)


# budget, rounding and picks

def test_budget_is_eight_runs_an_entry():
    data_slews, clock_slews = sequential.constraint_slews(SLEWS)
    print(f"{len(data_slews)} data by {len(clock_slews)} clock slews, {sequential.SEARCH_RUNS} runs an entry")
    assert (len(data_slews), len(clock_slews)) == (len(CONSTRAINT_DATA), len(CONSTRAINT_CLOCK)) == (4, 4)
    assert sequential.budget(data_slews, clock_slews) == 512
    assert sequential.budget(data_slews, clock_slews[:2]) == 256


@pytest.mark.parametrize("value, expected", [
    (12.301e-12, 12.4e-12),         # just past a step
    (12.3e-12, 12.3e-12),           # on a step
    (-48.18e-12, -48.1e-12),        # negative, rounds towards zero
    (-48.1e-12, -48.1e-12),
])
def test_pessimistic_rounds_up_to_the_next_tenth_of_a_ps(value, expected):
    print(f"{value * 1e12:.3f} ps rounds to {sequential.pessimistic(value) * 1e12:.3f} ps")
    assert sequential.pessimistic(value) == pytest.approx(expected, abs=1e-17)


@pytest.mark.parametrize("first, second, expected", [(80e-12, 95e-12, 95e-12), (95e-12, 80e-12, 95e-12),
                                                     (-3e-12, -5e-12, -3e-12), (-5e-12, -3e-12, -3e-12)])
def test_larger_picks_the_greater_in_both_orders(first, second, expected):
    assert sequential.larger(first, second) == expected


@pytest.mark.parametrize("first, second", [([80e-12, 120e-12], [95e-12, 110e-12]),
                                           ([95e-12, 110e-12], [80e-12, 120e-12])])
def test_larger_picks_each_entry_of_two_pulse_columns(first, second):
    assert list(sequential.larger(first, second)) == [95e-12, 120e-12]


@pytest.mark.parametrize("kind, d_rises, q_rises", [("setup_rising", True, True), ("setup_rising", False, False),
                                                    ("hold_rising", True, False), ("hold_rising", False, True)])
def test_reference_edge_is_the_q_edge_that_the_entry_pushes_out(kind, d_rises, q_rises):
    assert sequential.reference_edge(kind, d_rises) is q_rises


# constraint trials

@pytest.mark.parametrize("kind, d_rises, state, q_end", [("setup_rising", True, (0, 0), 1),
                                                         ("setup_rising", False, (1, 1), 0),
                                                         ("hold_rising", True, (1, 0), 0),
                                                         ("hold_rising", False, (0, 1), 1)])
@pytest.mark.parametrize("margin", [-400e-12, -30e-12, 0.0, 30e-12, 400e-12])
@pytest.mark.parametrize("clock_ramp, data_ramp", [(31e-12, 2.1e-9), (2.1e-9, 31e-12)])
def test_constraint_trial_places_d_by_the_margin(kind, d_rises, state, q_end, margin, clock_ramp, data_ramp):
    item = sequential.constraint_trial(kind, d_rises, margin, clock_ramp, data_ramp)
    assert item.state == state and item.q_end == q_end
    assert item.clock_ramp == clock_ramp and item.data_ramp == data_ramp

    # set up before the clock, hold after it
    offset = -margin if kind == "setup_rising" else margin
    assert item.data_mid - item.clock_mid == pytest.approx(offset, abs=1e-18)

    # no ramp before the lead-in
    assert item.clock_mid - clock_ramp / 2 >= sequential.LEAD
    assert item.data_mid - data_ramp / 2 >= sequential.LEAD


def test_constraint_trial_of_an_unknown_kind_fails():
    with pytest.raises(sequential.SequentialError, match="no constraint of kind recovery_rising"):
        sequential.constraint_trial("recovery_rising", True, 0.0, 31e-12, 31e-12)


# pulse width search on a fake flop

class FakePulses:
    """Passes every pulse at least as wide as the threshold, and keeps the widths tried."""

    def __init__(self, threshold):
        self.threshold = threshold
        self.widths = []

    def __call__(self, job, high, q_rises, width, slew=0):
        self.widths.append(width)
        return self.threshold is not None and width >= self.threshold


@pytest.mark.parametrize("threshold", [87.3e-12, 163.4e-12])
def test_pulse_search_brackets_the_threshold(tmp_path, monkeypatch, threshold):
    fake = FakePulses(threshold)
    monkeypatch.setattr(sequential, "pulse_passes", fake)
    narrowest, widest_fail = sequential.pulse_search(canned_job(tmp_path), True, True)
    print(f"threshold {threshold * 1e12:.1f} ps: tried {', '.join(f'{w * 1e12:.2f}' for w in fake.widths)} ps, "
          f"bracket {widest_fail * 1e12:.2f} to {narrowest * 1e12:.2f} ps")
    assert len(fake.widths) <= sequential.SEARCH_RUNS
    assert widest_fail < threshold <= narrowest
    assert narrowest == min(w for w in fake.widths if w >= threshold)
    assert widest_fail == max(w for w in fake.widths if w < threshold)


def test_pulse_search_closes_below_its_guess(tmp_path, monkeypatch):
    monkeypatch.setattr(sequential, "pulse_passes", FakePulses(87.3e-12))
    narrowest, widest_fail = sequential.pulse_search(canned_job(tmp_path), False, True)
    assert narrowest - widest_fail <= flop.SEARCH_CLOSE


def test_pulse_search_with_no_passing_pulse_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sequential, "pulse_passes", FakePulses(None))
    with pytest.raises(sequential.SequentialError, match=r"no CLK low pulse at slew 18.6 ps passed in 8 runs \(tried 120.0, "):
        sequential.pulse_search(canned_job(tmp_path), False, True)


def test_pulse_search_that_passes_every_pulse_above_the_floor_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sequential, "pulse_passes", FakePulses(0.0))
    with pytest.raises(sequential.SequentialError, match="every CLK high pulse at slew 18.6 ps passed, down to 80.0 ps, so no width"):
        sequential.pulse_search(canned_job(tmp_path), True, False, runs=2)


def test_pulse_column_starts_each_slew_from_the_one_before(tmp_path, monkeypatch):
    calls = []

    def fake_search(job, high, q_rises, slew, guess, step):
        calls.append((slew, guess, step))
        return (70e-12 + 40e-12 * slew, None)

    monkeypatch.setattr(sequential, "pulse_search", fake_search)
    found = sequential.pulse_column(canned_job(tmp_path), True, True)
    assert found == pytest.approx([70e-12, 110e-12, 150e-12], abs=1e-18)
    assert [slew for slew, _, _ in calls] == [0, 1, 2]
    assert [guess for _, guess, _ in calls] == pytest.approx([sequential.PULSE_GUESS, 70e-12, 110e-12], abs=1e-18)
    assert [step for _, _, step in calls] == [sequential.PULSE_STEP] + [sequential.PULSE_NEXT_STEP] * 2


def test_pulse_as_wide_as_its_ramps_that_passes_ends_the_search(tmp_path, monkeypatch):
    fake = FakePulses(0.0)
    monkeypatch.setattr(sequential, "pulse_passes", fake)
    job = canned_job(tmp_path)
    floor = job.ramp(job.slews[PULSE_INDEX[0]])
    assert sequential.pulse_search(job, True, True) == (floor, None)
    assert fake.widths == pytest.approx([120e-12, 80e-12, floor], abs=1e-18)


# constraint chains on a fake search

class FakeSearch:
    def __init__(self, value):
        self.value = value
        self.points = [None] * 5

    def result(self):
        return self.value, (self.value - 0.7e-12, self.value)


def entry_value(kind, d_rises, data_slew):
    """Setup grows and hold falls with data slew, at slopes other than the chain's own."""
    base = 100e-12 if d_rises else 120e-12
    return base + 0.5 * data_slew if kind == "setup_rising" else -base / 2 - 0.4 * data_slew


@pytest.mark.parametrize("kind", ["setup_rising", "hold_rising"])
@pytest.mark.parametrize("d_rises", [True, False])
def test_chain_starts_each_entry_from_its_neighbour(tmp_path, monkeypatch, kind, d_rises):
    calls = []

    def fake_entry(job, kind, d_rises, data_slew, clock_slew, guess, step, session=None):
        calls.append((data_slew, clock_slew, guess, step))
        return FakeSearch(entry_value(kind, d_rises, data_slew))

    monkeypatch.setattr(sequential, "entry", fake_entry)
    job = canned_job(tmp_path)
    found = sequential.chain(job, kind, d_rises, 1)

    data_slews = [SLEWS[i] for i in CONSTRAINT_DATA]
    clock_slew = SLEWS[CONSTRAINT_CLOCK[1]]
    first = job.bench.settle[("r", d_rises)] if kind == "setup_rising" else 0.0
    sign = 1 if kind == "setup_rising" else -1
    assert [call[0] for call in calls] == data_slews
    assert all(call[1] == clock_slew for call in calls)
    assert calls[0][2:] == (first, sequential.FIRST_STEP)
    # the second entry: its neighbour plus the slew slope
    previous = entry_value(kind, d_rises, data_slews[0])
    assert calls[1][2] == pytest.approx(previous + sign * 0.3 * (data_slews[1] - data_slews[0]), abs=1e-18)
    assert calls[1][3] == sequential.NEXT_STEP
    # later ones: the line through the two before, which a linear fake meets exactly
    for row in range(2, len(data_slews)):
        guess = entry_value(kind, d_rises, data_slews[row])
        print(f"{kind} row {row}: guess {calls[row][2] * 1e12:.2f} ps, expected {guess * 1e12:.2f} ps")
        assert calls[row][2] == pytest.approx(guess, abs=1e-18)
        assert calls[row][3] == sequential.LINE_STEP
    for (value, runs, width), data_slew in zip(found, data_slews):
        assert value == sequential.pessimistic(entry_value(kind, d_rises, data_slew))
        assert runs == 5 and width == pytest.approx(0.7e-12)


@pytest.mark.parametrize("kind", ["setup_rising", "hold_rising"])
def test_later_column_starts_from_the_first_entry_of_the_column_before(tmp_path, monkeypatch, kind):
    calls = []

    def fake_entry(job, kind, d_rises, data_slew, clock_slew, guess, step, session=None):
        calls.append((clock_slew, guess))
        return FakeSearch(entry_value(kind, d_rises, data_slew) + (0 if clock_slew < 100e-12 else 30e-12))

    monkeypatch.setattr(sequential, "entry", fake_entry)
    job = canned_job(tmp_path)
    handed = Future()
    sequential.chain(job, kind, True, 0, first=handed)
    [(value, clock_slew)] = handed.result()
    assert value == entry_value(kind, True, SLEWS[CONSTRAINT_DATA[0]])
    assert clock_slew == SLEWS[CONSTRAINT_CLOCK[0]]

    calls.clear()
    second = Future()
    sequential.chain(job, kind, True, 1, corner_start=handed, first=second)
    sign = 1 if kind == "setup_rising" else -1
    expected = value - sign * 0.1 * (SLEWS[CONSTRAINT_CLOCK[1]] - clock_slew)
    print(f"{kind}: first guess of the second column {calls[0][1] * 1e12:.2f} ps, expected {expected * 1e12:.2f} ps")
    assert calls[0][1] == pytest.approx(expected, abs=1e-18)

    # the third column: on the line through the first entries of the two before it
    firsts = second.result()
    assert [slew for _, slew in firsts] == [SLEWS[CONSTRAINT_CLOCK[0]], SLEWS[CONSTRAINT_CLOCK[1]]]
    calls.clear()
    sequential.chain(job, kind, True, 2, corner_start=second)
    (v0, s0), (v1, s1) = firsts
    expected = v1 + (v1 - v0) / (s1 - s0) * (SLEWS[CONSTRAINT_CLOCK[2]] - s1)
    print(f"{kind}: first guess of the third column {calls[0][1] * 1e12:.2f} ps, expected {expected * 1e12:.2f} ps")
    assert calls[0][1] == pytest.approx(expected, abs=1e-18)


def test_failed_first_column_fails_the_column_that_waits_for_it(tmp_path, monkeypatch):
    def failing_entry(job, kind, d_rises, data_slew, clock_slew, guess, step, session=None):
        raise sequential.SequentialError("no bracket")

    monkeypatch.setattr(sequential, "entry", failing_entry)
    handed = Future()
    with pytest.raises(sequential.SequentialError):
        sequential.chain(canned_job(tmp_path), "setup_rising", True, 0, first=handed)
    with pytest.raises(sequential.SequentialError, match="no bracket"):
        sequential.chain(canned_job(tmp_path), "setup_rising", True, 1, corner_start=handed)


def test_chain_entry_without_a_bracket_names_the_entry(tmp_path, monkeypatch):
    reference = 250e-12

    def fake_trial(job, part, name, item, session=None):
        # the first data slew captures from 100 ps of setup, the second never
        if item.data_ramp < 100e-12 and item.clock_mid - item.data_mid >= 100e-12:
            return flop.Edge(reference, TYP.vdd)
        return flop.Edge(None, 0.0)

    monkeypatch.setattr(sequential, "reference", lambda job, clock_slew, q_rises: reference)
    monkeypatch.setattr(sequential, "trial", fake_trial)
    with pytest.raises(sequential.SequentialError) as failure:
        sequential.chain(canned_job(tmp_path), "setup_rising", False, 3)
    print(failure.value)
    assert re.search(r"setup_rising D fall at data slew 174\.0 ps, clock slew 1263\.0 ps: no bracket in 8 runs",
                     str(failure.value))


# constraint points between the grid points, on a fake flop

REFERENCE = 300e-12


def plane_table(kind, data_slews, clock_slews, base=60e-12):
    """A table that a plane fills, so that interpolation is exact inside it."""
    values = np.array([[base - 0.2 * d + 0.3 * c for c in clock_slews] for d in data_slews])
    return sequential.Constraint(kind, list(data_slews), list(clock_slews), values, values + 10e-12)


def threshold_flop(monkeypatch, threshold, tried=None):
    """The flop captures within 10% of its reference from a margin of threshold(data slew, clock slew) up."""
    tried = [] if tried is None else tried

    def fake_trial(job, part, name, item, session=None):
        kind = "setup_rising" if item.state[1] != item.q_end else "hold_rising"
        margin = item.clock_mid - item.data_mid if kind == "setup_rising" else item.data_mid - item.clock_mid
        tried.append(margin)
        data_slew, clock_slew = item.data_ramp * 0.6, item.clock_ramp * 0.6
        return flop.Edge(REFERENCE if margin >= threshold(data_slew, clock_slew) - 1e-16 else None, 0.0)

    monkeypatch.setattr(sequential, "reference", lambda job, clock_slew, q_rises: REFERENCE)
    monkeypatch.setattr(sequential, "trial", fake_trial)
    return tried


POINT = (0.0963e-9, 0.0576e-9)          # a data slew and a clock slew between the grid points


# where the flop's own threshold lies: the end of the band it starts from, and how far past that end
PLACES = {"middle": (None, 0.0, False), "inside the high end": (1, -0.1e-12, False),
          "inside the low end": (0, 0.1e-12, False), "past the high end": (1, 0.1e-12, True),
          "past the low end": (0, -0.1e-12, True), "far above": (1, 12e-12, True), "far below": (0, -12e-12, True)}


@pytest.mark.parametrize("kind", ["setup_rising", "hold_rising"])
@pytest.mark.parametrize("place", list(PLACES))
def test_check_point_passes_within_its_band_and_searches_a_miss(tmp_path, monkeypatch, kind, place):
    job = canned_job(tmp_path)
    table = plane_table(kind, job.data_slews, job.clock_slews)
    interpolated = 60e-12 - 0.2 * POINT[0] + 0.3 * POINT[1]
    end, past, missed = PLACES[place]
    start = interpolated if end is None else index_grid.band(interpolated)[end]
    offset = start + past - interpolated
    tried = threshold_flop(monkeypatch, lambda d, c: interpolated + offset)
    found = sequential.check_point(job, table, True, *POINT)
    print(f"{kind}, threshold {offset * 1e12:+.1f} ps off the table: {found}")
    assert found.interpolated == pytest.approx(interpolated, abs=1e-18)
    assert found.missed is missed
    assert tried[:2] == pytest.approx(list(reversed(found.band)), abs=1e-18)
    if missed:
        assert interpolated + offset <= found.simulated <= interpolated + offset + 1e-12
        assert found.runs == len(tried) <= sequential.SEARCH_RUNS + 2
        assert found.miss().error == pytest.approx(-offset, abs=1.1e-12)
    else:
        assert found.simulated is None and found.runs == len(tried) == 2


@pytest.mark.parametrize("search", ["entry", "check"])
def test_constraint_trials_run_0p3_ns_past_the_10_percent_limit(tmp_path, monkeypatch, search):
    windows = []

    def fake_trial(job, part, name, item, session=None):
        windows.append(item.window)
        margin = item.data_mid - item.clock_mid
        return flop.Edge(REFERENCE if margin >= 61e-12 else None, 0.0)

    monkeypatch.setattr(sequential, "reference", lambda job, clock_slew, q_rises: REFERENCE)
    monkeypatch.setattr(sequential, "trial", fake_trial)
    job = canned_job(tmp_path)
    if search == "entry":
        sequential.entry(job, "hold_rising", True, SLEWS[0], SLEWS[0], 50e-12, 10e-12)
    else:
        sequential.check_point(job, plane_table("hold_rising", job.data_slews, job.clock_slews), True, *POINT)
    assert windows and all(w == pytest.approx(1.1 * REFERENCE + 0.3e-9, abs=1e-18) for w in windows)


def test_check_point_that_passes_short_and_fails_long_fails(tmp_path, monkeypatch):
    job = canned_job(tmp_path)
    table = plane_table("hold_rising", job.data_slews, job.clock_slews)

    def fake_trial(job, part, name, item, session=None):
        margin = item.data_mid - item.clock_mid
        return flop.Edge(REFERENCE if margin < 60e-12 else None, 0.0)

    monkeypatch.setattr(sequential, "reference", lambda job, clock_slew, q_rises: REFERENCE)
    monkeypatch.setattr(sequential, "trial", fake_trial)
    with pytest.raises(sequential.SequentialError, match="can't be judged"):
        sequential.check_point(job, table, True, *POINT)


def test_check_point_without_a_bracket_fails(tmp_path, monkeypatch):
    job = canned_job(tmp_path)
    table = plane_table("setup_rising", job.data_slews, job.clock_slews)
    threshold_flop(monkeypatch, lambda d, c: float("inf"))
    with pytest.raises(sequential.SequentialError, match="no bracket"):
        sequential.check_point(job, table, False, *POINT)


def test_check_points_are_the_middles_of_every_edge_and_cell(tmp_path):
    job = canned_job(tmp_path)
    table = plane_table("setup_rising", job.data_slews, job.clock_slews)
    points = sequential.check_points(table)
    print(f"{len(points)} check points for a 4 by 4 table")
    assert len(points) == len(set(points)) == 7 * 3 + 3 * 4
    assert not any(d in job.data_slews and c in job.clock_slews for d, c in points)


def check_of(data_slew, clock_slew, simulated, interpolated=100e-12, kind="hold_rising"):
    return sequential.Check(kind, True, data_slew, clock_slew, interpolated, (0.0, 0.0), True, simulated, 4)


def test_check_without_a_figure_gives_no_miss():
    with pytest.raises(sequential.SequentialError, match="no searched figure"):
        sequential.Check("hold_rising", False, 1e-10, 1e-10, 0.0, (0.0, 0.0), False).miss()


def test_growth_adds_a_clock_slew_on_a_grid_data_slew_and_a_data_slew_on_a_grid_clock_slew(tmp_path):
    job = canned_job(tmp_path)
    on_data = check_of(job.data_slews[0], (job.clock_slews[0] + job.clock_slews[1]) / 2, 120e-12)
    on_clock = check_of((job.data_slews[1] + job.data_slews[2]) / 2, job.clock_slews[2], 80e-12)
    passed = sequential.Check("hold_rising", True, job.data_slews[0], job.clock_slews[0] + 1e-12, 0.0, (0, 0), False)
    data_slews, clock_slews = sequential.grown(job, [on_data, on_clock, passed])
    assert data_slews == sorted(job.data_slews + [on_clock.data_slew])
    assert clock_slews == sorted(job.clock_slews + [on_data.clock_slew])


@pytest.mark.parametrize("order", [1, -1])
def test_growth_at_its_cap_takes_the_worst_miss_in_both_orders(tmp_path, monkeypatch, order):
    monkeypatch.setattr(sequential, "CONSTRAINT_MOST", 5)
    job = canned_job(tmp_path)
    middles = index_grid.middles(job.clock_slews)
    small, large = check_of(job.data_slews[0], middles[0], 104.5e-12), check_of(job.data_slews[0], middles[2], 60e-12)
    _, clock_slews = sequential.grown(job, [small, large][::order])
    assert clock_slews == sorted(job.clock_slews + [middles[2]])


def test_growth_adds_no_point_to_an_axis_of_eight_or_more(tmp_path):
    job = canned_job(tmp_path)
    job.data_slews, job.clock_slews = sequential.constraint_slews(SLEWS, [0.0966, 0.2907, 0.4074, 0.9519],
                                                                  [0.0576, 0.213, 0.5628, 0.7962, 1.0296])
    assert (len(job.data_slews), len(job.clock_slews)) == (sequential.CONSTRAINT_MOST, 9)
    missed = [check_of(job.data_slews[0], (job.clock_slews[5] + job.clock_slews[6]) / 2, 6.85e-12, 9.05e-12),
              check_of((job.data_slews[5] + job.data_slews[6]) / 2, job.clock_slews[5], -33.45e-12, -31.85e-12)]
    assert sequential.grown(job, missed) == (job.data_slews, job.clock_slews)


def test_check_and_grow_searches_a_grown_index_again_and_stops_when_it_holds(tmp_path, monkeypatch):
    job = canned_job(tmp_path)
    job.result.constraints = [plane_table(kind, job.data_slews, job.clock_slews)
                              for kind in ("setup_rising", "hold_rising")]
    middle = (job.clock_slews[0] + job.clock_slews[1]) / 2
    rounds = []

    def fake_checks(job, pool):
        rounds.append((list(job.data_slews), list(job.clock_slews)))
        sequential.count(job, "constraint checks", 66, 132.0)
        done = Future()
        missed = len(rounds) == 1
        done.set_result([sequential.Check("hold_rising", True, job.data_slews[0], middle, 100e-12, (96e-12, 104e-12),
                                          missed, 120e-12 if missed else None)])
        return [done]

    def fake_chains(job, pool):
        sequential.count(job, "constraint tables", 100, 250.0)
        return "chains"

    monkeypatch.setattr(sequential, "constraint_checks", fake_checks)
    monkeypatch.setattr(sequential, "constraint_chains", fake_chains)
    monkeypatch.setattr(sequential, "constraint_tables", lambda job, chains: [chains])
    base = list(job.clock_slews)
    sequential.check_and_grow([job], None)
    assert rounds == [(job.data_slews, base), (job.data_slews, sorted(base + [middle]))]
    assert job.result.constraints == ["chains"]
    assert job.result.rounds == [(4, 4, 1, 1, 66, 132.0), (4, 5, 1, 0, 166, 382.0)]
    assert not job.result.checks[0].missed


def test_check_and_grow_stops_after_its_last_round(tmp_path, monkeypatch):
    job = canned_job(tmp_path)
    calls = []

    def fake_checks(job, pool):
        calls.append(len(job.clock_slews))
        done = Future()
        # each round misses the middle of the first clock cell
        done.set_result([check_of(job.data_slews[0], (job.clock_slews[0] + job.clock_slews[1]) / 2, 150e-12)])
        return [done]

    monkeypatch.setattr(sequential, "constraint_checks", fake_checks)
    monkeypatch.setattr(sequential, "constraint_chains", lambda job, pool: None)
    monkeypatch.setattr(sequential, "constraint_tables", lambda job, chains: [])
    sequential.check_and_grow([job], None)
    assert calls == [4, 5, 6, 7]
    assert len(job.result.rounds) == index_grid.ROUNDS + 1 and job.result.checks[0].missed


@pytest.mark.parametrize("data_ns, clock_ns, message", [
    ([1.3], [], "data slews 1300.0 ps lie outside"), ([], [0.0186], "clock slews 18.6 ps lie outside"),
    ([], [0.0966000001], "repeat")])
def test_constraint_points_outside_the_range_or_repeated_fail(data_ns, clock_ns, message):
    with pytest.raises(sequential.SequentialError, match=message):
        sequential.constraint_slews(SLEWS, data_ns, clock_ns)


def test_constraint_points_join_the_base_in_order():
    data_slews, clock_slews = sequential.constraint_slews(SLEWS, [0.0963], [0.0576, 0.213])
    assert data_slews == pytest.approx([18.6e-12, 96.3e-12, 174e-12, 640.8e-12, 1263e-12], abs=1e-18)
    assert clock_slews == pytest.approx([18.6e-12, 57.6e-12, 96.6e-12, 213e-12, 329.4e-12, 1263e-12], abs=1e-18)


def test_report_gives_each_round_and_the_points_that_still_miss(tmp_path):
    from rutile.char.characterise import write_report
    job = canned_job(tmp_path)
    job.result.cost = {"constraint tables": [450, 1200.0], "constraint checks": [270, 700.0]}
    job.result.rounds = [(4, 4, 132, 3, 700, 1850.0), (4, 5, 164, 1, 900, 2400.0)]
    job.result.checks = [check_of(96.3e-12, 57.6e-12, 61.0e-12, 28.2e-12, "hold_rising"),
                         sequential.Check("setup_rising", True, 96.3e-12, 57.6e-12, 90e-12, (86e-12, 94e-12), False)]
    write_report(tmp_path / "report.md", [], [job], 10.0)
    text = (tmp_path / "report.md").read_text()
    print(text)
    assert "may take 8 runs an entry, 512 at typ_1p20V_25C over their last index" in text
    assert "| typ_1p20V_25C | sg13g2_dfrbp_1 | 1 | 4 | 5 | 164 | 1 | 900 | 2400.0 |" in text
    assert "| typ_1p20V_25C | sg13g2_dfrbp_1 | hold_rising D rise | 96.3 | 57.6 | 61.00 | 28.20 |" in text
    assert "setup_rising D rise | 96.3" not in text


# missing and garbled inputs

def test_missing_netlist_fails(tmp_path):
    print("prepare the kit flop from a netlist that is not there")
    with pytest.raises(sequential.SequentialError, match="missing netlist"):
        sequential.prepare(KIT_CELL, TYP, tmp_path / "none.spice", 1.0, PDK_ROOT, tmp_path)


def test_state_that_was_never_stored_fails(tmp_path):
    job = canned_job(tmp_path, stored=False)
    with pytest.raises(sequential.SequentialError, match="stored state"):
        sequential.trial(job, "test", "clock to Q", clock_trial(job))


def raw_file(names, rows):
    lines = ["Title: canned", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for index, row in enumerate(rows):
        lines.append(f" {index}\t{row[0]:g}")
        lines += [f"\t{value:g}" for value in row[1:]]
    return "\n".join(lines) + "\n"


def state_job(folder, names):
    """A job whose state run holds the given nodes, all still at 1.2 V, past the last sample."""
    rows = [(t, *[1.2] * (len(names) - 1)) for t in np.linspace(0, 5e-9, 51)]
    return canned_job(folder, {"state.raw": raw_file(names, rows)})


def test_state_run_without_the_flop_nodes_fails(tmp_path):
    job = state_job(tmp_path, ["time", "v(clk_r)"])
    with pytest.raises(sequential.SequentialError, match="no inner node of dut"):
        sequential.leakage_states(job, 1)


def test_state_run_with_q_alone_fails(tmp_path):
    job = state_job(tmp_path, ["time", "v(clk_r)", "v(q_r)"])
    with pytest.raises(sequential.SequentialError, match="no inner node of dut"):
        sequential.leakage_states(job, 1)


def test_state_run_without_q_fails(tmp_path):
    job = state_job(tmp_path, ["time", "v(clk_r)", "v(xr.net5)", "v(xr.clkneg)"])
    with pytest.raises(sequential.SequentialError, match=r"(?i)\bq_r\b"):
        sequential.leakage_states(job, 1)


def test_state_run_gives_the_flop_nodes(tmp_path):
    job = state_job(tmp_path, ["time", "v(clk_r)", "v(xr.net5)", "v(q_r)"])
    states = sequential.leakage_states(job, 1)
    assert sorted(states) == [(0, 0, 1), (0, 1, 1), (1, 0, 1), (1, 1, 1)]
    assert all(lines == [".ic v(xr.net5)=1.2", ".ic v(q_r)=1.2"] for lines in states.values())


def test_wrdata_without_a_column_fails(tmp_path):
    job = canned_job(tmp_path)
    job.bench.files = {"edge.txt": edge_file([(0, 0), (trial_stop(job), 1.2)], columns=("v(CLK_r)",))}
    with pytest.raises(sequential.SequentialError, match=r"columns time v\(CLK_r\), expected time v\(clk_r\) v\(q_r\)"):
        sequential.trial(job, "test", "clock to Q", clock_trial(job))


def test_run_that_stops_early_fails(tmp_path):
    job = canned_job(tmp_path)
    job.bench.files = {"edge.txt": edge_file([(0, 0, 0), (0.4e-9, 1.2, 0.0), (0.5e-9, 1.2, 1.2)])}
    with pytest.raises(sequential.SequentialError, match="before the stop time"):
        sequential.trial(job, "test", "clock to Q", clock_trial(job))


def test_canned_edge_that_runs_to_its_stop_gives_its_delay(tmp_path):
    job = canned_job(tmp_path)
    item = clock_trial(job)
    job.bench.files = {"edge.txt": edge_file([(0, 0, 0), (item.clock_mid - 1e-12, 0.6 - 0.01, 0.0),
                                              (item.clock_mid + 1e-12, 0.6 + 0.01, 0.0),
                                              (item.clock_mid + 200e-12, 1.2, 0.0),
                                              (item.clock_mid + 300e-12, 1.2, 1.2), (trial_stop(job), 1.2, 1.2)])}
    found = sequential.trial(job, "test", "clock to Q", item)
    assert found.delay == pytest.approx(250e-12, abs=1e-15)


LEAKAGE_STATE = (1, 0, 1)


@pytest.mark.parametrize("log, message", [
    ("leakage 2.1e-09x 1.2\n", "garbled leakage line 'leakage 2.1e-09x 1.2'"),
    ("leakage 2.1e-09\n", "no single 'leakage' line"),
    ("leakage 2.1e-09 1.2\nleakage 2.2e-09 1.2\n", "no single 'leakage' line"),
    ("", "no single 'leakage' line"),
])
def test_garbled_leakage_measure_fails(tmp_path, log, message):
    job = canned_job(tmp_path, log=log)
    with pytest.raises(sequential.SequentialError, match=re.escape(message)):
        sequential.leakage_point(job, LEAKAGE_STATE, [])


@pytest.mark.parametrize("log", ["leakage nan 1.2\n", "leakage 2.1e-09 -nan\n", "leakage inf 1.2\n"])
def test_leakage_measure_that_is_not_finite_fails(tmp_path, log):
    job = canned_job(tmp_path, log=log)
    with pytest.raises(sequential.SequentialError):
        sequential.leakage_point(job, LEAKAGE_STATE, [])


def test_leakage_measure_gives_its_power(tmp_path):
    job = canned_job(tmp_path, log="Circuit: sg13g2_dfrbp_1 at typ\nleakage 2.1e-09 1.19\n")
    assert sequential.leakage_point(job, LEAKAGE_STATE, []) == pytest.approx(2.1e-9)


# Liberty of a flop

def grid(base):
    return np.array([[(base + i + j / 10) * 1e-10 for j in range(7)] for i in range(7)])


def flop_result():
    cell = Cell("rut_flop_test_1", "test flop", 1, {"Q": Function("IQ")}, ff={"clocked_on": "CLK", "next_state": "D"})
    data_slews, clock_slews = sequential.constraint_slews(SLEWS)
    setup = sequential.Constraint("setup_rising", data_slews, clock_slews,
                                  np.array([[114.2, 100.1, 80.3, 60.1], [150.3, 140.2, 120.7, 95.4],
                                            [220.5, 210.4, 190.9, 160.6], [300.7, 290.3, 270.1, 240.8]]) * 1e-12,
                                  np.array([[118.2, 100.5, 70.2, 40.1], [160.3, 140.6, 110.3, 80.4],
                                            [240.5, 220.7, 190.5, 150.6], [330.7, 310.2, 280.4, 250.8]]) * 1e-12)
    hold = sequential.Constraint("hold_rising", data_slews, clock_slews,
                                 np.array([[-48.2, -20.1, 5.3, 26.7], [-90.3, -60.2, -30.8, -10.4],
                                           [-150.5, -120.1, -90.6, -60.6], [-200.7, -170.2, -140.3, -110.8]]) * 1e-12,
                                 np.array([[-31.8, -5.2, 61.0, 140.0], [-70.3, -40.1, 30.2, 90.4],
                                           [-130.5, -100.3, -30.2, 30.6], [-180.7, -150.4, -80.1, -20.8]]) * 1e-12)
    arc = Arc("CLK", "Q", "non_unate", grid(2), grid(3), grid(1), grid(1.5), grid(5) * 1e-4, grid(6) * 1e-4,
              "rising_edge")
    passive = np.linspace(7e-15, 9e-15, 7)
    power = {"CLK": [sequential.Power({"D": q, "Q": q}, passive, passive * 1.7) for q in (0, 1)],
             "D": [sequential.Power({"CLK": high}, passive / 3, passive / 2) for high in (0, 1)]}
    leakage = [({"CLK": c, "D": d, "Q": q}, (1 + c + 2 * d + 4 * q) * 1e-10)
               for c in (0, 1) for d in (0, 1) for q in (0, 1)]
    return sequential.FlopResult(cell, TYP, 40.8, ["CLK", "D"], LOADS, SLEWS, arcs=[arc],
                                 capacitance={"CLK": PinCap([3.7e-15, 3.8e-15], [3.6e-15, 3.7e-15]),
                                              "D": PinCap([1.7e-15, 1.8e-15], [1.6e-15, 1.7e-15])},
                                 leakage=leakage, constraints=[setup, hold],
                                 pulse={"high": np.array([80.2, 85.3, 120.4]) * 1e-12,
                                        "low": np.array([95.4, 99.5, 130.6]) * 1e-12},
                                 pulse_slews=[SLEWS[i] for i in PULSE_INDEX], power=power)


def write_flop(folder):
    return write_library(folder / "flop.lib", "rutile_test", TYP, Thresholds(), SLEWS_NS, LOADS_PF, [flop_result()],
                         "tests")


def group(text, start):
    """The brace group that opens on the first line holding start."""
    begin = text.index(start)
    depth, position = 0, text.index("{", begin)
    while True:
        depth += {"{": 1, "}": -1}.get(text[position], 0)
        if depth == 0:
            return text[begin:position + 1]
        position += 1


def test_flop_liberty_has_its_groups_and_signed_hold(tmp_path):
    text = write_flop(tmp_path).read_text()
    print("ff group, pulse widths, setup and hold of D")
    assert 'ff (IQ, IQN) {\n      clocked_on : "CLK";\n      next_state : "D";\n    }' in text
    clock = group(text, "pin (CLK)")
    assert "timing_type : min_pulse_width;" in clock
    assert 'rise_constraint (pulse_3) {\n          index_1 ("0.0186, 0.0966, 0.174");\n' in clock
    assert 'values ("0.0802, 0.0853, 0.1204");' in clock
    assert 'values ("0.0954, 0.0995, 0.1306");' in clock
    data = group(text, "pin (D)")
    setup, hold = (group(data, f'timing () {{\n        related_pin : "CLK";\n        timing_type : {kind};')
                   for kind in ("setup_rising", "hold_rising"))
    assert '"0.1142, 0.1001, 0.0803, 0.0601"' in setup
    print("  hold rows keep their sign: negative at short clock slews, positive at long ones")
    assert '"-0.0482, -0.0201, 0.0053, 0.0267"' in hold and '"-0.0318, -0.0052, 0.061, 0.14"' in hold
    assert '"-0.1807, -0.1504, -0.0801, -0.0208"' in hold
    assert 'index_1 ("0.0186, 0.174, 0.6408, 1.263");' in hold
    assert 'index_2 ("0.0186, 0.0966, 0.3294, 1.263");' in hold
    assert "rise_constraint (constraint_4x4)" in hold


def sta_read(library, folder):
    """OpenSTA's output on reading the library, and the cells it found."""
    sta = shutil.which("sta")
    assert sta is not None, "OpenSTA (sta) is not on PATH"
    script = folder / "read.tcl"
    script.write_text(f"read_liberty {library}\nputs \"cells [llength [get_lib_cells */*]]\"\n")
    done = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                          cwd=folder)
    return done.returncode, done.stdout + done.stderr


def test_opensta_reads_the_flop_liberty_without_a_warning(tmp_path):
    code, output = sta_read(write_flop(tmp_path), tmp_path)
    print(output)
    assert code == 0
    assert not re.search(r"warning|error", output, re.I)
    assert "cells 1" in output


def test_opensta_check_sees_a_bad_timing_type(tmp_path):
    path = write_flop(tmp_path)
    path.write_text(path.read_text().replace("timing_type : hold_rising;", "timing_type : hold_risen;"))
    code, output = sta_read(path, tmp_path)
    print(output)
    assert re.search(r"warning|error", output, re.I)


# simulations of the kit flop's own netlist at typ

@pytest.fixture(scope="module")
def kit_job(tmp_path_factory):
    print("kit flop: store the states at typ", flush=True)
    job = sequential.prepare(KIT_CELL, TYP, KIT_SPICE, 1.0, PDK_ROOT, tmp_path_factory.mktemp("kit_char"))
    flop.store(job.bench)
    return job


def bisect(job, kind, d_rises, data_slew, clock_slew, bounds, runs=12):
    """A plain bisection of the push-out point within the bounds, with the product's own trials."""
    limit_reference = sequential.reference(job, clock_slew, sequential.reference_edge(kind, d_rises))
    search = flop.Search(limit_reference, 0.0, 0.0, runs=runs, bounds=bounds)
    while not search.done():
        margin = search.next()
        item = sequential.constraint_trial(kind, d_rises, margin, job.ramp(clock_slew), job.ramp(data_slew))
        found = sequential.trial(job, "bisection", f"bisect {kind} {margin * 1e12:.2f} ps", item)
        print(f"  bisection {len(search.points) + 1}: {margin * 1e12:.2f} ps, clock to Q "
              f"{'none' if found.delay is None else f'{found.delay * 1e12:.2f} ps'}", flush=True)
        search.points.append(flop.Point(margin, found.delay))
    return search


@kit_group
def test_setup_entry_agrees_with_a_bisection_of_12_runs(kit_job):
    kind, slew = "setup_rising", SLEWS[0]
    print("setup D rise at 18.6 ps data and clock slew: the entry's search", flush=True)
    searched = sequential.entry(kit_job, kind, True, slew, slew, sequential.first_guess(kit_job, kind, True),
                                sequential.FIRST_STEP)
    value, (low, high) = searched.result()
    print(f"  entry {value * 1e12:.2f} ps in {len(searched.points)} runs, bracket {low * 1e12:.2f} to "
          f"{high * 1e12:.2f} ps", flush=True)
    bisected = bisect(kit_job, kind, True, slew, slew, (0.0, 400e-12))
    fail, passing = bisected.bracket()
    print(f"  bisection {fail * 1e12:.2f} to {passing * 1e12:.2f} ps")
    assert len(searched.points) <= sequential.SEARCH_RUNS
    assert 0.0 < fail < passing < 400e-12
    assert abs(value - passing) <= 2e-12
    assert value > fail


@kit_group
def test_session_trial_gives_the_same_edge_as_a_deck_of_its_own(kit_job):
    kind, d_rises, clock_slew, data_slew = "hold_rising", False, SLEWS[1], SLEWS[0]
    limit = sequential.reference(kit_job, clock_slew, sequential.reference_edge(kind, d_rises)) * (1 + flop.PUSH_OUT)
    session = sequential.open_session(kit_job, sequential.constraint_state(kind, d_rises), "session test")
    outcomes = []
    try:
        for margin in (60e-12, -20e-12, -150e-12):
            item = sequential.constraint_trial(kind, d_rises, margin, kit_job.ramp(clock_slew), kit_job.ramp(data_slew),
                                               limit + sequential.CONSTRAINT_SETTLE)
            alone = sequential.trial(kit_job, "test", f"alone, {margin * 1e12:.0f} ps", item)
            batched = sequential.trial(kit_job, "test", f"session, {margin * 1e12:.0f} ps", item, session=session)
            print(f"{margin * 1e12:+.0f} ps: alone {alone}, in the session {batched}")
            assert (alone.delay is None) == (batched.delay is None)
            if alone.delay is not None:
                assert batched.delay == pytest.approx(alone.delay, abs=0.01e-12)
            assert batched.q_final == pytest.approx(alone.q_final, abs=1e-4)
            outcomes.append(alone.delay is not None and alone.delay <= limit)
    finally:
        session.close()
    print(f"passes at 60, -20 and -150 ps: {outcomes}")
    assert outcomes[0] and not outcomes[-1]


def kit_hold(edge, row, column):
    """One entry of the kit Liberty's hold_rising table of sg13g2_dfrbp_1, in s (row: data slew, column: clock)."""
    text = KIT_LIBERTY.read_text()
    cell = text[text.index("cell (sg13g2_dfrbp_1)"):]
    pin = cell[cell.index("pin (D)"):]
    timing = pin[pin.index("timing_type : hold_rising;"):]
    table = timing[timing.index(f"{edge}_constraint"):]
    values = re.search(r"values\s*\((.*?)\);", table, re.S).group(1)
    rows = [[float(word) for word in line.split(",")] for line in re.findall(r'"([^"]*)"', values)]
    return rows[row][column] * 1e-9


# The kit table's rows and columns run over 18.6, 516, 1263 and 2507 ps.
HOLDS = {
    "negative": (True, 0, 0, ("rise", 0, 0)),       # kit -56.2 ps
    "positive": (False, 0, 3, ("fall", 0, 2)),      # kit +134.7 ps
}


@kit_group
@pytest.mark.parametrize("sign", sorted(HOLDS))
def test_hold_entry_keeps_its_sign_and_fails_3_ps_short(kit_job, sign):
    d_rises, row, column, kit_place = HOLDS[sign]
    kind = "hold_rising"
    data_slew, clock_slew = SLEWS[CONSTRAINT_DATA[row]], SLEWS[CONSTRAINT_CLOCK[column]]
    kit = kit_hold(*kit_place)
    label = f"hold D {'rise' if d_rises else 'fall'} at data slew {data_slew * 1e12:.1f} ps, clock slew " \
            f"{clock_slew * 1e12:.1f} ps"
    print(f"{label}: the kit Liberty gives {kit * 1e12:.1f} ps", flush=True)
    assert (kit < 0) == (sign == "negative")

    searched = sequential.entry(kit_job, kind, d_rises, data_slew, clock_slew, 0.0, sequential.FIRST_STEP)
    value, (low, high) = searched.result()
    hold = sequential.pessimistic(value)
    print(f"  entry {hold * 1e12:.1f} ps in {len(searched.points)} runs, bracket {low * 1e12:.2f} to "
          f"{high * 1e12:.2f} ps", flush=True)
    assert (hold < 0) == (sign == "negative")

    # capture at the entry, and lose it 3 ps short of it
    limit = sequential.reference(kit_job, clock_slew, sequential.reference_edge(kind, d_rises)) * (1 + flop.PUSH_OUT)
    edges = {}
    for margin in (hold, hold - 3e-12):
        item = sequential.constraint_trial(kind, d_rises, margin, kit_job.ramp(clock_slew), kit_job.ramp(data_slew))
        edges[margin] = sequential.trial(kit_job, "check", f"{label}, {margin * 1e12:.1f} ps", item)
        delay = edges[margin].delay
        print(f"  {margin * 1e12:.1f} ps: clock to Q {'none' if delay is None else f'{delay * 1e12:.2f} ps'}, "
              f"limit {limit * 1e12:.2f} ps", flush=True)
    assert flop.Point(hold, edges[hold].delay).passes(limit)
    assert not flop.Point(hold - 3e-12, edges[hold - 3e-12].delay).passes(limit)


@pytest.fixture(scope="module")
def separate_clock_to_q(tmp_path_factory):
    """Clock-to-Q of the kit flop from a bench of its own, at 96.6 ps and 23.4 fF: (rise, fall)."""
    print("kit flop: the timing bench's own clock-to-Q", flush=True)
    side = flop.side(KIT_SPICE, flop.KIT_FLOP, "r")
    bench = flop.Bench([side], [KIT_SPICE], flop.header(TYP, PDK_ROOT), TYP.vdd,
                       tmp_path_factory.mktemp("kit_clock_to_q"), PDK_ROOT)
    flop.store(bench)
    return flop.clock_to_q(bench)["r"]


@kit_group
@pytest.mark.parametrize("q_rises", [True, False])
def test_clock_row_entry_agrees_with_a_separate_transient(kit_job, separate_clock_to_q, q_rises):
    assert kit_job.slews[1] == pytest.approx(flop.SLEW) and kit_job.loads[1] == pytest.approx(flop.LOAD)

    # the first two loads keep load index 1 and spare the long runs of the heavy loads
    points = sequential.clock_row(replace(kit_job, loads=kit_job.loads[:2]), q_rises, 1)
    table = points[1].delay
    separate = separate_clock_to_q[0 if q_rises else 1]
    print(f"clock to Q {'rise' if q_rises else 'fall'} at 96.6 ps, 23.4 fF: table {table * 1e12:.2f} ps, "
          f"separate bench {separate * 1e12:.2f} ps")
    assert table == pytest.approx(separate, rel=0.01)


# Hand C V^2 of the clock nodes of sg13g2_dfrbp_1, widths from its schematic netlist in the kit
CLK_GATE_UM = 0.74 + 1.12                               # XN2, XP2
CLKNEG_GATE_UM = 0.42 + 0.42 + 0.74 + 0.42 + 1.12 + 1.0     # XN10, XN4, XN3, XP6, XP3, XP9
CLKPOS_GATE_UM = 0.42 + 0.74 + 0.42 + 0.42              # XN5, XN9, XP11, XP4
CLKNEG_DRAIN_UM = 0.74 + 1.12                           # XN2, XP2
CLKPOS_DRAIN_UM = 0.74 + 1.12                           # XN3, XP3

# Gate capacitance per um is the kit typ Liberty's sg13g2_inv_1 pin A capacitance (2.86745 fF)
# over that inverter's gate width (XN0 0.74 um and XP0 1.12 um).
INVERTER_INPUT_F = 2.86745e-15
INVERTER_GATE_UM = 0.74 + 1.12
GATE_F_PER_UM = INVERTER_INPUT_F / INVERTER_GATE_UM

# Drain capacitance per um is the zero-bias junction of the kit's 0.34 um long drains, from the lv MOS
# model cards: cjorbot times the drain length, cjorsti times ps over w and cjorgat, which gives
# 0.44 fF/um for the nmos and 0.40 fF/um for the pmos. Bias and overlap are left out.
DRAIN_F_PER_UM = 0.42e-15

CLOCK_HAND_F = (CLK_GATE_UM + CLKNEG_GATE_UM + CLKPOS_GATE_UM) * GATE_F_PER_UM \
    + (CLKNEG_DRAIN_UM + CLKPOS_DRAIN_UM) * DRAIN_F_PER_UM


def gate_and_drain_widths(node):
    """Gate and drain or source width in um on one node of the kit flop's netlist."""
    text = KIT_SPICE.read_text()
    body = re.search(r"\.subckt sg13g2_dfrbp_1 .*?\n(.*?)\.ends", text, re.S).group(1)
    gate = drain = 0.0
    for line in body.splitlines():
        words = line.split()
        number, unit = re.search(r"\bw=([\d.]+)([nu])", line).groups()
        width = float(number) * {"n": 1e-3, "u": 1.0}[unit]
        gate += width if words[2] == node else 0.0
        drain += width if node in (words[1], words[3]) else 0.0
    return gate, drain


@pytest.mark.parametrize("node, gate, drain", [("CLK", CLK_GATE_UM, 0.0), ("clkneg", CLKNEG_GATE_UM, CLKNEG_DRAIN_UM),
                                               ("clkpos", CLKPOS_GATE_UM, CLKPOS_DRAIN_UM)])
def test_hand_widths_match_the_kit_netlist(node, gate, drain):
    found = gate_and_drain_widths(node)
    print(f"{node}: gate {found[0]:.2f} um, drain {found[1]:.2f} um")
    assert found == pytest.approx((gate, drain))


@kit_group
@pytest.mark.parametrize("q", [0, 1])
def test_clock_energy_is_near_the_hand_cv2_of_the_clock_nodes(kit_job, q):
    vdd = TYP.vdd

    # the first two slews keep slew index 1 and spare the long runs of the slow ramps
    rises, falls = sequential.energy_run(replace(kit_job, slews=kit_job.slews[:2]), "CLK", q)
    pin = np.mean(sequential.capacitance_run(kit_job, q)["CLK"])
    measured = rises[1] + falls[1] + pin * vdd ** 2
    hand = CLOCK_HAND_F * vdd ** 2
    print(f"D = Q = {q}: supply {rises[1] * 1e15:.2f} fJ rise, {falls[1] * 1e15:.2f} fJ fall, CLK pin "
          f"{pin * 1e15:.2f} fF, {measured * 1e15:.2f} fJ in all; hand {CLOCK_HAND_F * 1e15:.2f} fF, "
          f"{hand * 1e15:.2f} fJ, ratio {measured / hand:.3f}")
    assert hand / 1.5 <= measured <= hand * 1.5
