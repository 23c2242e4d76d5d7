"""Verilog models: delays from Liberty, and Icarus against truth tables"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from rutile.cells import read_cells
from rutile.char.characterise import THRESHOLDS
from rutile.char.liberty import write_library
from rutile.char.logic import states
from rutile.cli import main
from rutile.libread import LibertyError, read_library
from rutile.verilog import write_models
from test_liberty import CORNER, LOADS, SLEWS, result

ROOT = Path(__file__).resolve().parent.parent
TYP = ROOT / "lib" / "rutile_typ_1p20V_25C.lib"


def test_specify_takes_the_second_slew_and_load(tmp_path):
    print("the delays of each arc are cell_rise and cell_fall at index (1, 1), in that order")
    liberty = write_library(tmp_path / "test.lib", "rutile_test", CORNER, THRESHOLDS, SLEWS, LOADS, [result()],
                            "tests")
    path, = write_models(liberty, tmp_path / "verilog", "test.lib")
    text = path.read_text()
    print(text)
    assert text.splitlines()[0].startswith("// rut_test_1: written by rutile verilog from test.lib")
    assert "(A => Y) = (2.1, 3.1);" in text
    assert "(B => Y) = (12.1, 13.1);" in text
    assert "assign Y_function = ~(A & B);" in text


def test_missing_function_fails(tmp_path):
    liberty = write_library(tmp_path / "test.lib", "rutile_test", CORNER, THRESHOLDS, SLEWS, LOADS, [result()],
                            "tests")
    liberty.write_text(liberty.read_text().replace('function : "!(A&B)";', ""))
    with pytest.raises(LibertyError, match="no function"):
        write_models(liberty, tmp_path / "verilog")


def test_missing_cell_fails(tmp_path):
    liberty = write_library(tmp_path / "test.lib", "rutile_test", CORNER, THRESHOLDS, SLEWS, LOADS, [result()],
                            "tests")
    with pytest.raises(LibertyError, match="has no group for rut_none_1; a cell gets its model once it is characterised"):
        write_models(liberty, tmp_path / "verilog", names=["rut_none_1"])


def test_command_writes_only_under_build(tmp_path, monkeypatch):
    print("rutile verilog in a copy: the model lands in build/verilog, lib/ and verilog/ stay as they were")
    for folder in ("lib", "verilog", "signoff", "templates", "xschem"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    before = {p: p.read_bytes() for p in list((tmp_path / "lib").iterdir()) + list((tmp_path / "verilog").iterdir())}
    monkeypatch.chdir(tmp_path)
    assert main(["verilog"]) == 0
    assert (tmp_path / "build" / "verilog" / "rut_maj3_1.v").is_file()
    after = {p: p.read_bytes() for p in list((tmp_path / "lib").iterdir()) + list((tmp_path / "verilog").iterdir())}
    assert after == before


def icarus(tmp_path, model: Path, body: str) -> list[str]:
    """Compile the model with a bench of the given body and return what it prints."""
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    assert iverilog and vvp, "Icarus Verilog (iverilog and vvp) must be on PATH"
    bench = tmp_path / "bench.v"
    bench.write_text(f"`timescale 1ns/1ps\nmodule bench;\n{body}\nendmodule\n")
    binary = tmp_path / "bench.vvp"
    subprocess.run([iverilog, "-gspecify", "-s", "bench", "-o", str(binary), str(bench), str(model)],
                   check=True, capture_output=True, text=True)
    run = subprocess.run([vvp, "-n", str(binary)], check=True, capture_output=True, text=True)
    return run.stdout.splitlines()


CELLS = read_cells(ROOT / "cells.toml")


@pytest.mark.parametrize("name", sorted(CELLS))
def test_model_against_truth_table(tmp_path, name):
    print(f"Icarus runs verilog/{name}.v through every input vector")
    cell = CELLS[name]
    inputs = [pin.name for pin in read_library(TYP).cells[name].inputs]
    outputs = cell.outputs
    body = "\n".join([
        f"  reg {', '.join(inputs)};",
        f"  wire {', '.join(outputs)};",
        "  integer n;",
        f"  {name} dut ({', '.join(f'.{p}({p})' for p in inputs + outputs)});",
        "  initial begin",
        f"    for (n = 0; n < {2 ** len(inputs)}; n = n + 1) begin",
        f"      {{{', '.join(inputs)}}} = n;",
        f"      #5 $display(\"vector %b %b\", {{{', '.join(inputs)}}}, {{{', '.join(outputs)}}});",
        "    end",
        "    $finish;",
        "  end"])
    lines = [line for line in icarus(tmp_path, ROOT / "verilog" / f"{name}.v", body) if line.startswith("vector")]
    assert len(lines) == 2 ** len(inputs)
    for line, state in zip(lines, states(inputs)):
        _, bits, printed = line.split()
        expected = "".join("z" if output in cell.three_state and cell.three_state[output](state)
                           else str(cell.functions[output](state)) for output in outputs)
        print(f"  {bits} -> {printed} (truth table {expected})")
        assert bits == "".join(str(state[p]) for p in inputs)
        assert printed == expected


def test_majority_model_delay_is_the_liberty_entry(tmp_path):
    print("Y rises after A by the typ cell_rise at index (1, 1), with B = 1 and C = 0")
    timing = {t.pin: t for t in read_library(TYP).cells["rut_maj3_1"].pins["Y"].timings}["A"]
    rise, fall = timing.tables["cell_rise"][1, 1], timing.tables["cell_fall"][1, 1]
    body = """
  reg A, B, C;
  wire Y;
  realtime start;
  rut_maj3_1 dut (.A(A), .B(B), .C(C), .Y(Y));
  initial begin
    A = 0; B = 1; C = 0;
    #10 start = $realtime; A = 1;
    @(posedge Y) $display("rise %f", $realtime - start);
    #10 start = $realtime; A = 0;
    @(negedge Y) $display("fall %f", $realtime - start);
    $finish;
  end"""
    printed = dict(line.split() for line in icarus(tmp_path, ROOT / "verilog" / "rut_maj3_1.v", body)
                   if re.match(r"(rise|fall) ", line))
    print(f"  Icarus {printed}, Liberty rise {rise:.4f} ns fall {fall:.4f} ns")
    assert float(printed["rise"]) == pytest.approx(rise, abs=0.0011)
    assert float(printed["fall"]) == pytest.approx(fall, abs=0.0011)
