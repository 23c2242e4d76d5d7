"""Pin access check: report, log and tables, with a stand-in for OpenROAD"""

import os
import stat
from pathlib import Path

import pytest

from clirun import run
from rutile.studies.access import (OFFSETS, ORIENTATIONS, PLACEMENTS, AccessError, check_log, lef_files, measure,
                                   parse_report, tables)

CELL = "rut_pa_test"
PINS = ("A", "Y")

LEF = f"""VERSION 5.8 ;
MACRO {CELL}
  CLASS CORE ;
  SIZE 0.96 BY 3.78 ;
END {CELL}
END LIBRARY
"""


def report(cells: dict | None = None, misses: tuple = (), counts: dict | None = None) -> str:
    """A whole report: every pin of every cell placed at every orientation and offset.

    Misses are (cell, orientation, offset nm, pin); counts give (count, on a track) by the same key,
    and every other pin has 4 access points, 1 on a track.
    """
    cells = cells or {CELL: PINS}
    counts = counts or {}
    lines = ["rutile access report", "site 480 3780", "track Metal2 420"]
    for cell, pins in cells.items():
        lines.append(" ".join(["cell", cell, *pins]))
        for orientation in ORIENTATIONS:
            for k, offset in enumerate(OFFSETS):
                lines.append(f"place {cell}__{orientation}__{k} {cell} {orientation} {offset}")
        for orientation in ORIENTATIONS:
            for offset in OFFSETS:
                for pin in pins:
                    key = (cell, orientation, offset, pin)
                    if key in misses:
                        lines.append(f"miss {cell} {orientation} {offset} {pin}")
                    else:
                        count, on_track = counts.get(key, (4, 1))
                        lines.append(f"point {cell} {orientation} {offset} {pin} {count} {on_track}")
    return "\n".join(lines + ["end"]) + "\n"


def drt(cell: str, orientation: str, offset: int, pin: str) -> str:
    k = OFFSETS.index(offset)
    return f"[ERROR DRT-0073] No access point for {cell}__{orientation}__{k}/{pin} ({cell}).\n"


def test_seven_offsets_against_the_track_pitch():
    print("0.48 um sites against 0.42 um Metal2 tracks meet them at seven offsets, 0.06 um apart")
    assert PLACEMENTS == 7
    assert OFFSETS == (0, 60, 120, 180, 240, 300, 360)


def test_a_whole_report_is_read():
    found = parse_report(report(misses={(CELL, "MY", 120, "A")}), [CELL])
    access = found.cells[CELL]
    assert access.pins == PINS
    assert len(access.points) == 2 * 28
    assert access.misses == [("MY", 120, "A")]
    assert found.places[f"{CELL}__MY__2"] == (CELL, "MY", 120)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(f"point {CELL} R0 60 A 4 1", f"point {CELL} R0 60 A four 1"), "can't read"),
    (lambda text: text.replace(f"point {CELL} R0 60 A 4 1", f"point {CELL} R0 60 A 4"), "can't read"),
    (lambda text: text.replace("track Metal2 420\n", "track Metal2 420\nvia Metal2 1\n"), "can't read"),
    (lambda text: text.replace(f"point {CELL} R0 60 A 4 1", f"point {CELL} R0 60 A 4 5"), "on a track"),
    (lambda text: text.replace(f"point {CELL} R0 60 A 4 1", f"point {CELL} R0 60 B 4 1"), "no signal pin B"),
    (lambda text: text.replace(f"point {CELL} R0 60 A 4 1", f"point {CELL} R90 60 A 4 1"), "orientation R90"),
    (lambda text: text.replace(f"point {CELL} R0 60 A 4 1", f"point {CELL} R0 90 A 4 1"), "offset 90 nm"),
], ids=["word", "short", "unknown", "more-on-track", "pin", "orientation", "offset"])
def test_a_garbled_line_fails(change, message):
    print(f"a report with a garbled line fails with '{message}'")
    with pytest.raises(AccessError, match=message):
        parse_report(change(report()), [CELL])


def test_a_missing_section_fails():
    print("a report without a pin's results, a placement, the end or the track line fails")
    whole = report()
    no_y = "".join(line for line in whole.splitlines(keepends=True)
                   if not (line.startswith("point") and line.split()[4] == "Y"))
    with pytest.raises(AccessError, match="no result for"):
        parse_report(no_y, [CELL])
    no_place = whole.replace(f"place {CELL}__R180__6 {CELL} R180 360\n", "")
    with pytest.raises(AccessError, match="27 of the 28"):
        parse_report(no_place, [CELL])
    with pytest.raises(AccessError, match="'end'"):
        parse_report(whole.replace("end\n", ""), [CELL])
    with pytest.raises(AccessError, match="track pitch is None"):
        parse_report(whole.replace("track Metal2 420\n", ""), [CELL])
    with pytest.raises(AccessError, match="does not begin"):
        parse_report("", [CELL])
    with pytest.raises(AccessError, match="not rut_pa_test rut_other"):
        parse_report(whole, [CELL, "rut_other"])


def test_a_line_given_twice_fails():
    line = f"point {CELL} R0 60 A 4 1\n"
    with pytest.raises(AccessError, match="given twice"):
        parse_report(report().replace(line, line + line), [CELL])


def test_another_track_pitch_fails():
    print("a platform whose Metal2 pitch is not 0.42 um would need other offsets, so the run fails")
    with pytest.raises(AccessError, match="pitch is 480 nm"):
        parse_report(report().replace("track Metal2 420", "track Metal2 480"), [CELL])


def test_a_pin_with_no_access_point_is_a_miss_either_way():
    print("a pin counted with 0 access points is a miss like one that OpenROAD named")
    text = report(misses={(CELL, "R0", 0, "Y")}, counts={(CELL, "MX", 300, "A"): (0, 0)})
    assert parse_report(text, [CELL]).cells[CELL].misses == [("R0", 0, "Y"), ("MX", 300, "A")]


def test_misses_come_in_table_order_whatever_the_report_order():
    print("misses are sorted by orientation, offset and pin in whichever order the report gives them")
    text = report(misses={(CELL, "R180", 60, "A"), (CELL, "MY", 360, "Y"), (CELL, "MY", 360, "A")})
    lines = text.splitlines(keepends=True)
    head = [line for line in lines if not line.startswith(("point", "miss", "end"))]
    body = [line for line in lines if line.startswith(("point", "miss"))]
    for order in (body, body[::-1]):
        misses = parse_report("".join(head + order + ["end\n"]), [CELL]).cells[CELL].misses
        assert misses == [("MY", 360, "A"), ("MY", 360, "Y"), ("R180", 60, "A")]


def test_the_log_must_name_exactly_the_misses():
    print("each DRT-0073 of the log must be a miss of the report and each miss a DRT-0073")
    found = parse_report(report(misses={(CELL, "MY", 120, "A")}), [CELL])
    check_log("[INFO DRT-0166] Complete pin access.\n" + drt(CELL, "MY", 120, "A"), found)
    with pytest.raises(AccessError, match="the report but not the log"):
        check_log("", found)
    with pytest.raises(AccessError, match="the log but not the report"):
        check_log(drt(CELL, "MY", 120, "A") + drt(CELL, "R0", 0, "Y"), found)
    with pytest.raises(AccessError, match="can't read OpenROAD's line"):
        check_log(drt(CELL, "MY", 120, "A") + "[ERROR DRT-0073] No access point\n", found)
    with pytest.raises(AccessError, match="can't read OpenROAD's line"):
        check_log(drt(CELL, "MY", 120, "A").replace("__2/", "__9/"), found)


def test_tables_show_the_misses_and_the_track_counts():
    text = report(misses={(CELL, "MY", 120, "A"), (CELL, "MY", 120, "Y")},
                  counts={(CELL, "R0", 0, "A"): (3, 0), (CELL, "R0", 60, "A"): (2, 2)})
    printed = tables(parse_report(text, [CELL]).cells[CELL])
    print(printed)
    assert "| MY | - | - | A Y | - | - | - | - |" in printed
    assert "| R0 | - | - | - | - | - | - | - |" in printed
    assert "| R0 | A | 0/3 | 2/2 | 1/4 | 1/4 | 1/4 | 1/4 | 1/4 |" in printed
    assert "2 of 56 pin placements without an access point, 3 of 56 without one on a Metal2 track" in printed


def test_a_missing_lef_fails(tmp_path):
    print("a missing LEF, or one without the cell, stops before OpenROAD runs")
    with pytest.raises(AccessError, match="missing LEF .*build/lef/rut_pa_test.lef"):
        lef_files(tmp_path, [CELL], None)
    with pytest.raises(AccessError, match="missing LEF"):
        lef_files(tmp_path, [CELL], tmp_path / "none.lef")
    other = tmp_path / "other.lef"
    other.write_text(LEF.replace(CELL, "rut_other"))
    with pytest.raises(AccessError, match="has no MACRO rut_pa_test"):
        lef_files(tmp_path, [CELL], other)
    (tmp_path / f"{CELL}.lef").write_text(LEF)
    assert lef_files(tmp_path, [CELL], tmp_path) == {CELL: (tmp_path / f"{CELL}.lef").resolve()}


# stand-in OpenROAD
@pytest.fixture
def project(tmp_path, monkeypatch):
    """A project with the test cell's LEF in build/lef, and a stand-in openroad first on PATH."""
    for folder in ("templates", "xschem", "bin", "build/lef"):
        (tmp_path / folder).mkdir(parents=True)
    (tmp_path / "build" / "lef" / f"{CELL}.lef").write_text(LEF)
    tool = tmp_path / "bin" / "openroad"
    tool.write_text('#!/bin/sh\n'
                    'echo "access: stand-in OpenROAD"\n'
                    '[ -n "$FAKE_SLEEP" ] && sleep "$FAKE_SLEEP"\n'
                    '[ -n "$FAKE_LOG" ] && cat "$FAKE_LOG"\n'
                    '[ -n "$FAKE_REPORT" ] && cp "$FAKE_REPORT" report.txt\n'
                    'exit "${FAKE_CODE:-0}"\n')
    tool.chmod(tool.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}{os.pathsep}{os.environ['PATH']}")
    for name in ("FAKE_SLEEP", "FAKE_LOG", "FAKE_REPORT", "FAKE_CODE"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.chdir(tmp_path)
    return tmp_path


def replay(project: Path, monkeypatch, text: str, log: str = "") -> None:
    (project / "report.in").write_text(text)
    (project / "log.in").write_text(log)
    monkeypatch.setenv("FAKE_REPORT", str(project / "report.in"))
    monkeypatch.setenv("FAKE_LOG", str(project / "log.in"))


def test_the_command_names_every_miss(project, monkeypatch, capsys):
    print("a replayed run with two misses exits 1 and names cell, pin, orientation and offset")
    replay(project, monkeypatch, report(misses={(CELL, "R0", 180, "A"), (CELL, "R180", 360, "Y")}),
           drt(CELL, "R0", 180, "A") + drt(CELL, "R180", 360, "Y"))
    code, text = run(capsys, "access", CELL)
    assert code == 1
    assert f"{CELL} pin A has no access point at R0, offset 0.18 um" in text
    assert f"{CELL} pin Y has no access point at R180, offset 0.36 um" in text
    assert "2 pin placements without an access point" in text
    assert (project / "build" / "access" / CELL / "access.py").is_file()


def test_the_command_passes_a_whole_clean_report(project, monkeypatch, capsys):
    replay(project, monkeypatch, report())
    code, text = run(capsys, "access", CELL)
    assert code == 0 and "has an access point at every orientation and offset" in text


def test_openroad_missing_from_path_fails(project, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(project / "xschem"))
    code, text = run(capsys, "access", CELL)
    assert code == 2 and "openroad is not on PATH" in text


def test_a_crash_fails(project, monkeypatch, capsys):
    replay(project, monkeypatch, report())
    monkeypatch.setenv("FAKE_CODE", "139")
    code, text = run(capsys, "access", CELL)
    assert code == 2 and "exited with code 139" in text


def test_no_report_fails(project, capsys):
    code, text = run(capsys, "access", CELL)
    assert code == 2 and "wrote no report" in text


def test_a_cut_report_fails(project, monkeypatch, capsys):
    replay(project, monkeypatch, report().replace("end\n", ""))
    code, text = run(capsys, "access", CELL)
    assert code == 2 and "before its 'end' line" in text


def test_a_time_out_fails(project, monkeypatch):
    print("a run past its time-out is stopped and fails")
    replay(project, monkeypatch, report())
    monkeypatch.setenv("FAKE_SLEEP", "5")
    with pytest.raises(AccessError, match="did not finish within 0.5 s"):
        measure(project, [CELL], timeout=0.5)


def test_a_missing_platform_fails(project, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(project / "nokit"))
    code, text = run(capsys, "access", CELL)
    assert code == 2 and "missing platform file" in text
