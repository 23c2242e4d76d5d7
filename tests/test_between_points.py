"""Liberty between its index points, against transients of the extracted cells"""

import os
import shutil
from dataclasses import dataclass, field
from pathlib import Path

import pytest

from rutile.build import generate
from rutile.char import decks
from rutile.char.characterise import extract
from rutile.char.runs import Run, execute
from rutile.libread import read_library
from rutile.schem import subckt_ports

from meas_log import read_measures as measures_in

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELLS = ("rut_maj3_1", "rut_gg_1", "rut_filt_1")

# sign-off's arcs limit: 5% or 2 ps, whichever is larger
SHARE, FLOOR_S = 0.05, 2e-12

# An enabled output starts at the other rail, held there by a switch that opens
# before the input moves.
START_V = 5e-3
SETTLE = 0.02
EDGE = 100e-12
RELEASE = 20e-12

MEASURES = ("start", "input", "low", "middle", "high", "final")


class PointError(Exception):
    """A transient lacks a figure or breaks a limit, or Liberty misses it."""


@dataclass(frozen=True)
class Case:
    corner: str
    cell: str
    pin: str
    table: str                  # cell_rise, cell_fall, rise_transition or fall_transition
    kind: str                   # combinational or three_state_enable
    sides: tuple                # side states, each a tuple of (pin, level) pairs; the slowest counts
    slew_ns: float
    load_pf: float
    input_rises: bool = True
    output_rises: bool = field(init=False)

    def __post_init__(self):
        object.__setattr__(self, "output_rises", self.table in ("cell_rise", "rise_transition"))

    @property
    def name(self) -> str:
        return (f"{self.corner} {self.cell} {self.pin} to Y {self.table} at {self.slew_ns * 1e3:g} ps, "
                f"{self.load_pf * 1e3:g} fF")


CASES = [
    Case("typ", "rut_gg_1", "B", "cell_fall", "three_state_enable", ((("A", 1),),), 0.3294, 0.006),
    Case("slow", "rut_gg_1", "B", "cell_fall", "three_state_enable", ((("A", 1),),), 0.3294, 0.006),
    Case("typ", "rut_filt_1", "A", "fall_transition", "combinational", ((),), 0.0966, 0.006, input_rises=False),
    Case("typ", "rut_maj3_1", "C", "rise_transition", "combinational", ((("A", 1), ("B", 0)), (("A", 0), ("B", 1))),
         0.3294, 0.006),
]


def corner_of(word: str) -> decks.Corner:
    return decks.pick(decks.corners(ROOT / "signoff" / "rutile.limits.toml"), word)[0]


def bench(case: Case, side: tuple, corner: decks.Corner, netlist: Path, ports: list) -> tuple[str, float]:
    """A transient of one side state, with ngspice's own measures, and its stop time."""
    vdd = corner.vdd
    ramp = case.slew_ns * 1e-9 / 0.6
    stop = EDGE + ramp + 1.5e-9
    low, high = (0.0, vdd) if case.input_rises else (vdd, 0.0)
    before = vdd if not case.output_rises else 0.0
    levels = dict(side)
    lines = [f"* {case.name}, side {levels or 'none'}", *decks.models(corner, PDK_ROOT), f".include {netlist}",
             decks.OPTIONS, f"xdut {' '.join(ports)} {case.cell}", f"vvdd VDD 0 {vdd:g}", "vvss VSS 0 0",
             f"v{case.pin} {case.pin} 0 pwl(0 {low:g} {EDGE:.6g} {low:g} {EDGE + ramp:.6g} {high:g})",
             f"cload Y 0 {case.load_pf * 1e-12:.6g}"]
    lines += [f"v{pin} {pin} 0 {level * vdd:g}" for pin, level in levels.items()]

    # hold Y at the other rail through the operating point
    lines += [f"vstart level 0 {before:g}", f"vclamp clamp 0 pwl(0 1 {RELEASE:.6g} 1 {RELEASE + 1e-12:.6g} 0)",
              "sclamp Y level clamp 0 hold", ".model hold sw vt=0.5 vh=0 ron=1 roff=1e15"]
    sense = "rise" if case.output_rises else "fall"
    first, second = (0.2, 0.8) if case.output_rises else (0.8, 0.2)
    lines += [f".meas tran start find v(Y) at={EDGE:.6g}",
              f".meas tran input when v({case.pin})={vdd / 2:g} {'rise' if case.input_rises else 'fall'}=1",
              f".meas tran low when v(Y)={first * vdd:g} {sense}=1",
              f".meas tran middle when v(Y)={vdd / 2:g} {sense}=1",
              f".meas tran high when v(Y)={second * vdd:g} {sense}=1",
              f".meas tran final find v(Y) at={stop:.6g}",
              ".control", "set num_threads=1", f"tran 0.1p {stop + 10e-12:.6g} 0 1p", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", before


def read_measures(log: str) -> dict:
    return measures_in(log, MEASURES, PointError)


def figure(case: Case, found: dict, before: float, vdd: float) -> float:
    """The delay or transition of one transient, once Y started at its rail and settled at the other."""
    if abs(found["start"] - before) > START_V:
        raise PointError(f"Y starts at {found['start']:.4g} V, not within {START_V * 1e3:g} mV of {before:g} V")
    target = vdd if case.output_rises else 0.0
    if abs(found["final"] - target) > SETTLE * vdd:
        raise PointError(f"Y ends at {found['final']:.4g} V, not within {SETTLE:.0%} of {target:g} V")
    if case.table.startswith("cell_"):
        return found["middle"] - found["input"]
    return found["high"] - found["low"]


def slowest(figures: list) -> float:
    """The Liberty entry is that of the slowest side state."""
    if not figures:
        raise PointError("no side state was simulated")
    return max(figures)


def judge(simulated: float, entry: float):
    limit = max(SHARE * simulated, FLOOR_S)
    if abs(entry - simulated) > limit:
        raise PointError(f"Liberty gives {entry * 1e12:.2f} ps against {simulated * 1e12:.2f} ps in ngspice, "
                         f"{(entry - simulated) / simulated:+.1%}, past {limit * 1e12:.2f} ps")


def entry(case: Case) -> float:
    """The committed Liberty at the case's slew and load, linear between entries as OpenSTA reads it."""
    corner = corner_of(case.corner)
    cell = read_library(ROOT / "lib" / f"rutile_{corner.name}.lib").cells[case.cell]
    return cell.timing("Y", case.kind, case.pin).table(case.table).at(case.slew_ns, case.load_pf) * 1e-9


# the judge and the reader

LOG = """start = 1.200000e+00
input =  3.14e-10
low = 3.80e-10
middle              =  4.55e-10
high = 4.90e-10
final = 1.0e-03
"""


def test_reader_takes_every_measure():
    found = read_measures(LOG)
    assert found["middle"] - found["input"] == pytest.approx(141e-12)


@pytest.mark.parametrize("case", ["missing", "garbled", "empty"])
def test_missing_or_garbled_log_fails(case):
    text = {"missing": LOG.replace("middle", "midle"), "garbled": LOG.replace("4.55e-10", "4.5S5e-10"), "empty": ""}
    print(f"a {case} log")
    with pytest.raises(PointError):
        read_measures(text[case])


@pytest.mark.parametrize("simulated, offset", [(141e-12, 7.1e-12), (141e-12, -7.1e-12), (30e-12, 2.05e-12),
                                               (30e-12, -2.05e-12)])
def test_entry_just_past_the_limit_fails(simulated, offset):
    print(f"{simulated * 1e12:g} ps simulated, entry {offset * 1e12:+.2f} ps off fails, 0.95 of that passes")
    with pytest.raises(PointError, match="past"):
        judge(simulated, simulated + offset)
    judge(simulated, simulated + 0.95 * offset)


@pytest.mark.parametrize("figures", [[48.9e-12, 41.0e-12], [41.0e-12, 48.9e-12]])
def test_slowest_side_state_counts_in_both_orders(figures):
    assert slowest(figures) == 48.9e-12


def test_no_side_state_fails():
    with pytest.raises(PointError):
        slowest([])


@pytest.mark.parametrize("field, value, message", [("start", 1.2 - 6e-3, "starts"), ("final", 1.2 * 0.021, "ends")])
def test_start_or_end_just_past_its_limit_fails(field, value, message):
    case = CASES[0]
    found = read_measures(LOG)
    figure(case, found, 1.2, 1.2)
    with pytest.raises(PointError, match=message):
        figure(case, {**found, field: value}, 1.2, 1.2)


# the cases

@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    root = tmp_path_factory.mktemp("between")
    for folder in ("templates", "xschem", "signoff"):
        shutil.copytree(ROOT / folder, root / folder)
    for name in CELLS:
        print(f"generating {name} under {root}")
        generate(name, None, root)
    return extract(root, list(CELLS))


between = pytest.mark.xdist_group("between")


@between
@pytest.mark.parametrize("case", CASES, ids=[case.name for case in CASES])
def test_liberty_between_its_points(extracted, tmp_path, case):
    corner = corner_of(case.corner)
    netlist = extracted[case.cell]
    ports = subckt_ports(netlist.read_text(), case.cell)
    figures = []
    for number, side in enumerate(case.sides):
        text, before = bench(case, side, corner, netlist, ports)
        run = execute(Run(case.name, tmp_path / f"side{number}", text), PDK_ROOT)
        figures.append(figure(case, read_measures(run.log), before, corner.vdd))
        print(f"{case.name}, side {dict(side) or 'none'}: {figures[-1] * 1e12:.2f} ps")
    simulated, committed = slowest(figures), entry(case)
    print(f"ngspice {simulated * 1e12:.2f} ps, Liberty {committed * 1e12:.2f} ps, "
          f"{(committed - simulated) / simulated:+.1%}")
    judge(simulated, committed)
