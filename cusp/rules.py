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

KIT_FIELDS = ("name", "json", "decks", "layers", "lef")
LEF_SITE_FIELDS = {"site", "dimension"}
LEF_PIN_FIELDS = {"macro", "pin", "layer"}
RULE_FIELDS = ({"source", "key", "deck", "deck_rule", "unit", "value"}
               | LEF_SITE_FIELDS | LEF_PIN_FIELDS)
DIMENSIONS = ("width", "height")
LAYER_FIELDS = {"value"}
DERIVED_FIELDS = {"expression", "unit", "value"}
EXPRESSION_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([-+])|(\S))")
# Area rules (unit "um2") come back from nm() in square database units.
UNIT_SCALE = {"um": Decimal(1000), "um2": Decimal(1000000)}

OUTPUT_CALL = re.compile(r'\.output\(\s*"([^"]+)"\s*,\s*"([^"]*)"\s*\)')
TRAILING_VALUE = re.compile(r"=\s*([-+]?\d+(?:\.\d+)?)\s*$")
LAYER_SOURCE = re.compile(r"(\d+)/(\d+)")
LEF_COMMENT = re.compile(r"#[^\n]*")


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


def _read_lef(path):
    return LEF_COMMENT.sub("", _read_text(path, "kit LEF")).split()


def _lef_block(tokens, path, keyword, name):
    """Tokens between `keyword name` and `END name`, or None if there is no such block."""
    start = None
    for index in range(len(tokens) - 2):
        # "SITE CoreSite ;" inside a macro refers to the site and opens no block
        if tokens[index] == keyword and tokens[index + 1] == name and tokens[index + 2] != ";":
            start = index + 2
            break
    if start is None:
        return None
    for index in range(start, len(tokens) - 1):
        if tokens[index] == "END" and tokens[index + 1] == name:
            return tokens[start:index]
    raise RuleError(f"{path}: kit LEF has no END for {keyword} {name}")


def _lef_number(token, path, what):
    try:
        value = Decimal(token)
    except ArithmeticError:
        value = None
    if value is None or not value.is_finite():
        raise RuleError(f"{path}: {what} has {token!r} where a number belongs")
    return value


def _lef_size(tokens, path, what):
    if "SIZE" not in tokens:
        raise RuleError(f"{path}: {what} has no SIZE")
    index = tokens.index("SIZE")
    words = tokens[index + 1:index + 5]
    if len(words) != 4 or words[1] != "BY" or words[3] != ";":
        raise RuleError(f"{path}: SIZE of {what} does not read as <width> BY <height> ;")
    return _lef_number(words[0], path, what), _lef_number(words[2], path, what)


def _lef_rects(tokens, path, what):
    """Port rectangles of one pin as (layer, x0, y0, x1, y1)."""
    rects = []
    layer = None
    for index, token in enumerate(tokens):
        if token == "PORT":
            layer = None
        elif token == "LAYER" and index + 1 < len(tokens):
            layer = tokens[index + 1]
        elif token == "RECT":
            words = tokens[index + 1:index + 8]
            if words[:1] == ["MASK"]:
                words = words[2:]
            if len(words) < 5 or words[4] != ";" or layer is None:
                raise RuleError(f"{path}: RECT of {what} does not read as "
                                "<x0> <y0> <x1> <y1> ; under a LAYER")
            x0, y0, x1, y1 = (_lef_number(word, path, what) for word in words[:4])
            rects.append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))
    return rects


# Kit lookups

class Kit:
    def __init__(self, root, fields, table):
        self.table = table
        self.json_path = root / fields["json"]
        self.decks = root / fields["decks"]
        self.layers_path = root / fields["layers"]
        self.lef_path = root / fields["lef"]
        self._json = None
        self._layers = None
        self._lef = None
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

    def _lef_tokens(self):
        if self._lef is None:
            self._lef = _read_lef(self.lef_path)
        return self._lef

    def _lef_find(self, keyword, name):
        block = _lef_block(self._lef_tokens(), self.lef_path, keyword, name)
        if block is None:
            raise RuleError(f"{self.lef_path}: kit LEF has no {keyword} {name} "
                            f"(asked for by {self.table})")
        return block

    def site_size(self, site, dimension):
        width, height = _lef_size(self._lef_find("SITE", site), self.lef_path, f"SITE {site}")
        return width if dimension == "width" else height

    def rail_width(self, macro, pin, layer):
        """Height of the pin's rectangle that spans the macro from edge to edge."""
        tokens = self._lef_find("MACRO", macro)
        width, _ = _lef_size(tokens, self.lef_path, f"MACRO {macro}")
        block = _lef_block(tokens, self.lef_path, "PIN", pin)
        if block is None:
            raise RuleError(f"{self.lef_path}: MACRO {macro} has no PIN {pin} "
                            f"(asked for by {self.table})")

        heights = {y1 - y0
                   for rect_layer, x0, y0, x1, y1 in _lef_rects(block, self.lef_path,
                                                                f"PIN {pin} of {macro}")
                   if rect_layer == layer and x0 == 0 and x1 == width}
        if not heights:
            raise RuleError(f"{self.lef_path}: PIN {pin} of {macro} has no {layer} "
                            "rectangle across the full cell width")
        if len(heights) > 1:
            listed = ", ".join(_format(value) for value in sorted(heights))
            raise RuleError(f"{self.lef_path}: PIN {pin} of {macro} has full-width {layer} "
                            f"rectangles of different heights ({listed})")
        return heights.pop()


# Table entries

def _number(value):
    return not isinstance(value, bool) and isinstance(value, (int, Decimal))


def _check_fields(where, fields, allowed):
    if not isinstance(fields, dict):
        raise RuleError(f"{where} is not a table")
    unknown = set(fields) - allowed
    if unknown:
        raise RuleError(f"{where} has unknown fields {sorted(unknown)}")


def _rule_entry(kit, table, name, fields):
    where = f"{table}: rule.{name}"
    _check_fields(where, fields, RULE_FIELDS)
    for field in RULE_FIELDS - {"value"}:
        if field in fields and not isinstance(fields[field], str):
            raise RuleError(f"{where}: {field} must be a string")
    if not _number(fields.get("value")):
        raise RuleError(f"{where} needs a numeric value")
    unit = fields.get("unit", "um")
    if unit not in UNIT_SCALE:
        raise RuleError(f"{where} has unit {unit!r}, expected one of {sorted(UNIT_SCALE)}")

    source = fields.get("source")
    committed = Decimal(fields["value"])
    lef_fields = set(fields) & (LEF_SITE_FIELDS | LEF_PIN_FIELDS)
    if source == "lef":
        reading = _lef_reading(kit, where, fields, lef_fields)
        return Entry("rule", name, unit, committed, (reading,))
    if lef_fields:
        raise RuleError(f"{where} names LEF fields {sorted(lef_fields)} "
                        f"but has source {source!r}")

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
        raise RuleError(f"{where} has source {source!r}, "
                        "expected \"json\", \"deck\" or \"lef\"")
    if has_deck:
        deck_rule = fields["deck_rule"]
        readings.append((f"deck:{deck_rule}", kit.deck_value(fields["deck"], deck_rule)))

    return Entry("rule", name, unit, committed, tuple(readings))


def _lef_reading(kit, where, fields, lef_fields):
    others = sorted(set(fields) & {"key", "deck", "deck_rule"})
    if others:
        raise RuleError(f"{where} has source \"lef\" but names {', '.join(others)}")
    if lef_fields == LEF_SITE_FIELDS:
        site, dimension = fields["site"], fields["dimension"]
        if dimension not in DIMENSIONS:
            raise RuleError(f"{where} has dimension {dimension!r}, "
                            f"expected one of {list(DIMENSIONS)}")
        return f"lef:{site}.{dimension}", kit.site_size(site, dimension)
    if lef_fields == LEF_PIN_FIELDS:
        macro, pin, layer = fields["macro"], fields["pin"], fields["layer"]
        return f"lef:{macro}/{pin}", kit.rail_width(macro, pin, layer)
    raise RuleError(f"{where} has source \"lef\" and needs either site and dimension, "
                    "or macro, pin and layer")


def _layer_entry(kit, table, name, fields):
    where = f"{table}: layer.{name}"
    _check_fields(where, fields, LAYER_FIELDS)
    value = fields.get("value")
    if not (isinstance(value, list) and len(value) == 2
            and all(isinstance(part, int) and not isinstance(part, bool) and part >= 0
                    for part in value)):
        raise RuleError(f"{where} needs value = [layer, datatype]")
    return Entry("layer", name, "layer", tuple(value), (("lyp", kit.layer(name)),))


def _evaluate(where, expression, rules):
    """Sum and difference of kit rule values; a literal number is refused."""
    total, sign, expect_name = Decimal(0), 1, True
    for match in EXPRESSION_TOKEN.finditer(expression):
        name, operator, other = match.groups()
        if other is not None:
            raise RuleError(f"{where}: {other!r} in the expression is not a rule name, + or -")
        if name is not None:
            if not expect_name:
                raise RuleError(f"{where}: expected + or - before {name}")
            entry = rules.get(name)
            if entry is None:
                raise RuleError(f"{where}: the expression names {name!r}, "
                                "which is not a rule of the table")
            total += sign * entry.kit
            expect_name = False
        elif operator is not None:
            if expect_name:
                raise RuleError(f"{where}: expected a rule name before {operator}")
            sign = 1 if operator == "+" else -1
            expect_name = True
    if expect_name:
        raise RuleError(f"{where}: the expression {expression!r} is incomplete")
    return total


def _derived_entry(table, name, fields, rules):
    where = f"{table}: derived.{name}"
    _check_fields(where, fields, DERIVED_FIELDS)
    expression = fields.get("expression")
    if not isinstance(expression, str):
        raise RuleError(f"{where} needs an expression")
    if not _number(fields.get("value")):
        raise RuleError(f"{where} needs a numeric value")
    unit = fields.get("unit", "um")
    if unit != "um":
        raise RuleError(f"{where} has unit {unit!r}, only \"um\" can be derived")
    if name in rules:
        raise RuleError(f"{where} has the name of a kit rule")
    reading = (f"expr:{expression.replace(' ', '')}", _evaluate(where, expression, rules))
    return Entry("rule", name, unit, Decimal(fields["value"]), (reading,))


def compare(table=None, pdk_root=None, kit=None):
    """Every table entry with the kit's readings beside it, whether or not they agree."""
    table = Path(table) if table is not None else TABLE
    data = _read_table(table)

    unknown = set(data) - {"kit", "rule", "derived", "layer"}
    if unknown:
        raise RuleError(f"{table}: unknown sections {sorted(unknown)}")
    fields = data.get("kit")
    if not isinstance(fields, dict) or not all(isinstance(fields.get(key), str)
                                               for key in KIT_FIELDS):
        raise RuleError(f"{table}: [kit] needs the strings {', '.join(KIT_FIELDS)}")
    rules = data.get("rule", {})
    derived = data.get("derived", {})
    layers = data.get("layer", {})
    if not all(isinstance(part, dict) for part in (rules, derived, layers)):
        raise RuleError(f"{table}: rule, derived and layer must be tables of entries")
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
    by_name = {entry.name: entry for entry in entries}
    entries += [_derived_entry(table, name, entry, by_name) for name, entry in derived.items()]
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
