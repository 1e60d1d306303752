#!/usr/bin/env python3
"""Island trial: one isolated NMOS island in rows of kit cells, through the kit's DRC and Magic."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
import time
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from cusp import rules as rule_table  # noqa: E402
from cusp.layout.island import Island, double_frame, draw_double_template, single_frame  # noqa: E402
from cusp.layout.row import LayoutError, RowCell  # noqa: E402

CELLS = {1: "cusp_island_single", 2: "cusp_island_double"}
TAP = "cusp_isotap_1"
FLOPS = ("cusp_tgpff_1", "cusp_rppff_1", "cusp_cgpff_1")
KIT_GDS = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
DRC = Path("ihp-sg13g2/libs.tech/klayout/tech/drc")
MAGICRC = Path("ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc")
NEIGHBOURS = ("sg13g2_dfrbp_1", "sg13g2_inv_1", "sg13g2_fill_1", "sg13g2_mux4_1")
OFFSETS = 5                 # sites by which a row of kit cells is shifted
REACH = 6000                # kit rows run this far past the trial cell on each side
SPACING = 40000             # between configurations in the DRC layout
MARGIN = 2000               # round each configuration's cells, for items at their edges
NMOS = ("ISO_S", "ISO_G", "ISO_D")

# The kit's deck as signoff runs it: front end deep, back end flat, and the maximal deck
DECKS = {
    "front": ("ihp-sg13g2.drc", {"run_mode": "deep", "no_beol": "true", "no_offgrid": "true",
                                 "no_angle": "true", "no_pin": "true", "no_forbidden": "true"}),
    "back": ("ihp-sg13g2.drc", {"run_mode": "flat", "no_feol": "true"}),
    "maximal": ("rule_decks/sg13g2_maximal.drc", {"run_mode": "flat"}),
}


class TrialError(Exception):
    pass


# Trial cells

def draw_trial(rules, rows):
    """Island with its tap and one isolated NMOS (W 0.48 um, L 0.13 um), in one row or two."""
    r = rules
    cont, cnt_c, cnt_f = r.nm("Cnt_a"), r.nm("Cnt_c"), r.nm("Cnt_f")
    length = r.nm("Gat_a")
    extension = cnt_c + cont + cnt_f
    tap = cont + 2 * cnt_c
    name = CELLS[rows]

    probe = RowCell(name, 1, rules, rows=rows)
    edges = single_frame(rules, probe.height) if rows == 1 else double_frame(rules, probe.site_height)

    # the tap's implant is as wide as pSD.k needs, and N+ keeps pSD.d from it
    band = edges.activ_top - edges.activ_bottom
    implant = max(r.nm("pSD_a"), -(-r.nm("pSD_k") // (band + 2 * r.nm("pSD_c1"))),
                  tap + 2 * r.nm("pSD_c1"))
    implant = -(-implant // 10) * 10
    nmos_left = tap // 2 + implant // 2 + r.nm("pSD_d")
    inner = nmos_left + 2 * extension + length

    width = Island.width(edges, inner)
    cell = RowCell(name, -(-width // probe.site), rules, rows=rows)
    if rows == 1:
        cell.draw_template()
    else:
        draw_double_template(cell)
    island = Island(cell, (cell.width - width) // 2 // 5 * 5 + edges.side, inner, edges)
    island.draw_wells()
    if rows == 2:
        island.cut_substrate_tap(cell.site_height)
    f = island.frame
    island.draw_tap(island.activ_left, f.hole_bottom, f.activ_top + 2 * r.nm("M2_a"))

    # NMOS
    x0 = island.activ_left + nmos_left
    cell.box("Activ.drawing", x0, f.activ_bottom, x0 + inner - nmos_left, f.activ_top)
    gate = x0 + extension
    endcap = r.nm("Gat_c")
    pad_bottom = f.activ_top + r.nm("Gat_d")
    contact_bottom = max(pad_bottom + r.nm("Cnt_d"), f.activ_top + r.nm("Cnt_e"))
    pad_top = contact_bottom + cont + r.nm("Cnt_d")
    middle = gate + length // 2
    cell.box("GatPoly.drawing", gate, f.activ_bottom - endcap, gate + length, pad_bottom)
    cell.box("GatPoly.drawing", middle - cont // 2 - r.nm("Cnt_d"), pad_bottom,
             middle + cont // 2 + r.nm("Cnt_d"), pad_top)
    cell.box("Cont.drawing", middle - cont // 2, contact_bottom, middle + cont // 2,
             contact_bottom + cont)

    # source and drain columns reach down for M1.d
    y = (f.activ_bottom + f.activ_top) // 2 - cont // 2
    metal = {}
    for label, x in (("ISO_S", x0 + cnt_c), ("ISO_D", gate + length + cnt_f)):
        cell.box("Cont.drawing", x, y, x + cont, y + cont)
        metal[label] = (x, f.hole_bottom + r.nm("M1_b"), x + cont, y + cont + r.nm("M1_c1"))
    metal["ISO_G"] = (x0, contact_bottom - r.nm("M1_c1"), x0 + inner - nmos_left,
                      contact_bottom + cont + r.nm("M1_c1"))
    for label in NMOS:
        cell.box("Metal1.drawing", *metal[label])
        cell.pin(label, "Metal1", [metal[label]])

    half = cell.rail // 2
    if rows == 1:
        cell.draw_rail_pins()
    else:
        cell.pin("VDD", "Metal1", [(0, -half, cell.width, half),
                                   (0, cell.height - half, cell.width, cell.height + half)])
        cell.pin("VSS", "Metal1", [(0, cell.site_height - half, cell.width,
                                    cell.site_height + half)])
    return cell


# Configurations

@dataclass
class Placement:
    cell: str
    x: int
    y: int
    mirror_x: bool = False     # flipped about the x axis (rows above and below)
    mirror_y: bool = False     # turned over about the y axis


@dataclass
class Configuration:
    name: str
    neighbour: str
    where: str
    placements: list


def _row(cell, width, y, flipped, offset, start, end):
    placements = []
    x = start + offset
    while x < end:
        placements.append(Placement(cell, x, y, mirror_x=flipped))
        x += width
    return placements


def configurations(trial, widths, site, neighbours=NEIGHBOURS, row=3780):
    """Neighbourhoods of the trial cell. A flipped placement at y spans y - 3.78 um to y."""
    name, width, height = trial.name, trial.width, trial.height
    double = height == 2 * row
    alone = Placement(name, 0, 0)
    found = [Configuration("alone", "none", "alone", [alone])]

    # own copies, sharing the rail at each edge
    turned = [Placement(name, width, 0, mirror_y=True), Placement(name, -width, 0, mirror_y=True)]
    found.append(Configuration("own_beside", name, "beside, turned over", [alone] + turned))
    if double:
        copies = (("own_above", "above", Placement(name, 0, height)),
                  ("own_above_flipped", "above, flipped", Placement(name, 0, 2 * height, True)),
                  ("own_below", "below", Placement(name, 0, -height)),
                  ("own_below_flipped", "below, flipped", Placement(name, 0, 0, True)))
    else:
        copies = (("own_above", "above, flipped", Placement(name, 0, 2 * height, True)),
                  ("own_below", "below, flipped", Placement(name, 0, 0, True)))
    for label, where, copy in copies:
        found.append(Configuration(label, name, where, [alone, copy]))

    # kit rows: above shares the top rail, below the bottom rail
    if double:
        rows = (("above", height + row, True, "above, flipped"),
                ("below", -row, False, "below"))
        beside_rows = ((row, True), (row, False))
    else:
        rows = (("above", 2 * row, True, "above, flipped"), ("below", 0, True, "below, flipped"))
        beside_rows = ((0, False),)
    for kit in neighbours:
        kit_width = widths[kit]
        start = -REACH // kit_width * kit_width - kit_width
        end = width + REACH
        beside = [alone]
        for y, flipped in beside_rows:
            beside += [Placement(kit, -kit_width, y, flipped), Placement(kit, width, y, flipped)]
        found.append(Configuration(f"{kit}_beside", kit, "beside", beside))
        for offset in range(OFFSETS):
            for where, y, flipped, words in rows:
                placed = _row(kit, kit_width, y, flipped, offset * site, start, end)
                found.append(Configuration(f"{kit}_{where}_{offset}", kit,
                                           f"{words}, +{offset} sites", [alone] + placed))
    return found


def _trans(placement, width, height):
    x, y = placement.x, placement.y
    if placement.mirror_x and placement.mirror_y:
        return db.Trans(db.Trans.R180, x + width, y)
    if placement.mirror_x:
        return db.Trans(db.Trans.M0, x, y)
    if placement.mirror_y:
        return db.Trans(db.Trans.M90, x + width, y)
    return db.Trans(db.Trans.R0, x, y)


def build_layout(trial_gds, kit_gds, others=()):
    layout = db.Layout()
    layout.read(str(kit_gds))
    for path in (trial_gds, *others):
        if not Path(path).is_file():
            raise TrialError(f"{path}: no such layout (make cells builds it)")
        layout.read(str(path))
    boundary = layout.layer(189, 4)
    widths = {cell.name: cell.bbox_per_layer(boundary).width() for cell in layout.each_cell()
              if not cell.bbox_per_layer(boundary).empty()}
    return layout, widths


def place(layout, config, widths, origin):
    top = layout.create_cell(config.name)
    for placement in config.placements:
        cell = layout.cell(placement.cell)
        trans = _trans(placement, widths[placement.cell], 3780)
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(origin) * trans))
    return top


def write_cells(layout, tops, path):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.clear_cells()
    for top in tops:
        options.add_cell(top.cell_index())
    layout.write(str(path), options)


# Kit DRC

def run_drc(gds, top, folder, pdk_root):
    results = {}
    for name, (deck, options) in DECKS.items():
        report = folder / f"{name}.lyrdb"
        command = ["klayout", "-b", "-r", str(pdk_root / DRC / deck),
                   "-rd", f"input={gds}", "-rd", f"report={report}", "-rd", f"topcell={top}",
                   "-rd", f"top_cell={top}", "-rd", "thr=1", "-rd", "threads=1",
                   "-rd", "log=/dev/null", "-rd", "no_recommended=false"]
        for key, value in options.items():
            command += ["-rd", f"{key}={value}"]
        with open(folder / f"{name}.log", "w") as log:
            done = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        if done.returncode != 0 or not report.is_file():
            raise TrialError(f"the kit's {name} DRC failed (see {folder / (name + '.log')})")
        results[name] = read_lyrdb(report)
    return results


def read_lyrdb(path):
    """(rule, cell, box) of every item in a KLayout report database."""
    try:
        database = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise TrialError(f"{path}: cannot read the DRC report ({error})") from None
    items = []
    for item in database.iter("item"):
        rule = item.findtext("category", "").strip("'")
        cell = item.findtext("cell", "").split(":")[0]
        for value in item.iter("value"):
            numbers = [float(n) for n in re.findall(r"-?\d+(?:\.\d+)?", value.text or "")]
            if len(numbers) >= 4:
                xs, ys = numbers[0::2], numbers[1::2]
                items.append((rule, cell, (min(xs), min(ys), max(xs), max(ys))))
                break
        else:
            raise TrialError(f"{path}: an item of {rule} has no place")
    return items


# Magic

MAGIC_SCRIPT = """crashbackups stop
if {{[catch {{
drc off
gds read "{gds}"
load "{top}"
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract all
ext2spice -o {top}.spice
}} problem]}} {{ puts "Error: $problem" }} else {{ puts "SCRIPT FINISHED" }}
quit -noprompt
"""


def run_magic(gds, top, folder, pdk_root):
    script = folder / "extract.tcl"
    script.write_text(MAGIC_SCRIPT.format(gds=gds, top=top))
    with open(folder / "magic.log", "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(pdk_root / MAGICRC),
                        str(script)], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                       stdin=subprocess.DEVNULL)
    netlist = folder / f"{top}.spice"
    if "SCRIPT FINISHED" not in (folder / "magic.log").read_text() or not netlist.is_file():
        raise TrialError(f"Magic did not extract {top} (see {folder / 'magic.log'})")
    return netlist


def isolated_bulk(netlist):
    """Bulk net of every trial NMOS, with its instance's prefix, and the device counts by model."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    bulks, models = [], {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) < 6 or fields[0][0].upper() not in "XM":
            continue
        model = fields[5]
        models[model] = models.get(model, 0) + 1
        drain, gate, source, body = fields[1:5]
        prefix = gate[:-len("ISO_G")]
        if gate.endswith("ISO_G") and {drain, source} == {prefix + "ISO_S", prefix + "ISO_D"}:
            bulks.append((prefix, body[len(prefix):] if body.startswith(prefix) else body))
    if not bulks:
        raise TrialError(f"{netlist}: no trial NMOS was extracted")
    return bulks, models


def tap_apart(netlist, copies):
    """Each copy's VBN is a node of its own, with a capacitance to the substrate or VSS."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    apart = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0][0].upper() == "C":
            ends = fields[1:3]
            for first, second in (ends, ends[::-1]):
                prefix = first[:-len("VBN")]
                if first.endswith("VBN") and second in ("sub", "0", prefix + "VSS", "VSS"):
                    apart.append((prefix, "VBN"))
    found = sorted(set(apart))
    if len(found) != copies:
        raise TrialError(f"{netlist}: {len(found)} VBN nodes apart from the substrate for {copies} copies")
    return found, {}


# Trial

def window(config, widths, heights, origin, margin=MARGIN):
    """Box in um around every cell a configuration places, at its origin in the DRC layout."""
    box = db.Box()
    for placement in config.placements:
        height = heights[placement.cell]
        bottom = placement.y - height if placement.mirror_x else placement.y
        box += db.Box(placement.x, bottom, placement.x + widths[placement.cell], bottom + height)
    box = box.moved(origin).enlarged(margin, margin)
    return (box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)


def located(box, windows):
    """The configuration whose window holds the whole item, or None."""
    for name, (x0, y0, x1, y1) in windows.items():
        if x0 <= box[0] and box[2] <= x1 and y0 <= box[1] and box[3] <= y1:
            return name
    return None


@dataclass
class Drawn:
    name: str
    width: int
    height: int
    site: int


def trial(rows, out, pdk_root, rules, gds=None):
    """Kit DRC and Magic over every configuration of a trial cell (rows 1 or 2) or of a drawn cell."""
    out.mkdir(parents=True, exist_ok=True)
    if gds is None:
        cell = draw_trial(rules, rows)
        trial_gds = out / f"{cell.name}.gds"
        cell.write(trial_gds)
        others, neighbours = (), NEIGHBOURS
    else:
        trial_gds = Path(gds) / f"{TAP}.gds"
        others = [Path(gds) / f"{flop}.gds" for flop in FLOPS]
        neighbours = NEIGHBOURS + FLOPS

    layout, widths = build_layout(trial_gds, pdk_root / KIT_GDS, others)
    if gds is not None:
        if not layout.has_cell(TAP):
            raise TrialError(f"{trial_gds}: no cell {TAP}")
        cell = Drawn(TAP, widths[TAP], layout.cell(TAP).bbox_per_layer(layout.layer(189, 4)).height(),
                     rules.nm("site_width"))
    configs = configurations(cell, widths, cell.site, neighbours)

    # every configuration in one DRC layout, apart by more than any rule reaches
    drc_top = layout.create_cell("trial")
    origins, tops, windows = {}, {}, {}
    boundary = layout.layer(189, 4)
    heights = {name: layout.cell(name).bbox_per_layer(boundary).height() for name in widths}
    for index, config in enumerate(configs):
        origin = db.Vector(0, index * SPACING)
        tops[config.name] = place(layout, config, widths, db.Vector(0, 0))
        drc_top.insert(db.CellInstArray(tops[config.name].cell_index(), db.Trans(origin)))
        origins[config.name] = origin
        windows[config.name] = window(config, widths, heights, origin)
    drc_gds = out / "trial.gds"
    write_cells(layout, [drc_top], drc_gds)

    drc_folder = out / "drc"
    drc_folder.mkdir(exist_ok=True)
    found = run_drc(drc_gds, "trial", drc_folder, pdk_root)
    errors = {config.name: [] for config in configs}
    for deck, items in found.items():
        for rule, where, box in items:
            # deep mode reports an item in the cell that holds it
            if where in errors:
                names, y = [where], box[1]
            elif where == "trial":
                name = located(box, windows)
                if name is None:
                    raise TrialError(f"{deck} DRC: {rule} at {box} lies in no configuration")
                names, y = [name], box[1] - origins[name].y / 1000
            else:
                names = [config.name for config in configs
                         if any(placement.cell == where for placement in config.placements)]
                y = box[1]
                if not names:
                    raise TrialError(f"{deck} DRC: {rule} in cell {where}, which no configuration holds")
            for name in names:
                errors[name].append(f"{rule} at ({box[0]:.3f}, {y:.3f})")

    # one Magic run over every configuration; each instance path starts with its configuration's
    magic_folder = out / "magic"
    magic_folder.mkdir(exist_ok=True)
    netlist = run_magic(drc_gds.resolve(), "trial", magic_folder, pdk_root)
    copies = {config.name: sum(1 for placement in config.placements if placement.cell == cell.name)
              for config in configs}
    found, _ = (isolated_bulk(netlist) if cell.name in CELLS.values()
                else tap_apart(netlist, sum(copies.values())))
    bulks = {config.name: [] for config in configs}
    for prefix, bulk in found:
        name = re.sub(r"_\d+$", "", prefix.split("/")[0])
        if name not in bulks:
            raise TrialError(f"{netlist}: {prefix} lies in no configuration")
        bulks[name].append((prefix, bulk))

    results = []
    for config in configs:
        if len(bulks[config.name]) != copies[config.name]:
            raise TrialError(f"{netlist}: {len(bulks[config.name])} of {copies[config.name]} copies "
                             f"extracted in {config.name}")
        results.append((config, errors[config.name], bulks[config.name], {}))
    return cell, results


def table(cell, results):
    lines = [f"{cell.name}: {cell.width / 1000:.2f} x {cell.height / 1000:.2f} um", "",
             f"| configuration | placed | kit DRC errors | {'tap net' if cell.name == TAP else 'NMOS bulk'} (Magic) |",
             "|---|---|---|---|"]
    failed = 0
    for config, errors, bulks, models in results:
        shown = "; ".join(errors[:3]) + (f" and {len(errors) - 3} more" if len(errors) > 3 else "")
        apart = all(bulk == "VBN" for _, bulk in bulks)
        names = ", ".join(sorted({bulk for _, bulk in bulks}))
        lines.append(f"| {config.name} | {config.where} | "
                     f"{len(errors)}{' (' + shown + ')' if errors else ''} | "
                     f"{names} ({len(bulks)} {'copy' if len(bulks) == 1 else 'copies'}) |")
        failed += bool(errors) or not apart
    what = ("every copy's VBN a node of its own beside the substrate" if cell.name == TAP
            else "every isolated NMOS's bulk on its own tap's net VBN, apart from VSS")
    lines += ["", f"{len(results) - failed} of {len(results)} configurations have no kit DRC "
              f"error and {what}.", ""]
    return "\n".join(lines), failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="island_trial.py")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "island")
    parser.add_argument("-o", "--report", type=Path, help="result tables (default: OUT/report.md)")
    parser.add_argument("--gds", type=Path, default=ROOT / "build" / "gds",
                        help=f"folder with {TAP} and the flip-flops (default: build/gds)")
    arguments = parser.parse_args(argv)
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    out = arguments.out.resolve()
    started = time.process_time()
    text, status = [], 0
    try:
        rules = rule_table.load(pdk_root=pdk_root)
        for rows, folder, gds in ((1, "single", None), (2, "double", None),
                                  (2, "isotap", arguments.gds)):
            cell, results = trial(rows, out / folder, pdk_root, rules, gds)
            written, failed = table(cell, results)
            text.append(written)
            # the single-height island is the record of why the island is double height
            if folder != "single" and failed:
                status = 1
    except (TrialError, LayoutError, rule_table.RuleError) as error:
        print(f"island_trial: error: {error}", file=sys.stderr)
        return 2
    report = arguments.report or out / "report.md"
    report.write_text("\n".join(text))
    sys.stdout.write("\n".join(text))
    print(f"({time.process_time() - started:.1f} CPU-s in this process, tools not counted)")
    return status


if __name__ == "__main__":
    sys.exit(main())
