#!/usr/bin/env python3
"""Leakage bench of cusp_isotap_1: the kit's isolbox, sized from the layout, beside the extracted cell."""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from cusp import rules as rule_table  # noqa: E402
from cusp.spice import SpiceError, run  # noqa: E402

CELL = "cusp_isotap_1"
BIASES = (0.3, -0.3)

# ngspice puts gmin (1e-12 S by default) across every junction. At 0.9 V of reverse
# bias that is about 1 pA for each of the six p-well diodes, four decades above the
# model's own current at tt, so we lower it to measure the model and not the solver.
GMIN = 1e-24

# Read back from the flattened isolbox: the kit's diodes take the area in um2 and
# the perimeter in um (its scaling of 1e-6).
USED = {
    "aw": "@d.xisland.xdpwdnw.dinner[area]",
    "pw": "@d.xisland.xdpwdnw.dinneredge[pj]",
    "ab": "@d.xisland.xdnwpsub.douter[area]",
    "pb": "@d.xisland.xdnwpsub.douteredge0[pj]",
}


class GeometryError(Exception):
    pass


@dataclass(frozen=True)
class Island:
    """Junction sizes in um2 and um."""
    aw: float
    pw: float
    ab: float
    pb: float


def measure(path, cell_name=CELL):
    """Junction sizes of the one island in the cell.

    The isolated p-well is the nBuLay left open by the NWell hole. It meets the deep
    n-well over its floor (aw) and the NWell ring along its edge (pw). The ring lies
    over the edge of the nBuLay, so the nBuLay box is the n-type tub that meets the
    substrate (ab, pb). The rows' NWell bands outside the box are the well of any row
    cell and are left out.
    """
    path = Path(path)
    if not path.is_file():
        raise GeometryError(f"{path}: no such layout file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GeometryError(f"{path}: not a readable GDS ({str(error).splitlines()[0]})") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise GeometryError(f"{path}: no cell {cell_name}")

    try:
        table = rule_table.load()
    except rule_table.RuleError as error:
        raise GeometryError(f"the rule table gives no layers: {error}") from None

    def region(name):
        return db.Region(cell.begin_shapes_rec(layout.layer(*table.layer(name)))).merged()

    box = region("nBuLay.drawing")
    well = (box - region("NWell.drawing")).merged()

    # checks
    if box.is_empty():
        raise GeometryError(f"{path}: {cell_name} has no nBuLay")
    if box.count() != 1:
        raise GeometryError(f"{path}: {cell_name} has {box.count()} nBuLay islands, the bench models one")
    if well.is_empty():
        raise GeometryError(f"{path}: {cell_name} has no NWell hole over its nBuLay, so no isolated p-well")
    if well.count() != 1:
        raise GeometryError(f"{path}: {cell_name} has {well.count()} NWell holes over its nBuLay, the bench models one")
    if not (well.sized(1) - box).is_empty():
        raise GeometryError(f"{path}: the NWell hole of {cell_name} reaches the edge of its nBuLay, so the ring is open")

    unit = layout.dbu
    return Island(aw=round(well.area() * unit * unit, 6), pw=round(well.perimeter() * unit, 6),
                  ab=round(box.area() * unit * unit, 6), pb=round(box.perimeter() * unit, 6))


def deck(island, header, netlist):
    lines = [
        f'.include "{header}"',
        f'.include "{netlist}"',
        f".option gmin={GMIN:g}",
        f"vvbn vbn 0 {BIASES[0]:g}",
        "vvdd vdd 0 {vdd}",
        "vvss vss 0 0",
        f"xdut vbn vdd vss {CELL}",
        # All four sizes are given. With l and w alone the kit assumes a 1.05 um ring
        # and a p-well of (w - 2.1 um) by (l - 2.1 um), which is not our island.
        f"xisland vbn vdd vss isolbox aw={island.aw * 1e-12:.7g} pw={island.pw * 1e-6:.7g}"
        f" ab={island.ab * 1e-12:.7g} pb={island.pb * 1e-6:.7g}",
        ".control",
    ]
    for index, bias in enumerate(BIASES):
        if index:
            lines.append(f"alter vvbn dc={bias:g}")
        lines += ["op", f"let vbn_leak_{index} = abs(vvbn#branch) * 1e9",
                  f"let ring_leak_{index} = abs(vvss#branch) * 1e9",
                  f"print vbn_leak_{index} ring_leak_{index}"]
    lines += [f"let {name}_used = {vector}" for name, vector in USED.items()]
    lines += ["print " + " ".join(f"{name}_used" for name in USED), ".endc"]
    return "\n".join(lines) + "\n"


def simulate(island, header, netlist, folder):
    values = run(deck(island, header, netlist), folder=folder, corner=None,
                 expect=tuple(f"{name}_used" for name in USED))

    # The kit derives aws, pws, abus and pbs inside the subcircuit, so we check
    # that the diodes took our sizes and not its defaults.
    for name in USED:
        meant, used = getattr(island, name), values[f"{name}_used"]
        if abs(used - meant) > 1e-5 * meant:
            raise SpiceError(f"isolbox used {name} = {used:g}, not the layout's {meant:g}", Path(folder))
    return [(bias, values[f"vbn_leak_{index}"], values[f"ring_leak_{index}"])
            for index, bias in enumerate(BIASES)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/isotap.py", description=__doc__.splitlines()[0])
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell", default=CELL)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", ROOT / "build" / "spice" / "isotap"))
    parser.add_argument("--geometry", action="store_true", help="print the junction sizes and stop")
    args = parser.parse_args(argv)

    try:
        island = measure(args.gds, args.cell)
    except GeometryError as error:
        print(f"isotap: {error}", file=sys.stderr)
        return 2
    print(f"{args.cell}: Magic extracts no p-well junction, so the kit's isolbox is added with the sizes below")
    print(f"island_aw_um2 = {island.aw:g}")
    print(f"island_pw_um = {island.pw:g}")
    print(f"box_ab_um2 = {island.ab:g}")
    print(f"box_pb_um = {island.pb:g}")
    if args.geometry:
        return 0

    for name, value in (("header", args.header), ("netlist", args.netlist)):
        if not value or not Path(value).is_file():
            print(f"isotap: no {name} file ({value or 'none given'}); give --{name} or set SIGNOFF_{name.upper()}",
                  file=sys.stderr)
            return 2
    try:
        results = simulate(island, Path(args.header).resolve(), Path(args.netlist).resolve(), args.folder)
    except SpiceError as error:
        print(f"isotap: {error}", file=sys.stderr)
        return 1
    for bias, vbn, ring in results:
        print(f"vbn_leak_na = {vbn:.5g}  (VBN {bias:+g} V)")
        print(f"ring_leak_na = {ring:.5g}  (VDD to VSS through the box, VBN {bias:+g} V)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
