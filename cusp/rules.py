"""SG13G2 rule values and GDS layers, read from the kit and held to the committed table."""

import argparse
import json
import os
import re
import sys
import tomllib
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

TABLE = Path(__file__).resolve().parents[1] / "rules" / "sg13g2.toml"

KIT_FIELDS = ("name", "json", "decks", "layers")
RULE_FIELDS = {"source", "key", "deck", "deck_rule", "unit", "value"}
LAYER_FIELDS = {"value"}
# Area rules (unit "um2") come back from nm() in square database units.
UNIT_SCALE = {"um": Decimal(1000), "um2": Decimal(1000000)}

OUTPUT_CALL = re.compile(r'\.output\(\s*"([^"]+)"\s*,\s*"([^"]*)"\s*\)')
TRAILING_VALUE = re.compile(r"=\s*([-+]?\d+(?:\.\d+)?)\s*$")
LAYER_SOURCE = re.compile(r"(\d+)/(\d+)")


class RuleError(Exception):
    pass


@dataclass(frozen=True)
class Entry:
    kind: str
    name: str
    unit: str
    committed: object
    readings: tuple

    @property
    def kit(self):
        return self.readings[0][1]

    @property
    def agrees(self):
        return all(value == self.committed for _, value in self.readings)

    @property
    def source(self):
        return "+".join(label for label, _ in self.readings)


class Rules:
    def __init__(self, entries, table):
        self.table = table
        self.entries = tuple(entries)
        self._by_name = {(entry.kind, entry.name): entry for entry in self.entries}

    def _rule(self, name):
        entry = self._by_name.get(("rule", name))
        if entry is None:
            raise RuleError(f"{self.table}: no rule {name!r} in the table")
        return entry

    def um(self, name):
        return float(self._rule(name).kit)

    def nm(self, name):
        entry = self._rule(name)
        scaled = entry.kit * UNIT_SCALE[entry.unit]
        if scaled != scaled.to_integral_value():
            raise RuleError(f"{self.table}: rule {name} = {entry.kit} {entry.unit} "
                            "is not a whole number of database units")
        return int(scaled)

    def layer(self, name):
        entry = self._by_name.get(("layer", name))
        if entry is None:
            raise RuleError(f"{self.table}: no layer {name!r} in the table")
        return entry.kit

    @property
    def grid(self):
        return self.um("grid")


# File readers

def _read_text(path, what):
    try:
        return path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise RuleError(f"{path}: {what} is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise RuleError(f"{path}: {what} is not readable ({error})") from None


def _read_table(path):
    text = _read_text(path, "rule table")
    try:
        return tomllib.loads(text, parse_float=Decimal)
    except tomllib.TOMLDecodeError as error:
        raise RuleError(f"{path}: rule table is not valid TOML ({error})") from None


def _read_kit_json(path):
    text = _read_text(path, "kit rule file")
    try:
        data = json.loads(text, parse_float=Decimal)
    except ValueError as error:
        raise RuleError(f"{path}: kit rule file is not valid JSON ({error})") from None
    rules = data.get("drc_rules") if isinstance(data, dict) else None
    if not isinstance(rules, dict):
        raise RuleError(f"{path}: kit rule file has no \"drc_rules\" object")
    return rules


def _read_deck(path):
    values = {}
    for match in OUTPUT_CALL.finditer(_read_text(path, "kit DRC deck")):
        values.setdefault(match[1], []).append(match[2])
    return values


def _read_layers(path):
    text = _read_text(path, "kit layer properties")
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise RuleError(f"{path}: kit layer properties are not valid XML ({error})") from None

    layers = {}
    for properties in root.iter("properties"):
        name = properties.findtext("name")
        source = LAYER_SOURCE.search(properties.findtext("source") or "")
        if not name or source is None:
            continue
        number = (int(source[1]), int(source[2]))
        if layers.setdefault(name, number) != number:
            raise RuleError(f"{path}: layer {name} is given as both "
                            f"{_format(layers[name])} and {_format(number)}")
    return layers


# Kit lookups

class Kit:
    def __init__(self, root, fields, table):
        self.table = table
        self.json_path = root / fields["json"]
        self.decks = root / fields["decks"]
        self.layers_path = root / fields["layers"]
        self._json = None
        self._layers = None
        self._deck_cache = {}

    def json_value(self, key):
        if self._json is None:
            self._json = _read_kit_json(self.json_path)
        if key not in self._json:
            raise RuleError(f"{self.json_path}: kit has no rule {key!r} "
                            f"(asked for by {self.table})")
        value = self._json[key]
        if isinstance(value, bool) or not isinstance(value, (int, Decimal)):
            raise RuleError(f"{self.json_path}: rule {key!r} is not a number: {value!r}")
        return Decimal(value)

    def deck_value(self, deck, rule):
        path = self.decks / deck
        if path not in self._deck_cache:
            self._deck_cache[path] = _read_deck(path)
        descriptions = self._deck_cache[path].get(rule)
        if not descriptions:
            raise RuleError(f"{path}: kit deck has no output for rule {rule!r} "
                            f"(asked for by {self.table})")

        values = set()
        for description in descriptions:
            match = TRAILING_VALUE.search(description)
            if match is None:
                raise RuleError(f"{path}: output for rule {rule!r} ends in no value: "
                                f"{description!r}")
            values.add(Decimal(match[1]))
        if len(values) > 1:
            listed = ", ".join(_format(value) for value in sorted(values))
            raise RuleError(f"{path}: rule {rule!r} is output with different values ({listed})")
        return values.pop()

    def layer(self, name):
        if self._layers is None:
            self._layers = _read_layers(self.layers_path)
        if name not in self._layers:
            raise RuleError(f"{self.layers_path}: kit has no layer {name!r} "
                            f"(asked for by {self.table})")
        return self._layers[name]


# Table entries

def _number(value):
    return not isinstance(value, bool) and isinstance(value, (int, Decimal))


def _rule_entry(kit, table, name, fields):
    where = f"{table}: rule.{name}"
    if not isinstance(fields, dict):
        raise RuleError(f"{where} is not a table")
    unknown = set(fields) - RULE_FIELDS
    if unknown:
        raise RuleError(f"{where} has unknown fields {sorted(unknown)}")
    for field in RULE_FIELDS - {"value"}:
        if field in fields and not isinstance(fields[field], str):
            raise RuleError(f"{where}: {field} must be a string")
    if not _number(fields.get("value")):
        raise RuleError(f"{where} needs a numeric value")
    unit = fields.get("unit", "um")
    if unit not in UNIT_SCALE:
        raise RuleError(f"{where} has unit {unit!r}, expected one of {sorted(UNIT_SCALE)}")

    source = fields.get("source")
    has_deck = "deck" in fields or "deck_rule" in fields
    if has_deck and not ("deck" in fields and "deck_rule" in fields):
        raise RuleError(f"{where} needs both deck and deck_rule")
    if source == "deck" and not has_deck:
        raise RuleError(f"{where} has source \"deck\" but no deck and deck_rule")
    if source == "deck" and "key" in fields:
        raise RuleError(f"{where} has source \"deck\" but names a JSON key")

    readings = []
    if source == "json":
        key = fields.get("key", name)
        readings.append((f"json:{key}", kit.json_value(key)))
    elif source != "deck":
        raise RuleError(f"{where} has source {source!r}, expected \"json\" or \"deck\"")
    if has_deck:
        deck_rule = fields["deck_rule"]
        readings.append((f"deck:{deck_rule}", kit.deck_value(fields["deck"], deck_rule)))

    return Entry("rule", name, unit, Decimal(fields["value"]), tuple(readings))


def _layer_entry(kit, table, name, fields):
    where = f"{table}: layer.{name}"
    if not isinstance(fields, dict):
        raise RuleError(f"{where} is not a table")
    unknown = set(fields) - LAYER_FIELDS
    if unknown:
        raise RuleError(f"{where} has unknown fields {sorted(unknown)}")
    value = fields.get("value")
    if not (isinstance(value, list) and len(value) == 2
            and all(isinstance(part, int) and not isinstance(part, bool) and part >= 0
                    for part in value)):
        raise RuleError(f"{where} needs value = [layer, datatype]")
    return Entry("layer", name, "layer", tuple(value), (("lyp", kit.layer(name)),))


def compare(table=None, pdk_root=None, kit=None):
    """Every table entry with the kit's readings beside it, whether or not they agree."""
    table = Path(table) if table is not None else TABLE
    data = _read_table(table)

    unknown = set(data) - {"kit", "rule", "layer"}
    if unknown:
        raise RuleError(f"{table}: unknown sections {sorted(unknown)}")
    fields = data.get("kit")
    if not isinstance(fields, dict) or not all(isinstance(fields.get(key), str)
                                               for key in KIT_FIELDS):
        raise RuleError(f"{table}: [kit] needs the strings {', '.join(KIT_FIELDS)}")
    rules = data.get("rule", {})
    layers = data.get("layer", {})
    if not isinstance(rules, dict) or not isinstance(layers, dict):
        raise RuleError(f"{table}: rule and layer must be tables of entries")
    if "grid" not in rules:
        raise RuleError(f"{table}: no rule.grid entry")

    if pdk_root is None:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise RuleError("PDK_ROOT is not set and no pdk_root was given")
    kit_name = kit if kit is not None else fields["name"]
    kit_root = Path(pdk_root) / kit_name
    if not kit_root.is_dir():
        raise RuleError(f"{table}: kit {kit_name!r} is not installed under {pdk_root}")
    kit_files = Kit(kit_root, fields, table)

    entries = [_rule_entry(kit_files, table, name, entry) for name, entry in rules.items()]
    entries += [_layer_entry(kit_files, table, name, entry) for name, entry in layers.items()]
    return entries


def load(table=None, pdk_root=None, kit=None):
    table = Path(table) if table is not None else TABLE
    entries = compare(table, pdk_root, kit)
    differing = [entry for entry in entries if not entry.agrees]
    if differing:
        lines = "\n".join(_difference(entry) for entry in differing)
        raise RuleError(f"{table}: {len(differing)} of {len(entries)} entries differ "
                        f"from the kit\n{lines}")
    return Rules(entries, table)


# Reporting

def _format(value):
    if isinstance(value, tuple):
        return "/".join(str(part) for part in value)
    return format(value.normalize(), "f")


def _kit_column(entry):
    values = []
    for _, value in entry.readings:
        if value not in values:
            values.append(value)
    return "|".join(_format(value) for value in values)


def _difference(entry):
    unit = "" if entry.unit == "layer" else f" {entry.unit}"
    readings = ", ".join(f"{_format(value)}{unit} ({label})" for label, value in entry.readings)
    return (f"  {entry.kind} {entry.name}: table has {_format(entry.committed)}{unit}, "
            f"kit has {readings}")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m cusp.rules",
        description="Compare the rule table with the installed kit.")
    parser.add_argument("--table", type=Path, default=TABLE)
    parser.add_argument("--pdk-root", type=Path)
    parser.add_argument("--kit",
                        help="kit directory name under the PDK root, overriding [kit].name")
    arguments = parser.parse_args(argv)

    try:
        entries = compare(arguments.table, arguments.pdk_root, arguments.kit)
    except RuleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    rows = [(entry.name, _format(entry.committed), _kit_column(entry), entry.source,
             "" if entry.agrees else "differs") for entry in entries]
    widths = [max(len(row[column]) for row in rows) for column in range(4)]
    for row in rows:
        print("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()
              + (f"  {row[4]}" if row[4] else ""))

    differing = sum(1 for entry in entries if not entry.agrees)
    if differing:
        print(f"{arguments.table}: {differing} of {len(entries)} entries differ from the kit",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
