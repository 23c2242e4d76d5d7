"""Flip-flop timing beside the kit flop"""

from __future__ import annotations

import math
import re
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from rutile.char.decks import OPTIONS, Corner, models
from rutile.char.measure import MeasureError, crossing, integral, read_wrdata
from rutile.char.runs import Run, RunError, execute
from rutile.errors import RutileError
from rutile.schem import subckt_ports

KIT_FLOP = "sg13g2_dfrbp_1"
KIT_INVERTER = "sg13g2_inv_1"

# Both flops see the kit's second slew and drive its second load.
SLEW = 96.6e-12
RAMP = SLEW / 0.6
LOAD = 23.4e-15

# Every deck caps its step; an edge deck ends this long after its last clock edge.
STEP_MAX = 5e-12
EDGE_WINDOW = 1.3e-9
DECK_MAX = 3e-9

# A setup or hold point is where clock-to-Q has grown by this share over its long-setup value.
PUSH_OUT = 0.10
SEARCH_RUNS = 6
SEARCH_CLOSE = 1e-12

# The toggle search checks this many clock cycles a period.
TOGGLE_RUNS = 5
TOGGLE_CYCLES = 8
TOGGLE_GROWTH = 1.25

# A level within this share of VDD of a rail counts as that rail.
RAIL_SHARE = 0.1

# State runs: the first clock edge writes Q, then D flips while CLK is low.
STATE_EDGE = 50e-12
STATE_CLOCK_FALL = 1.1e-9
STATE_FIRST = 1.5e-9
STATE_FLIP = 1.55e-9
STATE_SECOND = 2.25e-9

# A node still switching moves at several V/ns. Floating nodes inside the
# stacks relax under leakage at up to about 0.3 V/ns, and are stored as they are.
STATE_SLOPE = 1e9

# ports held inactive, and outputs left open
TIED_HIGH = ("RESET_B", "SET_B")
OPEN = ("Q_N",)
SUPPLIES = ("VDD", "VSS")


class FlopError(RutileError):
    """A timing bench can't be set up, or a run gave no figure."""


@dataclass(frozen=True)
class Side:
    """One flop of the bench: its subcircuit and the suffix of its nets."""

    cell: str
    ports: tuple
    key: str

    def net(self, name: str) -> str:
        return f"{name}_{self.key}"

    def instance(self) -> str:
        nets = []
        for port in self.ports:
            if port == "VSS":
                nets.append("0")
            elif port in TIED_HIGH:
                nets.append(self.net("VDD"))
            elif port in ("CLK", "D", "Q", "VDD") or port in OPEN:
                nets.append(self.net(port))
            else:
                raise FlopError(f"{self.cell}: no rule for port {port}")
        return f"x{self.key} {' '.join(nets)} {self.cell}"


def side(netlist: Path, cell: str, key: str) -> Side:
    """The flop's ports as its netlist gives them; a missing file or subcircuit stops the bench."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise FlopError(f"missing netlist {netlist}")
    ports = subckt_ports(netlist.read_text(), cell)
    if ports is None:
        raise FlopError(f"{netlist}: no .subckt {cell}")
    for port in ("CLK", "D", "Q", *SUPPLIES):
        if port not in ports:
            raise FlopError(f"{netlist}: {cell} has no port {port}")
    return Side(cell, tuple(ports), key)


def header(corner: Corner, pdk_root: Path) -> str:
    """Models, temperature and supply of a corner, as sign-off's header gives them to a bench."""
    return "\n".join(models(corner, pdk_root) + [f".param vdd={corner.vdd:g}"])


def later(rise: float, fall: float) -> float:
    """Clock-to-Q of a flop is the later of its two edges."""
    return max(rise, fall)


def ratio(rutile: float, kit: float) -> float:
    if not (kit > 0 and math.isfinite(kit) and math.isfinite(rutile)):
        raise FlopError(f"no ratio of {rutile!r} over {kit!r}")
    return rutile / kit


def whole_ps(moment: float) -> float:
    """A stop time rounded up to a whole ps, so that the deck and the reader agree on it."""
    return math.ceil(round(moment * 1e12, 6)) * 1e-12


def ramp_source(name: str, node: str, points: list) -> str:
    return f"v{name} {node} 0 pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def edge_points(start_level: float, end_level: float, at: float) -> list:
    """A straight ramp whose middle lies at the given time."""
    return [(at - RAMP / 2, start_level), (at + RAMP / 2, end_level)]


@dataclass
class Cost:
    runs: int = 0
    cpu_seconds: float = 0.0
    longest: float = 0.0


@dataclass
class Bench:
    """Both flops in one deck, each with its own supply, clock, data and load."""

    sides: list
    netlists: list
    header: str
    vdd: float
    folder: Path
    pdk_root: Path
    inverter: list | None = None          # ports of the extracted sg13g2_inv_1, for the toggle loop
    cost: Cost = field(default_factory=Cost)
    states: dict = field(default_factory=dict)      # (q, d) -> {key: [.ic lines]}
    settle: dict = field(default_factory=dict)      # (key, d rises) -> s from D to its last inner crossing
    serial: int = 0
    lock: threading.Lock = field(default_factory=threading.Lock)

    def deck(self, title: str, body: list, stop: float, control: list, start: float = 0.0) -> str:
        lines = [f"* {title}", self.header.strip()]
        lines += [f".include {path}" for path in dict.fromkeys(str(p) for p in self.netlists)]
        lines += [OPTIONS]
        for item in self.sides:
            lines += [f"vdd{item.key} {item.net('VDD')} 0 {self.vdd:g}", f"cq{item.key} {item.net('Q')} 0 {LOAD:g}",
                      item.instance()]
        lines += body
        lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                  f"tran 1p {stop:.6g} {start:.6g} {STEP_MAX:g}", *control, "quit", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def run(self, name: str, text: str, stop: float) -> Run:
        with self.lock:
            self.serial += 1
            folder = self.folder / f"{self.serial:02d}_{re.sub(r'[^a-z0-9]+', '_', name.lower())}"
        run = Run(name, folder, text)
        try:
            execute(run, self.pdk_root)
        except RunError as error:
            raise FlopError(str(error)) from None
        with self.lock:
            self.cost.runs += 1
            self.cost.cpu_seconds += run.cpu_seconds
            self.cost.longest = max(self.cost.longest, stop)
        return run


# stored states

def read_raw(path: Path) -> tuple[list, np.ndarray]:
    """Names and values of an ASCII ngspice rawfile of one real transient."""
    if not path.is_file():
        raise FlopError(f"{path.name}: missing")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split()[-1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split()[-1])
        top = next(index for index, line in enumerate(lines) if line.startswith("Variables:"))
        names = [lines[top + 1 + index].split()[1] for index in range(count)]
        values = next(index for index, line in enumerate(lines) if line.startswith("Values:"))
        words = " ".join(lines[values + 1:]).split()
        data = np.array([float(word) for word in words], dtype=float).reshape(points, count + 1)[:, 1:]
    except (StopIteration, IndexError, ValueError) as error:
        raise FlopError(f"{path.name}: garbled rawfile ({error})") from None
    return names, data


def node_names(names: list) -> list:
    """Rawfile vector names as node names: lower case, without v( )."""
    names = [name.lower() for name in names]
    return [name[2:-1] if name.startswith("v(") and name.endswith(")") else name for name in names]


def inner_nodes(names: list, item: Side) -> list:
    """Nets of the side's instance and its output, not its sources or the models' own nodes."""
    found = []
    for index, name in enumerate(names):
        lower = name.lower()
        if "#" in lower or lower.startswith("n.") or lower.startswith("i("):
            continue
        if lower.startswith(f"x{item.key}.") or lower == item.net("Q").lower():
            found.append(index)
    return found


def sample(names: list, data: np.ndarray, when: float, item: Side, vdd: float, q_level: int) -> list:
    """The side's .ic lines at one time, after checking that Q is at its level and every node is still."""
    if "time" not in names:
        raise FlopError("the state run has no time vector")
    time = data[:, names.index("time")]
    if not time[0] <= when <= time[-1]:
        raise FlopError(f"state at {when:.4g} s lies outside the run")
    nodes = inner_nodes(names, item)
    if not any(names[index].lower().startswith(f"x{item.key}.") for index in nodes):
        raise FlopError(f"no inner node of {item.cell} in the state run")
    if item.net("Q").lower() not in names:
        raise FlopError(f"no {item.net('Q')} of {item.cell} in the state run")
    lines = []
    for index in nodes:
        level = float(np.interp(when, time, data[:, index]))
        slope = float(np.interp(when, time, np.gradient(data[:, index], time)))
        if abs(slope) > STATE_SLOPE:
            raise FlopError(f"{item.cell}: {names[index]} still moves at {slope * 1e-9:.3g} V/ns at {when:.4g} s")
        lines.append(f".ic v({names[index]})={level:.6g}")
    q = float(np.interp(when, time, data[:, names.index(item.net("Q").lower())]))
    if abs(q - q_level * vdd) > RAIL_SHARE * vdd:
        raise FlopError(f"{item.cell}: Q is {q:.3g} V at {when:.4g} s, not {q_level}")
    return lines


def last_crossing(names: list, data: np.ndarray, item: Side, after: float, vdd: float) -> float:
    """Time of the last crossing of VDD/2 by any inner node after the given time."""
    time = data[:, names.index("time")]
    latest = None
    for index in inner_nodes(names, item):
        for rising in (True, False):
            try:
                moment = crossing(time, data[:, index], vdd / 2, rising, after)
            except MeasureError:
                continue
            latest = moment if latest is None else max(latest, moment)
    if latest is None:
        raise FlopError(f"{item.cell}: no inner node moved after D changed")
    return latest


def store(bench: Bench):
    """Two state runs, one for each written value, give the four stored states (q, d)."""
    vdd = bench.vdd
    for value in (0, 1):
        body = []
        for item in bench.sides:
            body.append(ramp_source(f"clk{item.key}", item.net("CLK"),
                                    [(0, 0), *edge_points(0, vdd, STATE_EDGE + RAMP / 2),
                                     *edge_points(vdd, 0, STATE_CLOCK_FALL + RAMP / 2)]))
            body.append(ramp_source(f"d{item.key}", item.net("D"),
                                    [(0, value * vdd), *edge_points(value * vdd, (1 - value) * vdd,
                                                                    STATE_FLIP + RAMP / 2)]))
        start = STATE_FIRST - 50e-12
        control = ["set filetype=ascii", "write state.raw"]
        text = bench.deck(f"stored states, Q = {value}", body, STATE_SECOND + 20e-12, control, start)
        run = bench.run(f"state {value}", text, STATE_SECOND + 20e-12)
        names, data = read_raw(run.folder / "state.raw")
        names = node_names(names)
        for item in bench.sides:
            bench.states.setdefault((value, value), {})[item.key] = sample(names, data, STATE_FIRST, item, vdd, value)
            bench.states.setdefault((value, 1 - value), {})[item.key] = sample(names, data, STATE_SECOND, item, vdd,
                                                                                value)
            flip = STATE_FLIP + RAMP / 2
            bench.settle[(item.key, value == 0)] = last_crossing(names, data, item, flip, vdd) - flip


# edge decks

@dataclass
class Trial:
    """One clock edge of one side: from a stored state, D moves at d_at (or never), Q must end at q_end."""

    state: tuple
    clock: float
    d_at: float | None
    q_end: int


@dataclass
class Edge:
    delay: float | None         # s, CLK to Q, None when Q did not reach its level
    q_final: float


def edge_run(bench: Bench, name: str, trials: dict) -> dict:
    """One run with a trial a side; the delay of each side, or None where Q missed its level."""
    vdd = bench.vdd
    stop = whole_ps(max(trial.clock for trial in trials.values()) + EDGE_WINDOW)
    if stop > DECK_MAX:
        raise FlopError(f"{name}: the deck would run {stop * 1e9:.2f} ns, past {DECK_MAX * 1e9:g} ns")
    body, columns, control = [], [], []
    for item in bench.sides:
        trial = trials[item.key]
        d_start = trial.state[1]
        body += bench.states[trial.state][item.key]
        body.append(ramp_source(f"clk{item.key}", item.net("CLK"), [(0, 0), *edge_points(0, vdd, trial.clock)]))
        if trial.d_at is None:
            body.append(f"vd{item.key} {item.net('D')} 0 {d_start * vdd:g}")
        else:
            if trial.d_at - RAMP / 2 <= 0:
                raise FlopError(f"{name}: D of {item.cell} would move before the run starts")
            body.append(ramp_source(f"d{item.key}", item.net("D"),
                                    [(0, d_start * vdd), *edge_points(d_start * vdd, (1 - d_start) * vdd,
                                                                      trial.d_at)]))
        columns += [f"v({item.net('CLK')})", f"v({item.net('Q')})"]
        control.append(f"meas tran qend_{item.key} find v({item.net('Q')}) at={stop - 2e-12:.6g}")
    control.append("wrdata edge.txt " + " ".join(columns))
    run = bench.run(name, bench.deck(name, body, stop, control), stop)

    finals = read_measures(run.log, [f"qend_{item.key}" for item in bench.sides])
    wave = waveform(run, "edge.txt", columns, stop)
    found = {}
    for item in bench.sides:
        trial = trials[item.key]
        final = finals[f"qend_{item.key}"]
        rises = trial.q_end == 1
        time = wave["time"]
        if abs(final - trial.q_end * vdd) > RAIL_SHARE * vdd:
            found[item.key] = Edge(None, final)
            continue
        clock = crossing(time, wave[f"v({item.net('CLK')})".lower()], vdd / 2, True, 0.0)
        try:
            output = crossing(time, wave[f"v({item.net('Q')})".lower()], vdd / 2, rises, clock - RAMP / 2)
        except MeasureError:
            raise FlopError(f"{name}: Q of {item.cell} ends at {final:.3g} V but never crosses VDD/2 "
                            f"(see {run.folder})") from None
        found[item.key] = Edge(output - clock, final)
    return found


def waveform(run: Run, file: str, columns: list, stop: float) -> dict:
    """The run's wrdata file; one that is missing, garbled or cut short stops the bench."""
    try:
        return read_wrdata(run.folder / file, columns, stop)
    except MeasureError as error:
        raise FlopError(f"{run.name}: {error} (see {run.folder})") from None


MEASURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")


def read_measures(log: str, names: list) -> dict:
    """Values of ngspice measures; a measure that failed or is missing stops the bench."""
    found = {}
    for line in log.splitlines():
        if "failed" in line.lower():
            raise FlopError(f"ngspice measure failed: {line.strip()}")
        match = MEASURE.match(line)
        if match and match.group(1).lower() in names:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise FlopError(f"garbled measure line: {line.strip()}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise FlopError(f"no measure {', '.join(missing)} in the log")
    return found


CLOCK_AT = 60e-12 + RAMP / 2


def clock_to_q(bench: Bench) -> dict:
    """Clock-to-Q of each side with D long settled: {key: (rise, fall)}."""
    found = {item.key: [None, None] for item in bench.sides}
    for index, (state, q_end) in enumerate((((0, 1), 1), ((1, 0), 0))):
        trials = {item.key: Trial(state, CLOCK_AT, None, q_end) for item in bench.sides}
        edges = edge_run(bench, f"clock to Q {'rise' if q_end else 'fall'}", trials)
        for item in bench.sides:
            if edges[item.key].delay is None:
                raise FlopError(f"{item.cell}: Q did not {'rise' if q_end else 'fall'} from the stored state "
                                f"(ends at {edges[item.key].q_final:.3g} V)")
            found[item.key][index] = edges[item.key].delay
    return {key: tuple(value) for key, value in found.items()}


# setup and hold searches

@dataclass
class Point:
    margin: float               # s, setup or hold time tried
    delay: float | None

    def passes(self, limit: float) -> bool:
        return self.delay is not None and self.delay <= limit


@dataclass
class Search:
    """Points tried for one side and one D edge; the larger margin passes.

    With bounds, the points bisect the bounds, whose lower end is taken to fail
    and upper end to pass; that plain bisection checks the search.
    """

    reference: float            # s, long-setup clock-to-Q
    guess: float
    step: float
    points: list = field(default_factory=list)
    runs: int = SEARCH_RUNS
    bounds: tuple | None = None

    @property
    def limit(self) -> float:
        return self.reference * (1 + PUSH_OUT)

    def bracket(self) -> tuple:
        passes = [p.margin for p in self.points if p.passes(self.limit)]
        fails = [p.margin for p in self.points if not p.passes(self.limit)]
        if self.bounds is not None:
            fails.append(self.bounds[0])
            passes.append(self.bounds[1])
        return (max(fails) if fails else None), (min(passes) if passes else None)

    def done(self) -> bool:
        if len(self.points) >= self.runs:
            return True
        low, high = self.bracket()
        return self.bounds is None and low is not None and high is not None and high - low <= SEARCH_CLOSE

    def next(self) -> float:
        low, high = self.bracket()
        if self.bounds is not None:
            return (low + high) / 2
        if not self.points:
            return self.guess
        if high is None:
            return low + self.step * 2 ** (len(self.points) - 1)
        if low is None:
            return high - self.step * 2 ** (len(self.points) - 1)
        estimate = self.estimate(low, high)
        width = high - low

        # lean to the passing side, so that the pessimistic end closes in
        lean = min(0.5e-12, width / 8)
        return min(max(estimate + lean, low + width / 8), high - width / 8)

    def estimate(self, low: float, high: float) -> float:
        """Secant on the log of the push-out through the two points nearest the limit, else the middle."""
        usable = [p for p in self.points if p.delay is not None and p.delay > self.reference * 1.001]
        usable.sort(key=lambda p: abs(math.log((p.delay / self.reference - 1) / PUSH_OUT)))
        if len(usable) >= 2:
            first, second = usable[:2]
            y_first = math.log((first.delay / self.reference - 1) / PUSH_OUT)
            y_second = math.log((second.delay / self.reference - 1) / PUSH_OUT)
            if y_first != y_second and first.margin != second.margin:
                root = first.margin - y_first * (second.margin - first.margin) / (y_second - y_first)
                if low < root < high:
                    return root
        return (low + high) / 2

    def result(self) -> tuple:
        """The pessimistic end of the bracket, and the bracket."""
        passes = [p.margin for p in self.points if p.passes(self.limit)]
        fails = [p.margin for p in self.points if not p.passes(self.limit)]
        if not passes or not fails:
            tried = ", ".join(f"{p.margin * 1e12:.1f}" for p in self.points)
            raise FlopError(f"no bracket in {len(self.points)} runs (tried {tried} ps)")
        return min(passes), (max(fails), min(passes))


def trial_of(kind: str, d_rises: bool, margin: float) -> Trial:
    """Setup: D takes its new level margin before CLK. Hold: D leaves it margin after CLK."""
    new = 1 if d_rises else 0
    if kind == "setup":
        clock = max(margin, 0.0) + RAMP + 60e-12
        return Trial((1 - new, 1 - new), clock, clock - margin, new)
    if kind == "hold":
        clock = max(-margin, 0.0) + RAMP + 60e-12
        return Trial((new, 1 - new), clock, clock + margin, 1 - new)
    raise FlopError(f"no search of kind {kind}")


def search(bench: Bench, kind: str, d_rises: bool, references: dict, runs: int = SEARCH_RUNS,
           bounds: tuple | None = None) -> dict:
    """Setup or hold of every side for one D edge, all sides in the same runs: {key: Search}.

    The D edge is the one that moves across the clock edge, so a hold search
    with d_rises has D low at the clock and rising after it.
    """
    trial_of(kind, d_rises, 0.0)          # refuses an unknown kind before any run
    searches = {}
    for item in bench.sides:
        settle = bench.settle[(item.key, d_rises)]
        guess = settle if kind == "setup" else 0.0
        searches[item.key] = Search(references[item.key], guess, max(20e-12, settle / 4), runs=runs, bounds=bounds)

    edge = "rise" if d_rises else "fall"
    while not all(entry.done() for entry in searches.values()):
        margins = {key: (entry.next() if not entry.done() else entry.points[-1].margin)
                   for key, entry in searches.items()}
        trials = {key: trial_of(kind, d_rises, margin) for key, margin in margins.items()}
        edges = edge_run(bench, f"{kind} D {edge} " + " ".join(f"{m * 1e12:.1f}" for m in margins.values()), trials)
        for key, entry in searches.items():
            if not entry.done():
                entry.points.append(Point(margins[key], edges[key].delay))
    return searches


# toggle

def toggle_run(bench: Bench, periods: dict, name: str) -> dict:
    """Q fed back through the kit inverter to D; for each side, whether Q swung fully on every checked cycle."""
    if bench.inverter is None:
        raise FlopError("the toggle bench needs the extracted sg13g2_inv_1")
    vdd = bench.vdd
    first = 60e-12 + RAMP / 2
    stop = whole_ps(max(first + TOGGLE_CYCLES * period for period in periods.values()) + RAMP)
    body, columns = [], []
    for item in bench.sides:
        period = periods[item.key]
        high = period / 2 - RAMP
        if high <= 0:
            raise FlopError(f"{name}: a {period * 1e12:.1f} ps period leaves no time between clock ramps")
        body += bench.states[(0, 1)][item.key]
        body.append(f".ic v({item.net('D')})={vdd:g}")
        body.append(f"vclk{item.key} {item.net('CLK')} 0 pulse(0 {vdd:g} {first - RAMP / 2:.6g} {RAMP:.6g} "
                    f"{RAMP:.6g} {high:.6g} {period:.6g})")
        body.append(f"xinv{item.key} {inverter_nets(bench.inverter, item)} sg13g2_inv_1")
        columns += [f"v({item.net('CLK')})", f"v({item.net('Q')})"]
    run = bench.run(name, bench.deck(name, body, stop, ["wrdata toggle.txt " + " ".join(columns)]), stop)
    wave = waveform(run, "toggle.txt", columns, stop)
    return {item.key: swings(wave["time"], wave[f"v({item.net('Q')})".lower()],
                             [first + index * periods[item.key] for index in range(TOGGLE_CYCLES + 1)], vdd)
            for item in bench.sides}


def inverter_nets(ports: list, item: Side) -> str:
    nets = {"A": item.net("Q"), "Y": item.net("D"), "VDD": item.net("VDD"), "VSS": "0"}
    try:
        return " ".join(nets[port] for port in ports)
    except KeyError as error:
        raise FlopError(f"sg13g2_inv_1 has a port {error.args[0]} that the bench does not know") from None


def swings(time: np.ndarray, q: np.ndarray, edges: list, vdd: float) -> list:
    """Whether Q reaches the toggled rail between each clock edge and the next; Q starts low."""
    found = []
    for index in range(len(edges) - 1):
        inside = (time >= edges[index]) & (time <= edges[index + 1])
        if not inside.any():
            raise FlopError(f"no waveform between {edges[index]:.4g} and {edges[index + 1]:.4g} s")
        window = q[inside]
        if index % 2 == 0:
            found.append(bool(window.max() >= (1 - RAIL_SHARE) * vdd))
        else:
            found.append(bool(window.min() <= RAIL_SHARE * vdd))
    return found


@dataclass
class Toggle:
    start: float
    tried: list = field(default_factory=list)       # (period, passed)
    runs: int = TOGGLE_RUNS

    def next(self) -> float:
        if not self.tried:
            return self.start
        passes = [period for period, ok in self.tried if ok]
        fails = [period for period, ok in self.tried if not ok]
        if not passes:
            return max(fails) * TOGGLE_GROWTH
        if not fails:
            return min(passes) / TOGGLE_GROWTH
        return (max(fails) + min(passes)) / 2

    def result(self) -> tuple:
        """Highest passing rate, Hz, and the bracket of periods."""
        passes = [period for period, ok in self.tried if ok]
        fails = [period for period, ok in self.tried if not ok]
        if not passes:
            tried = ", ".join(f"{period * 1e12:.1f}" for period, _ in self.tried)
            raise FlopError(f"no period passed in {len(self.tried)} runs (tried {tried} ps)")
        shortest = min(passes)
        below = max([period for period in fails if period < shortest], default=None)
        return 1 / shortest, (below, shortest)


def toggle(bench: Bench, starts: dict, runs: int = TOGGLE_RUNS) -> dict:
    """The toggle search of every side, all in the same runs: {key: Toggle}."""
    searches = {key: Toggle(start, runs=runs) for key, start in starts.items()}
    for count in range(runs):
        periods = {key: entry.next() for key, entry in searches.items()}
        passed = toggle_run(bench, periods, f"toggle {count + 1}")
        for key, entry in searches.items():
            entry.tried.append((periods[key], all(passed[key])))
    return searches


# figures of the three benches

def prepare(netlist: Path, cell: str, kit_netlist: Path, header: str, vdd: float, folder: Path, pdk_root: Path,
            inverter_netlist: Path | None = None) -> Bench:
    """Both flops in one bench, with the stored states written."""
    sides = [side(netlist, cell, "r"), side(kit_netlist, KIT_FLOP, "k")]
    netlists = [netlist, kit_netlist]
    inverter = None
    if inverter_netlist is not None:
        if not Path(inverter_netlist).is_file():
            raise FlopError(f"missing netlist {inverter_netlist}")
        inverter = subckt_ports(Path(inverter_netlist).read_text(), KIT_INVERTER)
        if inverter is None:
            raise FlopError(f"{inverter_netlist}: no .subckt {KIT_INVERTER}")
        netlists.append(inverter_netlist)
    bench = Bench(sides, netlists, header, vdd, Path(folder), Path(pdk_root), inverter)
    store(bench)
    return bench



def clk2q_figures(bench: Bench) -> dict:
    """{key: (rise, fall, later)} in s."""
    return {key: (rise, fall, later(rise, fall)) for key, (rise, fall) in clock_to_q(bench).items()}


def constraint_figures(bench: Bench, kind: str, references: dict) -> dict:
    """Setup or hold of both D edges, run side by side: {key: {"rise": Search, "fall": Search}}."""
    # setup moves Q with D's edge, hold against it
    def reference(value: tuple, edge: str) -> float:
        q_rises = (edge == "rise") == (kind == "setup")
        return value[0 if q_rises else 1]

    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {edge: pool.submit(search, bench, kind, edge == "rise",
                                     {key: reference(value, edge) for key, value in references.items()})
                   for edge in ("rise", "fall")}
        found = {edge: future.result() for edge, future in futures.items()}
    return {item.key: {edge: found[edge][item.key] for edge in found} for item in bench.sides}


def larger(first: float, second: float) -> float:
    """The setup of a flop is the larger of D rising and D falling."""
    return max(first, second)


def toggle_figures(bench: Bench, clk2q: dict, setups: dict) -> dict:
    """{key: Toggle}, each started from its side's clock-to-Q plus setup."""
    starts = {key: clk2q[key][2] + larger(setups[key]["rise"].result()[0], setups[key]["fall"].result()[0])
              for key in clk2q}
    return toggle(bench, starts)


def lines(kind: str, bench: Bench) -> list:
    """The figures that a bench prints, as (name, value) pairs, its specification row's figure among them."""
    cells = {item.key: item.cell for item in bench.sides}
    found = []
    clk2q = clk2q_figures(bench)
    if kind == "clk2q":
        for key, (rise, fall, latest) in clk2q.items():
            found += [(f"{cells[key]}_rise_ps", rise * 1e12), (f"{cells[key]}_fall_ps", fall * 1e12),
                      (f"{cells[key]}_ps", latest * 1e12)]
        found.append((f"{cells['r']}_ratio", ratio(clk2q["r"][2], clk2q["k"][2])))
    elif kind in ("setup", "toggle"):
        setups = constraint_figures(bench, "setup", clk2q)
        figures = {}
        for key, edges in setups.items():
            for edge, entry in edges.items():
                value, (low, _) = entry.result()
                if kind == "setup":
                    found += [(f"{cells[key]}_{edge}_ps", value * 1e12), (f"{cells[key]}_{edge}_fail_ps", low * 1e12),
                              (f"{cells[key]}_{edge}_runs", len(entry.points))]
            figures[key] = larger(edges["rise"].result()[0], edges["fall"].result()[0])
            if kind == "setup":
                found.append((f"{cells[key]}_ps", figures[key] * 1e12))
        if kind == "setup":
            found.append((f"{cells['r']}_ratio", ratio(figures["r"], figures["k"])))
        else:
            rates = {}
            for key, entry in toggle_figures(bench, clk2q, setups).items():
                rate, (below, shortest) = entry.result()
                rates[key] = rate
                found += [(f"{cells[key]}_mhz", rate * 1e-6), (f"{cells[key]}_period_ps", shortest * 1e12)]
                if below is not None:
                    found.append((f"{cells[key]}_fail_period_ps", below * 1e12))
            found.append((f"{cells['r']}_ratio", ratio(rates["r"], rates["k"])))
    else:
        raise FlopError(f"no bench {kind} (clk2q, setup, toggle)")
    found += [("runs", bench.cost.runs), ("cpu_s", bench.cost.cpu_seconds),
              ("longest_ns", bench.cost.longest * 1e9)]
    return found


def formatted(name: str, value) -> str:
    if isinstance(value, int):
        return f"{name} = {value}"
    if name.endswith("_ratio"):
        return f"{name} = {value:.4f}"
    return f"{name} = {value:.2f}" if name.endswith(("_ps", "_mhz", "_s", "_ns")) else f"{name} = {value:.4g}"


# pin load

PIN_EDGES = {"CLK": (0.1e-9 + RAMP / 2, 0.7e-9 + RAMP / 2), "D": (1.3e-9 + RAMP / 2, 1.9e-9 + RAMP / 2)}
PIN_SETTLE = 0.4e-9


def pin_capacitance(bench: Bench) -> dict:
    """Charge over swing of CLK and D, from the state Q = D = 0: {key: {pin: (rise, fall)}} in F.

    CLK pulses while D stays low, then D pulses while CLK stays low, so Q never moves.
    """
    vdd = bench.vdd
    stop = whole_ps(PIN_EDGES["D"][1] + RAMP / 2 + PIN_SETTLE + 20e-12)
    body, columns = [], []
    for item in bench.sides:
        body += bench.states[(0, 0)][item.key]
        for pin, (up, down) in PIN_EDGES.items():
            body.append(ramp_source(f"{pin.lower()}{item.key}", item.net(pin),
                                    [(0, 0), *edge_points(0, vdd, up), *edge_points(vdd, 0, down)]))
            columns.append(f"i(v{pin.lower()}{item.key})")
        columns.append(f"v({item.net('Q')})")
    run = bench.run("pin capacitance", bench.deck("pin capacitance", body, stop, ["wrdata pins.txt " + " ".join(columns)]),
                    stop)
    wave = waveform(run, "pins.txt", columns, stop)
    found = {}
    for item in bench.sides:
        if np.max(np.abs(wave[f"v({item.net('Q')})".lower()])) > RAIL_SHARE * vdd:
            raise FlopError(f"pin capacitance: Q of {item.cell} moved (see {run.folder})")
        found[item.key] = {}
        for pin, edges in PIN_EDGES.items():
            current = wave[f"i(v{pin.lower()}{item.key})"]
            charges = [-integral(wave["time"], current, at - RAMP / 2, at + RAMP / 2 + PIN_SETTLE) for at in edges]
            found[item.key][pin] = (charges[0] / vdd, -charges[1] / vdd)
    return found
