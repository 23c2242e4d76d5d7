"""Commands: project root, schematics, tree errors, set-up"""

import os
import shutil
from pathlib import Path

import pytest

from rutile.cli import main
from rutile.schem import export

ROOT = Path(__file__).resolve().parent.parent
CELL = "rut_gg_1"


@pytest.fixture
def copy(tmp_path, monkeypatch):
    """A second copy of the project's sources, as the current folder."""
    for folder in ("templates", "xschem"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    monkeypatch.chdir(tmp_path)
    return tmp_path


def run(capsys, *argv):
    code = main(list(argv))
    out, err = capsys.readouterr()
    print(out + err)
    return code, out + err


def test_build_lands_in_the_current_project(copy, capsys):
    print(f"build {CELL} in a second copy; the files land there and not in this checkout")
    ours = ROOT / "build" / "gds" / f"{CELL}.gds"
    before = ours.stat().st_mtime_ns if ours.exists() else None
    code, _ = run(capsys, "build", "--no-decks", CELL)
    assert code == 0
    assert (copy / "build" / "gds" / f"{CELL}.gds").is_file()
    assert (copy / "build" / "lef" / f"{CELL}.lef").is_file()
    assert (copy / "build" / "schem" / f"{CELL}.spice").is_file()
    assert (ours.stat().st_mtime_ns if ours.exists() else None) == before


def test_outside_a_project_stops(tmp_path, monkeypatch, capsys):
    print("every command stops with a clear error outside a project")
    monkeypatch.chdir(tmp_path)
    for argv in (["build", "--no-decks", CELL], ["schem", CELL], ["place", f"templates/{CELL}.toml"],
                 ["verilog"], ["char", CELL], ["datasheet", CELL]):
        code, text = run(capsys, *argv)
        assert code == 2 and "is not a rutile project" in text, argv


def test_missing_schematic_stops_even_with_an_old_netlist(copy, capsys):
    print(f"delete xschem/{CELL}.sch and leave an old netlist: the build names the missing file")
    export(CELL, copy)
    (copy / "xschem" / f"{CELL}.sch").unlink()
    code, text = run(capsys, "build", "--no-decks", CELL)
    assert code == 2 and f"xschem/{CELL}.sch" in text and "missing" in text


def test_template_naming_a_missing_schematic_stops(copy, capsys):
    print("a template that names a schematic that is not there stops with that name")
    template = copy / "templates" / f"{CELL}.toml"
    template.write_text(template.read_text().replace(f'schematic = "xschem/{CELL}.sch"',
                                                     'schematic = "xschem/rut_none_1.sch"'))
    code, text = run(capsys, "build", "--no-decks", CELL)
    assert code == 2 and "xschem/rut_none_1.sch" in text


def test_newer_schematic_is_exported_again(copy, capsys):
    print("a schematic newer than its netlist is exported again before the build")
    netlist = export(CELL, copy)
    netlist.write_text(netlist.read_text().replace("XMN1", "XMN9"))
    old = netlist.stat().st_mtime - 60
    os.utime(netlist, (old, old))
    (copy / "xschem" / f"{CELL}.sch").touch()
    code, _ = run(capsys, "build", "--no-decks", CELL)
    assert code == 0
    assert "XMN1" in netlist.read_text() and netlist.stat().st_mtime > old


TREE = {
    "cycle": ({"MN4": "{ }", "MN5": '{ right = "MN6" }', "MN6": '{ right = "MN5" }'},
              "MN5, MN6 do not hang from the root MN1"),
    "cycle through the root": ({"MP6": '{ right = "MN1" }'}, "the tree has no root"),
    "two parents": ({"MP2": '{ right = "MP3", above = "MN3" }'}, "MN3 has two parents, MN2 and MP2"),
}


@pytest.mark.parametrize("case", sorted(TREE))
@pytest.mark.parametrize("command", ["build", "place"])
def test_tree_errors_name_the_nodes(copy, capsys, case, command):
    changes, message = TREE[case]
    print(f"{command} with a tree that has {case}")
    template = copy / "templates" / "rut_maj3_1.toml"
    lines = template.read_text().splitlines()
    for node, links in changes.items():
        found = [n for n, line in enumerate(lines) if line.startswith(f"{node} = ")]
        if found:
            lines[found[0]] = f"{node} = {links}"
        else:
            lines.insert(lines.index("[tree]") + 1, f"{node} = {links}")
    template.write_text("\n".join(lines) + "\n")
    argv = ["build", "--no-decks", "rut_maj3_1"] if command == "build" else ["place", "templates/rut_maj3_1.toml"]
    code, text = run(capsys, *argv)
    assert code == 2 and message in text and "Traceback" not in text


def test_schem_creates_the_xschem_folder(copy, monkeypatch):
    print("export with a HOME that has no .xschem")
    home = copy / "home"
    home.mkdir()
    monkeypatch.setenv("HOME", str(home))
    assert export(CELL, copy).is_file()
    assert (home / ".xschem").is_dir()
