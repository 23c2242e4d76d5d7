#!/usr/bin/env python3
"""CI stage timer"""

import resource
import subprocess
import sys
import time
from pathlib import Path

TABLE = Path(__file__).resolve().parent.parent / "build" / "ci" / "stages.tsv"


def cpu_seconds() -> float:
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv: list[str]) -> int:
    if len(argv) < 3 or argv[1] != "--":
        print("usage: stage.py NAME -- COMMAND [ARGS...]", file=sys.stderr)
        return 2
    name, command = argv[0], argv[2:]

    # run the stage
    print(f"stage {name}: start: {' '.join(command)}", flush=True)
    cpu_before = cpu_seconds()
    start = time.monotonic()
    try:
        status = subprocess.call(command)
    except OSError as error:
        print(f"stage {name}: cannot start: {error}", file=sys.stderr, flush=True)
        status = 127
    wall = time.monotonic() - start
    cpu = cpu_seconds() - cpu_before

    # Report a child killed by signal N as 128 + N, the way a shell does, because
    # subprocess gives -N and sys.exit(-N) would wrap to an unrelated status.
    if status < 0:
        status = 128 - status

    # record the stage
    TABLE.parent.mkdir(parents=True, exist_ok=True)
    with TABLE.open("a") as table:
        table.write(f"{name}\t{wall:.2f}\t{cpu:.2f}\t{status}\n")
    print(f"stage {name}: end: exit {status}, wall {wall:.1f} s, CPU {cpu:.1f} s", flush=True)
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
