"""Cells generated in a project copy, for tests"""

import shutil
from pathlib import Path

import klayout.db as kdb

from rutile.build import generate

ROOT = Path(__file__).resolve().parent.parent


def generate_in(root: Path, name: str):
    """Generate a cell without the decks in a copy of the templates and schematics under root."""
    for folder in ("templates", "xschem"):
        shutil.copytree(ROOT / folder, root / folder)
    print(f"generating {name} under {root}")
    figures = generate(name, None, root)
    layout = kdb.Layout()
    layout.read(str(figures["gds"]))
    return figures, layout
