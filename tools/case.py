#!/usr/bin/env python3
"""Test case projects"""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).absolute().parent.parent
CASES = ROOT / "tests" / "cases"
SOURCES = ("templates", "xschem", "signoff")


def refresh(case: Path, copy: Path):
    """Put the case's sources into its copy under build/, keeping what was built there."""
    copy.mkdir(parents=True, exist_ok=True)
    for name in SOURCES:
        shutil.rmtree(copy / name, ignore_errors=True)
        if (case / name).is_dir():
            shutil.copytree(case / name, copy / name)


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(description="run a rutile command in a copy of a case in tests/cases")
    parser.add_argument("case", help="a folder of tests/cases that holds templates/ and xschem/")
    parser.add_argument("command", nargs=argparse.REMAINDER, help="the rutile command and its arguments")
    args = parser.parse_args(argv)
    case = CASES / args.case
    if not (case / "templates").is_dir() or not (case / "xschem").is_dir():
        print(f"case: {case} is not a case project (it needs templates/ and xschem/)", file=sys.stderr)
        return 2
    if not args.command:
        print("case: give a rutile command, for example 'build --no-decks CELL'", file=sys.stderr)
        return 2
    copy = ROOT / "build" / "cases" / args.case
    refresh(case, copy)

    # Run this checkout's package, because sign-off's fault run patches a copy of it and the
    # virtual environment's editable install points at the original.
    environment = dict(os.environ, PYTHONPATH=os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")])))
    print(f"case: rutile {' '.join(args.command)} in {copy.relative_to(ROOT)}", flush=True)
    return subprocess.run([sys.executable, "-m", "rutile.cli", *args.command], cwd=copy, env=environment).returncode


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
