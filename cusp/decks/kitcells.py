"""Device recognition and the isolation and bias decks over the kit's sg13g2_stdcell layouts."""

import argparse
import sys
import time
from collections import Counter
from pathlib import Path

from cusp import rules as rule_table
from cusp.decks import bias, devices, isolation, wells
from cusp.decks.devices import DeckError

GDS = Path("libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
CDL = Path("libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl")
REPORT = Path("build/decks/kitcells.txt")


def _format(entry):
    kind, width, length, fingers = entry
    if width is None:
        return kind
    return f"{kind} W={width} L={length} nf={fingers}"


def _listing(counter):
    return ", ".join(f"{count} x {_format(entry)}" if count > 1 else _format(entry)
                     for entry, count in sorted(counter.items(), key=lambda item: repr(item[0])))


def cause(layout, schematic):
    """Why two device multisets differ, in a line; None when they agree."""
    if layout == schematic:
        return None

    unknown = Counter({entry: count for entry, count in schematic.items()
                       if entry[0] not in devices.MOS_KINDS})
    if unknown:
        return f"device kind the recognition does not extract: {_listing(unknown)}"

    def totals(counter):
        summed = Counter()
        for (kind, width, length, _), count in counter.items():
            summed[(kind, length)] += width * count
        return summed

    if totals(layout) == totals(schematic):
        return (f"fingers merged differently: layout has {_listing(layout - schematic)}, "
                f"CDL has {_listing(schematic - layout)}")
    return (f"devices differ: layout only {_listing(layout - schematic) or 'nothing'}, "
            f"CDL only {_listing(schematic - layout) or 'nothing'}")


def run_decks(extraction, schematic, name, matched, rules):
    """Isolation and bias violations of one kit cell as lines, with its wells and bias ports."""
    try:
        survey = wells.survey(extraction, schematic, name, matched)
    except DeckError as error:
        return [f"decks not run ({error})"], 0, 0
    found = isolation.check(survey, rules) + bias.check(survey, rules)
    lines = [f"{violation.rule}: {violation.message}" for violation in found]
    return lines, len(survey.wells), len(survey.ports)


def compare_cells(gds, cdl, cells=None, rules=None):
    """(cell, cause or None, device count, deck result) for every cell of the layout and CDL.

    A cell matches when its devices agree in kind, W, L and fingers and, where it has any,
    its extracted netlist compares with the CDL's. The deck result is the isolation and
    bias violations as lines, with the cell's isolated p-well and bias port counts, or None
    where the cell could not be extracted.
    """
    rules = rules or rule_table.load()
    layout = devices.read_layout(gds)
    layout_cells = sorted(cell.name for cell in layout.each_cell())
    schematic = devices.read_schematic(cdl)
    schematic_cells = {circuit.name.lower() for circuit in schematic.each_circuit()}

    names = sorted(set(layout_cells) | {name for name in schematic_cells
                                        if cells is None or name in cells})
    if cells is not None:
        missing = sorted(set(cells) - set(names))
        if missing:
            raise DeckError(f"{gds}: no cell {', '.join(missing)} in the layout or the CDL")
        names = [name for name in names if name in cells]

    results = []
    for name in names:
        if name.lower() not in schematic_cells:
            results.append((name, "no subcircuit of this name in the CDL", None, None))
            continue
        if layout.cell(name) is None:
            results.append((name, "no layout of this name in the GDS", None, None))
            continue
        try:
            extraction = devices.extract(gds, name)
        except DeckError as error:
            results.append((name, f"layout not extracted ({error})", None, None))
            continue
        found = devices.device_multiset(extraction)
        expected = devices.schematic_devices(schematic, name)
        why = cause(found, expected)
        matched = {} if not found and not expected else None
        if why is None and found:
            try:
                matched = devices.match(extraction, schematic, name)
            except DeckError as error:
                why = f"devices agree but the netlists do not compare ({error})"
        decks = run_decks(extraction, schematic, name, matched, rules)
        results.append((name, why, sum(found.values()), decks))
    return results


def report(results, gds, cdl, seconds, known=()):
    matched = [name for name, why, _, _ in results if why is None]
    checked = [(name, decks) for name, _, _, decks in results if decks is not None]
    clean = [name for name, decks in checked if not decks[0]]
    lines = [f"Kit cells: {len(matched)} of {len(results)} match the CDL in kind, W, L and fingers, "
             "and as netlists where they have devices; "
             f"{len(clean)} of {len(results)} pass the isolation and bias decks",
             f"layout {gds}",
             f"netlist {cdl}",
             f"isolated p-wells {sum(decks[1] for _, decks in checked)}, "
             f"bias ports {sum(decks[2] for _, decks in checked)}",
             f"CPU time {seconds:.1f} s", ""]
    mismatched = [(name, why) for name, why, _, _ in results if why is not None]
    if mismatched:
        lines.append("Mismatches:")
        lines += [f"  {name}: {why}" + (" (known)" if name in known else "")
                  for name, why in mismatched]
        lines.append("")
    unexpected = sorted(name for name in known if name in matched)
    if unexpected:
        lines.append(f"Known mismatches that now match: {', '.join(unexpected)}")
        lines.append("")
    flagged = [(name, decks[0]) for name, decks in checked if decks[0]]
    unchecked = [name for name, _, _, decks in results if decks is None]
    if flagged or unchecked:
        lines.append("Isolation and bias decks:")
        lines += [f"  {name}: {line}" for name, flags in flagged for line in flags]
        lines += [f"  {name}: not checked, the cell was not extracted" for name in unchecked]
        lines.append("")
    lines.append("Matched:")
    lines += [f"  {name} ({count} devices)" for name, why, count, _ in results if why is None]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cusp.decks.kitcells", description=__doc__)
    parser.add_argument("cells", nargs="*", help="only these cells (default every cell)")
    parser.add_argument("--gds", type=Path, help="layout (default the kit's sg13g2_stdcell GDS)")
    parser.add_argument("--cdl", type=Path, help="netlist (default the kit's sg13g2_stdcell CDL)")
    parser.add_argument("-o", "--out", type=Path, default=REPORT)
    parser.add_argument("--known", nargs="*", default=[], metavar="CELL",
                        help="cells expected to mismatch; the run fails if one of them matches")
    arguments = parser.parse_args(argv)

    start = time.process_time()
    try:
        root = devices.kit_root() if arguments.gds is None or arguments.cdl is None else None
        gds = arguments.gds or root / GDS
        cdl = arguments.cdl or root / CDL
        if not Path(cdl).is_file():
            raise DeckError(f"{cdl}: CDL netlist is missing")
        results = compare_cells(gds, cdl, arguments.cells or None)
    except (DeckError, rule_table.RuleError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    known = set(arguments.known)
    text = report(results, gds, cdl, time.process_time() - start, known)
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(text)
    print(text.split("\nMatched:")[0].rstrip())
    mismatched = {name for name, why, _, _ in results if why is not None}
    compared = {name for name, _, _, _ in results}
    flagged = any(decks is not None and decks[0] for _, _, _, decks in results)
    return 0 if mismatched == known & compared and not flagged else 1


if __name__ == "__main__":
    sys.exit(main())
