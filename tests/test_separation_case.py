"""Separation case: two copies' critical nets in one channel"""

import shutil
import subprocess
import sys
from pathlib import Path

from rutile.build import generate
from rutile.studies.spacing import measure
from rutile.tech import load

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "separation"
CELL = "rut_sep_test"
TECH = load()


def test_clean_router_keeps_the_case_limit(tmp_path):
    for folder in ("templates", "xschem", "signoff"):
        shutil.copytree(CASE / folder, tmp_path / folder)
    print(f"generating {CELL} under {tmp_path}")
    figures = generate(CELL, None, tmp_path)
    assert not figures["violations"] and figures["open_count"] == 0

    # the study reads the case's own limit
    study = measure(tmp_path, CELL, TECH.kit_layers)
    pair = study.nearest
    print(f"{pair.um:.3f} um between {pair.first.net} and {pair.second.net} on {pair.first.layer}, "
          f"limit {study.limit} um ({study.source})")
    assert study.limit == 0.30 and study.met
    assert {pair.first.net, pair.second.net} == {"n1", "n2"}


def test_the_patch_says_it_is_a_test_bug():
    lines = (ROOT / "tests" / "faults" / "separation_dropped.patch").read_text().splitlines()
    assert lines[0].startswith("Deliberate test bug")
    assert any(line.startswith("+++ b/rutile/route/cost.py") for line in lines)


def run_case(*argv):
    run = subprocess.run([sys.executable, str(ROOT / "tools" / "case.py"), *argv], capture_output=True, text=True)
    print(run.stdout + run.stderr)
    return run


def test_an_unknown_case_fails():
    run = run_case("nocase", "spacing", CELL)
    assert run.returncode == 2 and "is not a case project" in run.stderr


def test_a_case_without_a_command_fails():
    run = run_case("separation")
    assert run.returncode == 2 and "give a rutile command" in run.stderr
