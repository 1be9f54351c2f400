# Rule table tests
import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from tessera import tech

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


def replace_once(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1, f"{old!r} not found exactly once in {path}"
    path.write_text(text.replace(old, new))


def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "tessera.tech", *arguments],
                          cwd=ROOT, capture_output=True, text=True)


@pytest.fixture
def table(tmp_path):
    copy = tmp_path / "rules.toml"
    shutil.copy(tech.RULES_PATH, copy)
    return copy


@pytest.fixture
def deck(tmp_path):
    copy = tmp_path / "deck.json"
    shutil.copy(tech.deck_path(), copy)
    return copy


@pytest.fixture
def layers(tmp_path):
    copy = tmp_path / "layers.lyp"
    shutil.copy(tech.layer_source_path(), copy)
    return copy


def edit_deck(path, change):
    content = json.loads(path.read_text())
    change(content["drc_rules"])
    path.write_text(json.dumps(content))


# Committed table

def test_committed_table_matches_kit():
    rules = tech.load_rules()
    print(f"checking {len(rules.rules)} rules and {len(rules.layers)} layers")
    assert tech.compare_with_deck(rules, tech.deck_path()) == []
    assert tech.compare_layers(rules, tech.layer_source_path()) == []
    assert rules.rule("Cnt_b") == 0.18
    assert rules.layer("prBoundary") == (189, 4)


def test_cli_passes_on_committed_table():
    result = run_cli()
    print(result.stdout.splitlines()[-1])
    assert result.returncode == 0, result.stdout + result.stderr
    assert "rule Cnt_b = 0.18 ok" in result.stdout
    assert "layer Metal1_pin = 8/2 ok" in result.stdout


# Rule values

@pytest.mark.parametrize("value, reported", [
    ("0.175", True),
    ("0.185", True),
    ("0.1806", True),
    ("0.1804", False),
])
def test_value_near_deck(table, deck, value, reported):
    print(f"Cnt_b = {value} against the deck's 0.18")
    replace_once(table, "Cnt_b = 0.18\n", f"Cnt_b = {value}\n")
    mismatches = tech.compare_with_deck(tech.load_rules(table), deck)
    if reported:
        assert mismatches == [f"rule Cnt_b = {float(value):g} but the deck says 0.18"]
    else:
        assert mismatches == []


@pytest.mark.parametrize("deck_value", [0.175, 0.185])
def test_deck_value_changed(table, deck, deck_value):
    print(f"deck Cnt_b = {deck_value} against the table's 0.18")
    edit_deck(deck, lambda rules: rules.update(Cnt_b=deck_value))
    mismatches = tech.compare_with_deck(tech.load_rules(table), deck)
    assert mismatches == [f"rule Cnt_b = 0.18 but the deck says {deck_value:g}"]


def test_rule_unknown_to_deck(table, deck):
    replace_once(table, "Cnt_b = 0.18\n", "Cnt_b = 0.18\nCnt_z = 0.2\n")
    mismatches = tech.compare_with_deck(tech.load_rules(table), deck)
    print(mismatches)
    assert mismatches == ["rule Cnt_z = 0.2 is missing from the deck"]


def test_rule_deleted_from_deck(table, deck):
    edit_deck(deck, lambda rules: rules.pop("Cnt_b"))
    mismatches = tech.compare_with_deck(tech.load_rules(table), deck)
    print(mismatches)
    assert mismatches == ["rule Cnt_b = 0.18 is missing from the deck"]


def test_deck_value_not_a_number(table, deck):
    edit_deck(deck, lambda rules: rules.update(Cnt_b="0.18"))
    mismatches = tech.compare_with_deck(tech.load_rules(table), deck)
    print(mismatches)
    assert len(mismatches) == 1 and "Cnt_b" in mismatches[0] and "not a number" in mismatches[0]


def test_cli_fails_on_mismatch(table):
    replace_once(table, "Cnt_b = 0.18\n", "Cnt_b = 0.175\n")
    result = run_cli("--rules", str(table))
    print(result.stdout.splitlines()[-1])
    assert result.returncode == 1
    assert "rule Cnt_b = 0.175 but the deck says 0.18" in result.stdout


# Broken deck

@pytest.mark.parametrize("case", ["garbled_deck.json", "deck_without_rules.json", "absent_deck.json"])
def test_broken_deck_raises(table, case):
    print(f"reading {case}")
    with pytest.raises(tech.TechError):
        tech.compare_with_deck(tech.load_rules(table), CASES / case)


def test_cli_fails_on_garbled_deck():
    result = run_cli("--deck", str(CASES / "garbled_deck.json"))
    print(result.stderr.strip())
    assert result.returncode == 2
    assert "not valid JSON" in result.stderr


def test_deck_path_needs_pdk_root(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(tech.TechError, match="PDK_ROOT"):
        tech.deck_path()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(tech.TechError, match="does not exist"):
        tech.deck_path()


# Broken table

@pytest.mark.parametrize("old, new, message", [
    ("[rules]\n", "[limits]\n", r"no \[rules\] table"),
    ("[layers]\n", "[levels]\n", r"no \[layers\] table"),
    ("Cnt_b = 0.18\n", 'Cnt_b = "0.18"\n', "Cnt_b .* not a number"),
    ("Cnt_b = 0.18\n", "Cnt_b = true\n", "Cnt_b .* not a number"),
    ("Cnt_b = 0.18\n", "Cnt_b = nan\n", "Cnt_b .* not a number"),
    ("Metal2 = [10, 0]\n", "Metal2 = [10, 0, 1]\n", "Metal2 .* not \\[layer, datatype\\]"),
    ("Metal2 = [10, 0]\n", "Metal2 = [10, -1]\n", "Metal2 .* not \\[layer, datatype\\]"),
    ("Cnt_b = 0.18\n", "Cnt_b = 0.18 0.2\n", "not valid TOML"),
])
def test_broken_table_raises(table, old, new, message):
    print(f"table with {new.strip()!r}")
    replace_once(table, old, new)
    with pytest.raises(tech.TechError, match=message):
        tech.load_rules(table)


def test_table_without_rules_raises(table):
    text = table.read_text()
    table.write_text(text[:text.index("[rules]")])
    with pytest.raises(tech.TechError, match=r"no \[rules\] table"):
        tech.load_rules(table)


def test_absent_table_raises(tmp_path):
    with pytest.raises(tech.TechError, match="cannot read"):
        tech.load_rules(tmp_path / "absent.toml")


# Layer numbers

@pytest.mark.parametrize("old, new, expected", [
    ("Metal2 = [10, 0]\n", "Metal2 = [11, 0]\n",
     "layer Metal2 = 11/0 but the kit has Metal2.drawing on 10/0"),
    ("Metal2 = [10, 0]\n", "Metal2 = [9, 0]\n",
     "layer Metal2 = 9/0 but the kit has Metal2.drawing on 10/0"),
    ("prBoundary = [189, 4]\n", "prBoundary = [189, 0]\n",
     "layer prBoundary = 189/0 but the kit has prBoundary.boundary on 189/4"),
    ("Metal1_text = [8, 25]\n", "Metal1_text = [8, 2]\n",
     "layer Metal1_text = 8/2 but the kit has Metal1.text on 8/25"),
    ("Metal3 = [30, 0]\n", "Metal3 = [30, 0]\nMetal9 = [90, 0]\n",
     "layer Metal9 = 90/0 has no kit layer Metal9.drawing"),
])
def test_wrong_layer_reported(table, layers, old, new, expected):
    print(f"table with {new.strip()!r}")
    replace_once(table, old, new)
    assert tech.compare_layers(tech.load_rules(table), layers) == [expected]


def test_kit_layer_changed(table, layers):
    replace_once(layers, "<source>10/2</source>", "<source>10/3</source>")
    mismatches = tech.compare_layers(tech.load_rules(table), layers)
    print(mismatches)
    assert mismatches == ["layer Metal2_pin = 10/2 but the kit has Metal2.pin on 10/3"]


@pytest.mark.parametrize("change", ["garbled", "absent", "bad source"])
def test_broken_layer_source_raises(table, layers, change):
    print(f"layer source {change}")
    source = layers
    if change == "garbled":
        source = CASES / "garbled_layers.lyp"
    elif change == "absent":
        source = layers.with_name("absent.lyp")
    else:
        replace_once(layers, "<source>10/2</source>", "<source>10 2</source>")
    with pytest.raises(tech.TechError):
        tech.compare_layers(tech.load_rules(table), source)
