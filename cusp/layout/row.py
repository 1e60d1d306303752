"""Row template for 3.78 um SG13G2 cells: rails, taps, wells, boundary."""

import klayout.db as db

from cusp import rules as rule_table

# NWell edge shared with the kit's cells
NWELL_BOTTOM = 1750


class LayoutError(Exception):
    pass


class RowCell:
    def __init__(self, name, sites, rules=None, rows=1):
        if sites < 1:
            raise LayoutError(f"{name}: a cell needs at least one site")
        self.rules = rules or rule_table.load()
        self.site = self.rules.nm("site_width")
        self.site_height = self.rules.nm("site_height")
        self.height = rows * self.site_height
        self.rail = self.rules.nm("rail_width")
        self.name = name
        self.width = sites * self.site
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self._layers = {}

    # shapes

    def layer(self, name):
        if name not in self._layers:
            number, datatype = self.rules.layer(name)
            self._layers[name] = self.layout.layer(number, datatype)
        return self._layers[name]

    def box(self, layer, x0, y0, x1, y1):
        if x1 <= x0 or y1 <= y0:
            raise LayoutError(f"{self.name}: empty box on {layer} "
                              f"({x0}, {y0}; {x1}, {y1})")
        self.cell.shapes(self.layer(layer)).insert(db.Box(x0, y0, x1, y1))

    def text(self, layer, label, x, y):
        self.cell.shapes(self.layer(layer)).insert(db.Text(label, db.Trans(x, y)))

    def region(self, layer):
        return db.Region(self.cell.shapes(self.layer(layer)))

    # template

    def draw_template(self):
        r = self.rules
        width = self.width
        height = self.height
        half_rail = self.rail // 2
        cont = r.nm("Cnt_a")
        half_tap = cont // 2 + r.nm("Cnt_c")

        # rails
        self.box("Metal1.drawing", 0, -half_rail, width, half_rail)
        self.box("Metal1.drawing", 0, height - half_rail, width, height + half_rail)

        # substrate tap
        self.box("Activ.drawing", 0, -half_tap, width, half_tap)
        tap_psd = half_tap + r.nm("pSD_c1")
        self.box("pSD.drawing", -r.nm("pSD_c1"), -tap_psd, width + r.nm("pSD_c1"), tap_psd)

        # well tap
        self.box("Activ.drawing", 0, height - half_tap, width, height + half_tap)

        # tap contacts, one a site
        for left in range(0, width, self.site):
            x = left + self.site // 2
            for y in (0, height):
                self.box("Cont.drawing", x - cont // 2, y - cont // 2, x + cont // 2, y + cont // 2)

        # NWell
        well_overlap = r.nm("NW_e")
        self.box("NWell.drawing", -well_overlap, NWELL_BOTTOM,
                 width + well_overlap, height + half_tap + well_overlap)
        # PMOS implant past the edges, so P+ diffusion half a space from the edge keeps pSD.c
        edge = max(0, r.nm("pSD_c") - (r.nm("Act_b") + 1) // 2)
        self.box("pSD.drawing", -edge, NWELL_BOTTOM, width + edge,
                 height - half_tap - r.nm("pSD_d1"))

        # boundary
        self.box("prBoundary.boundary", 0, 0, width, height)

    def pin(self, label, layer, boxes, at=None):
        """Pin shapes over the given metal boxes and the label at one of them."""
        if not boxes:
            raise LayoutError(f"{self.name}: pin {label} has no metal")
        for x0, y0, x1, y1 in boxes:
            self.box(f"{layer}.pin", x0, y0, x1, y1)
        x0, y0, x1, y1 = at or boxes[0]
        self.text(f"{layer}.text", label, (x0 + x1) // 2, (y0 + y1) // 2)

    def draw_rail_pins(self):
        half = self.rail // 2
        self.pin("VSS", "Metal1", [(0, -half, self.width, half)])
        self.pin("VDD", "Metal1", [(0, self.height - half, self.width, self.height + half)])

    def write(self, path):
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        self.layout.write(str(path), options)
