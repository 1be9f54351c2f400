# Layout rule table
import argparse
import json
import math
import os
import re
import sys
import tomllib
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

RULES_PATH = Path(__file__).resolve().parents[1] / "tech" / "rules.toml"
DECK_IN_KIT = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
LAYERS_IN_KIT = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# The kit's standard cells draw their outline on the boundary purpose (189/4),
# so prBoundary is looked up there instead of on its drawing purpose.
PURPOSE_OVERRIDES = {"prBoundary": "prBoundary.boundary"}
PURPOSE_SUFFIXES = {"_pin": "pin", "_text": "text"}


class TechError(ValueError):
    pass


@dataclass(frozen=True)
class TechRules:
    rules: dict
    layers: dict
    path: Path

    def rule(self, name):
        if name not in self.rules:
            raise KeyError(f"rule {name} is not in {self.path}")
        return self.rules[name]

    def layer(self, name):
        if name not in self.layers:
            raise KeyError(f"layer {name} is not in {self.path}")
        return self.layers[name]


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def to_nm(value_um):
    return round(value_um * 1000)


def load_rules(path=RULES_PATH):
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except OSError as error:
        raise TechError(f"cannot read rule table {path}: {error}") from error
    except tomllib.TOMLDecodeError as error:
        raise TechError(f"rule table {path} is not valid TOML: {error}") from error

    # Check both tables exist
    for section in ("layers", "rules"):
        if not isinstance(table.get(section), dict):
            raise TechError(f"rule table {path} has no [{section}] table")
        if not table[section]:
            raise TechError(f"rule table {path} has an empty [{section}] table")

    # Read rule values
    rules = {}
    for name, value in table["rules"].items():
        if not is_number(value):
            raise TechError(f"rule {name} in {path} is not a number: {value!r}")
        rules[name] = float(value)

    # Read layer numbers
    layers = {}
    for name, value in table["layers"].items():
        if not (isinstance(value, list) and len(value) == 2
                and all(isinstance(v, int) and not isinstance(v, bool) and v >= 0 for v in value)):
            raise TechError(f"layer {name} in {path} is not [layer, datatype]: {value!r}")
        layers[name] = tuple(value)

    return TechRules(rules=rules, layers=layers, path=path)


def kit_file(relative):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TechError("PDK_ROOT is not set")
    path = Path(root) / relative
    if not path.is_file():
        raise TechError(f"kit file {path} does not exist")
    return path


def deck_path():
    return kit_file(DECK_IN_KIT)


def layer_source_path():
    return kit_file(LAYERS_IN_KIT)


def load_deck(deck_json_path):
    deck_json_path = Path(deck_json_path)
    try:
        with open(deck_json_path, encoding="utf-8") as handle:
            deck = json.load(handle)
    except OSError as error:
        raise TechError(f"cannot read deck table {deck_json_path}: {error}") from error
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise TechError(f"deck table {deck_json_path} is not valid JSON: {error}") from error

    if not isinstance(deck, dict) or not isinstance(deck.get("drc_rules"), dict):
        raise TechError(f"deck table {deck_json_path} has no drc_rules table")
    if not deck["drc_rules"]:
        raise TechError(f"deck table {deck_json_path} has an empty drc_rules table")
    return deck["drc_rules"]


def compare_with_deck(rules, deck_json_path, log=None):
    deck = load_deck(deck_json_path)
    mismatches = []
    for name, value in rules.rules.items():
        if name not in deck:
            problem = f"rule {name} = {value:g} is missing from the deck"
        elif not is_number(deck[name]):
            problem = f"rule {name} = {value:g} but the deck value is not a number: {deck[name]!r}"
        elif to_nm(value) != to_nm(deck[name]):
            problem = f"rule {name} = {value:g} but the deck says {deck[name]:g}"
        else:
            problem = None

        if problem:
            mismatches.append(problem)
        if log:
            log(problem or f"rule {name} = {value:g} ok")
    return mismatches


def layer_map(source_path=None):
    source_path = Path(source_path) if source_path else layer_source_path()
    try:
        root = ElementTree.parse(source_path).getroot()
    except OSError as error:
        raise TechError(f"cannot read layer table {source_path}: {error}") from error
    except ElementTree.ParseError as error:
        raise TechError(f"layer table {source_path} is not valid XML: {error}") from error

    kit_layers = {}
    for entry in root.iter("properties"):
        name = (entry.findtext("name") or "").strip()
        source = (entry.findtext("source") or "").strip()
        match = re.fullmatch(r"(\d+)/(\d+)(@\d+)?", source)
        if not name or not match:
            raise TechError(f"layer table {source_path} has an unreadable entry: name {name!r}, source {source!r}")
        number = (int(match.group(1)), int(match.group(2)))
        if kit_layers.get(name, number) != number:
            raise TechError(f"layer table {source_path} gives {name} twice with different numbers")
        kit_layers[name] = number

    if not kit_layers:
        raise TechError(f"layer table {source_path} has no layers")
    return kit_layers


def kit_layer_name(name):
    if name in PURPOSE_OVERRIDES:
        return PURPOSE_OVERRIDES[name]
    for suffix, purpose in PURPOSE_SUFFIXES.items():
        if name.endswith(suffix):
            return f"{name[:-len(suffix)]}.{purpose}"
    return f"{name}.drawing"


def compare_layers(rules, source_path=None, log=None):
    kit_layers = layer_map(source_path)
    mismatches = []
    for name, number in rules.layers.items():
        kit_name = kit_layer_name(name)
        shown = f"layer {name} = {number[0]}/{number[1]}"
        if kit_name not in kit_layers:
            problem = f"{shown} has no kit layer {kit_name}"
        elif kit_layers[kit_name] != number:
            kit_number = kit_layers[kit_name]
            problem = f"{shown} but the kit has {kit_name} on {kit_number[0]}/{kit_number[1]}"
        else:
            problem = None

        if problem:
            mismatches.append(problem)
        if log:
            log(problem or f"{shown} ok ({kit_name})")
    return mismatches


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tessera.tech",
                                     description="Check tech/rules.toml against the kit.")
    parser.add_argument("--rules", default=RULES_PATH, help="rule table (TOML)")
    parser.add_argument("--deck", help="kit deck table (JSON), default from PDK_ROOT")
    parser.add_argument("--layers", help="kit layer properties (.lyp), default from PDK_ROOT")
    options = parser.parse_args(argv)

    # Run both comparisons
    try:
        rules = load_rules(options.rules)
        deck = options.deck or deck_path()
        layers = options.layers or layer_source_path()
        print(f"checking {len(rules.rules)} rules against {deck}")
        mismatches = compare_with_deck(rules, deck, log=print)
        print(f"checking {len(rules.layers)} layers against {layers}")
        mismatches += compare_layers(rules, layers, log=print)
    except TechError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    if mismatches:
        print(f"FAIL: {len(mismatches)} mismatch{'es' if len(mismatches) > 1 else ''}")
        return 1
    print("PASS: rule table matches the kit")
    return 0


if __name__ == "__main__":
    sys.exit(main())
