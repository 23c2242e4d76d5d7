"""Comparison with a kit netlist"""

import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from rutile.cells import cell as read_cell
from rutile.char import decks
from rutile.char.logic import Function, states
from rutile.char.characterise import arc_tables, plan
from rutile.char.runs import run_all
from rutile.schem import export, subckt_ports
from rutile.studies.kit import LOAD, KitError, compare, kit_instances, sequence

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_SPICE = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
CELL = "rut_maj3_1"


def test_sequence_switches_every_arc_and_visits_every_state():
    print("the majority: three inputs, two side states each, up and down: twelve marked edges")
    steps, marks = sequence(Function("(A&B)|(A&C)|(B&C)"), ["A", "B", "C"])
    assert len(marks) == 12
    function = Function("(A&B)|(A&C)|(B&C)")
    for index in marks:
        changed = [p for p in "ABC" if steps[index][p] != steps[index - 1][p]]
        assert len(changed) == 1 and function(steps[index]) != function(steps[index - 1])
    assert {tuple(s[p] for p in "ABC") for s in steps} == {tuple(s.values()) for s in states(["A", "B", "C"])}


def test_unconnected_kit_pin_fails():
    with pytest.raises(KitError, match="B is not connected"):
        kit_instances([{"cell": "sg13g2_nand2_1", "pins": {"A": "A", "Y": "Y"}}],
                      {"sg13g2_nand2_1": ["Y", "A", "B", "VDD", "VSS"]}, ["A", "Y", "VDD", "VSS"])


def point_arcs(cell, corner, netlist, folder):
    """The characteriser's own arc runs for one slew and load: 96.6 ps and 23.4 fF."""
    job = plan(cell, corner, netlist, 1.0, PDK_ROOT, folder, decks.kit_indices(PDK_ROOT, corner))
    job.ramps, job.loads = [job.ramps[1]], [job.loads[1]]
    runs = [run for run in job.runs if run.meta["kind"] == "arc"]
    for run in runs:
        side, pin = run.meta["side"], run.meta["pin"]
        levels = {p: (side[p] * corner.vdd,) * 2 for p in side}
        levels[pin] = (0.0, corner.vdd)
        run.deck = decks.table_deck(run.name, cell.name, job.ports, job.inputs, job.outputs, corner, PDK_ROOT,
                                    netlist, levels, job.ramps, job.loads, cell.drive)
    run_all(runs, PDK_ROOT)
    return [arc_tables(run, job) for run in runs]


def test_against_the_characteriser(tmp_path):
    print(f"{CELL} from its schematic beside the kit's own netlists, against the characteriser's arc runs")
    shutil.copytree(ROOT / "xschem", tmp_path / "xschem")
    netlist = export(CELL, tmp_path)
    cell = read_cell(ROOT / "cells.toml", CELL)
    kit = cell.kit[0]
    corner = decks.pick(decks.corners(ROOT / "signoff" / "rutile.limits.toml"), "typ")[0]
    found = compare(cell, subckt_ports(netlist.read_text(), CELL), netlist,
                    {name: KIT_SPICE for name in set(kit.cells)}, kit.instances, corner, tmp_path / "run", PDK_ROOT)
    tables = point_arcs(cell, corner, netlist, tmp_path / "arcs")

    worst = max(max(t["rise"][0, 0], t["fall"][0, 0]) for t in tables)
    side = found["rutile"]
    print(f"  worst delay {side.worst_delay * 1e12:.1f} ps, characteriser {worst * 1e12:.1f} ps")
    assert side.worst_delay == pytest.approx(worst, rel=0.03)

    # a cycle draws the load's C V squared and the internal energy of a rise and a fall
    internal = np.mean([t["rise_energy"][0, 0] + t["fall_energy"][0, 0] for t in tables])
    expected = LOAD * corner.vdd ** 2 + internal
    print(f"  energy a cycle {side.energy * 1e15:.2f} fJ, load plus internal {expected * 1e15:.2f} fJ")
    assert side.energy == pytest.approx(expected, rel=0.1)
    assert found["kit"].worst_delay > 0 and found["kit"].leakage > 0
