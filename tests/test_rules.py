import json
import shutil

import pytest

from flupa.rules import Kit, KitError, read_layers, read_pitches, read_rules


def test_reads_the_kit(kit):
    assert kit.rule("M1.b") == pytest.approx(0.18)
    assert kit.rule("Cnt.a") == pytest.approx(0.16)
    assert kit.layer("Activ") == (1, 0)
    assert kit.layer("Metal2", "pin") == (10, 2)
    assert kit.layer("Metal2", "text") == (10, 25)
    assert kit.pitch("Metal2") == pytest.approx(0.48)
    assert kit.pitch("Metal1") == pytest.approx(0.42)


def test_unknown_kit_name():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        Kit("nokit")


def test_missing_rule_file(tmp_path):
    with pytest.raises(KitError, match="missing kit file"):
        read_rules(tmp_path / "absent.json")


def test_garbled_rule_table(tmp_path):
    path = tmp_path / "rules.json"
    path.write_text('{"drc_rules": {"grid": 0.005, "M1_a": ')
    with pytest.raises(KitError, match="garbled rule table"):
        read_rules(path)


def test_rule_table_without_rules(tmp_path):
    path = tmp_path / "rules.json"
    path.write_text(json.dumps({"something": {}}))
    with pytest.raises(KitError, match="garbled rule table"):
        read_rules(path)


def test_rule_that_is_no_number(kit):
    with pytest.raises(KitError, match="not a number"):
        kit.rule("LBE.h")


def test_rule_absent(kit):
    with pytest.raises(KitError, match="is not in"):
        kit.rule("M1.zz")


def test_garbled_layer_map(tmp_path):
    path = tmp_path / "layers.lyp"
    path.write_text("<layer-properties><properties><name>Activ")
    with pytest.raises(KitError, match="garbled layer map"):
        read_layers(path)


def test_technology_lef_without_pitch(tmp_path):
    path = tmp_path / "tech.lef"
    path.write_text("LAYER Metal1\n  TYPE ROUTING ;\nEND Metal1\n")
    with pytest.raises(KitError, match="no Metal2 pitch"):
        read_pitches(path)


def test_kit_folder_missing_a_file(tmp_path, kit):
    copy = tmp_path / "kit"
    tech = copy / "libs.tech" / "klayout" / "tech"
    (tech / "drc" / "rule_decks").mkdir(parents=True)
    shutil.copy(kit.rule_file, tech / "drc" / "rule_decks")
    with pytest.raises(KitError, match="missing kit file .*sg13g2.lyp"):
        Kit(root=copy)


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        Kit()
