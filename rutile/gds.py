"""GDS reading"""

from __future__ import annotations

from pathlib import Path

import klayout.db as kdb


def open_cell(gds: Path, cell: str, error: type[Exception]) -> tuple:
    """The layout of a built GDS and its cell, or the error class raised with the reason."""
    if not gds.is_file():
        raise error(f"missing layout {gds} (run 'rutile build {cell}' first)")
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as problem:
        raise error(f"can't read {gds}: {problem}") from None
    top = layout.cell(cell)
    if top is None:
        raise error(f"{gds} has no cell {cell}")
    return layout, top
