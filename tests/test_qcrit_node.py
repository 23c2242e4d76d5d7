"""Critical charge search"""

import importlib.util
import os
from pathlib import Path

import pytest

from rutile.char.runs import Run, execute

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

SPEC = importlib.util.spec_from_file_location("qcrit_node", ROOT / "tools" / "qcrit_node.py")
qcrit = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(qcrit)

FAKE_NETLIST = f".subckt {qcrit.CELL} CLK D Z VDD VSS\nR1 D Z 1k\n.ends\n"

# what the stand-in ngspice writes, and its exit code
FAKE_RUNS = {
    "garbled": ("echo 'final 1.2.3'; echo 'ngspice-45 done'", 0),
    "not a number": ("echo 'final nan'; echo 'ngspice-45 done'", 0),
    "repeated": ("echo 'final 1.2'; echo 'final 0'; echo 'ngspice-45 done'", 0),
    "missing": ("echo 'ngspice-45 done'", 0),
    "cut short": ("echo 'final 1.2'", 0),
    "crashed": ("echo 'final 1.2'; echo 'ngspice-45 done'", 1),
}


def test_pulse_carries_its_charge(tmp_path):
    charge = 10.0
    current = qcrit.amplitude(charge)
    expected = current * (qcrit.TAU_FALL - qcrit.TAU_RISE)
    print(f"I0 {current * 1e6:.1f} uA into 1 kOhm, closed form {expected * 1e15:.3f} fC")

    # integrate the current through a series source in ngspice
    stop = qcrit.STRIKE + 30 * qcrit.TAU_FALL
    lines = ["* pulse charge", f"bstrike 0 out i={qcrit.pulse(current)}", "vmeter out sense 0", "rload sense 0 1k",
             ".control", "set num_threads=1", f"tran {qcrit.STEP:g} {stop:g} 0 {qcrit.STEP:g}",
             f"meas tran charge integ i(vmeter) from=0 to={stop:g}", "echo charge $&charge",
             "quit", ".endc", ".end"]
    done = execute(Run("pulse charge", tmp_path / "pulse", "\n".join(lines) + "\n"), PDK_ROOT)
    found = [line.split() for line in done.log.splitlines() if line.split()[:1] == ["charge"]]
    measured = float(next(words[1] for words in found if words[1] != "="))
    print(f"  ngspice integrates {measured * 1e15:.3f} fC")
    assert measured == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("node", sorted(qcrit.HOLDING_CLOCK))
@pytest.mark.parametrize("value", [0, 1])
def test_hold_state_is_consistent(node, value):
    state, clock, data = qcrit.hold_state(node, value)
    print(f"{node} holding {value}: CLK {clock}, D {data}, {state}")
    assert state[node] == value
    assert state["m2"] == 1 - state["m1"] and state["s2"] == 1 - state["s1"]

    # the latch that follows copies the one that holds
    if clock:
        assert state["s1"] == state["m2"]
    else:
        assert state["m1"] == 1 - data

    # the open transmission gate has opposite levels on its two sides
    entry = 1 - data if clock else state["m2"]
    assert entry != (state["m1"] if clock else state["s1"])


def test_missing_netlist_fails(tmp_path, capsys):
    code = qcrit.main(["m1", "1", "--netlist", str(tmp_path / "none.spice"), "--folder", str(tmp_path / "runs")])
    out, err = capsys.readouterr()
    print(f"search on a netlist that does not exist: exit {code}, {err.strip()}")
    assert code != 0
    assert "missing netlist" in err
    assert out == ""


@pytest.mark.parametrize("case", sorted(FAKE_RUNS))
def test_bad_ngspice_output_fails(tmp_path, monkeypatch, capsys, case):
    text, code = FAKE_RUNS[case]
    folder = tmp_path / "bin"
    folder.mkdir()
    fake = folder / "ngspice"
    fake.write_text(f"#!/bin/sh\n{text}\nexit {code}\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    netlist = tmp_path / "cell.spice"
    netlist.write_text(FAKE_NETLIST)

    code = qcrit.main(["s1", "0", "--netlist", str(netlist), "--folder", str(tmp_path / "runs")])
    out, err = capsys.readouterr()
    print(f"search with a stand-in ngspice whose output is {case}: exit {code}, {err.strip().splitlines()[-1]}")
    assert code != 0
    assert err.strip().startswith("qcrit: ")
    assert out == ""


def test_flop_deck_strikes_one_copy_and_sets_every_copy():
    corner = qcrit.decks.Corner("typ_1p20V_25C", "tt", 1.2, 25)
    text = qcrit.deck(["* body"], corner, Path("/opt/pdk"), "m1", 1, 10.0, copy="x2")
    strike = next(line for line in text.splitlines() if line.startswith("bstrike"))
    assert strike.startswith("bstrike x2_m1 0 ")
    initial = next(line for line in text.splitlines() if line.startswith(".ic"))
    for copy in qcrit.COPIES:
        assert f"v({copy}_m1)=1.2" in initial and f"v({copy}_s2)=" in initial
    assert "find v(x2_m1)" in text


def test_flop_without_the_copy_net_fails(tmp_path, capsys):
    netlist = tmp_path / "flop.spice"
    netlist.write_text(".subckt rut_tmrdff_1 CLK D Q VDD VSS\nX0 x1_s1 CLK VDD VDD sg13_lv_pmos w=1u l=0.13u\n.ends\n")
    code = qcrit.main(["m1", "1", "--copy", "x1", "--netlist", str(netlist), "--folder", str(tmp_path / "runs")])
    _, err = capsys.readouterr()
    assert code != 0
    assert "has no net x1_m1" in err


# A stand-in ngspice that flips m1 above 13 fC and every other node above 20 fC, from the deck's title line.
THRESHOLD_RUN = r"""charge=$(head -1 deck.sp | sed -E 's/.*, ([0-9.e+-]+) fC$/\1/')
value=$(head -1 deck.sp | sed -E 's/.*holding ([01]),.*/\1/')
limit=20
if head -1 deck.sp | grep -q 'charge: m1 '; then limit=13; fi
awk -v q="$charge" -v v="$value" -v limit="$limit" 'BEGIN {
  flip = (q > limit); level = (v == 1) ? (flip ? 0 : 1.2) : (flip ? 1.2 : 0)
  print "final " level; print "ngspice-45 done" }'"""

STORAGE_NETLIST = f".subckt {qcrit.CELL} CLK D Z VDD VSS\nR1 m1 m2 1k\nR2 s1 s2 1k\n.ends\n"


def stand_in(tmp_path, monkeypatch, text):
    folder = tmp_path / "bin"
    folder.mkdir()
    fake = folder / "ngspice"
    fake.write_text(f"#!/bin/sh\n{text}\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    netlist = tmp_path / "cell.spice"
    netlist.write_text(STORAGE_NETLIST)
    return netlist


def test_table_holds_every_node_and_value(tmp_path, monkeypatch, capsys):
    from rutile.datasheet import least_strike, read_qcrit
    netlist = stand_in(tmp_path, monkeypatch, THRESHOLD_RUN)
    table = tmp_path / "qcrit.toml"
    code = qcrit.main(["--table", str(table), "--netlist", str(netlist), "--folder", str(tmp_path / "runs")])
    _, err = capsys.readouterr()
    print(f"table on a stand-in ngspice: exit {code}, {err.strip().splitlines()[-1]}")
    assert code == 0
    assert table.read_text().startswith("# Critical charge of the storage nodes of rut_tmrdff_copy, written by "
                                        "tools/qcrit_node.py.")
    found = read_qcrit(table)
    print(f"  {len(found['strikes'])} searches, command {found['command']!r}")
    assert found["command"] == f"tools/qcrit_node.py --table {table} --netlist {netlist} --folder {tmp_path / 'runs'}"
    assert len(found["strikes"]) == 8
    for strike in found["strikes"]:
        limit = 13.0 if strike.node == "m1" else 20.0
        assert strike.held <= limit < strike.flipped
        assert strike.flipped - strike.held == pytest.approx(100 / 2 ** 10, abs=1e-3)
    assert least_strike(found["strikes"]).node == "m1"


def test_table_writes_nothing_when_a_search_fails(tmp_path, monkeypatch, capsys):
    netlist = stand_in(tmp_path, monkeypatch, "echo 'final 1.2.3'; echo 'ngspice-45 done'")
    table = tmp_path / "qcrit.toml"
    code = qcrit.main(["--table", str(table), "--netlist", str(netlist), "--folder", str(tmp_path / "runs")])
    _, err = capsys.readouterr()
    print(f"table with a garbled run: exit {code}, {err.strip().splitlines()[-1]}")
    assert code != 0
    assert "garbled final level" in err
    assert not table.exists()


@pytest.mark.parametrize("words, error", [
    (["--table", "x.toml", "m1", "0"], "takes no NODE or VALUE"),
    (["m1"], "give a NODE and a VALUE"),
    (["m1", "0", "--copy", "x1", "--copy", "x2"], "give --copy once"),
])
def test_table_arguments(words, error, capsys):
    with pytest.raises(SystemExit):
        qcrit.main(words)
    _, err = capsys.readouterr()
    print(f"{' '.join(words)}: {err.strip().splitlines()[-1]}")
    assert error in err
