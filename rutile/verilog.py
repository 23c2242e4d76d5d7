"""Verilog model writer"""

from __future__ import annotations

from pathlib import Path

from rutile.char.logic import Function, LogicError
from rutile.libread import LibertyError, read_library

# the specify delays are the table entries at these indices
SLEW_INDEX, LOAD_INDEX = 1, 1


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

    # function
    for pin in cell.outputs:
        if not pin.function:
            raise LibertyError(f"{source}: {cell.name} pin {pin.name} has no function")
        try:
            function = Function(pin.function)
        except LogicError as error:
            raise LibertyError(f"{source}: {cell.name} pin {pin.name}: {error}") from None
        unknown = sorted(set(function.pins) - set(inputs))
        if unknown:
            raise LibertyError(f"{source}: {cell.name} pin {pin.name} reads {', '.join(unknown)}, not an input")
        lines += [f"  wire {pin.name}_function;",
                  f"  assign {pin.name}_function = {function.verilog()};",
                  f"  buf ({pin.name}, {pin.name}_function);"]

    # delays
    lines += ["", "  specify"]
    for pin in cell.outputs:
        if not pin.timings:
            raise LibertyError(f"{source}: {cell.name} pin {pin.name} has no timing arc")
        for timing in pin.timings:
            rise = timing.tables["cell_rise"][SLEW_INDEX, LOAD_INDEX]
            fall = timing.tables["cell_fall"][SLEW_INDEX, LOAD_INDEX]
            lines.append(f"    ({timing.pin} => {pin.name}) = ({rise:.6g}, {fall:.6g});")
    lines += ["  endspecify", "endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"


def write_models(liberty: Path, folder: Path, source: str | None = None, names: list | None = None) -> list[Path]:
    """Write folder/CELL.v for every cell of the Liberty file, or for the named ones."""
    library = read_library(liberty)
    source = source or str(liberty)
    chosen = names or sorted(library.cells)
    missing = [name for name in chosen if name not in library.cells]
    if missing:
        raise LibertyError(f"{liberty}: no cell {', '.join(missing)}")
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name in chosen:
        path = folder / f"{name}.v"
        path.write_text(model(library.cells[name], source))
        written.append(path)
    return written
