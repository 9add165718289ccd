"""Rule table tests"""

import re
from pathlib import Path

import pytest

from umdril import UmdrilError
from umdril.rules import compare, kit_values, load

TABLE = Path(__file__).resolve().parent.parent / "rules" / "sg13g2.toml"


def write_copy(tmp_path, name, value):
    # swap one rule value in a copy of the table
    text = TABLE.read_text()
    pattern = rf'^("{re.escape(name)}"|{re.escape(name)})\s*=\s*[^#\n]*'
    text, count = re.subn(pattern, lambda match: f"{match.group(1)} = {value} ", text, flags=re.M)
    assert count == 1, name
    path = tmp_path / "sg13g2.toml"
    path.write_text(text)
    return path


def expect_error(path, *words, **options):
    # load and check the message names the problem
    with pytest.raises(UmdrilError) as caught:
        load(path, **options)
    message = str(caught.value)
    print(f"  rejected: {message}")
    assert "\n" not in message
    for word in words:
        assert word in message
    return message


def test_real_table_matches_kit():
    print(f"loading {TABLE}")
    rules = load(TABLE)
    assert rules["Gat.b"] == 0.18
    assert rules.nm("Gat.b") == 180
    assert rules.nm("Act.d") == 122000

    print("comparing with the kit")
    assert compare(rules, kit_values()) == []


@pytest.mark.parametrize("name", ["Gat.b", "Cnt.a", "M1.b", "V1.c1", "M2.a", "pSD.i"])
@pytest.mark.parametrize("direction", [1, -1])
def test_value_past_kit_differs(tmp_path, name, direction):
    kit = kit_values()
    grid = kit["grid"]
    value = round(kit[name] + direction * grid, 6)
    print(f"{name} moved to {value}")

    rules = load(write_copy(tmp_path, name, value))
    differences = compare(rules, kit)
    assert len(differences) == 1
    assert differences[0].startswith(name)


def test_missing_file(tmp_path):
    expect_error(tmp_path / "absent.toml", "absent.toml", "not found")


def test_bad_toml(tmp_path):
    path = tmp_path / "broken.toml"
    path.write_text('grid = 0.005\n[gatpoly\n"Gat.b" = 0.18\n')
    expect_error(path, "broken.toml", "TOML")


@pytest.mark.parametrize("value", ['"0.18"', "true", "-0.18", "0", "0.0", "nan"])
def test_value_not_positive(tmp_path, value):
    expect_error(write_copy(tmp_path, "Gat.b", value), "sg13g2.toml", "Gat.b")


def test_missing_rule(tmp_path):
    rules = load(TABLE)
    with pytest.raises(UmdrilError) as caught:
        rules["Xyz.q"]
    print(f"  rejected: {caught.value}")
    assert "Xyz.q" in str(caught.value)
    assert "sg13g2.toml" in str(caught.value)


def test_off_grid(tmp_path):
    expect_error(write_copy(tmp_path, "Gat.b", 0.182), "Gat.b", "grid")


def test_unset_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(UmdrilError) as caught:
        kit_values()
    print(f"  rejected: {caught.value}")
    assert "PDK_ROOT" in str(caught.value)


def test_missing_kit_folder(tmp_path):
    with pytest.raises(UmdrilError) as caught:
        kit_values(tmp_path)
    print(f"  rejected: {caught.value}")
    assert "ihp-sg13g2" in str(caught.value)


def test_missing_kit_json(tmp_path):
    (tmp_path / "ihp-sg13g2").mkdir()
    with pytest.raises(UmdrilError) as caught:
        kit_values(tmp_path)
    print(f"  rejected: {caught.value}")
    assert "sg13g2_tech_default.json" in str(caught.value)


def test_unknown_kit():
    expect_error(TABLE, "nokit", kit="nokit")
