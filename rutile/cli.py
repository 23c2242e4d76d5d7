"""rutile command line"""

from __future__ import annotations

import argparse
import sys


def _schem(args):
    from rutile.schem import export
    for cell in args.cells:
        print(f"schem: {cell} -> {export(cell)}")


def _place(args):
    from rutile.place import command
    command(args.template, seed=args.seed)


def _build(args):
    from rutile.build import build
    failed = 0
    for cell in args.cells:
        failed += build(cell, decks=not args.no_decks, seed=args.seed)
    return 1 if failed else 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="rutile", description="radiation-tolerant cells for IHP SG13G2")
    commands = parser.add_subparsers(dest="command", required=True)

    schem = commands.add_parser("schem", help="export a schematic to build/schem/CELL.spice")
    schem.add_argument("cells", nargs="+")
    schem.set_defaults(run=_schem)

    place = commands.add_parser("place", help="place a template's devices")
    place.add_argument("template")
    place.add_argument("--seed", type=int, default=None)
    place.set_defaults(run=_place)

    build = commands.add_parser("build", help="generate a cell and run the kit's DRC and LVS")
    build.add_argument("cells", nargs="+")
    build.add_argument("--no-decks", action="store_true", help="generate only")
    build.add_argument("--seed", type=int, default=None)
    build.set_defaults(run=_build)

    args = parser.parse_args(argv)
    try:
        return args.run(args) or 0
    except Exception as error:  # noqa: BLE001
        from rutile.errors import KNOWN
        if isinstance(error, KNOWN):
            print(f"rutile {args.command}: {error}", file=sys.stderr)
            return 2
        raise


if __name__ == "__main__":
    sys.exit(main())
