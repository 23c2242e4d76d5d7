"""Verilog model writer"""

from __future__ import annotations

from pathlib import Path

from rutile.char.logic import Function, LogicError
from rutile.libread import REFERENCE_SLEW_NS, LibertyError, read_library

# rutile's flip-flops hold three copies of their state
COPIES = ("x1", "x2", "x3")


def _entry(timing, kind: str) -> float:
    """A specify delay: the table at 96.6 ps and 23.4 fF times the drive, whatever points the index holds."""
    return timing.reference(kind)


def _delays(pin, related: str, source: str, cell: str) -> str:
    """Rise and fall, or for a three-state output the six delays 01, 10, 0z, z1, 1z, z0.

    A three-state output with no plain arc reaches each rail only through Z,
    so its 01 and 10 delays are those of the enable arc.
    """
    arcs = {timing.kind: timing for timing in pin.timings if timing.pin == related}
    plain = arcs.get("combinational")
    if not pin.three_state:
        if plain is None:
            raise LibertyError(f"{source}: {cell} has no plain arc from {related} to {pin.name}")
        return f"{_entry(plain, 'cell_rise'):.6g}, {_entry(plain, 'cell_fall'):.6g}"
    enable, disable = arcs.get("three_state_enable"), arcs.get("three_state_disable")
    if enable is None or disable is None:
        raise LibertyError(f"{source}: {cell} lacks an enable or disable arc from {related} to {pin.name}")
    rise, fall = plain or enable, plain or enable
    values = [_entry(rise, "cell_rise"), _entry(fall, "cell_fall"), _entry(disable, "cell_rise"),
              _entry(enable, "cell_rise"), _entry(disable, "cell_fall"), _entry(enable, "cell_fall")]
    return ", ".join(f"{value:.6g}" for value in values)


def _at_slew(table, slew: float) -> float:
    """A constraint at one slew on every pin it depends on; a scalar is taken as it is."""
    try:
        return table.lookup(**{variable: slew for variable in table.variables})
    except LibertyError as error:
        raise LibertyError(f"{error} (the model takes constraints at {slew * 1000:.1f} ps)") from None


def _polarity(function: Function, flop, where: str) -> str:
    """+ when the output follows the stored state, - when it is its inverse."""
    follows = [function({flop.state: level, flop.inverse: 1 - level}) for level in (0, 1)]
    if follows == [0, 1]:
        return "+"
    if follows == [1, 0]:
        return "-"
    raise LibertyError(f"{where} is neither {flop.state} nor its inverse")


def flop_model(cell, source: str) -> str:
    """A triple-redundant flip-flop: a register a copy, their majority on the outputs, and typ timing."""
    flop, where = cell.ff, f"{source}: {cell.name}"
    inputs = [p.name for p in cell.inputs]
    outputs = [p.name for p in cell.outputs]
    clock, data = flop.clocked_on, flop.next_state
    if flop.clear or flop.preset:
        raise LibertyError(f"{where} has a clear or preset, which the model writer does not take")
    for role, name in (("clocked_on", clock), ("next_state", data)):
        if name not in inputs:
            raise LibertyError(f"{where} ff {role} is '{name}', not one of its inputs "
                               f"({', '.join(inputs)}); the model takes a rising clock pin and a data pin")

    # outputs read the stored state
    functions = {}
    for pin in cell.outputs:
        if not pin.function:
            raise LibertyError(f"{where} pin {pin.name} has no function")
        try:
            functions[pin.name] = Function(pin.function)
        except LogicError as error:
            raise LibertyError(f"{where} pin {pin.name}: {error}") from None
        unknown = sorted(set(functions[pin.name].pins) - {flop.state, flop.inverse})
        if unknown:
            raise LibertyError(f"{where} pin {pin.name} reads {', '.join(unknown)}, not the state "
                               f"{flop.state} or {flop.inverse}")

    # timing at the second slew and load
    arcs = {name: cell.timing(name, "rising_edge", clock) for name in outputs}
    slew = REFERENCE_SLEW_NS
    limits = {}
    for kind in ("setup_rising", "hold_rising"):
        timing = cell.timing(data, kind, clock)
        limits[kind] = max(_at_slew(timing.table(edge), slew) for edge in ("rise_constraint", "fall_constraint"))
    if limits["setup_rising"] + limits["hold_rising"] <= 0:
        raise LibertyError(f"{where}: setup {limits['setup_rising']:.6g} ns and hold {limits['hold_rising']:.6g} ns "
                           "leave no window in which D must hold")
    pulse = cell.timing(clock, "min_pulse_width", clock)
    high, low = (_at_slew(pulse.table(edge), slew) for edge in ("rise_constraint", "fall_constraint"))

    copies = ", ".join(COPIES)
    lines = [f"// {cell.name}: written by rutile verilog from {source}. Do not edit.",
             "`timescale 1ns/1ps",
             "`celldefine",
             f"module {cell.name} ({', '.join(inputs + outputs)});",
             *[f"  input {name};" for name in inputs],
             *[f"  output {name};" for name in outputs],
             "",
             "  // one register a copy, named as the copies in the netlist",
             f"  reg {copies};",
             "  reg notifier;",
             f"  wire {clock}_delayed, {data}_delayed;",
             f"  always @(posedge {clock}_delayed) begin",
             *[f"    {copy} <= {data}_delayed;" for copy in COPIES],
             "  end",
             "",
             "  // a timing violation leaves every copy unknown",
             "  always @(notifier) begin",
             *[f"    {copy} <= 1'bx;" for copy in COPIES],
             "  end",
             "",
             "  // majority vote",
             f"  wire {flop.state};",
             f"  assign {flop.state} = ({COPIES[0]} & {COPIES[1]}) | ({COPIES[0]} & {COPIES[2]}) | "
             f"({COPIES[1]} & {COPIES[2]});"]
    if any(flop.inverse in function.pins for function in functions.values()):
        lines += [f"  wire {flop.inverse};", f"  assign {flop.inverse} = ~{flop.state};"]
    for name, function in functions.items():
        lines += [f"  wire {name}_function;", f"  assign {name}_function = {function.verilog()};",
                  f"  buf ({name}, {name}_function);"]

    # Negative setup or hold limits take effect only with the delayed signals, so
    # the registers sample those.
    lines += ["", "  specify"]
    for name, arc in arcs.items():
        polarity = _polarity(functions[name], flop, f"{where} pin {name}")
        lines.append(f"    (posedge {clock} => ({name} {polarity}: {data})) = "
                     f"({_entry(arc, 'cell_rise'):.6g}, {_entry(arc, 'cell_fall'):.6g});")
    lines += [f"    $setuphold(posedge {clock}, {data}, {limits['setup_rising']:.6g}, {limits['hold_rising']:.6g}, "
              f"notifier, , , {clock}_delayed, {data}_delayed);",
              f"    $width(posedge {clock}, {high:.6g}, 0, notifier);",
              f"    $width(negedge {clock}, {low:.6g}, 0, notifier);",
              "  endspecify", "endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"


def model(cell, source: str) -> str:
    """One cell's model: its function through a buffer, and a specify block of typ delays."""
    if cell.sequential:
        return flop_model(cell, source)
    inputs = [p.name for p in cell.inputs]
    outputs = [p.name for p in cell.outputs]
    lines = [f"// {cell.name}: written by rutile verilog from {source}. Do not edit.",
             "`timescale 1ns/1ps",
             "`celldefine",
             f"module {cell.name} ({', '.join(inputs + outputs)});",
             *[f"  input {name};" for name in inputs],
             *[f"  output {name};" for name in outputs],
             ""]

    # function, through a buffer that floats while the three-state condition holds
    for pin in cell.outputs:
        if not pin.function:
            raise LibertyError(f"{source}: {cell.name} pin {pin.name} has no function")
        expressions = {}
        for role, text in (("function", pin.function), ("disable", pin.three_state)):
            if not text:
                continue
            try:
                expression = Function(text)
            except LogicError as error:
                raise LibertyError(f"{source}: {cell.name} pin {pin.name}: {error}") from None
            unknown = sorted(set(expression.pins) - set(inputs))
            if unknown:
                raise LibertyError(f"{source}: {cell.name} pin {pin.name} reads {', '.join(unknown)}, "
                                   "not an input")
            expressions[role] = expression.verilog()
        lines += [f"  wire {pin.name}_function;", f"  assign {pin.name}_function = {expressions['function']};"]
        if "disable" in expressions:
            lines += [f"  wire {pin.name}_disable;", f"  assign {pin.name}_disable = {expressions['disable']};",
                      f"  bufif0 ({pin.name}, {pin.name}_function, {pin.name}_disable);"]
        else:
            lines.append(f"  buf ({pin.name}, {pin.name}_function);")

    # delays
    lines += ["", "  specify"]
    for pin in cell.outputs:
        if not pin.timings:
            raise LibertyError(f"{source}: {cell.name} pin {pin.name} has no timing arc")
        for related in dict.fromkeys(timing.pin for timing in pin.timings):
            lines.append(f"    ({related} => {pin.name}) = ({_delays(pin, related, source, cell.name)});")
    lines += ["  endspecify", "endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"


def write_models(liberty: Path, folder: Path, source: str | None = None, names: list | None = None) -> list[Path]:
    """Write folder/CELL.v for every cell of the Liberty file, or for the named ones."""
    library = read_library(liberty)
    source = source or str(liberty)
    chosen = names or sorted(library.cells)
    missing = [name for name in chosen if name not in library.cells]
    if missing:
        raise LibertyError(f"{liberty} has no group for {', '.join(missing)}; a cell gets its model once it is "
                           "characterised (rutile char, then make views)")
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name in chosen:
        path = folder / f"{name}.v"
        path.write_text(model(library.cells[name], source))
        written.append(path)
    return written
