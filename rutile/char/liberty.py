"""Liberty writer"""

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from rutile.char.decks import CONSTRAINT_CLOCK, CONSTRAINT_DATA, PULSE_INDEX
from rutile.char.logic import condition
from rutile.libread import LibertyError, read_library

# Liberty units: ns, pF, pJ (pF times V squared), pW
NS, PF, PJ, PW = 1e-9, 1e-12, 1e-12, 1e-12

DELAY_TEMPLATE = "delay_7x7"
POWER_TEMPLATE = "energy_7x7"
# The constraint template holds the base points; each table gives its own index.
CONSTRAINT_TEMPLATE = f"constraint_{len(CONSTRAINT_DATA)}x{len(CONSTRAINT_CLOCK)}"
PASSIVE_TEMPLATE = "passive_energy_7"
PULSE_TEMPLATE = "pulse_3"


def number(value: float) -> str:
    if not np.isfinite(value):
        raise ValueError(f"not a finite figure: {value}")
    return f"{value:.6g}"


def _index(values) -> str:
    return '"' + ", ".join(number(v) for v in values) + '"'


def _table(kind: str, template: str, slews_ns, loads_pf, values, scale: float, indent: str) -> list[str]:
    rows = [f'{indent}    "' + ", ".join(number(v / scale) for v in row) + '"' for row in values]
    return [f"{indent}{kind} ({template}) {{",
            f"{indent}  index_1 ({_index(slews_ns)});",
            f"{indent}  index_2 ({_index(loads_pf)});",
            f"{indent}  values ( \\",
            *[row + (", \\" if n < len(rows) - 1 else " \\") for n, row in enumerate(rows)],
            f"{indent}  );",
            f"{indent}}}"]


def header(name: str, corner, thresholds, slews_ns, loads_pf, source: str) -> list[str]:
    delay, low, high = (round(100 * thresholds.delay), round(100 * thresholds.slew_low),
                        round(100 * thresholds.slew_high))
    return [
        f"/* {name}: written by rutile char from {source} at {corner.process}, "
        f"{corner.vdd:g} V, {corner.temp:g} C. Do not edit. */",
        "",
        f"library ({name}) {{",
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        "  default_fanout_load : 1;",
        f"  default_max_transition : {number(max(slews_ns))};",
        f"  input_threshold_pct_fall : {delay};",
        f"  input_threshold_pct_rise : {delay};",
        f"  output_threshold_pct_fall : {delay};",
        f"  output_threshold_pct_rise : {delay};",
        "  slew_derate_from_library : 1;",
        f"  slew_lower_threshold_pct_fall : {low};",
        f"  slew_lower_threshold_pct_rise : {low};",
        f"  slew_upper_threshold_pct_fall : {high};",
        f"  slew_upper_threshold_pct_rise : {high};",
        "  nom_process : 1;",
        f"  nom_temperature : {corner.temp:g};",
        f"  nom_voltage : {corner.vdd:g};",
        f"  operating_conditions ({name}) {{",
        "    process : 1;",
        f"    temperature : {corner.temp:g};",
        f"    voltage : {corner.vdd:g};",
        "  }",
        f"  default_operating_conditions : {name};",
        f"  lu_table_template ({DELAY_TEMPLATE}) {{",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({_index(slews_ns)});",
        f"    index_2 ({_index(loads_pf)});",
        "  }",
        f"  power_lut_template ({POWER_TEMPLATE}) {{",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({_index(slews_ns)});",
        f"    index_2 ({_index(loads_pf)});",
        "  }",
        f"  lu_table_template ({CONSTRAINT_TEMPLATE}) {{",
        "    variable_1 : constrained_pin_transition;",
        "    variable_2 : related_pin_transition;",
        f"    index_1 ({_index([slews_ns[i] for i in CONSTRAINT_DATA])});",
        f"    index_2 ({_index([slews_ns[i] for i in CONSTRAINT_CLOCK])});",
        "  }",
        f"  lu_table_template ({PULSE_TEMPLATE}) {{",
        "    variable_1 : constrained_pin_transition;",
        f"    index_1 ({_index([slews_ns[i] for i in PULSE_INDEX])});",
        "  }",
        f"  power_lut_template ({PASSIVE_TEMPLATE}) {{",
        "    variable_1 : input_transition_time;",
        f"    index_1 ({_index(slews_ns)});",
        "  }",
    ]


def _capacitance(cap) -> list[str]:
    return [f"      capacitance : {number(cap.mean / PF)};",
            f"      rise_capacitance : {number(cap.rise / PF)};",
            f"      rise_capacitance_range ({number(cap.rise_low / PF)}, {number(cap.rise_high / PF)});",
            f"      fall_capacitance : {number(cap.fall / PF)};",
            f"      fall_capacitance_range ({number(cap.fall_low / PF)}, {number(cap.fall_high / PF)});"]


def _leakage(result) -> list[str]:
    lines = [f"    cell_leakage_power : {number(np.mean([power for _, power in result.leakage]) / PW)};"]
    for state, power in result.leakage:
        lines += ["    leakage_power () {", f"      value : {number(power / PW)};",
                  f'      when : "{condition(state)}";', "    }"]
    return lines


def _arc(arc, slews_ns, loads_pf) -> list[str]:
    lines = ["      timing () {",
             f'        related_pin : "{arc.pin}";',
             f"        timing_sense : {arc.sense};",
             f"        timing_type : {arc.kind};"]
    for kind, values in (("cell_rise", arc.cell_rise), ("rise_transition", arc.rise_transition),
                         ("cell_fall", arc.cell_fall), ("fall_transition", arc.fall_transition)):
        lines += _table(kind, DELAY_TEMPLATE, slews_ns, loads_pf, values, NS, "        ")
    return lines + ["      }"]


def _row(values, scale: float) -> str:
    return '"' + ", ".join(number(v / scale) for v in values) + '"'


def _constraint(table, kind: str, values) -> list[str]:
    rows = [f"            {_row(row, NS)}" for row in values]
    return [f"        {kind} ({CONSTRAINT_TEMPLATE}) {{",
            f"          index_1 ({_index([s / NS for s in table.data_slews])});",
            f"          index_2 ({_index([s / NS for s in table.clock_slews])});",
            "          values ( \\",
            *[row + (", \\" if n < len(rows) - 1 else " \\") for n, row in enumerate(rows)],
            "          );",
            "        }"]


def _passive(powers, slews_ns) -> list[str]:
    lines = []
    for power in powers:
        lines += ["      internal_power () {", f'        when : "{condition(power.when)}";']
        for kind, values in (("rise_power", power.rise), ("fall_power", power.fall)):
            lines += [f"        {kind} ({PASSIVE_TEMPLATE}) {{",
                      f"          index_1 ({_index(slews_ns)});",
                      f"          values ({_row(values, PJ)});",
                      "        }"]
        lines.append("      }")
    return lines


def flop_group(result, slews_ns) -> list[str]:
    """A flip-flop: its ff group, CLK with its pulse widths, D with its constraints, Q with its arc."""
    cell = result.cell
    loads_pf = [load / PF for load in result.loads]
    widest = max(max(table.data_slews + table.clock_slews) for table in result.constraints) / NS
    lines = [f"  cell ({cell.name}) {{", f"    area : {number(result.area_um2)};", *_leakage(result),
             "    ff (IQ, IQN) {",
             f'      clocked_on : "{cell.ff["clocked_on"]}";',
             f'      next_state : "{cell.ff["next_state"]}";',
             "    }"]

    # clock: pulse widths and energy with Q held
    clock = cell.ff["clocked_on"]
    lines += [f"    pin ({clock}) {{", "      direction : input;", "      clock : true;",
              f"      max_transition : {number(widest)};", *_capacitance(result.capacitance[clock]),
              "      timing () {", f'        related_pin : "{clock}";', "        timing_type : min_pulse_width;"]
    for kind, widths in (("rise_constraint", result.pulse["high"]), ("fall_constraint", result.pulse["low"])):
        lines += [f"        {kind} ({PULSE_TEMPLATE}) {{",
                  f"          index_1 ({_index([s / NS for s in result.pulse_slews])});",
                  f"          values ({_row(widths, NS)});",
                  "        }"]
    lines += ["      }", *_passive(result.power[clock], slews_ns), "    }"]

    # data: setup and hold, signed, and energy with the clock held
    data = cell.ff["next_state"]
    lines += [f"    pin ({data}) {{", "      direction : input;", "      nextstate_type : data;",
              f"      max_transition : {number(widest)};", *_capacitance(result.capacitance[data])]
    for table in result.constraints:
        lines += ["      timing () {", f'        related_pin : "{clock}";', f"        timing_type : {table.kind};",
                  *_constraint(table, "rise_constraint", table.rise), *_constraint(table, "fall_constraint", table.fall),
                  "      }"]
    lines += [*_passive(result.power[data], slews_ns), "    }"]

    # output: the clock arc and its energy
    for output, function in cell.functions.items():
        lines += [f"    pin ({output}) {{", "      direction : output;", f'      function : "{function.text}";',
                  f"      min_capacitance : {number(min(loads_pf))};",
                  f"      max_capacitance : {number(max(loads_pf))};"]
        for arc in [a for a in result.arcs if a.output == output]:
            lines += _arc(arc, slews_ns, loads_pf)
            lines += ["      internal_power () {", f'        related_pin : "{arc.pin}";']
            for kind, values in (("rise_power", arc.rise_energy), ("fall_power", arc.fall_energy)):
                lines += _table(kind, POWER_TEMPLATE, slews_ns, loads_pf, values, PJ, "        ")
            lines.append("      }")
        lines.append("    }")
    return lines + ["  }"]


def cell_group(result, slews_ns) -> list[str]:
    """One cell: area, leakage by state, input pins and output pins with their arcs."""
    cell = result.cell
    if cell.sequential:
        return flop_group(result, slews_ns)
    slews_ns = result.slews_ns or slews_ns
    loads_pf = [load / PF for load in result.loads]
    lines = [f"  cell ({cell.name}) {{",
             f"    area : {number(result.area_um2)};"]
    if cell.dont_use:
        lines += ["    dont_touch : true;", "    dont_use : true;"]
    lines += _leakage(result)

    for pin in result.inputs:
        lines += [f"    pin ({pin}) {{",
                  "      direction : input;",
                  f"      max_transition : {number(max(slews_ns))};",
                  *_capacitance(result.capacitance[pin]),
                  "    }"]

    for output, function in cell.functions.items():
        lines += [f"    pin ({output}) {{",
                  "      direction : output;",
                  f'      function : "{function.text}";',
                  f"      min_capacitance : {number(min(loads_pf))};",
                  f"      max_capacitance : {number(max(loads_pf))};"]
        if output in cell.three_state:
            lines += [f'      three_state : "{cell.three_state[output].text}";',
                      *_capacitance(result.output_capacitance[output])]
        for arc in [a for a in result.arcs if a.output == output]:
            lines += _arc(arc, slews_ns, loads_pf)
        for arc in [a for a in result.arcs if a.output == output and a.rise_energy is not None]:
            lines += ["      internal_power () {", f'        related_pin : "{arc.pin}";']
            for kind, values in (("rise_power", arc.rise_energy), ("fall_power", arc.fall_energy)):
                lines += _table(kind, POWER_TEMPLATE, slews_ns, loads_pf, values, PJ, "        ")
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


@dataclass
class Groups:
    """A library file cut into its header and the text of each cell group."""

    path: Path
    head: str
    cells: dict         # name -> group text, in the order of the file


CELL_LINE = re.compile(r'^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)\s*\{\s*$')


def _depths(text: str) -> list[int]:
    """Brace depth at the end of every line, outside strings and comments."""
    depths, depth, position = [], 0, 0
    quoted = commented = False
    while position < len(text):
        char = text[position]
        if commented:
            if text.startswith("*/", position):
                commented, position = False, position + 1
        elif quoted:
            if char == "\\":
                position += 1
            elif char == '"':
                quoted = False
        elif text.startswith("/*", position):
            commented, position = True, position + 1
        elif char == '"':
            quoted = True
        elif char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
            if depth < 0:
                raise LibertyError("a closing brace has no group")
        if char == "\n":
            depths.append(depth)
        position += 1
    if quoted or commented:
        raise LibertyError("a string or comment is not closed")
    return depths


def read_groups(path: Path) -> Groups:
    """Cut a library that rutile char wrote into its header and cell groups.

    Every cell group must start on a line of its own at the library's level and
    end on a line of its own, and nothing but cell groups may follow the first one.
    """
    path = Path(path)
    parsed = read_library(path)
    text = path.read_text()
    if not text.endswith("\n"):
        raise LibertyError(f"{path}: the last line has no line end")
    lines = text.splitlines(keepends=True)
    try:
        depths = _depths(text)
    except LibertyError as error:
        raise LibertyError(f"{path}: {error}") from None

    # cut the header off at the first cell group
    head_end = next((n for n, line in enumerate(lines) if (depths[n - 1] if n else 0) == 1
                     and CELL_LINE.match(line)), None)
    if head_end is None:
        raise LibertyError(f"{path}: no cell group on a line of its own")
    head = "".join(lines[:head_end])

    # take each cell group whole, up to the line that closes it
    cells, line = {}, head_end
    while line < len(lines):
        found = CELL_LINE.match(lines[line])
        if depths[line - 1] == 1 and found:
            name, start = found.group(1), line
            while line < len(lines) - 1 and depths[line] > 1:
                line += 1
            if depths[line] != 1 or lines[line].strip() != "}":
                raise LibertyError(f"{path}: line {line + 1} closes cell {name} and holds more than the brace")
            if name in cells:
                raise LibertyError(f"{path}: cell {name} appears twice")
            cells[name] = "".join(lines[start:line + 1])
            line += 1
        elif depths[line - 1] == 1 and lines[line].strip() == "}" and depths[line] == 0:
            if "".join(lines[line + 1:]).strip():
                raise LibertyError(f"{path}: text after the library's closing brace at line {line + 2}")
            break
        else:
            raise LibertyError(f"{path}: line {line + 1} is neither a cell group nor the library's end, "
                               "so the file is not laid out as rutile char writes it")
    else:
        raise LibertyError(f"{path}: the library group is not closed")

    if set(cells) != set(parsed.cells):
        raise LibertyError(f"{path} is not laid out as rutile char writes it: the cell groups found "
                           f"({', '.join(cells)}) are not the parser's ({', '.join(parsed.cells)})")
    return Groups(path, head, cells)


def header_difference(old: str, new: str) -> str | None:
    """The first line in which two headers differ, or None when they are equal."""
    if old == new:
        return None
    old_lines, new_lines = old.splitlines(), new.splitlines()
    for number, (was, now) in enumerate(zip(old_lines, new_lines), 1):
        if was != now:
            return f"line {number} is {was.strip()!r} and would now be {now.strip()!r}"
    if len(old_lines) != len(new_lines):
        return f"it has {len(old_lines)} lines and would now have {len(new_lines)}"
    return "the headers differ in their line ends"


def join_library(head: str, cells: dict) -> str:
    """A whole file from a header and the text of every cell group, in order."""
    return head + "".join(cells.values()) + "}\n"


def head_text(name: str, corner, thresholds, slews_ns, loads_pf, source: str) -> str:
    return "\n".join(header(name, corner, thresholds, slews_ns, loads_pf, source)) + "\n"


def group_text(result, slews_ns) -> str:
    return "\n".join(cell_group(result, slews_ns)) + "\n"


def write_library(path: Path, name: str, corner, thresholds, slews_ns, loads_pf, results, source: str) -> Path:
    head = head_text(name, corner, thresholds, slews_ns, loads_pf, source)
    text = join_library(head, {result.cell.name: group_text(result, slews_ns) for result in results})
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
