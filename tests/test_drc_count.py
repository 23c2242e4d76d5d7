"""DRC error count over the deck's rule sets"""

from pathlib import Path

import klayout.db as kdb
import klayout.rdb as rdb
import pytest

from rutile.build import drc_errors
from rutile.errors import BuildError

CELL = "rut_maj3_1"
PREFIX = f"{CELL}_{CELL}_"


def deck_folder(folder: Path, items: dict, sets=("main", "sg13g2_maximal")) -> Path:
    """A run folder as the kit's deck leaves it: a log a rule set and the merged database."""
    folder.mkdir(parents=True, exist_ok=True)
    for name in sets:
        (folder / f"{PREFIX}{name}.log").write_text("Executing rule M1.b\n")
    database = rdb.ReportDatabase("DRC")
    top = database.create_cell(CELL)
    for rule, count in items.items():
        category = database.create_category(rule)
        for index in range(count):
            item = database.create_item(top.rdb_id(), category.rdb_id())
            item.add_value(kdb.DBox(index, 0, index + 0.1, 0.1))
    database.save(str(folder / f"{PREFIX}full.lyrdb"))
    return folder


def test_clean_deck_counts_zero(tmp_path):
    errors, sets = drc_errors(deck_folder(tmp_path / "drc", {"M1.b": 0}), CELL, CELL)
    assert sum(errors.values()) == 0 and sets == ["main", "sg13g2_maximal"]


@pytest.mark.parametrize("items", [{"M1.b": 1, "Cnt.d": 2}, {"M1.b": 2, "Cnt.d": 1}])
def test_every_rule_counts(tmp_path, items):
    errors, _ = drc_errors(deck_folder(tmp_path / "drc", items), CELL, CELL)
    print(f"counted {dict(errors)}")
    assert dict(errors) == items and sum(errors.values()) == 3


def test_missing_database_fails(tmp_path):
    folder = deck_folder(tmp_path / "drc", {})
    (folder / f"{PREFIX}full.lyrdb").unlink()
    with pytest.raises(BuildError, match="no merged result database"):
        drc_errors(folder, CELL, CELL)


def test_garbled_database_fails(tmp_path):
    folder = deck_folder(tmp_path / "drc", {"M1.b": 1})
    (folder / f"{PREFIX}full.lyrdb").write_text("<report-database><items><item>")
    with pytest.raises(BuildError, match="can't read"):
        drc_errors(folder, CELL, CELL)


def test_missing_rule_set_logs_fail(tmp_path):
    folder = deck_folder(tmp_path / "drc", {"M1.b": 1}, sets=())
    with pytest.raises(BuildError, match="no rule set log"):
        drc_errors(folder, CELL, CELL)
