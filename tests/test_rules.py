# ----------------------------------------------------------------------------
# test_rules.py  rule table and layer map readers
# ----------------------------------------------------------------------------

import json
import os

import pytest

from cellgen.rules import KITS, RULE_NAMES, RuleError, kit_root, load_rules, read_rule_values


def kit_table():
    return json.loads((kit_root("ihp-sg13g2") / KITS["ihp-sg13g2"]["rule_table"]).read_text())


def write_table(tmp_path, table):
    path = tmp_path / "rules.json"
    path.write_text(json.dumps(table))
    return path


def test_every_rule_is_read(rules):
    for name in RULE_NAMES:
        assert isinstance(rules[name], float)
    assert rules["TGO_e"] == 0.86
    assert rules["Metal1_pitch"] == 0.42 and rules["Metal2_pitch"] == 0.48


def test_missing_rule_names_the_rule(tmp_path):
    table = kit_table()
    del table["drc_rules"]["TGO_c"]
    with pytest.raises(RuleError, match="TGO_c"):
        read_rule_values(write_table(tmp_path, table))


def test_text_rule_names_the_rule(tmp_path):
    table = kit_table()
    table["drc_rules"]["Cnt_f"] = "0.11um"
    with pytest.raises(RuleError, match="Cnt_f"):
        read_rule_values(write_table(tmp_path, table))


def test_boolean_rule_is_not_a_number(tmp_path):
    table = kit_table()
    table["drc_rules"]["M1_b"] = True
    with pytest.raises(RuleError, match="M1_b"):
        read_rule_values(write_table(tmp_path, table))


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "rules.json"
    path.write_text('{"drc_rules": {"grid": 0.005,')
    with pytest.raises(RuleError, match="cannot read"):
        read_rule_values(path)


def test_unknown_kit_fails():
    with pytest.raises(RuleError, match="unknown kit nokit"):
        load_rules("nokit")


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuleError, match="PDK_ROOT"):
        load_rules()


def test_pdk_root_without_the_kit_fails(tmp_path):
    with pytest.raises(RuleError, match="not installed"):
        load_rules(pdk_root=str(tmp_path))
