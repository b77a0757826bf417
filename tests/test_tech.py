import json
import shutil

import pytest

from taucap import tech


@pytest.fixture
def fresh_tables():
    tech.layers.cache_clear()
    tech.rules.cache_clear()
    yield
    tech.layers.cache_clear()
    tech.rules.cache_clear()


@pytest.fixture
def kit_copy(tmp_path, monkeypatch, fresh_tables):
    """Layer and rule files of the real kit, copied under a temporary PDK_ROOT."""
    for relative in (tech.LAYER_FILE, tech.RULE_FILE):
        target = tmp_path / tech.KIT / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(tech.kit_path(relative), target)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return tmp_path / tech.KIT


# values from the kit

@pytest.mark.parametrize("name, purpose, expected", [
    ("Activ", "drawing", (1, 0)),
    ("TopMetal1", "drawing", (126, 0)),
    ("TopMetal1", "pin", (126, 2)),
    ("Vmim", "drawing", (129, 0)),
])
def test_layer(name, purpose, expected):
    assert tech.layer(name, purpose) == expected


@pytest.mark.parametrize("name, expected", [("TM1_b", 1.64), ("Mim_c", 0.6), ("Gat_a3", 0.45)])
def test_rule(name, expected):
    deck = json.loads(tech.kit_path(tech.RULE_FILE).read_text())["drc_rules"]
    assert tech.rule(name) == expected == deck[name]


# missing kit and unknown names

def test_missing_kit(fresh_tables):
    with pytest.raises(tech.KitError, match="'nokit' not found.*PDK_ROOT"):
        tech.layer("Activ", kit="nokit")
    with pytest.raises(tech.KitError, match="'nokit' not found.*PDK_ROOT"):
        tech.rule("TM1_b", kit="nokit")


def test_unknown_names():
    with pytest.raises(tech.KitError, match="Metal9"):
        tech.layer("Metal9")
    with pytest.raises(tech.KitError, match="Activ.heater"):
        tech.layer("Activ", "heater")
    with pytest.raises(tech.KitError, match="TM1_z"):
        tech.rule("TM1_z")


# damaged kit files

def test_copied_kit_reads(kit_copy):
    assert tech.layer("Vmim") == (129, 0)
    assert tech.rule("Mim_c") == 0.6


def _cut_in_half(text):
    return text[:len(text) // 2].encode()


@pytest.mark.parametrize("damage", [
    _cut_in_half,
    lambda text: b"\x00\xff" * 4000,
    lambda text: b"<html>503 Service Unavailable</html>",
    lambda text: b'{"drc_rules": {"TM1_b": }}',
    lambda text: b'{"rules": {"TM1_b": 1.64}}',
    lambda text: b'[1.64, 0.6]',
    lambda text: b'{"drc_rules": [1.64, 0.6]}',
], ids=["truncated", "binary", "html", "syntax", "no_table", "list", "table_list"])
def test_garbled_rule_table(kit_copy, damage):
    path = kit_copy / tech.RULE_FILE
    path.write_bytes(damage(path.read_text()))
    with pytest.raises(tech.KitError, match="rule table"):
        tech.rule("TM1_b")


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("<source>", "<src>").encode(),
    lambda text: b"<html>503 Service Unavailable</html>",
    lambda text: b"",
    lambda text: b"\x00\xff" * 4000,
], ids=["tags", "html", "empty", "binary"])
def test_garbled_layer_file(kit_copy, damage):
    path = kit_copy / tech.LAYER_FILE
    path.write_bytes(damage(path.read_text()))
    with pytest.raises(tech.KitError, match="layer table"):
        tech.layer("Activ")


# wide cut space of large arrays

@pytest.mark.parametrize("via, space, wide, count", [
    ("Cont", "Cnt_b", "Cnt_b1", "Cnt_b1_nr"),
    ("Via1", "V1_b", "V1_b1", "V1_b1_nr"),
    ("Via3", "Vn_b", "Vn_b1", "Vn_b1_nr"),
])
def test_via_array_space(via, space, wide, count):
    n = int(tech.rule(count))
    assert tech.rule(wide) > tech.rule(space)
    assert tech.via_array_space(via, n + 1, n + 1) == tech.rule(wide)
    for columns, rows in ((n, n), (n, n + 1), (n + 1, n), (1, 10 * n), (10 * n, 1)):
        assert tech.via_array_space(via, columns, rows) == tech.rule(space)
