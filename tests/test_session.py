"""ngspice sessions in pipe mode, on a stand-in for ngspice"""

import os
import stat

import pytest

from rutile.char import session as session_module
from rutile.char.session import Session, SessionError, process_cpu

# A stand-in that answers echo, prints a fatal line for "tran bad" and exits on "die".
FAKE = """#!/bin/sh
while read -r line; do
  case "$line" in
    "echo "*) echo "ngspice 1 -> $line"; echo "${line#echo }" ;;
    "tran bad") echo "doAnalyses: TRAN:  Timestep too small" ;;
    "die") exit 3 ;;
    quit) exit 0 ;;
    *) echo "ngspice 1 -> $line" ;;
  esac
done
"""


@pytest.fixture
def fake(tmp_path, monkeypatch):
    path = tmp_path / "ngspice"
    path.write_text(FAKE)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setattr(session_module.shutil, "which", lambda name: str(path))
    monkeypatch.setattr(session_module, "spiceinit", lambda pdk_root: path)
    return tmp_path


def test_batches_run_to_their_mark_and_close(fake):
    found = Session(fake / "run", "* deck\n", fake, "fake")
    assert found.command(["tran 1p 1n", "wrdata a.txt v(q)"]) >= 0.0
    assert found.command(["destroy all"]) >= 0.0
    assert found.close() >= 0.0
    log = (fake / "run" / "ngspice.log").read_text()
    assert "wrdata a.txt v(q)" in log and "@@rutile-2" not in log.split("ngspice 1 -> echo")[0]


def test_fatal_line_fails_the_batch(fake):
    found = Session(fake / "run", "* deck\n", fake, "fake")
    with pytest.raises(SessionError, match="Timestep too small"):
        found.command(["tran bad"])
    found.close()


def test_ngspice_that_stops_fails_the_batch(fake):
    found = Session(fake / "run", "* deck\n", fake, "fake")
    with pytest.raises(SessionError, match="stopped before it finished"):
        found.command(["die"])
    found.close()


def test_closed_session_takes_no_batch(fake):
    found = Session(fake / "run", "* deck\n", fake, "fake")
    found.close()
    with pytest.raises(SessionError, match="closed"):
        found.command(["tran 1p 1n"])


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(session_module.shutil, "which", lambda name: None)
    with pytest.raises(SessionError, match="not on PATH"):
        Session(tmp_path / "run", "* deck\n", tmp_path, "none")


def test_cpu_of_a_process_that_is_gone_fails():
    assert process_cpu(os.getpid()) >= 0.0
    with pytest.raises(SessionError, match="no CPU time"):
        process_cpu(2 ** 22 + 12345)
