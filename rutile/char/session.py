"""ngspice sessions in pipe mode"""

from __future__ import annotations

import os
import shutil
import signal
import subprocess
import threading
from pathlib import Path

from rutile.char.runs import FATAL, HANG_S, environment, spiceinit
from rutile.errors import RutileError


class SessionError(RutileError):
    """A session's ngspice stopped, printed a fatal line or hung."""


def process_cpu(pid: int) -> float:
    """User and system CPU seconds of a running process, from /proc."""
    try:
        fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")
    except (OSError, IndexError, ValueError) as error:
        raise SessionError(f"no CPU time for process {pid}: {error}") from None


class Session:
    """One ngspice process in pipe mode: it reads its deck once, then runs each batch of commands up to an echoed mark.

    A batch whose output holds a fatal line fails, as a run's log does. So does a
    batch that takes longer than a run may (HANG_S), after which the process is killed.
    """

    def __init__(self, folder: Path, deck: str, pdk_root: Path, name: str):
        ngspice = shutil.which("ngspice")
        if ngspice is None:
            raise SessionError("ngspice is not on PATH")
        self.name, self.folder = name, folder
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)
        shutil.copy(spiceinit(pdk_root), folder / ".spiceinit")
        (folder / "deck.sp").write_text(deck)
        self.log = open(folder / "ngspice.log", "w")
        self.process = subprocess.Popen([ngspice, "-p", "deck.sp"], cwd=folder, env=environment(pdk_root),
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        text=True, bufsize=1)
        self.marks, self.seen, self.closed = 0, 0.0, False
        try:
            self.command([])
        except SessionError:
            self.close()
            raise

    def command(self, lines: list) -> float:
        """Run the lines and wait for them; the CPU seconds they took."""
        if self.closed:
            raise SessionError(f"{self.name}: the session is closed")
        self.marks += 1
        mark = f"@@rutile-{self.marks}"
        timer = threading.Timer(HANG_S, self.process.kill)
        timer.start()
        output = []
        try:
            self.process.stdin.write("\n".join([*lines, f"echo {mark}"]) + "\n")
            self.process.stdin.flush()
            while True:
                line = self.process.stdout.readline()
                if not line:
                    break
                if line.strip() == mark:
                    break
                output.append(line)
        except (BrokenPipeError, OSError) as error:
            output.append(f"pipe: {error}\n")
            line = ""
        finally:
            timer.cancel()
        self.log.writelines(output)
        self.log.flush()
        if not line:
            raise SessionError(f"{self.name}: ngspice stopped before it finished (see {self.folder}/ngspice.log)")
        bad = [text.strip() for text in output if FATAL.search(text)]
        if bad:
            raise SessionError(f"{self.name}: {bad[0]} (see {self.folder}/ngspice.log)")
        now = process_cpu(self.process.pid)
        spent, self.seen = now - self.seen, now
        return spent

    def close(self) -> float:
        """Stop ngspice; the CPU seconds it took that no batch counted."""
        if self.closed:
            return 0.0
        self.closed = True
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            pass
        timer = threading.Timer(60, self.process.kill)
        timer.start()
        try:
            self.process.stdout.read()
            _, status, usage = os.wait4(self.process.pid, 0)
        finally:
            timer.cancel()
            self.log.close()
        self.process.returncode = os.waitstatus_to_exitcode(status)
        if self.process.returncode == -signal.SIGKILL:
            raise SessionError(f"{self.name}: ngspice was killed (see {self.folder}/ngspice.log)")
        return max(0.0, usage.ru_utime + usage.ru_stime - self.seen)
