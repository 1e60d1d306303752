"""QA decks on one cell: python3 -m cusp.check CELL.gds --schematic cells/CELL.spice."""

import argparse
import os
import sys
import time
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb

from cusp import rules as rule_table
from cusp.decks import devices, replica
from cusp.decks.devices import DeckError
from cusp.files import write_atomic


class Result:
    def __init__(self, cell):
        self.cell = cell
        self.notes = []
        self.violations = []


def top_cell(gds, cell):
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise DeckError(f"{gds}: cannot read the GDS ({str(error).splitlines()[0]})") from None
    if cell is not None:
        if not layout.has_cell(cell):
            raise DeckError(f"{gds}: no cell {cell}")
        return cell
    tops = [top.name for top in layout.top_cells()]
    if len(tops) != 1:
        raise DeckError(f"{gds}: expected one top cell, found {len(tops)}")
    return tops[0]


def run_replica(gds, schematic_path, pairs_path, cell, rules, result):
    if pairs_path is None:
        found = replica.pairs_path(schematic_path)
        if not found.exists():
            result.notes.append(f"replica: no pair list beside the schematic ({found.name}), "
                                "nothing to check")
            return None
        pairs_path = found
    pairs = replica.read_pairs(pairs_path)

    extraction = devices.extract(gds, cell)
    schematic = devices.read_schematic(schematic_path, cell)
    replica.pair_by_nets(extraction.netlist, schematic)
    matched = devices.match(extraction, schematic, cell)
    found = replica.check(extraction, matched, pairs, rules, devices.neighbourhood)
    result.violations += found
    result.notes.append(f"replica: {len(pairs)} pairs from {Path(pairs_path).name}, "
                        f"{len(found)} violation{'' if len(found) == 1 else 's'}")
    return extraction


def _readable(path, what):
    path = Path(path)
    if not path.is_file():
        raise DeckError(f"{path}: the {what} is missing")
    if not os.access(path, os.R_OK):
        raise DeckError(f"{path}: the {what} cannot be read")


def report(result, gds, top_name, dbu):
    database = rdb.ReportDatabase("cusp.check")
    database.generator = "python3 -m cusp.check"
    database.original_file = str(gds)
    database.top_cell_name = top_name
    cell = database.create_cell(top_name)
    categories = {}
    for violation in result.violations:
        if violation.rule not in categories:
            category = database.create_category(violation.rule)
            category.description = violation.rule
            categories[violation.rule] = category
        item = database.create_item(cell.rdb_id(), categories[violation.rule].rdb_id())
        item.add_value(violation.message)
        for box in violation.boxes:
            item.add_value(db.DBox(box.left * dbu, box.bottom * dbu,
                                   box.right * dbu, box.top * dbu))
    return database


def summary(result, seconds):
    count = len(result.violations)
    lines = [f"{result.cell}: " + ("clean" if not count else
                                   f"{count} violation{'s' if count > 1 else ''}")
             + f" ({seconds:.2f} CPU-s)"]
    lines += [f"  {note}" for note in result.notes]
    lines += [f"  {violation.rule}: {violation.message}" for violation in result.violations]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cusp.check",
                                     description="Run the QA decks that apply to one cell.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--schematic", type=Path, required=True)
    parser.add_argument("--pairs", type=Path,
                        help="replica pair list (default: CELL.replica beside the schematic)")
    parser.add_argument("--cell", help="top cell (default: the GDS's only top cell)")
    parser.add_argument("--out", type=Path, default=Path("build/decks"),
                        help="folder for CELL.lyrdb and CELL.txt (default: build/decks)")
    parser.add_argument("--lyrdb", type=Path, help="marker database path")
    parser.add_argument("--summary", type=Path, help="text summary path")
    arguments = parser.parse_args(argv)
    started = time.process_time()

    try:
        _readable(arguments.gds, "GDS")
        _readable(arguments.schematic, "schematic")
        if arguments.pairs is not None:
            _readable(arguments.pairs, "pair list")
        rules = rule_table.load()
        name = top_cell(arguments.gds, arguments.cell)
        devices.read_schematic(arguments.schematic, name)
        result = Result(name)
        extraction = run_replica(arguments.gds, arguments.schematic, arguments.pairs,
                                 name, rules, result)
    except (DeckError, rule_table.RuleError) as error:
        print(f"check: error: {error}", file=sys.stderr)
        return 2

    dbu = extraction.layout.dbu if extraction is not None else 0.001
    database = report(result, arguments.gds, name, dbu)
    text = summary(result, time.process_time() - started)
    lyrdb = arguments.lyrdb or arguments.out / f"{name}.lyrdb"
    written = arguments.summary or arguments.out / f"{name}.txt"
    lyrdb.parent.mkdir(parents=True, exist_ok=True)
    temporary = lyrdb.with_name(f".{lyrdb.name}.{os.getpid()}.tmp")
    database.save(str(temporary))
    os.replace(temporary, lyrdb)
    write_atomic(written, text)
    sys.stdout.write(text)
    return 1 if result.violations else 0


if __name__ == "__main__":
    sys.exit(main())
