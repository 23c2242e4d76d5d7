"""Filter bench"""

import os
import shutil
from pathlib import Path

import pytest

from rutile.cells import cell as read_cell
from rutile.char import decks
from rutile.char.runs import Run, execute
from rutile.schem import export, subckt_ports
from rutile.studies.filter import FilterError, Figures, Search, read, run

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELL = "rut_filt_1"
VDD = 1.2
CHAIN = ("MN1", "MP1", "MN2", "MP2")


def log(results, brackets=None):
    lines = ["guess 2.5e-10 2.6e-10"]
    for polarity in ("high", "low"):
        for kind in ("suppressed", "passed"):
            low, high = (brackets or {}).get((polarity, kind), (0.05, 1.15)) if kind == "suppressed" \
                else (brackets or {}).get((polarity, kind), (0.5, 1.15))
            lines += [f"bracket {polarity} {kind} low {low}", f"bracket {polarity} {kind} high {high}"]
            lines.append(f"result {polarity} {kind} {results[(polarity, kind)][0]} {results[(polarity, kind)][1]}")
    return "\n".join(lines)


RESULTS = {("high", "suppressed"): (3.0e-10, 3.02e-10), ("high", "passed"): (3.5e-10, 3.52e-10),
           ("low", "suppressed"): (2.8e-10, 2.82e-10), ("low", "passed"): (3.7e-10, 3.72e-10)}


def test_figures_take_the_proven_ends():
    print("suppressed is the widest proven suppressed pulse, passed the narrowest proven passed one")
    figures = read(log(RESULTS), VDD)
    assert figures.of("suppressed") == pytest.approx(2.8e-10)
    assert figures.of("passed") == pytest.approx(3.72e-10)


@pytest.mark.parametrize("order", ["high first", "low first"])
def test_smaller_suppressed_and_larger_passed_in_both_orders(order):
    print(f"two polarities, {order}")
    searches = [Search("high", "suppressed", 3e-10, 3.1e-10), Search("low", "suppressed", 2e-10, 2.1e-10),
                Search("high", "passed", 4e-10, 4.1e-10), Search("low", "passed", 5e-10, 5.1e-10)]
    if order == "low first":
        searches = searches[1::-1] + searches[:1:-1]
    figures = Figures(1e-10, searches)
    assert figures.of("suppressed") == pytest.approx(2e-10)
    assert figures.of("passed") == pytest.approx(5.1e-10)


def test_bracket_that_misses_the_threshold_fails():
    print("Y already moves 0.13 V at the low end of the suppressed bracket (limit 0.12 V)")
    with pytest.raises(FilterError, match="does not hold"):
        read(log(RESULTS, {("low", "suppressed"): (0.13, 1.15)}), VDD)
    print("at 0.11 V it holds")
    read(log(RESULTS, {("low", "suppressed"): (0.11, 1.15)}), VDD)


@pytest.mark.parametrize("case", ["cut", "garbled", "no guess"])
def test_cut_or_garbled_log_fails(case):
    text = log(RESULTS)
    if case == "cut":
        text = "\n".join(text.splitlines()[:-3])
    elif case == "garbled":
        text = text.replace("result low passed 3.7e-10", "result low passed 3.7e-1O")
    else:
        text = "\n".join(text.splitlines()[1:])
    print(f"a {case} log")
    with pytest.raises(FilterError):
        read(text, VDD)


def step_delays(netlist: Path, folder: Path, corner, devices: tuple | None, node: str) -> tuple[float, float]:
    """A to a node, rising and falling, with the bench's edges, for the named devices alone or the whole cell."""
    from rutile.studies.filter import SLEW
    if devices:
        lines = [line for line in netlist.read_text().splitlines()
                 if line.split()[:1] and line.split()[0].lstrip("Xx") in devices]
        assert len(lines) == len(devices), f"the netlist must hold {', '.join(devices)}"
        probe = node
    else:
        lines = [f"xdut {' '.join(subckt_ports(netlist.read_text(), CELL))} {CELL}", f"cload Y 0 23.4f"]
        probe = f"xdut.{node}"
    ramp = SLEW / 0.6
    falls = node != "ad"
    deck = decks.header(f"{CELL} step to {node}", corner, PDK_ROOT, netlist)
    deck += [f"vvdd VDD 0 {corner.vdd:g}", "vvss VSS 0 0",
             f"va A 0 pwl(0 0 1n 0 {1e-9 + ramp:g} {corner.vdd:g} 6n {corner.vdd:g} {6e-9 + ramp:g} 0)", *lines,
             ".control", "set num_threads=1", "tran 1p 12n 0 2p",
             f"meas tran up trig v(a) val={corner.vdd / 2:g} rise=1 targ v({probe}) val={corner.vdd / 2:g} "
             f"{'fall' if falls else 'rise'}=1",
             f"meas tran down trig v(a) val={corner.vdd / 2:g} fall=1 targ v({probe}) val={corner.vdd / 2:g} "
             f"{'rise' if falls else 'fall'}=1",
             "echo step $&up $&down", "quit", ".endc", ".end"]
    done = execute(Run(f"step to {node}", folder, "\n".join(deck) + "\n"), PDK_ROOT)
    words = next(line.split() for line in done.log.splitlines() if line.startswith("step "))
    return float(words[1]), float(words[2])


def test_suppressed_width_against_a_second_simulation(tmp_path):
    print(f"export {CELL} and run the bench, the chain alone and a step to the guard node, at the typical corner")
    shutil.copytree(ROOT / "xschem", tmp_path / "xschem")
    netlist = export(CELL, tmp_path)
    corner = decks.pick(decks.corners(ROOT / "signoff" / "rutile.limits.toml"), "typ")[0]
    header = "\n".join(decks.models(corner, PDK_ROOT))
    nodes = read_cell(ROOT / "cells.toml", CELL).nodes
    figures = run(CELL, subckt_ports(netlist.read_text(), CELL), header, netlist, corner.vdd, tmp_path / "bench",
                  PDK_ROOT, nodes["guard"])
    chain = step_delays(netlist, tmp_path / "chain", corner, CHAIN, nodes["delayed"])
    guard = step_delays(netlist, tmp_path / "guard", corner, None, nodes["guard"])
    widths = {(s.polarity, s.kind): s.width for s in figures.searches}
    for index, polarity in enumerate(("high", "low")):
        suppressed = widths[(polarity, "suppressed")]
        print(f"  {polarity} pulses: suppressed {suppressed * 1e12:.1f} ps, chain alone {chain[index] * 1e12:.1f} ps, "
              f"A to the guard node {guard[index] * 1e12:.1f} ps")

        # No pulse narrower than the chain can make both guard-gate inputs agree.
        assert suppressed > chain[index]

        # Once the inputs agree, the guard gate must still pull its node through
        # the keeper's switching point before A returns, so the suppressed width
        # lies close above the step delay to that node.
        assert 1.0 <= suppressed / guard[index] <= 1.5


def test_bracket_starts_at_one_ramp_at_least():
    from rutile.studies.filter import SLEW, deck

    text = deck(CELL, ["A", "Y", "VDD", "VSS"], "* header", Path("cell.spice"), VDD, "g")
    rise = SLEW / 0.6
    floors = [line for line in text.splitlines() if line.strip() == f"let bound = {rise:g}"]
    print(f"{len(floors)} bracket floors at the {rise * 1e12:.1f} ps ramp")
    assert len(floors) == 4
    assert text.count(f"if bound < {rise:g}") == 4
