"""LEF abstracts of standard cells, read from their finished GDS."""

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

from cusp import rules
from cusp.files import write_atomic

SITE = "CoreSite"

LAYER_KEYS = {
    "Metal1": "Metal1.drawing",
    "Metal1.text": "Metal1.text",
    "Via1": "Via1.drawing",
    "Metal2": "Metal2.drawing",
    "Metal2.text": "Metal2.text",
    "prBoundary": "prBoundary.boundary",
}
METALS = ("Metal1", "Metal2")

SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}
BIAS_PINS = {"VBN"}

HEADER = 'VERSION 5.7 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n'
GDS_MAGIC = b"\x00\x06\x00\x02"


class LefError(Exception):
    pass


def um(value):
    """Format a length in nm as um, with no trailing zeros."""
    sign = "-" if value < 0 else ""
    whole, fraction = divmod(abs(value), 1000)
    if fraction == 0:
        return f"{sign}{whole}"
    return f"{sign}{whole}." + f"{fraction:03d}".rstrip("0")


def site_dimensions():
    try:
        table = rules.load()
        return table.nm("site_width"), table.nm("site_height")
    except rules.RuleError as error:
        raise LefError(str(error)) from None


def site_lef():
    width, height = site_dimensions()
    return (
        HEADER
        + f"\nSITE {SITE}\n"
        + "  CLASS CORE ;\n"
        + "  SYMMETRY Y ;\n"
        + f"  SIZE {um(width)} BY {um(height)} ;\n"
        + f"END {SITE}\n"
        + "\nEND LIBRARY\n"
    )


# Verilog ports

VERILOG_DIRECTIONS = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}
VERILOG_TYPES = {"wire", "reg", "logic", "tri", "signed", "unsigned", "supply0", "supply1"}


def verilog_ports(path, cell_name):
    try:
        source = Path(path).read_text()
    except OSError as error:
        raise LefError(f"cannot read Verilog model {path}: {error.strerror}") from None

    source = re.sub(r"/\*.*?\*/", " ", source, flags=re.S)
    source = re.sub(r"//[^\n]*", " ", source)
    module = re.search(rf"\bmodule\s+{re.escape(cell_name)}\b(.*?)\bendmodule\b", source, re.S)
    if not module:
        raise LefError(f"{path} has no module {cell_name}")

    tokens = re.findall(r"[A-Za-z_][A-Za-z0-9_$]*|\[[^\]]*\]|\S", module.group(1))
    header = []
    directions = {}
    direction = None
    depth = 0
    header_done = False
    skipping = False
    for token in tokens:
        if token == "(":
            depth += 1
        elif token == ")":
            depth -= 1
            if depth == 0:
                direction = None
                header_done = True
        elif token == ";":
            direction = None
            skipping = False
            header_done = True
        elif token == "," and skipping:
            skipping = False
        elif token == "=":
            skipping = True
        elif token in VERILOG_DIRECTIONS:
            direction = VERILOG_DIRECTIONS[token]
        elif skipping or token in VERILOG_TYPES or token.startswith("["):
            continue
        elif re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", token):
            if direction:
                directions[token] = direction
            if depth == 1 and not header_done:
                header.append(token)

    missing = [name for name in header if name not in directions]
    if missing:
        raise LefError(f"{path}: port {missing[0]} of {cell_name} has no direction")
    return {name: directions[name] for name in header}


# Layout

def kit_layers():
    try:
        table = rules.load()
        return {name: table.layer(key) for name, key in LAYER_KEYS.items()}
    except rules.RuleError as error:
        raise LefError(str(error)) from None


def read_cell(gds_path, cell_name):
    path = Path(gds_path)
    try:
        with path.open("rb") as stream:
            magic = stream.read(4)
    except OSError as error:
        raise LefError(f"cannot read {gds_path}: {error.strerror}") from None
    if magic != GDS_MAGIC:
        raise LefError(f"{gds_path} is not a GDS file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        message = str(error).split(" in Layout.read")[0]
        raise LefError(f"{gds_path} could not be read: {message}") from None

    cell = layout.cell(cell_name)
    if cell is None:
        raise LefError(f"{gds_path} has no cell {cell_name}")
    return layout, cell


class Geometry:
    """Merged metal of one cell with its connectivity through Via1."""

    def __init__(self, layout, cell, layers):
        self.layout = layout
        self.cell = cell
        self.layers = layers
        self.factor = layout.dbu * 1000

        self.polygons = []
        self.layer_of = []
        for name in METALS:
            region = self.region(name).merged()
            for polygon in region.each():
                self.polygons.append(db.Polygon(polygon))
                self.layer_of.append(name)
        self.parent = list(range(len(self.polygons)))
        self.connect_vias()

    def index(self, name):
        return self.layout.find_layer(*self.layers[name])

    def region(self, name):
        index = self.index(name)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index))

    def nm(self, value):
        scaled = value * self.factor
        rounded = round(scaled)
        if abs(scaled - rounded) > 1e-6:
            raise LefError(f"coordinate {value * self.layout.dbu:g} um is off the 1 nm grid")
        return rounded

    # Via connectivity

    def find(self, item):
        while self.parent[item] != item:
            self.parent[item] = self.parent[self.parent[item]]
            item = self.parent[item]
        return item

    def join(self, first, second):
        first, second = self.find(first), self.find(second)
        if first != second:
            self.parent[max(first, second)] = min(first, second)

    def connect_vias(self):
        vias = self.region("Via1").merged()
        if vias.is_empty():
            return
        for via in vias.each():
            via_region = db.Region(db.Polygon(via))
            landed = [
                item for item, polygon in enumerate(self.polygons)
                if polygon.bbox().overlaps(via.bbox())
                and not via_region.overlapping(db.Region(polygon)).is_empty()
            ]
            for item in landed[1:]:
                self.join(landed[0], item)

    # Labels

    def labels(self):
        found = []
        for metal in METALS:
            index = self.index(f"{metal}.text")
            if index is None:
                continue
            for shape in self.cell.shapes(index).each(db.Shapes.STexts):
                text = shape.text
                found.append((text.string, metal, text.x, text.y))
        return sorted(found)

    def polygon_under(self, metal, x, y):
        point = db.Point(x, y)
        for item, polygon in enumerate(self.polygons):
            if self.layer_of[item] == metal and polygon.inside(point):
                return item
        return None

    # Boundary

    def size(self):
        boundary = self.region("prBoundary").merged()
        if boundary.count() != 1 or not boundary[0].is_box():
            raise LefError(f"cell {self.cell.name} needs one rectangular prBoundary, found {boundary.count()} shapes")
        box = boundary.bbox()
        left, bottom = self.nm(box.left), self.nm(box.bottom)
        width, height = self.nm(box.width()), self.nm(box.height())
        if (left, bottom) != (0, 0):
            raise LefError(f"prBoundary of {self.cell.name} starts at ({um(left)}, {um(bottom)}), not at the origin")
        site_width, row_height = site_dimensions()
        if width % site_width:
            raise LefError(f"width {um(width)} um of {self.cell.name} is not a multiple of the {um(site_width)} um site")
        if height % row_height:
            raise LefError(f"height {um(height)} um of {self.cell.name} is not a multiple of the {um(row_height)} um row")
        return width, height

    # Shapes in LEF

    def statements(self, items):
        lines = []
        for item in items:
            polygon = self.polygons[item]
            pieces = min(
                (polygon.decompose_trapezoids(mode) for mode in (db.Polygon.TD_htrapezoids, db.Polygon.TD_vtrapezoids)),
                key=len,
            )
            for piece in pieces:
                if piece.is_box():
                    box = piece.bbox()
                    corners = [box.left, box.bottom, box.right, box.top]
                    lines.append(("RECT", [self.nm(value) for value in corners]))
                else:
                    points = [self.nm(value) for point in piece.each_point_hull() for value in (point.x, point.y)]
                    lines.append(("POLYGON", points))
        return [f"{kind} {' '.join(um(value) for value in values)} ;" for kind, values in sorted(lines)]


def pin_kind(name, ports, verilog_path):
    if name in SUPPLIES:
        return "INOUT", SUPPLIES[name]
    if name in BIAS_PINS:
        return "INOUT", "SIGNAL"
    if name not in ports:
        raise LefError(f"pin {name} is not a port of the Verilog model {verilog_path}")
    return ports[name], "SIGNAL"


def cell_lef(gds_path, verilog_path, cell_name=None):
    cell_name = cell_name or Path(gds_path).stem
    layout, cell = read_cell(gds_path, cell_name)
    ports = verilog_ports(verilog_path, cell_name)
    geometry = Geometry(layout, cell, kit_layers())
    width, height = geometry.size()

    # Pins from labels
    pins = {}
    for name, metal, x, y in geometry.labels():
        item = geometry.polygon_under(metal, x, y)
        if item is None:
            raise LefError(
                f"label {name} at ({um(geometry.nm(x))}, {um(geometry.nm(y))}) has no {metal} under it"
            )
        pins.setdefault(name, []).append((metal, item))

    nets = {}
    for name, placed in sorted(pins.items()):
        roots = {geometry.find(item) for _, item in placed}
        # the rails of a double-height cell are joined by the block's power grid
        if len(roots) > 1 and name not in SUPPLIES:
            raise LefError(f"labels {name} sit on metal that is not connected")
        for root in roots:
            if root in nets:
                raise LefError(f"pins {nets[root]} and {name} are shorted")
            nets[root] = name

    for name in SUPPLIES:
        if name not in pins:
            raise LefError(f"cell {cell_name} has no {name} label")
    unlabelled = sorted(set(ports) - set(pins))
    if unlabelled:
        raise LefError(f"port {unlabelled[0]} of {verilog_path} has no label in {cell_name}")

    # Text
    lines = [HEADER, f"MACRO {cell_name}"]
    lines += [
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell_name} 0 0 ;",
        f"  SIZE {um(width)} BY {um(height)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {SITE} ;",
    ]

    used = set()
    for name, placed in sorted(pins.items()):
        direction, use = pin_kind(name, ports, verilog_path)
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if use in ("POWER", "GROUND"):
            lines.append("    SHAPE ABUTMENT ;")
        roots = sorted({geometry.find(item) for _, item in placed},
                       key=lambda root: geometry.polygons[root].bbox().bottom)
        for root in roots:
            lines.append("    PORT")
            for metal in METALS:
                if metal not in {layer for layer, _ in placed}:
                    continue
                items = [
                    item for item in range(len(geometry.polygons))
                    if geometry.layer_of[item] == metal and geometry.find(item) == root
                ]
                if not items:
                    continue
                used.update(items)
                lines.append(f"      LAYER {metal} ;")
                lines += [f"        {statement}" for statement in geometry.statements(items)]
            lines.append("    END")
        lines.append(f"  END {name}")

    obstructions = [item for item in range(len(geometry.polygons)) if item not in used]
    if obstructions:
        lines.append("  OBS")
        for metal in METALS:
            items = [item for item in obstructions if geometry.layer_of[item] == metal]
            if items:
                lines.append(f"    LAYER {metal} ;")
                lines += [f"      {statement}" for statement in geometry.statements(items)]
        lines.append("  END")

    lines += [f"END {cell_name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m cusp.views.lef",
        description="Write the LEF abstract of a standard cell from its GDS.",
    )
    parser.add_argument("gds", nargs="?", help="finished GDS of the cell")
    parser.add_argument("--cell", help="cell name, by default the GDS file name without suffix")
    parser.add_argument("--verilog", help="Verilog model giving the signal pin directions")
    parser.add_argument("-o", "--output", help="LEF file to write")
    parser.add_argument("--site", help="also write the CoreSite definition to this file")
    args = parser.parse_args(argv)

    if args.gds is None and args.site is None:
        parser.error("give a GDS file, --site, or both")
    if args.gds is not None and (args.verilog is None or args.output is None):
        parser.error("a GDS file needs --verilog and -o")

    outputs = []
    try:
        if args.gds is not None:
            outputs.append((args.output, cell_lef(args.gds, args.verilog, args.cell)))
        if args.site is not None:
            outputs.append((args.site, site_lef()))
        for path, text in outputs:
            write_atomic(path, text)
    except LefError as error:
        print(f"lef: error: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"lef: error: cannot write {error.filename}: {error.strerror}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
