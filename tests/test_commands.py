"""Commands: project root, schematics, tree errors, set-up"""

import os
import shutil
import time
from pathlib import Path

import pytest

from clirun import run
from rutile.cli import main
from rutile.errors import BuildError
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


def fake_build(cell, root, decks=True, seed=None):
    """Stands in for rutile.build.build in the pool; the cell name picks what it does."""
    print(f"fake: {cell} start")

    # hold the slow cell until the fast one has finished
    if cell == "rut_slow_1":
        marker = root / "rut_fast_1.done"
        deadline = time.monotonic() + 30
        while not marker.exists() and time.monotonic() < deadline:
            time.sleep(0.05)
        print(f"fake: {cell} saw rut_fast_1 finish" if marker.exists() else f"fake: {cell} gave up waiting")
    elif cell == "rut_fast_1":
        (root / "rut_fast_1.done").touch()
    elif cell == "rut_bad_1":
        raise BuildError("no route for net Y")
    elif cell == "rut_crash_1":
        raise KeyError("MN7")
    elif cell == "rut_dead_1":
        os._exit(9)

    print(f"fake: {cell} end")
    return 1 if cell == "rut_dirty_1" else 0


@pytest.fixture
def pool(copy, monkeypatch):
    """The project copy, with the fake build in place of the real one, and two cores for the pool."""
    monkeypatch.setattr("rutile.build.build", fake_build)
    monkeypatch.setenv("RUTILE_CORES", "2")
    return copy


def test_pool_prints_blocks_in_the_given_order(pool, capsys):
    print("build rut_slow_1 and rut_fast_1; the second finishes first, but the first is printed first")
    code, text = run(capsys, "build", "--no-decks", "rut_slow_1", "rut_fast_1")
    assert code == 0
    assert "gave up" not in text
    lines = [line for line in text.splitlines() if line.startswith("fake: ")]
    assert lines == ["fake: rut_slow_1 start", "fake: rut_slow_1 saw rut_fast_1 finish", "fake: rut_slow_1 end",
                     "fake: rut_fast_1 start", "fake: rut_fast_1 end"]


def test_pool_known_error_names_the_cell(pool, capsys):
    print("rut_bad_1 stops with a build error; rut_fast_1 still builds and prints")
    code, text = run(capsys, "build", "--no-decks", "rut_bad_1", "rut_fast_1")
    assert code == 2
    assert "rutile build: rut_bad_1: no route for net Y" in text
    assert "fake: rut_bad_1 start" in text and "fake: rut_fast_1 end" in text
    assert "Traceback" not in text


@pytest.mark.parametrize("cell", ["rut_crash_1", "rut_dead_1"])
def test_pool_crash_fails_the_command(pool, capsys, cell):
    print(f"{cell} crashes in its worker; the command must fail and name it")
    code, text = run(capsys, "build", "--no-decks", "rut_fast_1", cell)
    assert code == 3
    assert f"rutile build: {cell}: the build crashed" in text

    # A worker that dies breaks the whole pool, so only a raised crash leaves the other cell's output.
    if cell == "rut_crash_1":
        assert "fake: rut_fast_1 end" in text and "KeyError: 'MN7'" in text


def test_pool_not_clean_stays_code_one(pool, capsys):
    print("rut_dirty_1 is not clean in the decks: exit 1, as for a single cell")
    code, text = run(capsys, "build", "--no-decks", "rut_fast_1", "rut_dirty_1")
    assert code == 1 and "fake: rut_dirty_1 end" in text


@pytest.mark.parametrize("command", ["build", "place"])
@pytest.mark.parametrize("seed", ["-1", "true", "1.5"])
def test_seed_option_that_is_not_a_whole_number_fails(copy, capsys, command, seed):
    print(f"rutile {command} --seed {seed} must stop before anything is written")
    target = "rut_gg_1" if command == "build" else "templates/rut_gg_1.toml"
    with pytest.raises(SystemExit) as stop:
        main([command, f"--seed={seed}", target])
    err = capsys.readouterr().err
    print(err)
    assert stop.value.code == 2
    assert "a seed is a whole number of 0 or more" in err
    assert not (copy / "build").exists()


@pytest.mark.parametrize("text", ["-1", "3-1", "1,x", "2.5"])
def test_seed_list_of_make_seeds_rejects_bad_entries(text):
    import argparse
    import importlib.util

    spec = importlib.util.spec_from_file_location("seed_sweep", ROOT / "tools" / "seeds.py")
    sweep = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(sweep)
    assert sweep.seeds("0,5-7") == [0, 5, 6, 7]
    with pytest.raises(argparse.ArgumentTypeError, match="whole numbers of 0 or more"):
        sweep.seeds(text)


@pytest.mark.parametrize("command", ["schem", "build", "char", "spacing", "datasheet", "verilog"])
@pytest.mark.parametrize("name", ["../templates/rut_maj3_1", "../xschem/rut_maj3_1", "rut_maj3_1.toml", "/tmp/x"])
def test_cell_name_that_holds_a_path_stops_before_writing(copy, capsys, command, name):
    print(f"rutile {command} {name} must stop before anything is written")
    with pytest.raises(SystemExit) as stop:
        main([command, name])
    err = capsys.readouterr().err
    print(err)
    assert stop.value.code == 2
    assert "is not a cell name" in err
    assert not (copy / "build").exists() and not (copy.parent / "build").exists()


def test_cores_default_to_the_affinity_mask(monkeypatch):
    from rutile.project import cores

    monkeypatch.delenv("RUTILE_CORES", raising=False)
    assert cores() == len(os.sched_getaffinity(0))


@pytest.mark.parametrize("text, wanted", [("1", 1), ("999", None)])
def test_cores_setting_bounds_the_pools(monkeypatch, text, wanted):
    from rutile.char.runs import workers
    from rutile.project import cores

    monkeypatch.setenv("RUTILE_CORES", text)
    allowed = len(os.sched_getaffinity(0))
    assert cores() == (wanted or allowed) and workers() == cores()


@pytest.mark.parametrize("text", ["0", "-2", "two", "1.5"])
def test_cores_setting_that_is_not_a_count_fails(monkeypatch, text):
    from rutile.project import ProjectError, cores

    monkeypatch.setenv("RUTILE_CORES", text)
    with pytest.raises(ProjectError, match="is not a count of 1 or more"):
        cores()


def test_build_pool_takes_the_cores_setting(copy, capsys, monkeypatch):
    import rutile.cli as cli

    sizes, real = [], cli.ProcessPoolExecutor

    class Pool:
        def __init__(self, max_workers):
            sizes.append(max_workers)
            self.inner = real(max_workers=max_workers)

        def __enter__(self):
            return self.inner.__enter__()

        def __exit__(self, *args):
            return self.inner.__exit__(*args)

    monkeypatch.setenv("RUTILE_CORES", "1")
    monkeypatch.setattr(cli, "ProcessPoolExecutor", Pool)
    assert cli.build_cells(["a", "b", "c"], copy, fake_build, decks=False) == 0
    assert sizes == [1]
