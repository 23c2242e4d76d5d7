"""rutile char in a project copy: the library it keeps, stale layouts, missing entries"""

import os
import shutil
import time
from pathlib import Path

import pytest

from rutile.char.characterise import CharError, check_layout, extracted as extracted_netlist
from clirun import run
from rutile.libread import read_library
from rutile.template import TemplateError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TYP = "rutile_typ_1p20V_25C.lib"
COMMITTED = ROOT / "lib" / TYP
LINE_ENTRY = '\n[rc_line]\ndescription = "test line"\ndrive = 1\nfunction = { Y = "A" }\n'


def age(paths, seconds_ago):
    """Set the times of files to a whole number of seconds ago."""
    stamp = (int(time.time()) - seconds_ago) * 10**9
    for path in paths:
        os.utime(path, ns=(stamp, stamp))


def lay_out_fake(root, name):
    """A GDS and LEF that stand in for a built cell, newer than every source."""
    gds = root / "build" / "gds" / f"{name}.gds"
    lef = root / "build" / "lef" / f"{name}.lef"
    gds.parent.mkdir(parents=True, exist_ok=True)
    lef.parent.mkdir(parents=True, exist_ok=True)
    gds.write_bytes(b"")
    lef.write_text(f"MACRO {name}\n  SIZE 0.96 BY 3.78 ;\nEND {name}\n")
    age([*(root / "templates").iterdir(), *(root / "xschem").iterdir()], 120)
    age([gds], 60)
    age([lef], 30)
    return gds, lef


@pytest.fixture
def copy(tmp_path, monkeypatch):
    """A project copy in which tests/cases/rc_line stands for a drawn cell whose extraction is the case netlist."""
    for folder in ("templates", "xschem", "signoff", "lib"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    (tmp_path / "cells.toml").write_text((ROOT / "cells.toml").read_text() + LINE_ENTRY)
    (tmp_path / "templates" / "rc_line.toml").write_text('cell = "rc_line"\nschematic = "xschem/rc_line.sch"\n')
    (tmp_path / "xschem" / "rc_line.sch").write_text("v {xschem version=3.4.5 file_version=1.2}\n")
    lay_out_fake(tmp_path, "rc_line")
    monkeypatch.chdir(tmp_path)
    return tmp_path


@pytest.fixture
def extracted(copy, monkeypatch):
    """Cells that char extracted; only rc_line can be, from its case netlist."""
    names = []

    def extract(root, cells):
        assert cells == ["rc_line"], f"char went on to extract {cells}"
        names.extend(cells)
        return {"rc_line": CASES / "rc_line.spice"}

    monkeypatch.setattr("rutile.char.characterise.extract", extract)
    return names


def group(text, name):
    """The text of one cell group, from its opening line to the line that closes it."""
    start = text.index(f"  cell ({name}) {{\n")
    return text[start:text.index("\n  }\n", start) + len("\n  }\n")]


def test_one_cell_replaced_two_kept_byte_for_byte(copy, extracted, capsys):
    print("a library with rc_line in rut_gg_1's place; char rc_line keeps the other groups byte for byte")
    start = COMMITTED.read_text().replace("  cell (rut_gg_1) {", "  cell (rc_line) {")
    (copy / "lib" / TYP).write_text(start)
    code, text = run(capsys, "char", "rc_line", "--corner", "typ")
    assert code == 0
    assert "replaced rc_line, added none, kept rut_maj3_1 rut_filt_1 rut_tmrdff_1" in text

    written = (copy / "build" / "lib" / TYP).read_text()
    print("  the header and rut_maj3_1 come first, rut_filt_1 and the end last, each as it was")
    assert written.startswith(start[:start.index("  cell (rc_line) {")])
    assert written.endswith(start[start.index("  cell (rut_filt_1) {"):])
    assert group(written, "rut_maj3_1") == group(start, "rut_maj3_1")
    assert group(written, "rut_filt_1") == group(start, "rut_filt_1")

    print("  rc_line holds its new group, with one input, in its old place")
    assert group(written, "rc_line") != group(start, "rc_line")
    assert list(read_library(copy / "build" / "lib" / TYP).cells) == ["rut_maj3_1", "rc_line", "rut_filt_1",
                                                                       "rut_tmrdff_1"]
    assert read_library(copy / "build" / "lib" / TYP).cells["rc_line"].pins.keys() == {"A", "Y"}
    assert (copy / "lib" / TYP).read_text() == start


def test_new_cell_is_added_after_the_others(copy, extracted, capsys):
    print("char rc_line on the committed library: its four cells stay, rc_line follows them")
    code, text = run(capsys, "char", "rc_line", "--corner", "typ")
    assert code == 0
    assert "replaced none, added rc_line, kept rut_maj3_1 rut_gg_1 rut_filt_1 rut_tmrdff_1" in text
    assert f"starts from lib/{TYP}" in text
    committed = COMMITTED.read_text()
    written = (copy / "build" / "lib" / TYP).read_text()
    assert written.startswith(committed.removesuffix("}\n"))
    assert list(read_library(copy / "build" / "lib" / TYP).cells) == ["rut_maj3_1", "rut_gg_1", "rut_filt_1",
                                                                       "rut_tmrdff_1", "rc_line"]

    print("  a second run starts from build/lib and gives the same file")
    code, text = run(capsys, "char", "rc_line", "--corner", "typ")
    assert code == 0 and f"starts from build/lib/{TYP}" in text
    assert (copy / "build" / "lib" / TYP).read_text() == written


def test_other_header_stops_before_any_run(copy, extracted, capsys):
    print("the committed header at another temperature: char stops, names the line, and writes nothing")
    (copy / "lib" / TYP).write_text(COMMITTED.read_text().replace("nom_temperature : 25;", "nom_temperature : 27;"))
    code, text = run(capsys, "char", "rc_line", "--corner", "typ")
    assert code == 2
    assert "line 23 is 'nom_temperature : 27;' and would now be 'nom_temperature : 25;'" in text
    assert "rut_maj3_1, rut_gg_1, rut_filt_1, rut_tmrdff_1 can't be kept" in text
    assert not extracted and not (copy / "build" / "lib" / TYP).exists()


def test_other_header_is_replaced_with_every_cell(copy, extracted, capsys):
    print("a library that holds only rc_line under another header: nothing is kept, so the new header is taken")
    committed = COMMITTED.read_text()
    head = committed[:committed.index("  cell (rut_maj3_1) {")]
    old = head.replace("nom_temperature : 25;", "nom_temperature : 27;") + group(committed, "rut_gg_1").replace(
        "cell (rut_gg_1)", "cell (rc_line)") + "}\n"
    (copy / "lib" / TYP).write_text(old)
    code, text = run(capsys, "char", "rc_line", "--corner", "typ")
    assert code == 0 and "replaced rc_line, added none, kept none" in text
    written = (copy / "build" / "lib" / TYP).read_text()
    assert written.startswith(head) and written.count("  cell (") == 1


@pytest.mark.parametrize("damage", ["cut", "brace"])
def test_garbled_library_is_left_alone(copy, extracted, capsys, damage):
    print(f"build/lib holds a {damage} library: char stops before any run and leaves it as it was")
    committed = COMMITTED.read_text()
    if damage == "cut":
        bad = committed[:len(committed) // 2]
    else:
        bad = committed.replace("  }\n  cell (rut_gg_1) {", "  } cell (rut_gg_1) {")
    built = copy / "build" / "lib" / TYP
    built.parent.mkdir(parents=True)
    built.write_text(bad)
    code, text = run(capsys, "char", "rc_line", "--corner", "typ")
    assert code == 2 and f"build/lib/{TYP}" in text and "leaves the file as it is" in text
    assert built.read_text() == bad and not extracted


@pytest.mark.parametrize("source", ["xschem/rut_gg_1.sch", "xschem/rut_gg_1.sym", "templates/rut_gg_1.toml"])
def test_touched_source_stops_char(copy, extracted, capsys, source):
    print(f"touch {source} after the layout: char names it and the older layout file, and runs nothing")
    lay_out_fake(copy, "rut_gg_1")
    (copy / source).touch()
    code, text = run(capsys, "char", "rut_gg_1", "--corner", "typ")
    assert code == 2
    assert f"{source} is newer than build/gds/rut_gg_1.gds" in text and "rutile build rut_gg_1" in text


def test_layout_check_at_the_nanosecond(copy):
    print("a schematic as old as the GDS passes, one nanosecond newer fails")
    gds, lef = lay_out_fake(copy, "rut_gg_1")
    sheet = copy / "xschem" / "rut_gg_1.sch"
    stamp = gds.stat().st_mtime_ns
    os.utime(sheet, ns=(stamp, stamp))
    check_layout(copy, "rut_gg_1")
    os.utime(sheet, ns=(stamp + 1, stamp + 1))
    with pytest.raises(CharError, match="xschem/rut_gg_1.sch is newer than build/gds/rut_gg_1.gds"):
        check_layout(copy, "rut_gg_1")

    print("  the LEF older than the GDS: it is the file named")
    os.utime(lef, ns=(stamp - 2, stamp - 2))
    os.utime(sheet, ns=(stamp - 1, stamp - 1))
    with pytest.raises(CharError, match="rut_gg_1.sch is newer than build/lef/rut_gg_1.lef"):
        check_layout(copy, "rut_gg_1")


@pytest.mark.parametrize("source", ["xschem/rut_tmrdff_copy.sch", "templates/rut_maj3_1.toml",
                                    "xschem/rut_maj3_1.sym"])
def test_nested_source_is_checked(copy, source):
    print(f"rut_tmrdff_1 nests rut_tmrdff_copy and rut_maj3_1; touching {source} makes its layout stale")
    lay_out_fake(copy, "rut_tmrdff_1")
    check_layout(copy, "rut_tmrdff_1")
    (copy / source).touch()
    with pytest.raises(CharError, match=f"{source} is newer than build/gds/rut_tmrdff_1.gds"):
        check_layout(copy, "rut_tmrdff_1")


@pytest.mark.parametrize("missing", ["build/gds/rut_gg_1.gds", "build/lef/rut_gg_1.lef", "xschem/rut_gg_1.sch",
                                     "templates/rut_gg_1.toml"])
def test_missing_file_stops_the_layout_check(copy, missing):
    print(f"without {missing} the layout can't be checked, so char stops")
    lay_out_fake(copy, "rut_gg_1")
    (copy / missing).unlink()
    with pytest.raises(CharError, match=missing):
        check_layout(copy, "rut_gg_1")


def test_garbled_template_stops_the_layout_check(copy):
    print("a template that is not TOML stops the check with its name")
    lay_out_fake(copy, "rut_gg_1")
    (copy / "templates" / "rut_gg_1.toml").write_text("cell = [\n")
    with pytest.raises(TemplateError, match="rut_gg_1.toml: garbled TOML"):
        check_layout(copy, "rut_gg_1")


def test_extracted_netlist_older_than_the_layout(copy):
    print("an extracted netlist as old as the GDS is taken, one nanosecond older is not")
    gds, _ = lay_out_fake(copy, "rut_gg_1")
    netlist = copy / "build" / "extracted" / "rut_gg_1.spice"
    with pytest.raises(CharError, match="wrote no"):
        extracted_netlist(copy, "rut_gg_1")
    netlist.parent.mkdir(parents=True)
    netlist.write_text(".subckt rut_gg_1 A B Y VDD VSS\n.ends\n")
    stamp = gds.stat().st_mtime_ns
    os.utime(netlist, ns=(stamp, stamp))
    assert extracted_netlist(copy, "rut_gg_1") == netlist
    os.utime(netlist, ns=(stamp - 1, stamp - 1))
    with pytest.raises(CharError, match="older than"):
        extracted_netlist(copy, "rut_gg_1")


def test_kit_cell_netlist_needs_no_drawn_layout(copy):
    print("a kit cell's extracted netlist is taken without a GDS in build/gds, a drawn cell's is not")
    netlist = copy / "build" / "extracted" / "sg13g2_nand2_1.spice"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text(".subckt sg13g2_nand2_1 A B Y VDD VSS\n.ends\n")
    assert extracted_netlist(copy, "sg13g2_nand2_1", kit=True) == netlist
    with pytest.raises(CharError, match="missing"):
        extracted_netlist(copy, "sg13g2_nand2_1")


@pytest.mark.parametrize("command", ["char", "datasheet"])
def test_drawn_cell_without_an_entry(copy, extracted, capsys, command):
    print(f"{command} rut_drawn_1, which has a template but no entry in cells.toml")
    (copy / "templates" / "rut_drawn_1.toml").write_text('cell = "rut_drawn_1"\nschematic = "xschem/rc_line.sch"\n')
    code, text = run(capsys, command, "rut_drawn_1")
    assert code == 2 and "rut_drawn_1 has no characterisation entry yet" in text and "Traceback" not in text
    code, text = run(capsys, command, "rut_none_1")
    assert code == 2 and "no cell rut_none_1, and no template templates/rut_none_1.toml" in text


def test_missing_kit_gives_the_build_message(copy, extracted, capsys, monkeypatch):
    print("PDK_ROOT at a folder named nokit: char stops with the message that build gives")
    monkeypatch.setenv("PDK_ROOT", str(copy / "nokit"))
    (copy / "nokit").mkdir()
    code, built = run(capsys, "build", "--no-decks", "rut_gg_1")
    message = f"kit 'ihp-sg13g2' not found under {copy / 'nokit'} (set PDK_ROOT)"
    assert code == 2 and message in built
    code, text = run(capsys, "char", "rut_gg_1", "--corner", "typ")
    assert code == 2 and f"rutile char: {message}" in text and "magic" not in text
