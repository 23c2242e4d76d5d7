"""rut_gg_1 enable delay against its own bench"""

import os
import re
import shutil
from pathlib import Path

import pytest

from generated import generate_in
from rutile.char import decks
from rutile.char.characterise import extract
from rutile.char.runs import Run, execute
from rutile.libread import read_library

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
BENCH = ROOT / "tests" / "cases" / "gg_enable.sp"
LIBERTY = ROOT / "lib" / "rutile_slow_1p08V_125C.lib"
CELL = "rut_gg_1"
SLEW_NS, LOAD_PF = 2.5074, 0.001

# The characteriser's 50 ps step cap puts the entry about 1 ps under the
# bench, and sign-off's run of the arc was 17 ps off it.
TOLERANCE_S = 3e-12
START_V = 5e-3
SETTLE = 0.02

MEASURES = ("floating", "input", "output", "final")


class BenchError(Exception):
    """The bench's log lacks a figure, or a figure breaks a limit."""


def read_bench(log: str) -> dict:
    """The bench's .meas results, each by name."""
    found = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] in MEASURES and words[1] == "=":
            try:
                found[words[0]] = float(words[2])
            except ValueError:
                raise BenchError(f"garbled measurement {line.strip()!r}") from None
    missing = [name for name in MEASURES if name not in found]
    if missing:
        raise BenchError(f"the bench's log has no {', '.join(missing)}")
    return found


def judge(found: dict, entry_s: float, vdd: float) -> float:
    """The bench's delay, once Y started from 0 V, settled at VDD and agrees with the entry."""
    if abs(found["floating"]) > START_V:
        raise BenchError(f"Y starts at {found['floating'] * 1e3:.2f} mV, not within {START_V * 1e3:g} mV of 0 V")
    if abs(found["final"] - vdd) > SETTLE * vdd:
        raise BenchError(f"Y ends at {found['final']:.4g} V, not within {SETTLE:.0%} of {vdd:g} V")
    delay = found["output"] - found["input"]
    if abs(delay - entry_s) > TOLERANCE_S:
        raise BenchError(f"the bench gives {delay * 1e12:.2f} ps against the entry's {entry_s * 1e12:.2f} ps, "
                         f"more than {TOLERANCE_S * 1e12:g} ps apart")
    return delay


def check_setup(text: str, corner: decks.Corner):
    """The bench must run at the corner's models, temperature and supply, and at the entry's slew and load."""
    libraries = re.findall(r"^\.lib\s+(\S+)\s+(\S+)", text, re.M)
    wanted = [(Path(words[1]).name, words[2]) for words in
              (line.split() for line in decks.models(corner, PDK_ROOT) if line.startswith(".lib"))]
    if libraries != wanted:
        raise BenchError(f"the bench's models {libraries} are not the corner's {wanted}")
    temperature = re.search(r"^\.temp\s+(\S+)", text, re.M)
    if temperature is None or float(temperature.group(1)) != corner.temp:
        raise BenchError(f"the bench is not at {corner.temp:g} C")
    params = dict(re.findall(r"\b(\w+)=(\S+)", " ".join(re.findall(r"^\.param\s+(.*)$", text, re.M))))
    for name, value in (("vdd", f"{corner.vdd:g}"), ("slew", f"{SLEW_NS:g}n"), ("load", f"{LOAD_PF * 1e3:g}f"),
                        ("start", "0")):
        if params.get(name) != value:
            raise BenchError(f"the bench has {name}={params.get(name)}, not {value}")


def entry(path: Path) -> float:
    """The committed enable delay from A to Y rising at the bench's slew and load, in seconds."""
    pin = read_library(path).cells[CELL].pins["Y"]
    timing = next((t for t in pin.timings if t.pin == "A" and t.kind == "three_state_enable"), None)
    assert timing is not None, f"{path.name}: {CELL} has no three_state_enable timing from A"
    rows = [i for i, slew in enumerate(timing.slews) if abs(slew - SLEW_NS) < 1e-6]
    columns = [j for j, load in enumerate(timing.loads) if abs(load - LOAD_PF) < 1e-9]
    assert rows and columns, f"{path.name}: no {SLEW_NS} ns row or {LOAD_PF} pF column"
    return float(timing.tables["cell_rise"][rows[0], columns[0]]) * 1e-9


def slow():
    return decks.pick(decks.corners(ROOT / "signoff" / "rutile.limits.toml"), "slow")[0]


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    root = tmp_path_factory.mktemp("gg")
    generate_in(root, CELL)
    shutil.copytree(ROOT / "signoff", root / "signoff")
    return extract(root, [CELL])[CELL]


LOG = """  Measurements for Transient Analysis

floating            =  5.585763e-06
input               =   2.13950e-09
output              =   2.20824e-09
final               =  1.079984e+00
"""


def test_reader_takes_every_measurement():
    found = read_bench(LOG)
    print(f"read {found}")
    assert found["output"] - found["input"] == pytest.approx(68.74e-12)


@pytest.mark.parametrize("case", ["missing", "garbled", "empty"])
def test_missing_or_garbled_log_fails(case):
    text = {"missing": LOG.replace("output", "outpt"), "garbled": LOG.replace("2.20824e-09", "2.2O824e-09"),
            "empty": ""}[case]
    print(f"a {case} log")
    with pytest.raises(BenchError):
        read_bench(text)


@pytest.mark.parametrize("offset", [3.1e-12, -3.1e-12])
def test_delay_just_past_the_tolerance_fails(offset):
    found = read_bench(LOG)
    delay = found["output"] - found["input"]
    print(f"entry {offset * 1e12:+.1f} ps off the bench fails, {offset * 0.9e12:+.2f} ps passes")
    with pytest.raises(BenchError, match="apart"):
        judge(found, delay - offset, 1.08)
    judge(found, delay - 0.9 * offset, 1.08)


@pytest.mark.parametrize("field, value, limit", [("floating", 5.1e-3, "starts"), ("floating", -5.1e-3, "starts"),
                                                 ("final", 1.08 * 0.979, "ends")])
def test_start_or_end_just_past_its_limit_fails(field, value, limit):
    found = read_bench(LOG)
    print(f"{field} at {value:.4g} V")
    with pytest.raises(BenchError, match=limit):
        judge({**found, field: value}, found["output"] - found["input"], 1.08)


@pytest.mark.parametrize("change", [("mos_ss", "mos_tt"), (".temp 125", ".temp 25"), ("vdd=1.08", "vdd=1.2"),
                                    ("load=1f", "load=2f"), ("slew=2.5074n", "slew=1.263n")])
def test_bench_off_the_entry_fails(change):
    text = BENCH.read_text()
    assert text.count(change[0]) >= 1
    print(f"bench with {change[1]} instead of {change[0]}")
    check_setup(text, slow())
    with pytest.raises(BenchError):
        check_setup(text.replace(change[0], change[1], 1), slow())


def test_enable_entry_against_the_bench(extracted, tmp_path):
    corner = slow()
    committed = entry(LIBERTY)
    text = BENCH.read_text()
    check_setup(text, corner)
    include = ".include rut_gg_1.spice"
    assert text.count(include) == 1, f"{BENCH.name} must include the cell once as {include!r}"

    print(f"bench on {extracted} at {corner.name}, A falling over {SLEW_NS} ns with B low, Y into {LOAD_PF} pF")
    run = execute(Run("gg_enable", tmp_path / "bench", text.replace(include, f".include {extracted}")), PDK_ROOT)
    found = read_bench(run.log)
    delay = judge(found, committed, corner.vdd)
    print(f"Y starts at {found['floating'] * 1e3:.3f} mV and ends at {found['final']:.4f} V")
    print(f"bench {delay * 1e12:.2f} ps, Liberty {committed * 1e12:.2f} ps, "
          f"{(delay - committed) * 1e12:+.2f} ps (limit {TOLERANCE_S * 1e12:g} ps)")
