"""Draw cells into GDS: python3 -m cusp.cells.build [CELL ...] [--out build/gds]."""

import argparse
import importlib
import os
import sys
import tempfile
from pathlib import Path

from cusp import rules as rule_table
from cusp.layout import netlist, replica
from cusp.layout.route import SEEDS, Router
from cusp.layout.row import LayoutError, RowCell
from cusp.layout.stack import Stack

ROOT = Path(__file__).resolve().parents[2]
GENERATORS = {"cusp_tgpff_1": "cusp.cells.tgpff", "cusp_rppff_1": "cusp.cells.rppff",
              "cusp_cgpff_1": "cusp.cells.cgpff", "cusp_isotap_1": "cusp.cells.isotap"}


def _gate_column(stack, name):
    for index, column in enumerate(stack.columns):
        for row, device in column.devices.items():
            if device.name == name:
                return index, row, device
    raise LayoutError(f"{stack.cell.name}: no device {name} to match poly around")


def dummy_poly(stack, copy, ref):
    """Unconnected GatPoly beside `copy` wherever `ref` has a gate next to it and `copy` has none.

    A line stands at the neighbour's offset with its length, over the copy's
    diffusion height and a gate end cap beyond it on each side, so the copy sees
    the poly that its reference sees.
    """
    copy_index, row, device = _gate_column(stack, copy)
    ref_index, ref_row, _ = _gate_column(stack, ref)
    low, high = stack.geometry.activ_span(row, device.w)
    low, high = low - stack.geometry.endcap, high + stack.geometry.endcap
    for side in (-2, 2):
        ref_side, copy_side = ref_index + side, copy_index + side
        if not 0 <= ref_side < len(stack.columns) or ref_row not in stack.columns[ref_side].devices:
            continue
        if 0 <= copy_side < len(stack.columns) and row in stack.columns[copy_side].devices:
            continue
        length = stack.columns[ref_side].devices[ref_row].l
        x = stack.columns[copy_index].x + stack.columns[ref_side].x - stack.columns[ref_index].x
        stack.cell.box("GatPoly.drawing", x - length // 2, low, x + length - length // 2, high)


def draw(name, schematic_dir=ROOT / "cells", rules=None):
    spec = importlib.import_module(GENERATORS[name])
    if hasattr(spec, "draw"):
        return spec.draw(name, rules or rule_table.load())
    schematic_path = Path(schematic_dir) / f"{name}.spice"
    schematic = netlist.read(schematic_path, name)
    pairs = replica.read(replica.pairs_path(schematic_path), schematic)
    rules = rules or rule_table.load()

    # size the row from a trial placement
    trial = Stack(RowCell(name, 1, rules), schematic, spec.COLUMNS)
    margin = trial.columns[0].x
    site = trial.cell.site
    sites = -(-(trial.right + margin) // site)

    cell = RowCell(name, sites, rules)
    offset = (sites * site - trial.right - margin) // 2 // 5 * 5
    stack = Stack(cell, schematic, spec.COLUMNS, left=margin + offset)
    cell.draw_template()
    stack.draw_devices()

    router = Router(stack, spec.PORTS, jumpers=getattr(spec, "JUMPERS", 0),
                    metal2=getattr(spec, "METAL2", False))
    # the generator's own seed first, so a rebuild does not replay the failing ones
    first = getattr(spec, "SEED", None)
    router.route(seeds=((first,) if first else ()) + tuple(s for s in SEEDS if s != first))
    router.draw()
    for copy, ref in getattr(spec, "DUMMY_POLY", ()):
        dummy_poly(stack, copy, ref)
    replica.mark(stack, pairs)

    for port in spec.PORTS:
        metal = router.metal(port)
        if not metal:
            raise LayoutError(f"{name}: port {port} has no Metal1")
        longest = max(metal, key=lambda b: (b[2] - b[0], -b[1]))
        cell.pin(port, "Metal1", metal, at=longest)
    cell.draw_rail_pins()
    return cell


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cusp.cells.build")
    parser.add_argument("cells", nargs="*", default=sorted(GENERATORS))
    parser.add_argument("--out", default=str(ROOT / "build" / "gds"))
    parser.add_argument("--schematics", type=Path, default=ROOT / "cells",
                        help="directory holding CELL.spice (default: cells/)")
    args = parser.parse_args(argv)

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    status = 0
    for name in args.cells:
        if name not in GENERATORS:
            print(f"build: error: no generator for {name}", file=sys.stderr)
            status = 2
            continue
        try:
            cell = draw(name, args.schematics)
        except (LayoutError, netlist.NetlistError, rule_table.RuleError) as error:
            print(f"build: error: {error}", file=sys.stderr)
            status = 2
            continue
        handle, temporary = tempfile.mkstemp(suffix=".gds", dir=out)
        os.close(handle)
        cell.write(temporary)
        os.replace(temporary, out / f"{name}.gds")
        print(f"{name}: {cell.width / 1000:.2f} x {cell.height / 1000:.2f} um")
    return status


if __name__ == "__main__":
    sys.exit(main())
