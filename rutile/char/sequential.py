"""Flip-flop characterisation"""

from __future__ import annotations

import math
import re
import threading
from concurrent.futures import Future, ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from rutile.char import decks, grid
from rutile.char.measure import MeasureError, Thresholds, crossing, edge, integral, read_wrdata, value_at
from rutile.char.records import Arc, PinCap
from rutile.char.runs import workers
from rutile.char.session import Session, SessionError
from rutile.errors import RutileError
from rutile.studies import flop

THRESHOLDS = Thresholds()

# The timing benches' step cap (5 ps), deck limit (3 ns) and window after the
# last clock edge (1.3 ns) hold for every flop deck here too.
STEP_MAX, DECK_MAX, EDGE_WINDOW = flop.STEP_MAX, flop.DECK_MAX, flop.EDGE_WINDOW

# The first ramp of a deck starts here, after the stored state's operating point.
LEAD = 20e-12

# A clock-to-Q point runs until Q has settled within 2% of its rail, which
# takes about 18 ns/pF of load at the slow corner.
SETTLE_BASE = 0.8e-9
SETTLE_PER_FARAD = 1.8e4

# Constraint entries: the point where clock-to-Q has grown by 10%, found in
# at most eight runs, each entry started from its neighbour in data slew.
SEARCH_RUNS = 8
SLEW_SLOPE = 0.3

# Constraint points between grid points: two runs each, at the ends of the band
# that interpolation may miss by; a point that misses is searched on for its figure.
# Growth adds no point to an axis that holds this many or more, and a session
# takes CHECK_BATCH check points.
CONSTRAINT_MOST = 8
CHECK_BATCH = 8

# Setup falls and hold grows by about 0.1 ps per ps of clock slew. Where two
# entries lie before it on its axis, an entry starts from the line through them
# instead, with a smaller step.
CLOCK_SLOPE = 0.1
FIRST_STEP = 20e-12
NEXT_STEP = 10e-12
LINE_STEP = 5e-12

# A constraint trial runs until Q has had 0.3 ns past its 10% limit to settle;
# a later Q fails the trial either way.
CONSTRAINT_SETTLE = 0.3e-9
ROUNDING = 0.1e-12

# Constraint and pulse-width decks drive the second load.
CONSTRAINT_LOAD = 1
PULSE_GUESS = 120e-12
PULSE_STEP = 40e-12
PULSE_NEXT_STEP = 10e-12

# The D-toggling and clock energy decks hold each level this long past the ramp.
ENERGY_HOLD = 0.6e-9

# The clock of a D-toggling deck with CLK high rises at this slew index first.
ENERGY_CLOCK_SLEW = 1
ENERGY_CLOCK_SETTLE = 0.6e-9

# State runs for leakage: CLK rises, D flips, CLK falls, D flips back. Each
# state is sampled once Q has settled at the slow corner.
LEAK_EDGES = (50e-12, 1.05e-9, 2.05e-9, 3.05e-9)
LEAK_SAMPLE = 0.8e-9


class SequentialError(RutileError):
    """A flip-flop run can't be set up or gave no figure."""


@dataclass
class Constraint:
    kind: str                       # setup_rising or hold_rising
    data_slews: list                # s
    clock_slews: list               # s
    rise: np.ndarray                # s, D rising, data slew by clock slew
    fall: np.ndarray
    runs: dict = field(default_factory=dict)    # (edge, i, j) -> (runs, bracket width in s)

    def values(self, d_rises: bool) -> np.ndarray:
        return self.rise if d_rises else self.fall


@dataclass(frozen=True)
class Check:
    """One constraint point between the grid points: in its band, or missed with its searched figure."""
    kind: str
    d_rises: bool
    data_slew: float                # s
    clock_slew: float
    interpolated: float             # s
    band: tuple                     # s, the simulated figures that interpolation does not miss
    missed: bool
    simulated: float | None = None  # s, searched where the point misses
    runs: int = 0

    @property
    def table(self) -> str:
        return f"{self.kind} D {'rise' if self.d_rises else 'fall'}"

    def miss(self) -> grid.Miss:
        """As a grid miss, data slew for slew and clock slew for load."""
        if self.simulated is None:
            raise SequentialError(f"{self.table} at {self.data_slew * 1e12:.1f} ps, {self.clock_slew * 1e12:.1f} ps "
                                  "has no searched figure")
        return grid.Miss(self.table, self.data_slew, self.clock_slew, self.simulated, self.interpolated)


@dataclass
class Power:
    when: dict                      # pin -> level
    rise: np.ndarray                # J, one entry a slew
    fall: np.ndarray


@dataclass
class FlopResult:
    cell: object
    corner: decks.Corner
    area_um2: float
    inputs: list
    loads: list                     # F
    slews: list                     # s
    arcs: list = field(default_factory=list)
    capacitance: dict = field(default_factory=dict)
    leakage: list = field(default_factory=list)         # ({CLK, D, Q}, W)
    constraints: list = field(default_factory=list)
    pulse: dict = field(default_factory=dict)           # high, low -> s, one a pulse slew
    pulse_slews: list = field(default_factory=list)     # s
    power: dict = field(default_factory=dict)           # pin -> [Power]
    cost: dict = field(default_factory=dict)            # part -> [runs, CPU s]
    checks: list = field(default_factory=list)          # Check, of the last round
    rounds: list = field(default_factory=list)          # (data slews, clock slews, checked, missed, runs, CPU s)


@dataclass
class FlopJob:
    cell: object
    corner: decks.Corner
    netlist: Path
    area_um2: float
    slews: list                     # s, 20% to 80%
    loads: list                     # F
    bench: flop.Bench
    side: flop.Side
    data_slews: list = field(default_factory=list)      # s, the constraint index
    clock_slews: list = field(default_factory=list)
    result: FlopResult = None
    references: dict = field(default_factory=dict)
    lock: threading.Lock = field(default_factory=threading.Lock)
    key_locks: dict = field(default_factory=dict)

    @property
    def vdd(self) -> float:
        return self.corner.vdd

    def ramp(self, slew: float) -> float:
        return decks.ramp(slew, THRESHOLDS)

    def net(self, name: str) -> str:
        return self.side.net(name)


def budget(data_slews: list, clock_slews: list) -> int:
    """Runs that the constraint tables of one corner may take over an index."""
    return 2 * 2 * len(data_slews) * len(clock_slews) * SEARCH_RUNS


def constraint_slews(slews: list, data_ns: list = (), clock_ns: list = ()) -> tuple[list, list]:
    """The data and clock slews of the constraint tables: the base points of the delay index and the cell's own.

    The cell's points must lie inside the base range, because the decks stop at its largest slew.
    """
    data = [slews[i] for i in decks.CONSTRAINT_DATA]
    clock = [slews[i] for i in decks.CONSTRAINT_CLOCK]
    found = []
    for base, extra, word in ((data, data_ns, "data"), (clock, clock_ns, "clock")):
        points = [value * 1e-9 for value in extra]
        outside = [value for value in points if not base[0] < value < base[-1]]
        if outside:
            raise SequentialError(f"the {word} slews {', '.join(f'{v * 1e12:.1f}' for v in outside)} ps lie outside "
                                  f"the constraint range, {base[0] * 1e12:.1f} to {base[-1] * 1e12:.1f} ps")
        merged = sorted(set(base) | set(points))
        if any(np.isclose(a, b, rtol=1e-6, atol=0) for a, b in zip(merged, merged[1:])):
            raise SequentialError(f"the {word} slews of the constraint index repeat a point")
        found.append(merged)
    return found[0], found[1]


def prepare(cell, corner: decks.Corner, netlist: Path, area: float, pdk_root: Path, folder: Path) -> FlopJob:
    """A job for one corner, before its stored states are written; a cell without CLK, D and Q stops here."""
    if cell.ff != {"clocked_on": "CLK", "next_state": "D"} or list(cell.functions) != ["Q"]:
        raise SequentialError(f"{cell.name}: the flip-flop benches drive CLK and D and read Q, and this cell "
                              f"has clocked_on {cell.ff.get('clocked_on')}, next_state {cell.ff.get('next_state')} "
                              f"and outputs {', '.join(cell.functions)}")
    try:
        side = flop.side(netlist, cell.name, "r")
    except flop.FlopError as error:
        raise SequentialError(str(error)) from None
    # the kit flop's reset is tied off and its Q_N left open, as in the timing benches
    extra = [port for port in side.ports if port not in ("CLK", "D", "Q", "VDD", "VSS", *flop.TIED_HIGH, *flop.OPEN)]
    if extra:
        raise SequentialError(f"{cell.name}: no rule for port {', '.join(extra)}")
    slews_ns, loads_pf = decks.kit_indices(pdk_root, corner)
    bench = flop.Bench([side], [netlist], flop.header(corner, pdk_root), corner.vdd, folder, pdk_root)
    slews = [s * 1e-9 for s in slews_ns]
    data_slews, clock_slews = constraint_slews(slews, cell.constraint_data_ns, cell.constraint_clock_ns)
    job = FlopJob(cell, corner, netlist, area, slews, [c * 1e-12 * cell.drive for c in loads_pf], bench, side,
                  data_slews, clock_slews)
    job.result = FlopResult(cell, corner, area, ["CLK", "D"], job.loads, job.slews)
    return job


def count(job: FlopJob, part: str, runs: int, cpu: float):
    with job.lock:
        entry = job.result.cost.setdefault(part, [0, 0.0])
        entry[0] += runs
        entry[1] += cpu


def run(job: FlopJob, part: str, name: str, text: str, stop: float):
    try:
        found = job.bench.run(f"{job.corner.short} {name}", text, stop)
    except flop.FlopError as error:
        raise SequentialError(f"{job.cell.name} at {job.corner.name}: {error}") from None
    count(job, part, 1, found.cpu_seconds)
    return found


def stored(job: FlopJob, state: tuple) -> list:
    """The .ic lines of a stored state (Q, D)."""
    try:
        return job.bench.states[state]["r"]
    except KeyError:
        raise SequentialError(f"{job.cell.name} at {job.corner.name}: no stored state (Q, D) = {state}") from None


# decks

def deck(job: FlopJob, title: str, body: list, control: list, load: float = 0.0, integrator: bool = True,
         session: bool = False) -> str:
    """The flop with its supply, a load on Q and the supply charge integrator, then the control lines.

    The integrator has no DC path, so an operating-point deck leaves it out. A
    session's deck does not quit, so that it takes commands after it is read.
    """
    charge = ["fcharge charge 0 vvdd 1", f"ccharge charge 0 {decks.CHARGE_FARAD:g}", ".ic v(charge)=0"]
    lines = [f"* {job.cell.name} at {job.corner.name}: {title}", job.bench.header.strip(),
             f".include {job.netlist}", decks.OPTIONS,
             f".param cload={load:.6g}",
             f"vvdd {job.net('VDD')} 0 {job.vdd:g}",
             f"cq {job.net('Q')} 0 {{cload}}",
             job.side.instance(),
             *(charge if integrator else []),
             *body,
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *control,
             *([] if session else ["quit"]), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def transient(stop: float, file: str, columns: list, load: float | None = None) -> list:
    lines = [f"alterparam cload = {load:.6g}"] if load is not None else []
    return lines + ["reset", f"tran 1p {stop:.6g} 0 {STEP_MAX:g}", f"wrdata {file} {' '.join(columns)}",
                    "destroy all"]


def ramp_points(start: float, end: float, middle: float, ramp_s: float) -> list:
    return [(middle - ramp_s / 2, start), (middle + ramp_s / 2, end)]


def wave(found, file: str, columns: list, stop: float) -> dict:
    try:
        return read_wrdata(found.folder / file, columns, stop)
    except MeasureError as error:
        raise SequentialError(f"{found.name}: {error} (see {found.folder})") from None


# clock-to-Q tables

def settle_stop(job: FlopJob, ramp_s: float, load: float) -> float:
    return flop.whole_ps(LEAD + ramp_s + SETTLE_BASE + load * SETTLE_PER_FARAD)


def clock_row(job: FlopJob, q_rises: bool, row: int) -> list:
    """One slew row of the clock-to-Q tables for one Q edge: an edge a load, from the stored state."""
    vdd, ramp_s = job.vdd, job.ramp(job.slews[row])
    state = (0, 1) if q_rises else (1, 0)
    body = [*stored(job, state),
            flop.ramp_source("clk_r", job.net("CLK"), [(0, 0), (LEAD, 0), (LEAD + ramp_s, vdd)]),
            f"vd_r {job.net('D')} 0 {state[1] * vdd:g}"]
    columns = [f"v({job.net('CLK')})", f"v({job.net('Q')})", "i(vvdd)", "v(charge)", f"i(vclk_r)"]
    control = []
    for column, load in enumerate(job.loads):
        control += transient(settle_stop(job, ramp_s, load), f"point{column}.txt", columns, load)
    edge_word = "rise" if q_rises else "fall"
    found = run(job, "clock-to-Q tables", f"clock to Q {edge_word} row {row}",
                deck(job, f"CLK to Q {edge_word} at slew {job.slews[row] * 1e12:.1f} ps", body, control), 0.0)

    points = []
    for column, load in enumerate(job.loads):
        stop = settle_stop(job, ramp_s, load)
        data = wave(found, f"point{column}.txt", columns, stop)
        try:
            points.append(edge(data, job.net("CLK"), job.net("Q"), "vvdd", vdd, (LEAD, float(data["time"][-1])),
                               True, q_rises, load, THRESHOLDS, decks.CHARGE_FARAD))
        except MeasureError as error:
            raise SequentialError(f"{found.name}, load {load * 1e15:.1f} fF: {error} (see {found.folder})") from None
    return points


def clock_tables(job: FlopJob, pool: ThreadPoolExecutor) -> list:
    """Futures of every row; clock_arc turns their points into the arc."""
    return [(q_rises, row, pool.submit(clock_row, job, q_rises, row))
            for q_rises in (True, False) for row in range(len(job.slews))]


def clock_arc(job: FlopJob, rows: list):
    shape = (len(job.slews), len(job.loads))
    tables = {key: np.zeros(shape) for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                                 "rise_energy", "fall_energy")}
    for q_rises, row, future in rows:
        edge_word = "rise" if q_rises else "fall"
        for column, point in enumerate(future.result()):
            tables[f"cell_{edge_word}"][row, column] = point.delay
            tables[f"{edge_word}_transition"][row, column] = point.slew
            tables[f"{edge_word}_energy"][row, column] = point.energy
    return Arc("CLK", "Q", "non_unate", tables["cell_rise"], tables["cell_fall"], tables["rise_transition"],
               tables["fall_transition"], tables["rise_energy"], tables["fall_energy"], "rising_edge")


# one clock edge with D moving near it

@dataclass
class Trial:
    state: tuple                    # (q, d) stored
    q_end: int
    clock_ramp: float
    clock_mid: float
    data_ramp: float | None = None
    data_mid: float | None = None
    window: float = EDGE_WINDOW     # s, after the clock edge's middle


def sources(job: FlopJob, name: str, item: Trial) -> tuple[list, list | None, float]:
    """The PWL points of CLK and D (None where D holds), and the stop time, of one trial."""
    vdd = job.vdd
    stop = flop.whole_ps(item.clock_mid + item.window)
    if stop > DECK_MAX:
        raise SequentialError(f"{name}: the deck would run {stop * 1e9:.2f} ns, past {DECK_MAX * 1e9:g} ns")
    clock = [(0, 0), *ramp_points(0, vdd, item.clock_mid, item.clock_ramp)]
    if item.data_mid is None:
        return clock, None, stop
    if item.data_mid - item.data_ramp / 2 < LEAD / 2:
        raise SequentialError(f"{name}: D would move before the run starts")
    d_start = item.state[1] * vdd
    return clock, [(0, d_start), *ramp_points(d_start, vdd - d_start, item.data_mid, item.data_ramp)], stop


def judge(job: FlopJob, name: str, item: Trial, data: dict, stop: float, folder: Path) -> flop.Edge:
    """Clock-to-Q of a trial's wave, or None in the delay where Q did not reach its level."""
    vdd = job.vdd
    time, q = data["time"], data[f"v({job.net('Q')})".lower()]
    final = value_at(time, q, stop)
    if abs(final - item.q_end * vdd) > flop.RAIL_SHARE * vdd:
        return flop.Edge(None, final)
    clock = crossing(time, data[f"v({job.net('CLK')})".lower()], vdd / 2, True, 0.0)
    try:
        output = crossing(time, q, vdd / 2, item.q_end == 1, clock - item.clock_ramp / 2)
    except MeasureError:
        raise SequentialError(f"{name}: Q ends at {final:.3g} V but never crosses VDD/2 (see {folder})") from None
    return flop.Edge(output - clock, final)


def trial(job: FlopJob, part: str, name: str, item: Trial, session: TrialSession | None = None) -> flop.Edge:
    """Clock-to-Q of one edge, in a deck of its own or as the next transient of a session."""
    if session is not None:
        return session.trial(part, name, item)
    clock, data, stop = sources(job, name, item)
    body = [*stored(job, item.state), flop.ramp_source("clk_r", job.net("CLK"), clock)]
    if data is None:
        body.append(f"vd_r {job.net('D')} 0 {item.state[1] * job.vdd:g}")
    else:
        body.append(flop.ramp_source("d_r", job.net("D"), data))
    columns = [f"v({job.net('CLK')})", f"v({job.net('Q')})"]
    load = job.loads[CONSTRAINT_LOAD]
    found = run(job, part, name, deck(job, name, body, transient(stop, "edge.txt", columns), load), stop)
    return judge(job, name, item, wave(found, "edge.txt", columns, stop), stop, found.folder)


def pwl_vector(points: list) -> str:
    return "[ " + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + " ]"


class TrialSession:
    """The trials of one stored state as transients of one ngspice session.

    The deck is that of a single trial with both sources as PWL; each trial alters
    their points and runs its own transient, so the models and netlist are read
    once. A trial gives the same wave as in a deck of its own.
    """

    def __init__(self, job: FlopJob, state: tuple, name: str):
        self.job, self.state, self.count = job, state, 0
        body = [*stored(job, state), flop.ramp_source("clk_r", job.net("CLK"), [(0, 0), (1e-9, 0)]),
                flop.ramp_source("d_r", job.net("D"), [(0, state[1] * job.vdd), (1e-9, state[1] * job.vdd)])]
        text = deck(job, f"session: {name}", body, [], job.loads[CONSTRAINT_LOAD], session=True)
        with job.bench.lock:
            job.bench.serial += 1
            folder = job.bench.folder / f"{job.bench.serial:02d}_session_{re.sub(r'[^a-z0-9]+', '_', name.lower())}"
        try:
            self.session = Session(folder, text, job.bench.pdk_root, f"{job.corner.short} {name}")
        except SessionError as error:
            raise SequentialError(f"{job.cell.name} at {job.corner.name}: {error}") from None
        self.part = None

    def trial(self, part: str, name: str, item: Trial) -> flop.Edge:
        if item.state != self.state:
            raise SequentialError(f"{name}: a trial from state {item.state} in a session of state {self.state}")
        clock, data, stop = sources(self.job, name, item)
        if data is None:
            level = item.state[1] * self.job.vdd
            data = [(0, level), (stop, level)]
        self.count += 1
        file = f"trial{self.count}.txt"
        columns = [f"v({self.job.net('CLK')})", f"v({self.job.net('Q')})"]
        try:
            # no reset between trials: it would undo the alter
            cpu = self.session.command([f"alter @vclk_r[pwl] = {pwl_vector(clock)}",
                                        f"alter @vd_r[pwl] = {pwl_vector(data)}",
                                        f"tran 1p {stop:.6g} 0 {STEP_MAX:g}", f"wrdata {file} {' '.join(columns)}",
                                        "destroy all"])
        except SessionError as error:
            raise SequentialError(f"{name}: {error}") from None
        count(self.job, part, 1, cpu)
        self.part = part
        try:
            wave_data = read_wrdata(self.session.folder / file, columns, stop)
        except MeasureError as error:
            raise SequentialError(f"{name}: {error} (see {self.session.folder})") from None
        return judge(self.job, name, item, wave_data, stop, self.session.folder)

    def close(self):
        """Stop ngspice, and count its start-up under the part of its trials."""
        try:
            cpu = self.session.close()
        except SessionError as error:
            raise SequentialError(f"{self.job.cell.name} at {self.job.corner.name}: {error}") from None
        if self.part is not None:
            count(self.job, self.part, 0, cpu)


def open_session(job: FlopJob, state: tuple, name: str) -> TrialSession:
    return TrialSession(job, state, name)


def reference(job: FlopJob, clock_slew: float, q_rises: bool) -> float:
    """Clock-to-Q with D long settled, once for each clock slew and Q edge."""
    key = (clock_slew, q_rises)
    with job.lock:
        lock = job.key_locks.setdefault(key, threading.Lock())
    with lock:
        if key not in job.references:
            clock_ramp = job.ramp(clock_slew)
            item = Trial((0, 1) if q_rises else (1, 0), 1 if q_rises else 0, clock_ramp, LEAD + clock_ramp / 2 + LEAD)
            name = f"reference Q {'rise' if q_rises else 'fall'} at clock slew {clock_slew * 1e12:.1f} ps"
            found = trial(job, "long-setup references", name, item)
            if found.delay is None:
                raise SequentialError(f"{job.cell.name} at {job.corner.name}: {name}: Q ends at "
                                      f"{found.q_final:.3g} V")
            job.references[key] = found.delay
    return job.references[key]


def constraint_trial(kind: str, d_rises: bool, margin: float, clock_ramp: float, data_ramp: float,
                     window: float = EDGE_WINDOW) -> Trial:
    """Setup: D takes its new level margin before CLK. Hold: D leaves its level margin after CLK."""
    new = 1 if d_rises else 0
    if kind == "setup_rising":
        clock_mid = max(LEAD + clock_ramp / 2, LEAD + data_ramp / 2 + margin) + LEAD
        return Trial((1 - new, 1 - new), new, clock_ramp, clock_mid, data_ramp, clock_mid - margin, window)
    if kind == "hold_rising":
        clock_mid = max(LEAD + clock_ramp / 2, LEAD + data_ramp / 2 - margin) + LEAD
        return Trial((new, 1 - new), 1 - new, clock_ramp, clock_mid, data_ramp, clock_mid + margin, window)
    raise SequentialError(f"no constraint of kind {kind}")


def constraint_state(kind: str, d_rises: bool) -> tuple:
    """The stored state (Q, D) that every trial of a table and D edge starts from."""
    return constraint_trial(kind, d_rises, 0.0, LEAD, LEAD).state


def reference_edge(kind: str, d_rises: bool) -> bool:
    """Whether the clock-to-Q that an entry pushes out is Q rising."""
    return d_rises if kind == "setup_rising" else not d_rises


def pessimistic(value: float) -> float:
    """Round a constraint up to the next 0.1 ps."""
    return math.ceil(round(value / ROUNDING, 6)) * ROUNDING


def entry(job: FlopJob, kind: str, d_rises: bool, data_slew: float, clock_slew: float, guess: float,
          step: float, runs: int = SEARCH_RUNS, session: TrialSession | None = None) -> flop.Search:
    """One table entry: bracket by capture pass and fail, then close on the 10% point by secant."""
    limit_reference = reference(job, clock_slew, reference_edge(kind, d_rises))
    search = flop.Search(limit_reference, guess, step, runs=runs)
    clock_ramp, data_ramp = job.ramp(clock_slew), job.ramp(data_slew)
    edge_word = "rise" if d_rises else "fall"
    label = f"{kind} D {edge_word} at data slew {data_slew * 1e12:.1f} ps, clock slew {clock_slew * 1e12:.1f} ps"
    window = search.limit + CONSTRAINT_SETTLE
    while not search.done():
        margin = search.next()
        item = constraint_trial(kind, d_rises, margin, clock_ramp, data_ramp, window)
        found = trial(job, "constraint tables", f"{label}, {margin * 1e12:.1f} ps", item, session=session)
        search.points.append(flop.Point(margin, found.delay))
    try:
        search.result()
    except flop.FlopError as error:
        raise SequentialError(f"{job.cell.name} at {job.corner.name}: {label}: {error}") from None
    return search


def line(points: list, at: float) -> float:
    """The value at `at` on the line through the last two (value, slew) points."""
    (first_value, first_slew), (value, slew) = points[-2:]
    return value + (value - first_value) / (slew - first_slew) * (at - slew)


def chain(job: FlopJob, kind: str, d_rises: bool, column: int, corner_start: Future | None = None,
          first: Future | None = None) -> list:
    """One clock slew's column of a table, from the fastest data slew up.

    The second entry starts from the first plus the slew slope, and every later
    one from the line through the two before it. The first entry of a later
    column starts from the first entries of the columns before it (corner_start
    gives them as (value, clock slew) pairs): on their line where there are two,
    else by the clock slope. The first entries, this one's added, are handed on
    through `first`.
    """
    data_slews, clock_slew = job.data_slews, job.clock_slews[column]
    sign = 1 if kind == "setup_rising" else -1
    found, before, earlier = [], [], []
    session = None
    try:
        session = open_session(job, constraint_state(kind, d_rises),
                               f"{kind} D {'rise' if d_rises else 'fall'} at clock slew {clock_slew * 1e12:.1f} ps")
        for data_slew in data_slews:
            if len(before) >= 2:
                guess, step = line(before, data_slew), LINE_STEP
            elif before:
                value, slew = before[-1]
                guess, step = value + sign * SLEW_SLOPE * (data_slew - slew), NEXT_STEP
            elif corner_start is not None:
                earlier = list(corner_start.result())
                if len(earlier) >= 2:
                    guess, step = line(earlier, clock_slew), NEXT_STEP
                else:
                    value, slew = earlier[-1]
                    guess, step = value - sign * CLOCK_SLOPE * (clock_slew - slew), FIRST_STEP
            else:
                guess, step = first_guess(job, kind, d_rises), FIRST_STEP
            search = entry(job, kind, d_rises, data_slew, clock_slew, guess, step, session=session)
            value, (low, high) = search.result()
            found.append((pessimistic(value), len(search.points), high - low))
            if not before and first is not None:
                first.set_result(earlier + [(value, clock_slew)])
            before.append((value, data_slew))
    except BaseException as error:
        if first is not None and not first.done():
            first.set_exception(error)
        raise
    finally:
        if session is not None:
            session.close()
    return found


def first_guess(job: FlopJob, kind: str, d_rises: bool) -> float:
    """Setup starts from the time the stored-state run took to settle after D moved; hold from zero."""
    return job.bench.settle[("r", d_rises)] if kind == "setup_rising" else 0.0


def constraint_chains(job: FlopJob, pool: ThreadPoolExecutor) -> list:
    """Every column of both tables; a later column waits for the first entry of the one before it."""
    clock_slews = job.clock_slews
    chains = []
    for kind in ("setup_rising", "hold_rising"):
        for d_rises in (True, False):
            corner_start = None
            for column in range(len(clock_slews)):
                first = Future() if column < len(clock_slews) - 1 else None
                chains.append((kind, d_rises, column, pool.submit(chain, job, kind, d_rises, column, corner_start,
                                                                   first)))
                corner_start = first
    return chains


def constraint_tables(job: FlopJob, chains: list) -> list:
    data_slews, clock_slews = job.data_slews, job.clock_slews
    tables = {}
    for kind, d_rises, column, future in chains:
        table = tables.setdefault(kind, Constraint(kind, data_slews, clock_slews,
                                                   np.zeros((len(data_slews), len(clock_slews))),
                                                   np.zeros((len(data_slews), len(clock_slews)))))
        values = table.rise if d_rises else table.fall
        for row, (value, runs, width) in enumerate(future.result()):
            values[row, column] = value
            table.runs[("rise" if d_rises else "fall", row, column)] = (runs, width)
    return [tables["setup_rising"], tables["hold_rising"]]


# constraint points between the grid points

def check_point(job: FlopJob, table: Constraint, d_rises: bool, data_slew: float, clock_slew: float,
                session: TrialSession | None = None) -> Check:
    """A point between the grid points: the flop must fail at the low end of the band and pass at its high end.

    Where it passes at both ends, or fails at both, interpolation misses the point, and the
    search goes on from those two runs for the point's own figure.
    """
    kind = table.kind
    interpolated = grid.interpolate(table.values(d_rises), table.data_slews, table.clock_slews, data_slew, clock_slew)
    low, high = grid.band(interpolated)
    limit_reference = reference(job, clock_slew, reference_edge(kind, d_rises))
    search = flop.Search(limit_reference, interpolated, max(high - interpolated, NEXT_STEP), runs=SEARCH_RUNS + 2)
    clock_ramp, data_ramp = job.ramp(clock_slew), job.ramp(data_slew)
    label = (f"{kind} D {'rise' if d_rises else 'fall'} check at data slew {data_slew * 1e12:.1f} ps, "
             f"clock slew {clock_slew * 1e12:.1f} ps")

    def attempt(margin: float):
        found = trial(job, "constraint checks", f"{label}, {margin * 1e12:.1f} ps",
                      constraint_trial(kind, d_rises, margin, clock_ramp, data_ramp,
                                       search.limit + CONSTRAINT_SETTLE), session=session)
        search.points.append(flop.Point(margin, found.delay))

    attempt(high)
    attempt(low)
    passes_high, passes_low = (point.passes(search.limit) for point in search.points)
    if passes_high and not passes_low:
        return Check(kind, d_rises, data_slew, clock_slew, interpolated, (low, high), False, runs=2)
    if passes_low and not passes_high:
        raise SequentialError(f"{job.cell.name} at {job.corner.name}: {label}: the flop passes "
                              f"{low * 1e12:.1f} ps and fails {high * 1e12:.1f} ps, so the point can't be judged")
    while not search.done():
        attempt(search.next())
    try:
        value, _ = search.result()
    except flop.FlopError as error:
        raise SequentialError(f"{job.cell.name} at {job.corner.name}: {label}: {error}") from None
    return Check(kind, d_rises, data_slew, clock_slew, interpolated, (low, high), True, value, len(search.points))


def check_points(table: Constraint) -> list:
    """The middle of every edge and cell of a table, as (data slew, clock slew)."""
    points = []
    for data_slews, clock_slews in grid.check_grids(table.data_slews, table.clock_slews):
        points += [(data_slew, clock_slew) for data_slew in data_slews for clock_slew in clock_slews]
    return points


def check_batch(job: FlopJob, table: Constraint, d_rises: bool, points: list) -> list:
    """Check points of one table and D edge, in one session."""
    session = open_session(job, constraint_state(table.kind, d_rises),
                           f"{table.kind} D {'rise' if d_rises else 'fall'} checks from "
                           f"{points[0][0] * 1e12:.1f} ps, {points[0][1] * 1e12:.1f} ps")
    try:
        return [check_point(job, table, d_rises, data_slew, clock_slew, session) for data_slew, clock_slew in points]
    finally:
        if session is not None:
            session.close()


def constraint_checks(job: FlopJob, pool: ThreadPoolExecutor) -> list:
    """Futures of every check point of both tables and both D edges, in batches of CHECK_BATCH a session."""
    futures = []
    for table in job.result.constraints:
        for d_rises in (True, False):
            points = check_points(table)
            for start in range(0, len(points), CHECK_BATCH):
                futures.append(pool.submit(check_batch, job, table, d_rises, points[start:start + CHECK_BATCH]))
    return futures


def grown(job: FlopJob, checks: list) -> tuple[list, list]:
    """The constraint index with the points that the misses ask for, worst first."""
    missed = sorted((check.miss() for check in checks if check.missed),
                    key=lambda miss: -abs(miss.error) / max(grid.SHARE * abs(miss.simulated), grid.FLOOR_S))
    return grid.grow(job.data_slews, job.clock_slews, missed, CONSTRAINT_MOST)


def spent(job: FlopJob, parts: tuple = ("constraint tables", "constraint checks")) -> tuple[int, float]:
    with job.lock:
        return (sum(job.result.cost.get(part, [0, 0.0])[0] for part in parts),
                sum(job.result.cost.get(part, [0, 0.0])[1] for part in parts))


def check_and_grow(jobs: list, pool: ThreadPoolExecutor):
    """Check each job's constraint tables between their points, and grow and search them again where they miss."""
    pending = list(jobs)
    before = {id(job): (0, 0.0) for job in jobs}
    for attempt in range(grid.ROUNDS + 1):
        futures = {id(job): constraint_checks(job, pool) for job in pending}
        again = []
        for job in pending:
            checks = [check for future in futures[id(job)] for check in future.result()]
            runs, cpu = spent(job)
            job.result.checks = checks
            job.result.rounds.append((len(job.data_slews), len(job.clock_slews), len(checks),
                                      sum(check.missed for check in checks), runs - before[id(job)][0],
                                      cpu - before[id(job)][1]))
            before[id(job)] = (runs, cpu)
            if attempt == grid.ROUNDS or not any(check.missed for check in checks):
                continue
            data_slews, clock_slews = grown(job, checks)
            if (data_slews, clock_slews) == (job.data_slews, job.clock_slews):
                continue
            print(f"char: {job.cell.name} at {job.corner.name} misses {sum(c.missed for c in checks)} of "
                  f"{len(checks)} constraint points between its grid points; its constraint index grows to "
                  f"{len(data_slews)} data slews by {len(clock_slews)} clock slews", flush=True)
            job.data_slews, job.clock_slews = data_slews, clock_slews
            again.append(job)
        if not again:
            return
        chains = {id(job): constraint_chains(job, pool) for job in again}
        for job in again:
            job.result.constraints = constraint_tables(job, chains[id(job)])
        pending = again


# minimum pulse width

def pulse_trial(job: FlopJob, high: bool, q_rises: bool, width: float, slew: int = 0) -> tuple:
    """The deck of one clock pulse at a slew of the pulse index; the flop must take the new D through it."""
    vdd, ramp_s = job.vdd, job.ramp(job.slews[decks.PULSE_INDEX[slew]])
    if width < ramp_s:
        raise SequentialError(f"a {width * 1e12:.1f} ps pulse is shorter than its {ramp_s * 1e12:.1f} ps ramps")
    q = 0 if q_rises else 1
    first = LEAD + ramp_s / 2 + LEAD
    if high:
        state, clock = (q, 1 - q), [(0, 0), *ramp_points(0, vdd, first, ramp_s),
                                    *ramp_points(vdd, 0, first + width, ramp_s)]
        data, last = [f"vd_r {job.net('D')} 0 {(1 - q) * vdd:g}"], first + width
    else:
        # CLK rises with D equal to Q, D flips while CLK is high, then the low pulse
        fall = first + 0.5e-9
        state = (q, q)
        clock = [(0, 0), *ramp_points(0, vdd, first, ramp_s), *ramp_points(vdd, 0, fall, ramp_s),
                 *ramp_points(0, vdd, fall + width, ramp_s)]
        data = [flop.ramp_source("d_r", job.net("D"), [(0, q * vdd), *ramp_points(q * vdd, (1 - q) * vdd,
                                                                                  first + 0.2e-9, ramp_s)])]
        last = fall + width
    stop = flop.whole_ps(last + EDGE_WINDOW)
    if stop > DECK_MAX:
        raise SequentialError(f"the pulse deck would run {stop * 1e9:.2f} ns, past {DECK_MAX * 1e9:g} ns")
    return state, [*stored(job, state), flop.ramp_source("clk_r", job.net("CLK"), clock), *data], stop, 1 - q


def pulse_passes(job: FlopJob, high: bool, q_rises: bool, width: float, slew: int = 0) -> bool:
    state, body, stop, q_end = pulse_trial(job, high, q_rises, width, slew)
    name = (f"CLK {'high' if high else 'low'} pulse of {width * 1e12:.1f} ps at slew "
            f"{job.slews[decks.PULSE_INDEX[slew]] * 1e12:.1f} ps, Q {'rise' if q_rises else 'fall'}")
    columns = [f"v({job.net('CLK')})", f"v({job.net('Q')})"]
    found = run(job, "pulse width", name,
                deck(job, name, body, transient(stop, "pulse.txt", columns), job.loads[CONSTRAINT_LOAD]), stop)
    data = wave(found, "pulse.txt", columns, stop)
    final = value_at(data["time"], data[f"v({job.net('Q')})".lower()], stop)
    return abs(final - q_end * job.vdd) <= flop.RAIL_SHARE * job.vdd


def pulse_search(job: FlopJob, high: bool, q_rises: bool, slew: int = 0, guess: float = PULSE_GUESS,
                 step: float = PULSE_STEP, runs: int = SEARCH_RUNS) -> tuple:
    """The narrowest passing pulse and the widest failing one, by stepping out and bisecting.

    A pulse can't be narrower than its own ramps, so one of that width that passes ends the search.
    """
    floor = job.ramp(job.slews[decks.PULSE_INDEX[slew]])
    passes, fails = [], []
    width = max(guess, floor)
    for attempt in range(runs):
        (passes if pulse_passes(job, high, q_rises, width, slew) else fails).append(width)
        low, narrowest = max(fails, default=None), min(passes, default=None)
        if narrowest is None:
            width = low + step * 2 ** attempt
        elif low is None:
            if narrowest <= floor:
                break
            width = max(floor, narrowest - step * 2 ** attempt)
        elif narrowest - low <= flop.SEARCH_CLOSE:
            break
        else:
            width = (low + narrowest) / 2

    word = f"CLK {'high' if high else 'low'} pulse at slew {job.slews[decks.PULSE_INDEX[slew]] * 1e12:.1f} ps"
    if not passes:
        tried = ", ".join(f"{w * 1e12:.1f}" for w in fails)
        raise SequentialError(f"{job.cell.name} at {job.corner.name}: no {word} passed in {len(fails)} runs "
                              f"(tried {tried} ps)")
    if not fails and min(passes) > floor:
        raise SequentialError(f"{job.cell.name} at {job.corner.name}: every {word} passed, down to "
                              f"{min(passes) * 1e12:.1f} ps, so no width is bracketed")
    return min(passes), max(fails, default=None)


def pulse_column(job: FlopJob, high: bool, q_rises: bool) -> list:
    """The narrowest pulse at each slew of the pulse index, each search started from the one before."""
    found, guess, step = [], PULSE_GUESS, PULSE_STEP
    for slew in range(len(decks.PULSE_INDEX)):
        width, _ = pulse_search(job, high, q_rises, slew, guess, step)
        found.append(width)
        guess, step = width, PULSE_NEXT_STEP
    return found


def larger(first, second) -> np.ndarray:
    """Entry by entry, the larger of two pulse-width columns, one for each Q edge."""
    return np.maximum(np.asarray(first, dtype=float), np.asarray(second, dtype=float))


# energy while Q holds

def energy_run(job: FlopJob, pin: str, q: int, clock_high: bool = False) -> tuple:
    """Rise and fall energy of CLK (D held at Q) or of D (CLK held), one pair a slew of the index."""
    vdd = job.vdd
    columns = [f"v({job.net('CLK')})", f"v({job.net('D')})", f"v({job.net('Q')})", "i(vvdd)", "v(charge)"]
    body = [*stored(job, (q, q))]

    # the held pin: D at Q, or CLK low, or CLK risen once with D at Q
    start = LEAD
    if pin == "CLK":
        body.append(f"vd_r {job.net('D')} 0 {q * vdd:g}")
    elif clock_high:
        clock_ramp = job.ramp(job.slews[ENERGY_CLOCK_SLEW])
        body.append(flop.ramp_source("clk_r", job.net("CLK"), [(0, 0), (LEAD, 0), (LEAD + clock_ramp, vdd)]))
        start = LEAD + clock_ramp + ENERGY_CLOCK_SETTLE
    else:
        body.append(f"vclk_r {job.net('CLK')} 0 0")

    # the moving pin leaves its level and comes back, at each slew in turn
    away, back = (0.0, vdd) if pin == "CLK" else (q * vdd, (1 - q) * vdd)
    body += [".param ramp=100p",
             f"v{pin.lower()}_r {job.net(pin)} 0 pwl(0 {away:g} {start:.6g} {away:g} {{{start:.6g}+ramp}} {back:g} "
             f"{{{start:.6g}+ramp+{ENERGY_HOLD:g}}} {back:g} {{{start:.6g}+2*ramp+{ENERGY_HOLD:g}}} {away:g})"]
    control, windows = [], []
    for index, slew in enumerate(job.slews):
        ramp_s = job.ramp(slew)
        middle = start + ramp_s + ENERGY_HOLD
        stop = flop.whole_ps(middle + ramp_s + ENERGY_HOLD)
        windows.append((start, middle, stop))
        control += [f"alterparam ramp = {ramp_s:.6g}"] + transient(stop, f"point{index}.txt", columns)
    held = f"D = Q = {q}" if pin == "CLK" else f"CLK {'high' if clock_high else 'low'}, Q = {q}"
    found = run(job, "energy", f"{pin} energy with {held}",
                deck(job, f"{pin} energy with {held}", body, control, job.loads[CONSTRAINT_LOAD]), 0.0)

    rises, falls = [], []
    for index, (begin, middle, stop) in enumerate(windows):
        data = wave(found, f"point{index}.txt", columns, stop)
        if np.max(np.abs(data[f"v({job.net('Q')})".lower()] - q * vdd)) > flop.RAIL_SHARE * vdd:
            raise SequentialError(f"{found.name}: Q moved (see {found.folder})")
        first, second = supply_energy(data, vdd, (begin, middle)), supply_energy(data, vdd, (middle, stop))

        # D leaving a high Q falls first
        if pin == "D" and q == 1:
            first, second = second, first
        rises.append(first)
        falls.append(second)
    return np.array(rises), np.array(falls)


def supply_energy(data: dict, vdd: float, window: tuple) -> float:
    """Supply energy over the window from the charge integrator, less the static draw."""
    start, stop = window
    time = data["time"]
    charge, current = data["v(charge)"], data["i(vvdd)"]
    drawn = vdd * decks.CHARGE_FARAD * (value_at(time, charge, stop) - value_at(time, charge, start))
    static = -vdd * 0.5 * (value_at(time, current, start) + value_at(time, current, stop))
    return drawn - static * (stop - start)


def power_tables(job: FlopJob, pool: ThreadPoolExecutor) -> dict:
    futures = {("CLK", q, False): pool.submit(energy_run, job, "CLK", q) for q in (0, 1)}
    futures.update({("D", q, high): pool.submit(energy_run, job, "D", q, high) for q in (0, 1) for high in (False, True)})
    return futures


def power_groups(futures: dict) -> dict:
    found = {"CLK": [], "D": []}
    for q in (0, 1):
        rise, fall = futures[("CLK", q, False)].result()
        found["CLK"].append(Power({"D": q, "Q": q}, rise, fall))
    for high in (False, True):
        pairs = [futures[("D", q, high)].result() for q in (0, 1)]
        found["D"].append(Power({"CLK": int(high)}, np.mean([p[0] for p in pairs], axis=0),
                                np.mean([p[1] for p in pairs], axis=0)))
    return found


# pin capacitance

def capacitance_run(job: FlopJob, q: int) -> dict:
    """Charge over swing of CLK, pulsed with D at Q, then of D, pulsed while CLK is low."""
    vdd, ramp_s = job.vdd, job.ramp(job.slews[decks.CAP_SLEW])
    edges = {"CLK": (LEAD + ramp_s, LEAD + ramp_s + 0.6e-9), "D": (LEAD + ramp_s + 1.2e-9, LEAD + ramp_s + 1.8e-9)}
    stop = flop.whole_ps(edges["D"][1] + ramp_s + 0.4e-9)
    body = [*stored(job, (q, q)),
            flop.ramp_source("clk_r", job.net("CLK"), [(0, 0), *ramp_points(0, vdd, edges["CLK"][0], ramp_s),
                                                      *ramp_points(vdd, 0, edges["CLK"][1], ramp_s)]),
            flop.ramp_source("d_r", job.net("D"), [(0, q * vdd),
                                                   *ramp_points(q * vdd, (1 - q) * vdd, edges["D"][0], ramp_s),
                                                   *ramp_points((1 - q) * vdd, q * vdd, edges["D"][1], ramp_s)])]
    columns = [f"v({job.net('Q')})", "i(vclk_r)", "i(vd_r)"]
    found = run(job, "capacitance", f"pin capacitance, Q = {q}",
                deck(job, "pin capacitance", body, transient(stop, "pins.txt", columns), job.loads[CONSTRAINT_LOAD]),
                stop)
    data = wave(found, "pins.txt", columns, stop)
    if np.max(np.abs(data[f"v({job.net('Q')})".lower()] - q * vdd)) > flop.RAIL_SHARE * vdd:
        raise SequentialError(f"{found.name}: Q moved (see {found.folder})")
    charges = {}
    for pin, (first, second) in edges.items():
        current = data[f"i(v{pin.lower()}_r)"]
        taken = [-integral(data["time"], current, at - ramp_s / 2, at + ramp_s / 2 + 0.4e-9) / vdd
                 for at in (first, second)]
        # CLK and a D that starts low rise first; a D that starts high falls first
        rising_first = pin == "CLK" or q == 0
        rise, fall = (taken[0], -taken[1]) if rising_first else (taken[1], -taken[0])
        if min(rise, fall) <= 0:
            raise SequentialError(f"{found.name}: {pin} took no charge (see {found.folder})")
        charges[pin] = (rise, fall)
    return charges


def capacitances(futures: list) -> dict:
    found = {pin: PinCap([], []) for pin in ("CLK", "D")}
    for future in futures:
        for pin, (rise, fall) in future.result().items():
            found[pin].rises.append(rise)
            found[pin].falls.append(fall)
    return found


# leakage by state

def leakage_states(job: FlopJob, value: int) -> dict:
    """The .ic lines of the four states (CLK, D, Q) that one written value passes through."""
    vdd, ramp_s = job.vdd, job.ramp(job.slews[1])
    clock_up, d_flip, clock_down, d_back = LEAK_EDGES
    stop = flop.whole_ps(d_back + ramp_s + LEAK_SAMPLE + 20e-12)
    body = [flop.ramp_source("clk_r", job.net("CLK"), [(0, 0), *ramp_points(0, vdd, clock_up + ramp_s / 2, ramp_s),
                                                      *ramp_points(vdd, 0, clock_down + ramp_s / 2, ramp_s)]),
            flop.ramp_source("d_r", job.net("D"), [(0, value * vdd),
                                                   *ramp_points(value * vdd, (1 - value) * vdd, d_flip + ramp_s / 2,
                                                                ramp_s),
                                                   *ramp_points((1 - value) * vdd, value * vdd, d_back + ramp_s / 2,
                                                                ramp_s)])]
    control = ["reset", f"tran 1p {stop:.6g} 0 {STEP_MAX:g}", "set filetype=ascii", "write state.raw", "destroy all"]
    found = run(job, "leakage", f"leakage states, Q = {value}",
                deck(job, f"leakage states, Q = {value}", body, control, job.loads[0]), stop)
    try:
        names, data = flop.read_raw(found.folder / "state.raw")
    except flop.FlopError as error:
        raise SequentialError(f"{found.name}: {error}") from None
    names = flop.node_names(names)
    states = {}
    levels = [(1, value), (1, 1 - value), (0, 1 - value), (0, value)]
    for moment, (clock, data_level) in zip(LEAK_EDGES, levels):
        when = moment + ramp_s + LEAK_SAMPLE
        try:
            states[(clock, data_level, value)] = flop.sample(names, data, when, job.side, vdd, value)
        except flop.FlopError as error:
            raise SequentialError(f"{found.name}: {error} (see {found.folder})") from None
    return states


def leakage_point(job: FlopJob, state: tuple, lines: list) -> float:
    """The operating point of one state, held near its stored levels by .nodeset; power in W."""
    vdd = job.vdd
    clock, data_level, q = state
    body = [line.replace(".ic ", ".nodeset ", 1) for line in lines]
    body += [f"vclk_r {job.net('CLK')} 0 {clock * vdd:g}", f"vd_r {job.net('D')} 0 {data_level * vdd:g}"]
    power = f"-({vdd:g} * i(vvdd) + {clock * vdd:g} * i(vclk_r) + {data_level * vdd:g} * i(vd_r))"
    control = ["op", f"let power = {power}", f"let level = v({job.net('Q')})", "echo leakage $&power $&level"]
    label = f"CLK={clock} D={data_level} Q={q}"
    found = run(job, "leakage", f"leakage {label}", deck(job, f"leakage at {label}", body, control, integrator=False), 0.0)
    words = [line.split() for line in found.log.splitlines() if line.split()[:1] == ["leakage"]]
    if len(words) != 1 or len(words[0]) != 3:
        raise SequentialError(f"{found.name}: no single 'leakage' line in the log (see {found.folder})")
    try:
        watts, level = float(words[0][1]), float(words[0][2])
    except ValueError:
        raise SequentialError(f"{found.name}: garbled leakage line {' '.join(words[0])!r}") from None
    if not (math.isfinite(watts) and math.isfinite(level)):
        raise SequentialError(f"{found.name}: garbled leakage line {' '.join(words[0])!r}")
    if abs(level - q * vdd) > flop.RAIL_SHARE * vdd:
        raise SequentialError(f"{found.name}: the operating point put Q at {level:.3g} V, not {q}")
    if watts <= 0:
        raise SequentialError(f"{found.name}: leakage of {watts:.3g} W is not above zero")
    return watts


def leakage(job: FlopJob) -> list:
    """Leakage of the eight states, in one worker: two state runs, then an operating point a state."""
    stored = {}
    for value in (0, 1):
        stored.update(leakage_states(job, value))
    return [({"CLK": state[0], "D": state[1], "Q": state[2]}, leakage_point(job, state, stored[state]))
            for state in sorted(stored)]


# the whole flop

def characterise_flops(jobs: list) -> list:
    """Every figure of every job, on one pool over the machine's cores."""
    with ThreadPoolExecutor(max_workers=max(2, len(jobs))) as pool:
        for future in [pool.submit(flop.store, job.bench) for job in jobs]:
            try:
                future.result()
            except flop.FlopError as error:
                raise SequentialError(f"stored states: {error}") from None
    for job in jobs:
        count(job, "stored states", 2, job.bench.cost.cpu_seconds)

    with ThreadPoolExecutor(max_workers=workers()) as pool:
        parts = []
        for job in jobs:
            parts.append({
                "leakage": pool.submit(leakage, job),
                "chains": constraint_chains(job, pool),
                "pulses": {(high, q_rises): pool.submit(pulse_column, job, high, q_rises)
                           for high in (True, False) for q_rises in (True, False)},
                "rows": clock_tables(job, pool),
                "power": power_tables(job, pool),
                "caps": [pool.submit(capacitance_run, job, q) for q in (0, 1)],
            })
        for job, part in zip(jobs, parts):
            result = job.result
            result.arcs = [clock_arc(job, part["rows"])]
            result.constraints = constraint_tables(job, part["chains"])
            widths = {key: future.result() for key, future in part["pulses"].items()}
            result.pulse = {"high": larger(widths[(True, True)], widths[(True, False)]),
                            "low": larger(widths[(False, True)], widths[(False, False)])}
            result.pulse_slews = [job.slews[i] for i in decks.PULSE_INDEX]
            result.power = power_groups(part["power"])
            result.capacitance = capacitances(part["caps"])
            result.leakage = part["leakage"].result()
        check_and_grow(jobs, pool)
    return [job.result for job in jobs]
