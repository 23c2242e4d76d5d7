"""Technology tables"""

import json

import pytest

from rutile import tech


def test_kit_rules_and_row():
    print("reading the kit's rule table through the role table")
    table = tech.load()
    assert table.nm("poly_space") == 180
    assert table.nm("m1_space") == 180
    assert table.um("active_space") == pytest.approx(0.21)
    assert table.layer("metal1") == (8, 0)
    assert table.layer("metal1_pin") == (8, 2)
    assert table.layer("boundary") == (189, 4)
    assert table.row.height == 3780 and table.row.site == 480
    assert set(table.row.sources) >= {"height", "site", "rail_width", "nwell_bottom"}


def test_unknown_kit_fails():
    print("a kit with no tables must fail")
    with pytest.raises(tech.TechError, match="nokit"):
        tech.load("nokit")


def test_missing_rule_file_fails(tmp_path):
    print("a missing rule table must fail")
    with pytest.raises(tech.TechError, match="missing rule table"):
        tech.load(rule_file=tmp_path / "absent.json")


def test_garbled_rule_file_fails(tmp_path):
    print("a garbled rule table must fail")
    path = tmp_path / "rules.json"
    path.write_text('{"drc_rules": {"Gat_b": 0.18,')
    with pytest.raises(tech.TechError, match="garbled"):
        tech.load(rule_file=path)


def test_rule_table_without_section_fails(tmp_path):
    print("a rule table without drc_rules must fail")
    path = tmp_path / "rules.json"
    path.write_text(json.dumps({"rules": {}}))
    with pytest.raises(tech.TechError, match="drc_rules"):
        tech.load(rule_file=path)


def test_missing_rule_key_fails(tmp_path):
    print("a rule table that lacks a key the roles name must fail")
    kit = tech.read_rules(tech.load().rule_file)
    del kit["Gat_b"]
    path = tmp_path / "rules.json"
    path.write_text(json.dumps({"drc_rules": kit}))
    with pytest.raises(tech.TechError, match="Gat_b"):
        tech.load(rule_file=path)


def test_non_numeric_rule_fails(tmp_path):
    print("a rule the roles name that is not a number must fail")
    kit = tech.read_rules(tech.load().rule_file)
    kit["M1_b"] = "No value"
    path = tmp_path / "rules.json"
    path.write_text(json.dumps({"drc_rules": kit}))
    with pytest.raises(tech.TechError, match="M1_b"):
        tech.load(rule_file=path)


def test_unknown_role_fails():
    print("asking for a role the table lacks must fail")
    with pytest.raises(tech.TechError, match="no generator role"):
        tech.load().nm("via9_space")
