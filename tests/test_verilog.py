"""Verilog models: delays from Liberty, and Icarus against truth tables"""

import random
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


@pytest.mark.parametrize("name", sorted(name for name, cell in CELLS.items() if not cell.sequential))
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
    print("Y rises after A by the typ cell_rise at 96.6 ps and 23.4 fF, with B = 1 and C = 0")
    timing = {t.pin: t for t in read_library(TYP).cells["rut_maj3_1"].pins["Y"].timings}["A"]
    row, column = timing.slews.index(0.0966), timing.loads.index(0.0234)
    rise, fall = timing.tables["cell_rise"][row, column], timing.tables["cell_fall"][row, column]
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


FLOP = ROOT / "tests" / "cases" / "verilog" / "rutile_flop_1p20V_25C.lib"
COPIES = ("x1", "x2", "x3")


def flop_model(tmp_path, path: Path = FLOP) -> Path:
    model, = write_models(path, tmp_path / "verilog", path.name)
    return model


def block(text: str, kind: str) -> tuple[int, int]:
    """Start and end of the timing group of a kind in a Liberty text."""
    start = text.rindex("\n", 0, text.rindex("timing ()", 0, text.index(f"timing_type : {kind};"))) + 1
    end = text.index("\n      }\n", start)
    return start, end


def without(text: str, kind: str) -> str:
    start, end = block(text, kind)
    return text[:start] + text[end + len("\n      }\n"):]


def constant(text: str, kind: str, rise: float, fall: float) -> str:
    """Every entry of a timing group's rise_constraint and fall_constraint set to one figure each."""
    start, end = block(text, kind)
    group = text[start:end]
    for name, figure in (("rise_constraint", rise), ("fall_constraint", fall)):
        head = group.index(f"{name} (")
        values = group.index("values (", head)
        close = group.index(");", values)
        rows = ", \\\n".join('"' + ", ".join([f"{figure:g}"] * 2) + '"' for _ in range(4))
        group = group[:values] + f"values ( \\\n{rows} \\\n" + group[close:]
    return text[:start] + group + text[end:]


def with_constraints(tmp_path, setup: tuple, hold: tuple) -> Path:
    text = constant(constant(FLOP.read_text(), "setup_rising", *setup), "hold_rising", *hold)
    path = tmp_path / "flop.lib"
    path.write_text(text)
    return path


def specify(model: Path) -> dict:
    """The setup, hold, high and low limits of a model's specify block."""
    text = model.read_text()
    setup, hold = re.search(r"\$setuphold\(posedge CLK, D, (\S+), (\S+), notifier", text).groups()
    high = re.search(r"\$width\(posedge CLK, (\S+), 0, notifier\);", text).group(1)
    low = re.search(r"\$width\(negedge CLK, (\S+), 0, notifier\);", text).group(1)
    return {"setup": float(setup), "hold": float(hold), "high": float(high), "low": float(low)}


def test_flop_specify_from_liberty(tmp_path):
    model = flop_model(tmp_path)
    text = model.read_text()
    print(text)
    print("clock to Q: cell_rise and cell_fall at index (1, 1)")
    assert "(posedge CLK => (Q +: D)) = (0.40292, 0.40792);" in text
    print("setup and hold at 96.6 ps of data and clock slew, between data rows 0.0186 and 0.174 ns and clock "
          "columns 0.0186 and 1.263 ns")
    data, clock = (0.0966 - 0.0186) / (0.174 - 0.0186), (0.0966 - 0.0186) / (1.263 - 0.0186)

    def between(first, second):
        rows = [first[n] + data * (second[n] - first[n]) for n in range(2)]
        return rows[0] + clock * (rows[1] - rows[0])

    setup = max(between((0.03, 0.02), (0.06, 0.05)), between((0.045, 0.03), (0.08, 0.06)))
    hold = max(between((-0.02, 0.01), (-0.04, -0.005)), between((0.005, 0.03), (-0.01, 0.015)))
    print(f"  setup {setup:.6g} ns (D falling), hold {hold:.6g} ns (D falling), a negative hold")
    limits = specify(model)
    assert limits["setup"] == pytest.approx(setup, abs=1e-6) and limits["hold"] == pytest.approx(hold, abs=1e-6)
    assert hold < 0
    print("pulse widths: high from rise_constraint, low from fall_constraint")
    assert limits["high"] == 0.085 and limits["low"] == 0.12
    assert "$setuphold(posedge CLK, D, 0.06147, -0.000961937, notifier, , , CLK_delayed, D_delayed);" in text


def test_flop_inverted_output(tmp_path):
    print("a second output QN of IQN takes the inverse of the vote and a negative polarity")
    text = FLOP.read_text()
    start, end = text.index("    pin (Q) {"), text.rindex("  }\n}")
    pin = text[start:end].replace("pin (Q)", "pin (QN)").replace('function : "IQ";', 'function : "IQN";')
    path = tmp_path / "flop.lib"
    path.write_text(text[:end] + pin + text[end:])
    model = flop_model(tmp_path, path).read_text()
    assert "(posedge CLK => (Q +: D)) = (0.40292, 0.40792);" in model
    assert "(posedge CLK => (QN -: D)) = (0.40292, 0.40792);" in model
    assert "assign IQN = ~IQ;" in model and "assign QN_function = IQN;" in model
    assert "IQN" not in flop_model(tmp_path).read_text()


@pytest.mark.parametrize("setup, hold, expected", [
    ((0.07, 0.05), (-0.02, -0.01), (0.07, -0.01)),
    ((0.05, 0.07), (-0.01, -0.02), (0.07, -0.01)),
])
def test_flop_takes_the_larger_edge(tmp_path, setup, hold, expected):
    print(f"setup rise, fall {setup} and hold rise, fall {hold}: the model takes {expected}")
    limits = specify(flop_model(tmp_path, with_constraints(tmp_path, setup, hold)))
    assert (limits["setup"], limits["hold"]) == expected


def test_flop_window_must_be_open(tmp_path):
    print("a hold just short of minus the setup is kept; minus the setup leaves no window and fails")
    limits = specify(flop_model(tmp_path, with_constraints(tmp_path, (0.05, 0.05), (-0.0499, -0.0499))))
    assert (limits["setup"], limits["hold"]) == (0.05, -0.0499)
    with pytest.raises(LibertyError, match="leave no window in which D must hold"):
        flop_model(tmp_path, with_constraints(tmp_path, (0.05, 0.05), (-0.05, -0.05)))


FLOP_FAULTS = {
    "no pulse width": (lambda text: without(text, "min_pulse_width"),
                       "cell rut_tmrdff_1 pin CLK has no min_pulse_width timing from CLK"),
    "no setup": (lambda text: text.replace("timing_type : setup_rising;", "timing_type : setup_falling;"),
                 "cell rut_tmrdff_1 pin D has no setup_rising timing from CLK"),
    "no clock arc": (lambda text: text.replace("timing_type : rising_edge;", "timing_type : falling_edge;"),
                     "cell rut_tmrdff_1 pin Q has no rising_edge timing from CLK"),
    "a clear pin": (lambda text: text.replace('next_state : "D";', 'next_state : "D";\n      clear : "!D";'),
                    "has a clear or preset"),
    "a clock that is not a pin": (lambda text: text.replace('clocked_on : "CLK";', 'clocked_on : "!CLK";'),
                                  "ff clocked_on is '!CLK', not one of its inputs"),
    "an output that reads D": (lambda text: text.replace('function : "IQ";', 'function : "IQ&D";'),
                               "pin Q reads D, not the state IQ or IQN"),
    "an output that is neither state": (lambda text: text.replace('function : "IQ";', 'function : "IQ|IQN";'),
                                        "pin Q is neither IQ nor its inverse"),
    "setup tables short of 96.6 ps": (lambda text: text.replace('      index_1 ("0.0186, 0.174, 0.6408, 1.263");',
                                                                '      index_1 ("0.1, 0.174, 0.6408, 1.263");', 2),
                                      "index_1 runs from 0.1 to 1.263, so 0.0966 is outside it (the model takes "
                                      "constraints at 96.6 ps)"),
}


@pytest.mark.parametrize("fault", sorted(FLOP_FAULTS))
def test_flop_model_fails(tmp_path, fault):
    edit, message = FLOP_FAULTS[fault]
    print(f"a flop Liberty with {fault}")
    path = tmp_path / "flop.lib"
    path.write_text(edit(FLOP.read_text()))
    assert path.read_text() != FLOP.read_text()
    with pytest.raises(LibertyError, match=re.escape(message)):
        flop_model(tmp_path, path)


# clock period, and the times after each rising edge at which D is inverted and Q is read, ns
PERIOD, DISTURB, SETTLE = 10, 1, 2
SEED, CYCLES = 20240611, 64


def test_flop_model_against_truth_table(tmp_path):
    sequence = random.Random(SEED).choices((0, 1), k=CYCLES)
    assert len(set(sequence)) == 2
    print(f"Icarus clocks {CYCLES} random D bits (seed {SEED}) through the flop model. D is inverted "
          f"{DISTURB} ns after each rising edge, so Q must hold the bit of the edge, after the edge and again "
          "before the next one")
    body = "\n".join([
        "  reg CLK, D;",
        "  wire Q;",
        f"  reg [{CYCLES - 1}:0] bits;",
        "  integer n;",
        "  rut_tmrdff_1 dut (.CLK(CLK), .D(D), .Q(Q));",
        "  initial begin",
        f"    bits = {CYCLES}'b{''.join(str(bit) for bit in reversed(sequence))};",
        "    CLK = 0;",
        f"    for (n = 0; n < {CYCLES}; n = n + 1) begin",
        f"      D = bits[n]; #{PERIOD // 2} CLK = 1;",
        f"      #{DISTURB} D = ~D;",
        f"      #{SETTLE - DISTURB} $display(\"cycle %0d %b %b\", n, D, Q);",
        f"      #{PERIOD // 2 - SETTLE} CLK = 0;",
        f"      #{PERIOD // 2 - 1} $display(\"held %0d %b %b\", n, D, Q);",
        "      #1;",
        "    end",
        "    $finish;",
        "  end"])
    lines = [line.split() for line in icarus(tmp_path, flop_model(tmp_path), body)
             if line.startswith(("cycle", "held"))]
    assert len(lines) == 2 * CYCLES
    for (_, cycle, data, after), (_, again, _, before), bit in zip(lines[::2], lines[1::2], sequence):
        print(f"  cycle {cycle}: D {bit} clocked in, then {data}; Q {after} after the edge and {before} before the "
              f"next (truth table {bit})")
        assert cycle == again and data == str(1 - bit)
        assert after == before == str(bit)


def upset(flipped: tuple) -> str:
    """Bench lines that invert the named copies of a settled flop and print Q, then clock it again."""
    name = "+".join(flipped)
    return "\n".join([
        *[f"    dut.{copy} = ~dut.{copy};" for copy in flipped],
        f"    #1 $display(\"upset {name} %b\", Q);",
        f"    #{PERIOD // 2} CLK = 1; #{SETTLE} $display(\"clocked {name} %b\", Q);",
        f"    #{PERIOD // 2 - SETTLE} CLK = 0; #{PERIOD // 2};"])


@pytest.mark.parametrize("stored", [0, 1])
def test_flop_outvotes_one_upset_copy(tmp_path, stored):
    singles = [(copy,) for copy in COPIES]
    pairs = [(COPIES[a], COPIES[b]) for a in range(3) for b in range(a + 1, 3)]
    print(f"store {stored}, invert each copy and each pair of copies, then clock the same D in again")
    body = "\n".join([
        "  reg CLK, D;",
        "  wire Q;",
        "  rut_tmrdff_1 dut (.CLK(CLK), .D(D), .Q(Q));",
        "  initial begin",
        f"    CLK = 0; D = {stored};",
        f"    #{PERIOD // 2} CLK = 1; #{SETTLE} $display(\"stored all %b\", Q);",
        f"    #{PERIOD // 2 - SETTLE} CLK = 0; #{PERIOD // 2};",
        *[upset(flipped) for flipped in singles + pairs],
        "    $finish;",
        "  end"])
    printed = [line.split() for line in icarus(tmp_path, flop_model(tmp_path), body)
               if line.startswith(("stored", "upset", "clocked"))]
    expected = [["stored", "all", str(stored)]]
    for flipped in singles + pairs:
        name = "+".join(flipped)
        expected += [["upset", name, str(stored if len(flipped) == 1 else 1 - stored)], ["clocked", name, str(stored)]]
    for line, wanted in zip(printed, expected):
        print(f"  {' '.join(line[:2])}: Q {line[2]} (expected {wanted[2]})")
    assert printed == expected


def test_flop_delay_is_the_liberty_entry(tmp_path):
    print("Q follows the rising CLK by the cell_rise and cell_fall at index (1, 1)")
    arc = read_library(FLOP).cells["rut_tmrdff_1"].timing("Q", "rising_edge", "CLK")
    rise, fall = arc.tables["cell_rise"][1, 1], arc.tables["cell_fall"][1, 1]
    body = f"""
  reg CLK, D;
  wire Q;
  realtime start;
  rut_tmrdff_1 dut (.CLK(CLK), .D(D), .Q(Q));
  initial begin
    CLK = 0; D = 0;
    #{PERIOD // 2} CLK = 1;
    #{PERIOD // 2} CLK = 0; D = 1;
    #{PERIOD // 2} start = $realtime; CLK = 1;
    @(posedge Q) $display("rise %f", $realtime - start);
    #{PERIOD // 2} CLK = 0; D = 0;
    #{PERIOD // 2} start = $realtime; CLK = 1;
    @(negedge Q) $display("fall %f", $realtime - start);
    $finish;
  end"""
    printed = dict(line.split() for line in icarus(tmp_path, flop_model(tmp_path), body)
                   if re.match(r"(rise|fall) ", line))
    print(f"  Icarus {printed}, Liberty rise {rise:.4f} ns fall {fall:.4f} ns")
    assert float(printed["rise"]) == pytest.approx(rise, abs=0.0011)
    assert float(printed["fall"]) == pytest.approx(fall, abs=0.0011)
