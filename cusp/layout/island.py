"""Isolated p-well in a 3.78 um row: nBuLay, NWell ring and hole, P+ tap, VBN on Metal2."""

from dataclasses import dataclass

import klayout.db as db

from cusp.layout.row import NWELL_BOTTOM, LayoutError

# Kit cells put N+ Activ 0.18 um above their VSS edge (sg13g2_dfrbp_1), so the flipped
# row below has N+ at -0.18 um and nBuLay keeps NBL.e above it.
KIT_LOWEST_NACTIV = 180

# The flipped sg13g2_mux4_1 above reaches down to 1.615 um in its own frame. The hole's
# top keeps the merged NWell over the hole under the width at which the kit derives
# nBuLay (NWell sized -1.495 then +0.495 in the kit's DRC).
HOLE_TOP = 2980
DERIVED_SHRINK = 1495
DERIVED_GROW = 495

# nBuLay runs this far past the end of the derived band of the cell's own edge
# sections, so the two always merge when a row sits above
BAND_OVERLAP = 50


# Isolated devices keep the width of the latch devices they copy
ISOLATED_W = 480


@dataclass(frozen=True)
class Frame:
    """Island edges in nm, from the rule table."""
    nbulay_bottom: int
    nbulay_top: int
    hole_bottom: int
    hole_top: int
    activ_bottom: int
    activ_top: int
    ring: int            # nBuLay edge to the hole's side
    activ_inset: int     # nBuLay edge to isolated Activ's side
    side: int            # cell edge to nBuLay


def single_frame(rules, height):
    """Island in one 3.78 um row, under its NWell, with all nBuLay inside the row."""
    enclosure = rules.nm("nmosi_b")
    space = rules.nm("nmosi_c")
    bottom = rules.nm("NBL_e") - KIT_LOWEST_NACTIV
    activ_bottom, activ_top = bottom + enclosure, height - enclosure
    if activ_top - activ_bottom < rules.nm("Act_a"):
        raise LayoutError(f"no isolated Activ fits between {activ_bottom} and {activ_top} nm")

    # the derived band of the cell's own edge sections ends this far from the hole's side
    band_end = DERIVED_SHRINK - DERIVED_GROW
    ring = max(rules.nm("nmosi_d"), band_end + BAND_OVERLAP)
    hole_bottom = activ_bottom - space
    if HOLE_TOP - activ_top < space or hole_bottom - bottom < rules.nm("nmosi_d") \
            or height - HOLE_TOP < rules.nm("nmosi_d"):
        raise LayoutError("the hole does not fit the isolated Activ band")
    return Frame(nbulay_bottom=bottom, nbulay_top=height, hole_bottom=hole_bottom,
                 hole_top=HOLE_TOP, activ_bottom=activ_bottom, activ_top=activ_top,
                 ring=ring, activ_inset=max(enclosure, ring + space), side=rules.nm("NBL_e"))


def double_frame(rules, row):
    """Island around the VSS rail of a double-height cell (VDD, VSS, VDD).

    The hole fills the NMOS bands of both rows, so the NWell bands of the two rows
    close the ring above and below. nBuLay reaches into each band past the end of the
    band the kit derives when a row shares that VDD rail, so the two always merge.
    """
    enclosure = rules.nm("nmosi_b")
    space = rules.nm("nmosi_c")
    ring = max(rules.nm("nmosi_d"), DERIVED_SHRINK - DERIVED_GROW + BAND_OVERLAP)
    hole_bottom, hole_top = row - NWELL_BOTTOM, row + NWELL_BOTTOM
    bottom, top = hole_bottom - ring, hole_top + ring
    activ_bottom = max(hole_bottom + space, bottom + enclosure)
    activ_top = activ_bottom + ISOLATED_W
    if bottom < 0 or activ_top > min(hole_top - space, top - enclosure):
        raise LayoutError("the double-height island does not fit its rows")
    side_ring = max(rules.nm("nmosi_d"), enclosure - space)
    return Frame(nbulay_bottom=bottom, nbulay_top=top, hole_bottom=hole_bottom,
                 hole_top=hole_top, activ_bottom=activ_bottom, activ_top=activ_top,
                 ring=side_ring, activ_inset=side_ring + space, side=rules.nm("NBL_e"))


def draw_double_template(cell):
    """Rails, taps, NWell bands and boundary of a double-height cell: VDD at 0 and 7.56 um, VSS between."""
    r = cell.rules
    row = cell.site_height
    width, height = cell.width, 2 * row
    half_rail = cell.rail // 2
    cont = r.nm("Cnt_a")
    half_tap = cont // 2 + r.nm("Cnt_c")
    well_overlap = r.nm("NW_e")

    for y in (0, row, height):
        cell.box("Metal1.drawing", 0, y - half_rail, width, y + half_rail)
        cell.box("Activ.drawing", 0, y - half_tap, width, y + half_tap)
        for left in range(0, width, cell.site):
            x = left + cell.site // 2
            cell.box("Cont.drawing", x - cont // 2, y - cont // 2, x + cont // 2, y + cont // 2)
    tap_psd = half_tap + r.nm("pSD_c1")
    cell.box("pSD.drawing", -r.nm("pSD_c1"), row - tap_psd, width + r.nm("pSD_c1"), row + tap_psd)

    cell.box("NWell.drawing", -well_overlap, -half_tap - well_overlap, width + well_overlap,
             row - NWELL_BOTTOM)
    cell.box("NWell.drawing", -well_overlap, row + NWELL_BOTTOM, width + well_overlap,
             height + half_tap + well_overlap)
    cell.box("prBoundary.boundary", 0, 0, width, height)


def tap_width(rules):
    return rules.nm("Cnt_a") + 2 * rules.nm("Cnt_c")


def tap_implant_half(rules, edges):
    """Half width of a tap's implant, wide enough for pSD.a and pSD.k."""
    height = edges.activ_top - edges.activ_bottom + 2 * rules.nm("pSD_c1")
    width = max(rules.nm("pSD_a"), -(-rules.nm("pSD_k") // height),
                tap_width(rules) + 2 * rules.nm("pSD_c1"))
    return -(-(width // 2) // 5) * 5


class Island:
    """One isolated p-well whose isolated Activ spans `inner` nm from x = `left` + activ_inset."""

    def __init__(self, cell, left, inner, edges=None):
        self.cell = cell
        self.frame = edges or single_frame(cell.rules, cell.height)
        f = self.frame
        self.nbulay = db.Box(left, f.nbulay_bottom, left + 2 * f.activ_inset + inner, f.nbulay_top)
        if self.nbulay.left < f.side or self.nbulay.right > cell.width - f.side:
            raise LayoutError(f"{cell.name}: the island needs {f.side} nm from each cell edge")
        self.hole = db.Box(left + f.ring, f.hole_bottom, self.nbulay.right - f.ring, f.hole_top)
        self.activ_left = left + f.activ_inset
        self.activ_right = self.activ_left + inner

    @staticmethod
    def width(edges, inner):
        return 2 * edges.side + 2 * edges.activ_inset + inner

    def draw_wells(self):
        """nBuLay, the NWell ring round the hole, and no PMOS implant over the island."""
        cell = self.cell
        cell.box("nBuLay.drawing", *self._coords(self.nbulay))

        nwell = cell.region("NWell.drawing")
        nwell.insert(self.nbulay)
        self._replace("NWell.drawing", (nwell.merged() - db.Region(self.hole)).merged())
        self._replace("pSD.drawing", cell.region("pSD.drawing") - db.Region(self.nbulay))

    def cut_substrate_tap(self, y):
        """Substrate tap under the VSS rail at y stops NBL.f short of the island."""
        cell = self.cell
        r = cell.rules
        half_tap = r.nm("Cnt_a") // 2 + r.nm("Cnt_c")
        gap = r.nm("NBL_f")
        cut = db.Box(self.nbulay.left - gap, y - half_tap, self.nbulay.right + gap, y + half_tap)
        activ = cell.region("Activ.drawing")
        tap = activ & db.Region(db.Box(0, y - half_tap, cell.width, y + half_tap))
        self._replace("Activ.drawing", (activ - db.Region(cut)).merged())
        left = tap - db.Region(cut)

        contacts = cell.region("Cont.drawing")
        inside = left.sized(-r.nm("Cnt_c"))
        kept = contacts.not_interacting(tap) + contacts.interacting(tap).inside(inside)
        self._replace("Cont.drawing", kept)

        # each piece of implant left at the cell's sides grows towards the island to keep pSD.k
        implant = cell.region("pSD.drawing")
        band = db.Region(db.Box(-r.nm("pSD_c1") - 1, y - half_tap - r.nm("pSD_c1"),
                                cell.width + r.nm("pSD_c1") + 1, y + half_tap + r.nm("pSD_c1")))
        pieces = db.Region()
        for piece in left.sized(r.nm("pSD_c1")).each():
            box = piece.bbox()
            width = max(box.width(), -(-r.nm("pSD_k") // box.height() // 5) * 5)
            if box.center().x < self.nbulay.center().x:
                pieces.insert(db.Box(box.left, box.bottom, box.left + width, box.top))
            else:
                pieces.insert(db.Box(box.right - width, box.bottom, box.right, box.top))
        self._replace("pSD.drawing", (implant - band) + pieces)

    def draw_tap(self, x, metal2_bottom, metal2_top, label="VBN"):
        """P+ tap in the isolated Activ band at x, up through Via1 to a Metal2 bar with the bias pin."""
        cell = self.cell
        r = cell.rules
        f = self.frame
        cont = r.nm("Cnt_a")
        activ = (x, f.activ_bottom, x + tap_width(r), f.activ_top)
        if activ[0] < self.activ_left or activ[2] > self.activ_right:
            raise LayoutError(f"{cell.name}: the tap leaves the island's Activ span")
        cell.box("Activ.drawing", *activ)

        middle = (activ[0] + activ[2]) // 2
        half = tap_implant_half(r, f)
        cell.box("pSD.drawing", middle - half, f.activ_bottom - r.nm("pSD_c1"),
                 middle + half, f.activ_top + r.nm("pSD_c1"))

        # contacts up the band
        y = (f.activ_bottom + f.activ_top) // 2
        cx = middle - cont // 2
        pitch = cont + r.nm("Cnt_b")
        count = max(1, (f.activ_top - f.activ_bottom - 2 * r.nm("Cnt_c") + r.nm("Cnt_b")) // pitch)
        first = y - (count * cont + (count - 1) * r.nm("Cnt_b")) // 2
        for index in range(count):
            low = first + index * pitch
            cell.box("Cont.drawing", cx, low, cx + cont, low + cont)

        # Metal1 over the contacts, wide enough for Via1
        via = r.nm("V1_a")
        m1_half = max(cont // 2, via // 2 + r.nm("V1_c"))
        m1 = (middle - m1_half, f.activ_bottom, middle + m1_half, f.activ_top)
        cell.box("Metal1.drawing", *m1)
        vy = y - via // 2
        cell.box("Via1.drawing", middle - via // 2, vy, middle + via // 2, vy + via)

        # Metal2 bar with the pin
        m2_half = max(r.nm("M2_a"), via + 2 * r.nm("V1_c")) // 2
        bar = (middle - m2_half, metal2_bottom, middle + m2_half, metal2_top)
        if bar[1] > vy - r.nm("V1_c1") or bar[3] < vy + via + r.nm("V1_c1"):
            raise LayoutError(f"{cell.name}: the {label} bar does not cover its via")
        cell.box("Metal2.drawing", *bar)
        cell.pin(label, "Metal2", [bar])
        return m1, bar

    def _replace(self, layer, region):
        shapes = self.cell.cell.shapes(self.cell.layer(layer))
        shapes.clear()
        shapes.insert(region)

    @staticmethod
    def _coords(box):
        return box.left, box.bottom, box.right, box.top
