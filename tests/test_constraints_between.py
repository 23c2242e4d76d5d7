"""Flip-flop constraints between their index points, against a bisection of the extracted cell"""

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

from rutile.build import generate
from rutile.char import decks
from rutile.char.characterise import extract
from rutile.char.runs import FATAL, environment, spiceinit
from rutile.libread import read_library
from rutile.schem import subckt_ports

from meas_log import read_measures as measures_in

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELL = "rut_tmrdff_1"

# sign-off's arcs limit: 5% or 2 ps, whichever is larger
SHARE, FLOOR_S = 0.05, 2e-12

# The characterisation guide's constraint: the margin at which clock-to-Q has
# grown by 10% over its value with D long settled; Q must also end within 10%
# of its rail.
PUSH_OUT = 0.10
RAIL_SHARE = 0.10

# Bisection from a fixed bracket, independent of the characteriser's search.
CLOSE = 0.4e-12
BRACKET = {"hold_rising": (-200e-12, 300e-12), "setup_rising": (-100e-12, 400e-12)}

# Each deck writes its state with a first clock pulse, moves D to its level
# before the measured edge, and clocks it. The first pulse and the moves to a
# settled level take fast ramps.
LOAD = 23.4e-15
FAST_RAMP = 30e-12
FIRST_RISE, FIRST_FALL = 0.1e-9, 0.4e-9
SETTLE_MOVE = 0.6e-9
MEASURED_EDGE = 1.8e-9
WINDOW = 1.3e-9
MAX_STEP = 2e-12

MEASURES = ("before", "clock", "q", "final")

# ngspice reports a when-measure that finds no crossing as an error; for q that
# is a failed capture, which the final level then tells.
NO_CROSSING = re.compile(r"measure\s+q\s+when\(WHEN\)\s*:\s*out of interval", re.I)
RUN_LIMIT_S = 600


class ConstraintError(Exception):
    """A run lacks a figure, the bracket does not hold, or Liberty misses the bisection."""


@dataclass(frozen=True)
class Case:
    corner: str
    kind: str               # setup_rising or hold_rising
    d_rises: bool
    data_ns: float
    clock_ns: float

    @property
    def table(self) -> str:
        return "rise_constraint" if self.d_rises else "fall_constraint"

    @property
    def new(self) -> int:
        """The level D takes: before the clock for setup, after it for hold."""
        return 1 if self.d_rises else 0

    @property
    def q_end(self) -> int:
        """Setup captures the new level; hold captures the level D leaves."""
        return self.new if self.kind == "setup_rising" else 1 - self.new

    @property
    def name(self) -> str:
        return (f"{self.corner} {self.kind} {self.table} at D {self.data_ns * 1e3:g} ps, "
                f"CLK {self.clock_ns * 1e3:g} ps")


CASES = [
    Case("typ", "hold_rising", False, 0.0186, 0.3294),
    Case("slow", "hold_rising", False, 0.0186, 0.3294),
    Case("typ", "setup_rising", False, 0.0966, 0.0966),
    Case("slow", "hold_rising", True, 0.0186, 0.3294),
    Case("typ", "setup_rising", False, 0.0186, 0.1548),
]


def corner_of(word: str) -> decks.Corner:
    return decks.pick(decks.corners(ROOT / "signoff" / "rutile.limits.toml"), word)[0]


def ramp(slew_ns: float) -> float:
    """A straight ramp whose 20% to 80% time is the slew."""
    return slew_ns * 1e-9 / 0.6


def pwl(name: str, net: str, points: list) -> str:
    return f"v{name} {net} 0 pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def bench(case: Case, margin: float | None, corner: decks.Corner, netlist: Path, ports: list) -> tuple[str, float]:
    """One clock edge with D moving margin before it (setup) or after it (hold); None keeps D settled.

    Returns the deck and the time at which the measured clock edge starts.
    """
    vdd = corner.vdd
    clock_ramp, data_ramp = ramp(case.clock_ns), ramp(case.data_ns)
    middle = MEASURED_EDGE + clock_ramp / 2
    stop = middle + clock_ramp / 2 + WINDOW
    q_start = 1 - case.q_end
    before = q_start                            # D level written by the first pulse
    settled = case.new if case.kind == "setup_rising" else 1 - case.new
    clock = [(0, 0), (FIRST_RISE, 0), (FIRST_RISE + FAST_RAMP, vdd), (FIRST_FALL, vdd),
             (FIRST_FALL + FAST_RAMP, 0), (middle - clock_ramp / 2, 0), (middle + clock_ramp / 2, vdd)]
    data = [(0, before * vdd)]
    if case.kind == "setup_rising":
        # D takes its new level long before the edge in the reference, margin before it otherwise
        moved = SETTLE_MOVE if margin is None else middle - margin
        ramp_d = FAST_RAMP if margin is None else data_ramp
        data += [(moved - ramp_d / 2, before * vdd), (moved + ramp_d / 2, settled * vdd)]
    else:
        # D takes the level to be held, then leaves it margin after the edge
        data += [(SETTLE_MOVE, before * vdd), (SETTLE_MOVE + FAST_RAMP, settled * vdd)]
        if margin is not None:
            moved = middle + margin
            data += [(moved - data_ramp / 2, settled * vdd), (moved + data_ramp / 2, case.new * vdd)]
    times = [t for t, _ in data]
    if times != sorted(times) or times[-1] > stop:
        raise ConstraintError(f"{case.name}: D at {margin!r} s does not fit the deck")
    sense = "rise" if case.q_end else "fall"
    lines = [f"* {case.name}, margin {'none' if margin is None else f'{margin * 1e12:.2f} ps'}",
             *decks.models(corner, PDK_ROOT), f".include {netlist}", decks.OPTIONS,
             f"xdut {' '.join(ports)} {CELL}", f"vvdd VDD 0 {vdd:g}", "vvss VSS 0 0",
             pwl("clk", "CLK", clock), pwl("d", "D", data), f"cload Q 0 {LOAD:g}",
             f".meas tran before find v(Q) at={middle - clock_ramp / 2:.6g}",
             f".meas tran clock when v(CLK)={vdd / 2:g} rise=2",
             f".meas tran q when v(Q)={vdd / 2:g} {sense}=last",
             f".meas tran final find v(Q) at={stop:.6g}",
             ".control", "set num_threads=1", f"tran 1p {stop + 10e-12:.6g} 0 {MAX_STEP:g}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", middle


def run_deck(text: str, folder: Path) -> str:
    """One ngspice run in its folder; its log, after any fatal line but q's missing crossing has failed it."""
    folder.mkdir(parents=True)
    shutil.copy(spiceinit(PDK_ROOT), folder / ".spiceinit")
    (folder / "deck.sp").write_text(text)
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise ConstraintError("ngspice is not on PATH")
    done = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, env=environment(PDK_ROOT), capture_output=True,
                          text=True, timeout=RUN_LIMIT_S)
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    return checked(log, done.returncode, folder)


def checked(log: str, code: int, folder: Path) -> str:
    if code != 0:
        raise ConstraintError(f"ngspice exited with {code} (see {folder}/ngspice.log)")
    bad = [line.strip() for line in log.splitlines() if FATAL.search(line) and not NO_CROSSING.search(line)]
    if bad:
        raise ConstraintError(f"{bad[0]} (see {folder}/ngspice.log)")
    return log


def read_measures(log: str) -> dict:
    """Every measure that ngspice printed; a missing q is left out, a missing other measure fails."""
    return measures_in(log, MEASURES, ConstraintError, optional=("q",))


def clock_to_q(case: Case, found: dict, vdd: float) -> float | None:
    """Clock-to-Q of the measured edge, or None where Q ends away from the level it should capture."""
    q_start = 1 - case.q_end
    if abs(found["before"] - q_start * vdd) > RAIL_SHARE * vdd:
        raise ConstraintError(f"Q is at {found['before']:.4g} V before the edge, not at the written {q_start}")
    if abs(found["final"] - case.q_end * vdd) > RAIL_SHARE * vdd:
        return None
    if "q" not in found:
        raise ConstraintError(f"Q ends at {found['final']:.4g} V but never crosses VDD/2")
    return found["q"] - found["clock"]


def passes(delay: float | None, reference: float) -> bool:
    return delay is not None and delay <= reference * (1 + PUSH_OUT)


def bisect(trial, low: float, high: float, close: float = CLOSE) -> tuple[float, int]:
    """The smallest passing margin within close, from a bracket whose low end fails and high end passes."""
    runs = 2
    if trial(low):
        raise ConstraintError(f"the bracket's low end {low * 1e12:.1f} ps passes")
    if not trial(high):
        raise ConstraintError(f"the bracket's high end {high * 1e12:.1f} ps fails")
    while high - low > close:
        middle = (low + high) / 2
        runs += 1
        if trial(middle):
            high = middle
        else:
            low = middle
    return high, runs


def judge(simulated: float, entry: float):
    limit = max(SHARE * abs(simulated), FLOOR_S)
    if abs(entry - simulated) > limit:
        raise ConstraintError(f"Liberty gives {entry * 1e12:.2f} ps against {simulated * 1e12:.2f} ps in ngspice, "
                              f"{(entry - simulated) * 1e12:+.2f} ps, past {limit * 1e12:.2f} ps")


def entry(case: Case) -> float:
    """The committed Liberty at the case's slews, linear between entries as OpenSTA reads it."""
    corner = corner_of(case.corner)
    cell = read_library(ROOT / "lib" / f"rutile_{corner.name}.lib").cells[CELL]
    table = cell.timing("D", case.kind, "CLK").table(case.table)
    return table.lookup(constrained_pin_transition=case.data_ns, related_pin_transition=case.clock_ns) * 1e-9


# the reader, the judge and the bisection

LOG = """before = 1.19e+00
clock =  2.07e-09
q = 2.39e-09
final              =  1.0e-03
"""

HOLD = Case("typ", "hold_rising", True, 0.0186, 0.3294)       # Q falls: captures 0, D then rises


def test_reader_takes_every_measure():
    found = read_measures(LOG)
    assert clock_to_q(HOLD, found, 1.2) == pytest.approx(320e-12)


@pytest.mark.parametrize("case", ["missing", "garbled", "empty"])
def test_missing_or_garbled_log_fails(case):
    text = {"missing": LOG.replace("final", "fina"), "garbled": LOG.replace("2.07e-09", "2.0Z7e-09"), "empty": ""}
    print(f"a {case} log")
    with pytest.raises(ConstraintError):
        read_measures(text[case])


def test_log_with_a_fatal_line_fails_but_q_without_a_crossing_does_not(tmp_path):
    missing_q = "Error: measure  q  when(WHEN) : out of interval\n"
    assert checked(missing_q + LOG, 0, tmp_path) == missing_q + LOG
    for bad in ("Error: measure  clock  when(WHEN) : out of interval\n", "doAnalyses: TRAN:  Timestep too small\n"):
        with pytest.raises(ConstraintError):
            checked(bad + LOG, 0, tmp_path)
    with pytest.raises(ConstraintError, match="exited with 1"):
        checked(LOG, 1, tmp_path)


def test_q_that_ends_at_its_level_without_crossing_fails():
    found = read_measures(LOG.replace("q = 2.39e-09\n", ""))
    with pytest.raises(ConstraintError, match="never crosses"):
        clock_to_q(HOLD, found, 1.2)


def test_q_that_ends_at_the_wrong_level_is_a_failed_capture():
    found = read_measures(LOG.replace("final              =  1.0e-03", "final = 1.15"))
    assert clock_to_q(HOLD, found, 1.2) is None
    assert not passes(None, 300e-12)


def test_state_not_written_before_the_edge_fails():
    found = read_measures(LOG.replace("before = 1.19e+00", "before = 0.5"))
    with pytest.raises(ConstraintError, match="before the edge"):
        clock_to_q(HOLD, found, 1.2)


@pytest.mark.parametrize("delay, expected", [(330e-12, True), (330.1e-12, False)])
def test_push_out_limit_is_10_percent(delay, expected):
    assert passes(delay, 300e-12) is expected


@pytest.mark.parametrize("simulated, offset", [(60e-12, 3.05e-12), (60e-12, -3.05e-12), (-12e-12, 2.05e-12),
                                               (-12e-12, -2.05e-12), (-60e-12, 3.05e-12)])
def test_entry_just_past_the_limit_fails(simulated, offset):
    print(f"{simulated * 1e12:g} ps simulated, entry {offset * 1e12:+.2f} ps off fails, 0.95 of that passes")
    with pytest.raises(ConstraintError, match="past"):
        judge(simulated, simulated + offset)
    judge(simulated, simulated + 0.95 * offset)


@pytest.mark.parametrize("threshold", [-123.4e-12, 61.0e-12, 299.9e-12])
def test_bisection_closes_on_the_threshold_from_the_passing_side(threshold):
    tried = []

    def trial(margin):
        tried.append(margin)
        return margin >= threshold

    found, runs = bisect(trial, *BRACKET["hold_rising"])
    assert threshold <= found <= threshold + CLOSE
    assert runs == len(tried) == 13


@pytest.mark.parametrize("threshold, message", [(-250e-12, "low end"), (350e-12, "high end")])
def test_bracket_that_does_not_hold_fails(threshold, message):
    with pytest.raises(ConstraintError, match=message):
        bisect(lambda margin: margin >= threshold, *BRACKET["hold_rising"])


@pytest.mark.parametrize("case", [HOLD, CASES[0], CASES[2]], ids=["hold D rise", "hold D fall", "setup D fall"])
def test_deck_moves_d_on_the_side_of_its_kind(case):
    corner = corner_of("typ")
    text, middle = bench(case, 50e-12, corner, Path("flop.spice"), ["CLK", "D", "Q", "VDD", "VSS"])
    points = [float(word) for word in text.split("vd D 0 pwl(")[1].split(")")[0].split()]
    times, levels = points[0::2], points[1::2]
    moved = (times[-2] + times[-1]) / 2
    assert moved == pytest.approx(middle + (50e-12 if case.kind == "hold_rising" else -50e-12))
    assert levels[-1] == case.new * corner.vdd
    assert levels[-2] == (1 - case.new) * corner.vdd


# the cases

@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    root = tmp_path_factory.mktemp("constraints")
    for folder in ("templates", "xschem", "signoff"):
        shutil.copytree(ROOT / folder, root / folder)
    print(f"generating {CELL} under {root}")
    generate(CELL, None, root)
    return extract(root, [CELL])[CELL]


def search(case: Case, corner: decks.Corner, netlist: Path, folder: Path) -> tuple[float, int]:
    ports = subckt_ports(netlist.read_text(), CELL)
    count = iter(range(10 ** 6))

    def delay(margin):
        text, _ = bench(case, margin, corner, netlist, ports)
        return clock_to_q(case, read_measures(run_deck(text, folder / f"run{next(count)}")), corner.vdd)

    reference = delay(None)
    if reference is None:
        raise ConstraintError(f"{case.name}: with D settled, Q does not capture")
    print(f"{case.name}: clock-to-Q with D settled {reference * 1e12:.2f} ps")
    found, runs = bisect(lambda margin: passes(delay(margin), reference), *BRACKET[case.kind])
    return found, runs + 1


# A listed miss that the characteriser's own check also reports (design review C3).
MISSES = {CASES[4]: "listed miss: between the clock slews 96.6 and 213 ps, setup with D falling is about 2.3 ps "
                    "pessimistic at typ"}

# The cases carry no xdist group, so that they spread over the pytest workers;
# each worker that takes one builds and extracts the flop once.
@pytest.mark.parametrize("case", [pytest.param(case, marks=pytest.mark.xfail(strict=True, reason=MISSES[case]))
                                  if case in MISSES else case for case in CASES], ids=[case.name for case in CASES])
def test_constraint_between_its_points(extracted, tmp_path, case):
    corner = corner_of(case.corner)
    simulated, runs = search(case, corner, extracted, tmp_path)
    committed = entry(case)
    print(f"{case.name}: ngspice {simulated * 1e12:.2f} ps in {runs} runs, Liberty {committed * 1e12:.2f} ps")
    judge(simulated, committed)
