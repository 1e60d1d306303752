"""QA decks on one cell: python3 -m cusp.check CELL.gds --schematic cells/CELL.spice."""

import argparse
import os
import sys
import time
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb

from cusp import rules as rule_table
from cusp.decks import bias, devices, isolation, replica, wells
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


def _count(number, word):
    return f"{number} {word}{'' if number == 1 else 's'}"


def pair_devices(extraction, schematic, cell):
    """Schematic device names to Mos, paired on source, gate and drain nets alone.

    Sizes are left to LVS, and bulks to the bias deck, so a replica drawn one step wider
    or a bulk on the wrong net still pairs its device. A cell without devices on either
    side pairs nothing.
    """
    drawn = extraction.circuit is not None
    meant = any(True for _ in schematic.circuit_by_name(cell).each_device())
    if not drawn and not meant:
        return {}
    replica.pair_by_nets(extraction.netlist, schematic)
    return devices.match(extraction, schematic, cell, bulk=False)


def run_decks(gds, schematic_path, pairs_path, cell, rules, result):
    pairs = None
    if pairs_path is None:
        found = replica.pairs_path(schematic_path)
        if found.exists():
            pairs_path = found
        else:
            result.notes.append(f"replica: no pair list beside the schematic ({found.name}), "
                                "nothing to check")
    if pairs_path is not None:
        pairs = replica.read_pairs(pairs_path)

    extraction = devices.extract(gds, cell)
    schematic = devices.read_schematic(schematic_path, cell)
    matched = pair_devices(extraction, schematic, cell)

    if pairs is not None:
        found = replica.check(extraction, matched, pairs, rules, devices.neighbourhood)
        result.violations += found
        result.notes.append(f"replica: {len(pairs)} pairs from {Path(pairs_path).name}, "
                            f"{_count(len(found), 'violation')}")

    survey = wells.survey(extraction, schematic, cell, matched)
    found = isolation.check(survey, rules)
    result.violations += found
    if survey.wells or survey.isolated:
        result.notes.append(f"isolation: {_count(len(survey.wells), 'isolated p-well')}, "
                            f"{_count(len(survey.isolated), 'isolated device')}, "
                            f"{_count(len(found), 'violation')}")
    else:
        result.notes.append("isolation: no isolated p-well or isolated device, nothing to check")

    found = bias.check(survey, rules)
    result.violations += found
    if survey.ports:
        result.notes.append(f"bias: {_count(len(survey.ports), 'bias port')} "
                            f"({', '.join(survey.ports)}), {_count(len(found), 'violation')}")
    elif survey.wells:
        result.notes.append(f"bias: no bias port, {_count(len(found), 'violation')}")
    else:
        result.notes.append("bias: no bias port, nothing to check")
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
        extraction = run_decks(arguments.gds, arguments.schematic, arguments.pairs,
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
