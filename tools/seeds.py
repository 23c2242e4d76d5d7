#!/usr/bin/env python3
"""Seed sweep of a template"""

import argparse
import os
import re
import shutil
import sys
from concurrent.futures import ProcessPoolExecutor
from contextlib import redirect_stdout
from pathlib import Path


def seeds(text: str) -> list[int]:
    """Seeds as a list of numbers and ranges: 1-24 or 3,7,11."""
    found = []
    for part in text.split(","):
        match = re.fullmatch(r"(\d+)(?:-(\d+))?", part.strip())
        if not match or int(match.group(2) or match.group(1)) < int(match.group(1)):
            raise argparse.ArgumentTypeError(f"seeds are whole numbers of 0 or more and rising ranges, not {part!r}")
        found += range(int(match.group(1)), int(match.group(2) or match.group(1)) + 1)
    return found


def one(cell: str, seed: int, root: Path, folder: Path) -> tuple:
    from rutile.build import generate

    # a project copy a seed, so that the builds don't share build/
    shutil.rmtree(folder, ignore_errors=True)
    for name in ("templates", "xschem"):
        shutil.copytree(root / name, folder / name)
    (folder / "build" / "schem").mkdir(parents=True)
    shutil.copy2(root / "build" / "schem" / f"{cell}.spice", folder / "build" / "schem")
    with open(folder / "build.log", "w") as log, redirect_stdout(log):
        figures = generate(cell, seed, folder)
    return seed, figures["sites"], sum(figures["violations"].values()), figures["open_count"], \
        ", ".join(f"{rule} {count}" for rule, count in sorted(figures["violations"].items()))


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(description="build a template for a list of seeds, without the kit decks")
    parser.add_argument("cell")
    parser.add_argument("--seeds", type=seeds, default="1-24", help="numbers and ranges (default 1-24)")
    args = parser.parse_args(argv)

    from rutile.project import cores, project_root
    from rutile.schem import export
    root = project_root()
    export(args.cell, root)
    chosen = args.seeds
    print(f"seeds: {args.cell}, {len(chosen)} seeds", flush=True)

    # one process a seed, as many at once as there are cores
    base = root / "build" / "seeds" / args.cell
    with ProcessPoolExecutor(max_workers=min(len(chosen), cores())) as pool:
        rows = list(pool.map(one, [args.cell] * len(chosen), chosen, [root] * len(chosen),
                             [base / f"seed{seed}" for seed in chosen]))
    print("| seed | sites | router violations | opens | rules |")
    print("| --- | --- | --- | --- | --- |")
    for seed, sites, violations, opens, rules in rows:
        print(f"| {seed} | {sites} | {violations} | {opens} | {rules or '-'} |")
    clean = sum(1 for _, _, violations, opens, _ in rows if not violations and not opens)
    print(f"clean: {clean} of {len(rows)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
