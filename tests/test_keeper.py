"""Keeper check"""

import os
import shutil
from pathlib import Path

import pytest

from rutile.cells import cell as read_cell
from rutile.char import decks
from rutile.char.runs import Run, execute
from rutile.schem import export
from rutile.studies.keeper import KeeperError, Margins, Nodes, check, flatten

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELL = "rut_filt_1"


def margins(**changes):
    values = dict(vdd=1.08, threshold=0.54, overdrive_low=0.02, overdrive_high=0.96, hold_high=1.08,
                  hold_low=0.0)
    values.update(changes)
    return Margins(**values)


def test_margins_take_the_weaker_side():
    print("overdrive 0.52 V low and 0.42 V high: 0.42 V; droop 5 mV high and 8 mV low: 8 mV")
    found = margins(overdrive_low=0.02, overdrive_high=0.96, hold_high=1.075, hold_low=0.008)
    assert found.overdrive == pytest.approx(0.42)
    assert found.droop == pytest.approx(0.008)
    found = margins(overdrive_low=0.14, overdrive_high=0.98, hold_high=1.07, hold_low=0.002)
    assert found.overdrive == pytest.approx(0.40)
    assert found.droop == pytest.approx(0.01)


def test_guard_gate_that_loses_fails():
    print("g left 1 mV short of the switching point fails, 1 mV past it passes")
    with pytest.raises(KeeperError, match="short of"):
        margins(overdrive_low=0.541).check()
    margins(overdrive_low=0.539).check()


def test_keeper_that_lets_go_fails():
    vdd = 1.08
    print("a held node 0.109 V from VDD fails, 0.107 V passes (limit 10% of 1.08 V)")
    with pytest.raises(KeeperError, match="sit"):
        margins(hold_high=vdd - 0.109).check()
    margins(hold_high=vdd - 0.107).check()


@pytest.mark.parametrize("text", ["* nothing\n", ".subckt rut_filt_1 A Y VDD VSS\nR1 A Y 1k\n",
                                  ".subckt rut_filt_1 A Y\n+ VDD VSS\nR1 A Y 1k\n.ends\n"])
def test_netlist_that_cannot_be_flattened_fails(text):
    with pytest.raises(KeeperError):
        flatten(text, CELL)


def test_missing_netlist_fails(tmp_path):
    corner = decks.pick(decks.corners(ROOT / "signoff" / "rutile.limits.toml"), "slow")[0]
    with pytest.raises(KeeperError, match="missing"):
        check(CELL, tmp_path / "none.spice", corner, Nodes("g", "gk", "ad"), tmp_path, PDK_ROOT)


def test_figures_against_transients(tmp_path):
    print(f"{CELL} at slow: the switching point and a held node against slow transients")
    shutil.copytree(ROOT / "xschem", tmp_path / "xschem")
    netlist = export(CELL, tmp_path)
    corner = decks.pick(decks.corners(ROOT / "signoff" / "rutile.limits.toml"), "slow")[0]
    nodes = Nodes(**read_cell(ROOT / "cells.toml", CELL).nodes)
    found = check(CELL, netlist, corner, nodes, tmp_path / "check", PDK_ROOT)
    vdd = corner.vdd
    body = flatten(netlist.read_text(), CELL)
    lines = ["* transients", *decks.models(corner, PDK_ROOT), decks.OPTIONS]
    lines += [*body, f"vvdd VDD 0 {vdd:g}", "vvss VSS 0 0", "va A 0 0",
              f"vguard {nodes.guard} 0 pwl(0 0 100n {vdd:g})",
              ".control", "set num_threads=1", "tran 10p 100n",
              f"meas tran moment when v(y)={vdd / 2:g} fall=1", "let level = moment / 100n * " + f"{vdd:g}",
              "echo swept $&level", "quit", ".endc", ".end"]
    done = execute(Run("slow sweep", tmp_path / "sweep", "\n".join(lines) + "\n"), PDK_ROOT)
    swept = float(next(line.split()[1] for line in done.log.splitlines() if line.startswith("swept ")))
    print(f"  switching point: operating points {found.threshold:.4f} V, 100 ns ramp {swept:.4f} V")
    assert swept == pytest.approx(found.threshold, abs=0.003)

    lines = ["* hold", *decks.models(corner, PDK_ROOT), decks.OPTIONS]
    lines += [*body, f"vvdd VDD 0 {vdd:g}", "vvss VSS 0 0", f"va A 0 pwl(0 0 1n 0 1.1n {vdd:g})",
              f"vdelayed {nodes.delayed} 0 0",
              ".control", "set num_threads=1", "tran 10p 200n", f"meas tran held find v({nodes.guard}) at=200n",
              "echo guard_held $&held", "quit", ".endc", ".end"]
    done = execute(Run("slow hold", tmp_path / "hold", "\n".join(lines) + "\n"), PDK_ROOT)
    held = float(next(line.split()[1] for line in done.log.splitlines() if line.startswith("guard_held ")))
    print(f"  g held high with the guard gate off: operating point {found.hold_high:.5f} V, "
          f"after 200 ns {held:.5f} V")
    assert held == pytest.approx(found.hold_high, abs=0.002)
