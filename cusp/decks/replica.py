"""Replica deck: each listed pair is marked on its own two gates and drawn alike."""

import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from cusp.decks.devices import DeckError
from cusp.layout.replica import PairListError, parse, pairs_path

TEXT_LAYER = "TEXT.drawing"
MARK = re.compile(r"^REPLICA:(.*)$")
ROLES = ("ref", "copy")


@dataclass
class Violation:
    rule: str
    message: str
    boxes: list = field(default_factory=list)


def read_pairs(path):
    """(pair, reference device, copy device) from a pair list; DeckError if unreadable."""
    path = Path(path)
    try:
        text = path.read_bytes().decode("utf-8")
    except FileNotFoundError:
        raise DeckError(f"{path}: the pair list is missing") from None
    except OSError as error:
        raise DeckError(f"{path}: cannot read the pair list ({error.strerror})") from None
    except UnicodeDecodeError:
        raise DeckError(f"{path}: the pair list is not UTF-8 text") from None

    try:
        pairs = parse(text, path)
    except PairListError as error:
        raise DeckError(str(error)) from None
    if not pairs:
        raise DeckError(f"{path}: the pair list names no pairs")
    return pairs


def pair_by_nets(*netlists):
    """Let the schematic match pair MOS devices by their nets alone, whatever their W and L.

    The match otherwise holds W and L to the schematic, so a replica drawn one step wider
    would stop the deck before its rules. Sizes against the schematic are left to LVS.
    KLayout's comparer needs the same setting on both netlists (it stopped with an
    internal error when only the layout had it).
    """
    for netlist in netlists:
        for device_class in netlist.each_device_class():
            if not isinstance(device_class, db.DeviceClassMOS4Transistor):
                continue
            equal = None
            for name in ("W", "L"):
                anything = db.EqualDeviceParameters(device_class.parameter_id(name), 1e9, 0)
                equal = anything if equal is None else equal + anything
            device_class.equal_parameters = equal


def marks(layout, top, layer):
    """Every REPLICA text in the cell as (pair, role, point, text)."""
    found = []
    index = layout.find_layer(*layer)
    if index is None:
        return found
    shapes = top.begin_shapes_rec(index)
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_text():
            string = shape.text_string
            match = MARK.match(string)
            if match:
                point = shapes.trans() * shape.text_pos
                words = match[1].split(":")
                pair, role = (words[0], words[1]) if len(words) == 2 else (None, None)
                found.append((pair, role, point, string))
        shapes.next()
    return found


def _mark_box(point):
    return db.Box(point.x - 50, point.y - 50, point.x + 50, point.y + 50)


def _within(distance, window):
    return distance if distance is not None and distance <= window else None


def _side(distance):
    return "none" if distance is None else f"{distance} nm"


def check(extraction, matched, pairs, rules, neighbourhood):
    """Violations of one cell. matched maps schematic device names to Mos."""
    violations = []
    window = rules.nm("replica_window")
    layout, top = extraction.layout, extraction.top
    texts = marks(layout, top, rules.layer(TEXT_LAYER))

    # which device's gate each text lies on
    owners = {}
    names = {mos.name: name for name, mos in matched.items()}
    for number, (_, _, point, _) in enumerate(texts):
        for mos in extraction.devices:
            if mos.gate.contains(point):
                owners[number] = names.get(mos.name, f"layout device {mos.name}")
                break

    for name, reference, copy in pairs:
        for device in (reference, copy):
            if device not in matched:
                raise DeckError(f"pair {name}: the schematic has no device {device}")
        if matched[reference].kind != matched[copy].kind:
            raise DeckError(f"pair {name}: {reference} is a {matched[reference].kind}, "
                            f"{copy} a {matched[copy].kind}")

    listed = {name for name, _, _ in pairs}
    for number, (pair, role, point, string) in enumerate(texts):
        if pair not in listed or role not in ROLES:
            violations.append(Violation(
                "replica.marker", f"{string} names no listed pair and role", [_mark_box(point)]))

    for name, reference, copy in pairs:
        devices = {"ref": reference, "copy": copy}
        found = {role: matched[device] for role, device in devices.items()}

        # markers
        placed = {role: [number for number, text in enumerate(texts)
                         if text[0] == name and text[1] == role] for role in ROLES}
        if not placed["ref"] and not placed["copy"]:
            violations.append(Violation("replica.marker", f"pair {name} is not marked",
                                        [mos.gate for mos in found.values()]))
        for role, device in devices.items():
            numbers = placed[role]
            gate = [found[role].gate]
            if not numbers and placed[ROLES[1 - ROLES.index(role)]]:
                violations.append(Violation(
                    "replica.marker", f"pair {name} has no {role} marker ({device})", gate))
            if len(numbers) > 1:
                violations.append(Violation(
                    "replica.marker",
                    f"pair {name} has {len(numbers)} {role} markers, one is expected",
                    [_mark_box(texts[number][2]) for number in numbers]))
            for number in numbers:
                owner = owners.get(number)
                if owner != device:
                    where = f"on {owner}" if owner else "on no gate"
                    violations.append(Violation(
                        "replica.marker",
                        f"REPLICA:{name}:{role} is {where}, not on {device}",
                        [_mark_box(texts[number][2])] + gate))

        first, second = found["ref"], found["copy"]
        boxes = [first.gate, second.gate]
        label = f"pair {name} ({reference}, {copy})"

        # size and shape
        for what, unit, key in (("W", " nm", "w"), ("L", " nm", "l"), ("fingers", "", "fingers")):
            a, b = getattr(first, key), getattr(second, key)
            if a != b:
                violations.append(Violation(
                    "replica.size", f"{label}: {what} {a}{unit} against {b}{unit}", boxes))
        if first.vertical != second.vertical:
            turn = {True: "vertical", False: "horizontal"}
            violations.append(Violation(
                "replica.orientation",
                f"{label}: gate orientation {turn[first.vertical]} against "
                f"{turn[second.vertical]}", boxes))

        # poly neighbourhood
        around = [tuple(_within(side, window) for side in neighbourhood(extraction, mos))
                  for mos in (first, second)]
        if around[0] != around[1]:
            text = " against ".join(f"{_side(left)} left, {_side(right)} right"
                                    for left, right in around)
            violations.append(Violation(
                "replica.neighbourhood",
                f"{label}: nearest GatPoly within {window} nm is {text}", boxes))
    return violations
