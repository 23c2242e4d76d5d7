"""Verilog model writer"""

from __future__ import annotations

from pathlib import Path

from rutile.char.logic import Function, LogicError
from rutile.libread import LibertyError, read_library

# the specify delays are the table entries at these indices
SLEW_INDEX, LOAD_INDEX = 1, 1


def _entry(timing, kind: str) -> float:
    return float(timing.tables[kind][SLEW_INDEX, LOAD_INDEX])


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


def model(cell, source: str) -> str:
    """One cell's model: its function through a buffer, and a specify block of typ delays."""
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
