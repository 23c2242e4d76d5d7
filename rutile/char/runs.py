"""ngspice runs in their own folders"""

from __future__ import annotations

import os
import re
import shutil
import signal
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from rutile.char.decks import KIT
from rutile.errors import RutileError
from rutile.project import cores

# A run that hangs is killed and fails; no run of a cell table comes near this.
HANG_S = 1800

FATAL = re.compile(r"timestep too small|singular matrix|aborted|\berror\b|could not find|unknown subckt|"
                   r"no such vector|not found", re.I)


class RunError(RutileError):
    """An ngspice run failed, did not converge or left no result."""


@dataclass
class Run:
    name: str
    folder: Path
    deck: str
    cpu_seconds: float = 0.0
    log: str = ""
    meta: dict = field(default_factory=dict)


def workers() -> int:
    return cores()


def environment(pdk_root: Path) -> dict:
    return dict(os.environ, PDK_ROOT=str(pdk_root), PDK=KIT, OMP_NUM_THREADS="1")


def spiceinit(pdk_root: Path) -> Path:
    path = pdk_root / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise RunError(f"the kit has no .spiceinit at {path}")
    return path


def execute(run: Run, pdk_root: Path) -> Run:
    """Run one deck in its folder and check its log; the CPU time is the child's own."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise RunError("ngspice is not on PATH")
    shutil.rmtree(run.folder, ignore_errors=True)
    run.folder.mkdir(parents=True)
    shutil.copy(spiceinit(pdk_root), run.folder / ".spiceinit")
    (run.folder / "deck.sp").write_text(run.deck)

    with open(run.folder / "ngspice.log", "w") as log:
        process = subprocess.Popen([ngspice, "-b", "deck.sp"], cwd=run.folder, env=environment(pdk_root),
                                   stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
        timer = threading.Timer(HANG_S, lambda: os.kill(process.pid, signal.SIGKILL))
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
    run.cpu_seconds = usage.ru_utime + usage.ru_stime
    run.log = (run.folder / "ngspice.log").read_text(errors="replace")

    if process.returncode != 0:
        raise RunError(f"{run.name}: ngspice exited with {process.returncode} (see {run.folder}/ngspice.log)")
    bad = [line.strip() for line in run.log.splitlines() if FATAL.search(line)]
    if bad:
        raise RunError(f"{run.name}: {bad[0]} (see {run.folder}/ngspice.log)")
    lines = run.log.strip().splitlines()
    if not lines or not lines[-1].startswith("ngspice-") or not lines[-1].endswith("done"):
        raise RunError(f"{run.name}: ngspice did not finish its control script (see {run.folder}/ngspice.log)")
    return run


def run_all(runs: list[Run], pdk_root: Path, progress=None) -> list[Run]:
    """Run every deck on a worker pool of one thread per core; the first failure stops the rest."""
    done = []
    with ThreadPoolExecutor(max_workers=workers()) as pool:
        futures = {pool.submit(execute, run, pdk_root): run for run in runs}
        try:
            for future in as_completed(futures):
                run = future.result()
                done.append(run)
                if progress is not None:
                    progress(run)
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    return done


class Progress:
    """A progress bar on a terminal, a line a run elsewhere."""

    def __init__(self, total: int):
        self.total = total
        self.count = 0
        self.bar = None
        if sys.stdout.isatty():
            from rich.progress import BarColumn, MofNCompleteColumn, Progress as Bar, TextColumn
            self.bar = Bar(TextColumn("char"), BarColumn(), MofNCompleteColumn(), TextColumn("{task.description}"))
            self.task = self.bar.add_task("", total=total)

    def __enter__(self):
        if self.bar is not None:
            self.bar.start()
        return self

    def __exit__(self, *exc):
        if self.bar is not None:
            self.bar.stop()

    def __call__(self, run: Run):
        self.count += 1
        if self.bar is not None:
            self.bar.update(self.task, advance=1, description=run.name)
        else:
            print(f"char: [{self.count}/{self.total}] {run.name} ({run.cpu_seconds:.1f} s CPU)", flush=True)
