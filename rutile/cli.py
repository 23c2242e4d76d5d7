"""rutile command line"""

from __future__ import annotations

import argparse
import io
import os
import re
import sys
import traceback
from concurrent.futures import ProcessPoolExecutor
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path
from typing import NamedTuple

from rutile.errors import RutileError
from rutile.project import cores, project_root


def cell_name(text: str) -> str:
    """A cell name: letters, digits and underscores, never a path."""
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", text):
        raise argparse.ArgumentTypeError(f"{text!r} is not a cell name; give the name alone (rut_maj3_1), "
                                         "without a folder or an extension")
    return text


def seed_argument(text: str) -> int:
    """A --seed value: a whole number of 0 or more."""
    try:
        value = int(text)
    except ValueError:
        value = None
    if value is None or value < 0:
        raise argparse.ArgumentTypeError(f"a seed is a whole number of 0 or more, not {text!r}")
    return value


def _schem(args, root):
    from rutile.schem import export
    for cell in args.cells:
        print(f"schem: {cell} -> {export(cell, root)}")


def _place(args, root):
    from rutile.build import place_template
    place_template(args.template, root, seed=args.seed)


class Outcome(NamedTuple):
    cell: str
    code: int
    out: str
    err: str
    error: str | None = None
    crashed: bool = False


def build_one(build, cell: str, root: Path, decks: bool, seed: int | None) -> Outcome:
    """One cell's build in a pool worker, with its printing held back for the parent."""
    out, err = io.StringIO(), io.StringIO()
    code, error, crashed = 0, None, False
    with redirect_stdout(out), redirect_stderr(err):
        try:
            code = build(cell, root, decks=decks, seed=seed) or 0
        except RutileError as known:
            error = str(known)
        except Exception:  # noqa: BLE001
            traceback.print_exc()
            crashed = True
    return Outcome(cell, code, out.getvalue(), err.getvalue(), error, crashed)


def build_cells(cells: list[str], root: Path, build, decks: bool = True, seed: int | None = None) -> int:
    """Build cells in a pool, one process a cell, and print each cell's output whole in the given order.

    Returns 0 when every cell is clean, 1 when a cell is not clean in the decks, 2 when a cell
    stopped with a known error and 3 when a build crashed.
    """
    # Flush before the pool forks, because a worker flushes its copy of any
    # pending text when it exits and the log would show that text twice.
    sys.stdout.flush()
    sys.stderr.flush()

    # run a worker a cell
    outcomes = []
    with ProcessPoolExecutor(max_workers=min(len(cells), cores())) as pool:
        futures = [pool.submit(build_one, build, cell, root, decks, seed) for cell in cells]
        for cell, future in zip(cells, futures):
            try:
                outcome = future.result()
            except Exception as error:  # noqa: BLE001
                outcome = Outcome(cell, 0, "", f"{type(error).__name__}: {error}\n", crashed=True)

            # print the block
            sys.stdout.write(outcome.out)
            sys.stdout.flush()
            sys.stderr.write(outcome.err)
            sys.stderr.flush()
            outcomes.append(outcome)

    # name the failed cells
    for outcome in outcomes:
        if outcome.error is not None:
            print(f"rutile build: {outcome.cell}: {outcome.error}", file=sys.stderr)
        elif outcome.crashed:
            print(f"rutile build: {outcome.cell}: the build crashed (see its output above)", file=sys.stderr)

    # report the worst cell
    if any(outcome.crashed for outcome in outcomes):
        return 3
    if any(outcome.error is not None for outcome in outcomes):
        return 2
    return 1 if any(outcome.code for outcome in outcomes) else 0


def _build(args, root):
    from rutile.build import build
    decks = not args.no_decks

    # Drop repeated names, because two workers on one cell would write the same files.
    cells = list(dict.fromkeys(args.cells))
    if len(cells) == 1:
        return build(cells[0], root, decks=decks, seed=args.seed)
    return build_cells(cells, root, build, decks, args.seed)


def _char(args, root):
    from rutile.char.characterise import characterise
    characterise(args.cells, args.corner, root)


def _verilog(args, root):
    from rutile.char.decks import corners, pick
    from rutile.verilog import write_models
    if args.liberty:
        liberty = args.liberty
    else:
        typ = pick(corners(root / "signoff" / "rutile.limits.toml"), "typ")[0]
        liberty = root / "lib" / f"rutile_{typ.name}.lib"
    source = liberty.relative_to(root) if liberty.is_relative_to(root) else liberty
    for path in write_models(liberty, root / "build" / "verilog", str(source), args.cells or None):
        print(f"verilog: wrote {path}")


def _spacing(args, root):
    from rutile.studies.spacing import run
    from rutile.tech import load
    layers = load().kit_layers
    worst = 0
    for cell in dict.fromkeys(args.cells):
        worst = max(worst, run(root, cell, layers, args.limit))
    return worst


def _stack(args, root):
    from rutile.studies.stack import run
    return run(root, list(dict.fromkeys(args.cells)))


def _access(args, root):
    from rutile.studies.access import run
    return run(root, list(dict.fromkeys(args.cells)), args.lef)


def _toggle(args, root):
    from rutile.studies.toggle import run
    for cell in dict.fromkeys(args.cells):
        run(root, cell, args.corner)


def _datasheet(args, root):
    import difflib
    import os
    from rutile.datasheet import pages, write_toggle
    if args.toggle:
        if args.check:
            print("rutile datasheet: --toggle runs the bench and writes its file, so it takes no --check",
                  file=sys.stderr)
            return 2
        write_toggle(list(dict.fromkeys(args.cells)), root, Path(os.environ.get("PDK_ROOT", "/opt/pdk")))
        return 0
    folder = root / "doc" / "datasheets"
    stale = []
    for name, page in pages(args.cells, root, Path(os.environ.get("PDK_ROOT", "/opt/pdk"))).items():
        path = folder / f"{name}.md"
        if args.check:
            committed = path.read_text() if path.is_file() else ""
            if committed != page:
                stale.append(name)
                diff = difflib.unified_diff(committed.splitlines(), page.splitlines(), str(path), "written now",
                                            lineterm="", n=0)
                print("\n".join(list(diff)[:40]))
            else:
                print(f"datasheet: {path} is current")
        else:
            folder.mkdir(parents=True, exist_ok=True)
            path.write_text(page)
            print(f"datasheet: wrote {path}")
    if stale:
        print(f"datasheet: {', '.join(stale)} differ from the committed pages; run 'rutile datasheet' "
              "and commit them", file=sys.stderr)
        return 1
    return 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="rutile", description="radiation-tolerant cells for IHP SG13G2")
    commands = parser.add_subparsers(dest="command", required=True)

    schem = commands.add_parser("schem", help="export a schematic to build/schem/CELL.spice")
    schem.add_argument("cells", nargs="+", type=cell_name)
    schem.set_defaults(run=_schem)

    place = commands.add_parser("place", help="place a template's devices")
    place.add_argument("template")
    place.add_argument("--seed", type=seed_argument, default=None)
    place.set_defaults(run=_place)

    build = commands.add_parser("build", help="generate a cell and run the kit's DRC and LVS")
    build.add_argument("cells", nargs="+", type=cell_name)
    build.add_argument("--no-decks", action="store_true", help="generate only")
    build.add_argument("--seed", type=seed_argument, default=None)
    build.set_defaults(run=_build)

    char = commands.add_parser("char", help="characterise cells into build/lib/")
    char.add_argument("cells", nargs="+", type=cell_name)
    char.add_argument("--corner", default="typ,slow", help="corners by name or first word (default typ,slow)")
    char.set_defaults(run=_char)

    verilog = commands.add_parser("verilog", help="write Verilog models from the committed typ Liberty")
    verilog.add_argument("cells", nargs="*", type=cell_name,
                         help="cells to write (default: every cell of the Liberty file)")
    verilog.add_argument("--liberty", type=Path, default=None, help="Liberty file (default: lib/rutile_typ_*.lib)")
    verilog.set_defaults(run=_verilog)

    spacing = commands.add_parser("spacing", help="least distance between critical nodes of different copies")
    spacing.add_argument("cells", nargs="+", type=cell_name)
    spacing.add_argument("--limit", type=float, default=None,
                         help="least spacing in um (default: the specification row of the cell, if any)")
    spacing.set_defaults(run=_spacing)

    stack = commands.add_parser("stack", help="the grid's via stack over the rails, through the kit's DRC")
    stack.add_argument("cells", nargs="+", type=cell_name)
    stack.set_defaults(run=_stack)

    access = commands.add_parser("access", help="pin access of every signal pin at each Metal2 track offset and "
                                                "orientation, from build/lef/CELL.lef")
    access.add_argument("cells", nargs="+", type=cell_name)
    access.add_argument("--lef", type=Path, default=None, metavar="FILE_OR_DIR",
                        help="a LEF file that holds every cell, or a folder of CELL.lef (default: build/lef)")
    access.set_defaults(run=_access)

    toggle = commands.add_parser("toggle", help="highest toggle rate beside the kit flop, into build/toggle/CELL.md")
    toggle.add_argument("cells", nargs="+", type=cell_name)
    toggle.add_argument("--corner", default="typ,slow", help="corners by name or first word (default typ,slow)")
    toggle.set_defaults(run=_toggle)

    datasheet = commands.add_parser("datasheet", help="write doc/datasheets/CELL.md from the committed Liberty")
    datasheet.add_argument("cells", nargs="+", type=cell_name)
    datasheet.add_argument("--check", action="store_true", help="compare with the committed pages, write nothing")
    datasheet.add_argument("--toggle", action="store_true",
                           help="run a flip-flop's toggle bench at every corner and write "
                                "doc/datasheets/CELL.toggle.toml, which its page reads, instead of the page")
    datasheet.set_defaults(run=_datasheet)

    args = parser.parse_args(argv)
    try:
        return args.run(args, project_root()) or 0
    except RutileError as error:
        print(f"rutile {args.command}: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
