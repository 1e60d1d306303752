"""Setup and hold entries of a Liberty file, each run once more at the fine step."""

from __future__ import annotations

import argparse
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty

from cusp import spice
from cusp.characterise import flop
from cusp.characterise.pulse import NetlistError
from cusp.files import write_atomic

ROOT = Path(__file__).resolve().parents[2]
TABLES = {"rise": "rise_constraint", "fall": "fall_constraint"}


class JudgeError(RuntimeError):
    pass


def _text(value) -> str:
    return str(getattr(value, "value", value)).strip('"')


def read_library(path: Path, corner: str):
    try:
        library = parse_liberty(Path(path).read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise JudgeError(f"cannot read Liberty {path}: {getattr(error, 'strerror', None) or error}") from None
    except LibertyParserError as error:
        raise JudgeError(f"{path} is not readable Liberty: {error}") from None
    try:
        voltage = float(_text(library.get("nom_voltage")))
    except (TypeError, ValueError):
        raise JudgeError(f"{path} has no nom_voltage") from None
    if abs(voltage - spice.corner(corner).vdd) > 1e-6:
        raise JudgeError(f"{path} is characterised at {voltage:g} V, not at the {corner} corner's "
                         f"{spice.corner(corner).vdd:g} V")
    return library


def read_tables(library, path: Path, cell: str) -> dict:
    """Setup and hold tables of `cell` in ns, by (kind, D edge), rows by D slew."""
    found = [group for group in library.get_groups("cell") if group.args and _text(group.args[0]) == cell]
    if not found:
        raise JudgeError(f"{path} has no cell {cell}")
    pins = [group for group in found[0].get_groups("pin") if group.args and _text(group.args[0]) == "D"]
    if not pins:
        raise JudgeError(f"{path}: {cell} has no pin D")

    size = len(flop.CONSTRAINT_SLEWS)
    tables = {}
    for timing in pins[0].get_groups("timing"):
        kind = _text(timing.get("timing_type")).removesuffix("_rising")
        if kind not in ("setup", "hold") or _text(timing.get("related_pin")) != "CLK":
            continue
        for edge, name in TABLES.items():
            groups = timing.get_groups(name)
            try:
                values = groups[0].get_array("values").tolist()
                index = [groups[0].get_array(key)[0].tolist() for key in ("index_1", "index_2")]
            except (IndexError, TypeError, ValueError):
                raise JudgeError(f"{path}: {cell} {kind} {name} has no readable values and index") from None
            if len(values) != size or any(len(row) != size for row in values):
                raise JudgeError(f"{path}: {cell} {kind} {name} is not {size} by {size}")
            if any(abs(a - b) > 1e-6 for axis in index for a, b in zip(axis, flop.CONSTRAINT_SLEWS)):
                raise JudgeError(f"{path}: {cell} {kind} {name} is not on the constraint grid")
            tables[(kind, edge)] = values
    missing = [f"{kind} {edge}" for kind in ("setup", "hold") for edge in TABLES if (kind, edge) not in tables]
    if missing:
        raise JudgeError(f"{path}: {cell} has no {', '.join(missing)} table")
    return tables


def _judge(task):
    cell, corner, search, table, start = task
    return flop.run_judge(cell, corner, search, table, start)


def judge(path: Path, flops: list[flop.Flop], corner: str, jobs: int) -> list[tuple]:
    library = read_library(path, corner)
    vdd = spice.corner(corner).vdd
    tables = {cell.name: read_tables(library, path, cell.name) for cell in flops}
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        cells = {cell.name: cell for cell in flops}
        wanted = {cell.name: (cell, corner, {search: flop.search_start(search, vdd) for search in flop.searches(cell)})
                  for cell in flops}
        running = {}
        for name, starts in flop.start_all(pool, wanted):
            for search in flop.searches(cells[name]):
                task = (cells[name], corner, search, tables[name][(search.kind, search.edge)], starts[search])
                running[(name, search)] = pool.submit(_judge, task)
        return [(cell, search, tables[cell.name][(search.kind, search.edge)], running[(cell.name, search)].result())
                for cell in flops for search in flop.searches(cell)]


def report(results: list[tuple], corner: str) -> tuple[str, int]:
    lines = [f"Setup and hold entries at {corner}, each run once at a {flop.FINE_STEP * 1e12:g} ps step"]
    failed = 0
    for cell, search, table, passed in results:
        count = sum(row.count(True) for row in passed)
        total = sum(len(row) for row in passed)
        lines.append(f"{cell.name} {search.kind} D {search.edge}, Q from {search.start}{search.after}: "
                     f"{count} of {total} pass")
        for i, row in enumerate(passed):
            for j, good in enumerate(row):
                if not good:
                    lines.append(f"  fails at D slew {flop.CONSTRAINT_SLEWS[i]} ns, CLK slew "
                                 f"{flop.CONSTRAINT_SLEWS[j]} ns: {table[i][j]:.6g} ns")
        failed += total - count
    lines.append(f"{failed} entries fail")
    return "\n".join(lines) + "\n", failed


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="cusp.characterise.judge")
    parser.add_argument("liberty", type=Path)
    parser.add_argument("cells", nargs="+", help="CELL, read from EXTRACTED/CELL.spice")
    parser.add_argument("--extracted", type=Path, default=ROOT / "build" / "extracted")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--both-states", nargs="*", default=[],
                        help="cells whose searches start from both earlier Q states")
    parser.add_argument("--histories", nargs="*", default=[],
                        help=flop.HISTORIES_HELP)
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("-o", "--output", type=Path)
    args = parser.parse_args(argv)

    try:
        spice.corner(args.corner)
        flops = []
        for name in args.cells:
            path = args.extracted / f"{name}.spice"
            flop.check_netlist(path, name)
            flops.append(flop.Flop(name, path, name in args.both_states,
                                   histories=flop.HISTORIES if name in args.histories else ()))
        results = judge(args.liberty, flops, args.corner, args.jobs)
    except (JudgeError, NetlistError, ValueError, spice.SpiceError, flop.CharacteriseError) as error:
        print(f"judge: error: {error}", file=sys.stderr)
        return 2

    text, failed = report(results, args.corner)
    if args.output:
        write_atomic(args.output, text)
    sys.stdout.write(text)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
