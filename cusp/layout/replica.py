"""Replica pair lists and the gate markers that name them in the layout."""

import re
from pathlib import Path

from cusp.layout.row import LayoutError

LAYER = "TEXT.drawing"
WORD = re.compile(r"^[A-Za-z0-9_]+$")


def pairs_path(schematic_path):
    """The pair list sits beside the schematic: cells/CELL.replica."""
    return Path(schematic_path).with_suffix(".replica")


class PairListError(ValueError):
    pass


def parse(text, path):
    """Pairs as (name, latch device, replica device) from the text of a pair list.

    The generator and the replica deck both read the list through this, each
    adding its own checks and turning PairListError into its own error.
    """
    pairs, names, used = [], set(), set()
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#")[0].strip()
        if not line:
            continue
        where = f"{path}:{number}"
        words = line.split()
        if len(words) != 3:
            raise PairListError(f"{where}: expected 'pair reference copy', found {line!r}")
        name, reference, copy = words
        for word in words:
            if not WORD.match(word):
                what = "pair name" if word == name else "device name"
                raise PairListError(f"{where}: {what} {word!r} is not a plain word")
        if name in names:
            raise PairListError(f"{where}: pair {name} is listed twice")
        for device in (reference, copy):
            if device in used:
                raise PairListError(f"{where}: {device} is in two pairs")
        if reference == copy:
            raise PairListError(f"{where}: {reference} cannot copy itself")
        names.add(name)
        used.update((reference, copy))
        pairs.append((name, reference, copy))
    return pairs


def read(path, schematic):
    """Pairs as (name, latch device, replica device); a missing file means no pairs."""
    path = Path(path)
    if not path.exists():
        return []
    try:
        pairs = parse(path.read_text(), path)
    except UnicodeDecodeError:
        raise LayoutError(f"{path}: the pair list is not UTF-8 text") from None
    except PairListError as error:
        raise LayoutError(str(error)) from None

    for name, reference, copy in pairs:
        for device in (reference, copy):
            if device not in schematic.devices:
                raise LayoutError(f"{path}: pair {name}: {device} is not in the schematic")
        if schematic.devices[reference].kind != schematic.devices[copy].kind:
            raise LayoutError(f"{path}: pair {name}: {reference} and {copy} are not the same device kind")
    return pairs


def mark(stack, pairs):
    """Put REPLICA:<pair>:ref and REPLICA:<pair>:copy on the gates of each pair."""
    gates = {}
    for column in stack.columns[1::2]:
        for row, device in column.devices.items():
            low, high = stack.geometry.activ_span(row, device.w)
            gates[device.name] = (column.x, (low + high) // 2)
    for name, reference, copy in pairs:
        for role, device in (("ref", reference), ("copy", copy)):
            if device not in gates:
                raise LayoutError(f"{stack.cell.name}: replica device {device} is not placed")
            x, y = gates[device]
            stack.cell.text(LAYER, f"REPLICA:{name}:{role}", x, y)
