"""Isolation and bias deck cases: python3 tests/cases/isolation/isolation_case.py CASE FOLDER."""

import argparse
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import klayout.db as db

CELL = "case"
ACTIV, GATPOLY, CONT, PSD = (1, 0), (5, 0), (6, 0), (14, 0)
NWELL, NBULAY = (31, 0), (32, 0)
METAL1, METAL1_PIN, METAL1_TEXT = (8, 0), (8, 2), (8, 25)
VIA1, METAL2, METAL2_PIN, METAL2_TEXT = (19, 0), (10, 0), (10, 2), (10, 25)

# kit values of nmosi.b, nmosi.c, nmosi.d, M1.b and the grid (held to the rule table by the tests)
ENCLOSURE, SPACE, RING, METAL1_SPACE, GRID = 1240, 390, 620, 180, 5

# row and island, as the isolated-well tap draws them
ROW, RAIL = 3780, 440
NBULAY_BOTTOM = 820
HOLE_BOTTOM, HOLE_TOP = 1670, 2980
BAND_BOTTOM, BAND_TOP = 2060, 2540
NWELL_ROW = 1750

# one isolated NMOS, W 0.48 um by L 0.13 um, with a contact on either side of its gate
WIDTH, LENGTH = BAND_TOP - BAND_BOTTOM, 130
CONTACT, CONTACT_IN_ACTIV, CONTACT_TO_GATE = 160, 70, 110
SIDE = CONTACT_IN_ACTIV + CONTACT + CONTACT_TO_GATE
DEVICE = SIDE + LENGTH + SIDE
TAP, TAP_GAP = 300, 500
SPAN = TAP + TAP_GAP + DEVICE
MARGIN = 1000
ISLAND_GAP = 2000


@dataclass(frozen=True)
class Island:
    port: str = "VBN"            # label on the tap's pin, None for none
    device: str = "XN1"          # isolated NMOS, None for a tap alone
    tap: bool = True
    enclosure: tuple = (1300, 1300)   # nBuLay beyond the isolated Activ, left and right
    space: tuple = (450, 450)         # NWell hole beyond the isolated Activ, left and right
    pin: str = "metal2"          # or "metal1", a strip down towards VSS
    pin_gap: int = 400           # Metal1 pin strip to the VSS rail, 0 touches it
    label_shift: int = 0         # the pin label this far right of its pin
    gap: str = None              # "nwell" or "nbulay": a one-step cut through the ring
    strap_to_vss: bool = False   # the tap's Metal1 runs down onto the VSS rail


@dataclass(frozen=True)
class Case:
    islands: tuple = (Island(),)
    substrate_device: str = None      # an NMOS drawn outside every island
    joined_pins: bool = False         # Metal2 wire from the first island's pin to the second's


def island(**fields):
    return Case(islands=(Island(**fields),))


def ring_sides(left, right):
    """Ring widths left and right, with the hole still at least SPACE from the Activ."""
    return island(enclosure=(left + 680, right + 680), space=(680, 680))


def ring_gap(layer):
    # The hole reaches far to the left, so the cut under its far end stays more than
    # ENCLOSURE from the isolated Activ and only the ring fails.
    return island(gap=layer, enclosure=(2200, 1300), space=(1500, 450))


TWO = (Island(), Island(port="VBP", device="XN2"))

CASES = {
    "isolated": island(),
    "tap_only": island(device=None),
    "two_islands": Case(islands=TWO),
    # nmosi.b, nBuLay beyond the isolated Activ in x
    "enclosure_left_at_limit": island(enclosure=(ENCLOSURE, 1300)),
    "enclosure_left_step_short": island(enclosure=(ENCLOSURE - GRID, 1300)),
    "enclosure_right_at_limit": island(enclosure=(1300, ENCLOSURE)),
    "enclosure_right_step_short": island(enclosure=(1300, ENCLOSURE - GRID)),
    "enclosure_both_short_left_least": island(enclosure=(ENCLOSURE - 2 * GRID, ENCLOSURE - GRID)),
    "enclosure_both_short_right_least": island(enclosure=(ENCLOSURE - GRID, ENCLOSURE - 2 * GRID)),
    # nmosi.c, NWell hole edge to the isolated Activ
    "space_left_at_limit": island(space=(SPACE, 450)),
    "space_left_step_short": island(space=(SPACE - GRID, 450)),
    "space_right_at_limit": island(space=(450, SPACE)),
    "space_right_step_short": island(space=(450, SPACE - GRID)),
    "space_both_short_left_least": island(space=(SPACE - 2 * GRID, SPACE - GRID)),
    "space_both_short_right_least": island(space=(SPACE - GRID, SPACE - 2 * GRID)),
    # nmosi.d, NWell and nBuLay ring width, the narrow side on either hand
    "ring_left_at_limit": ring_sides(RING, 650),
    "ring_left_step_short": ring_sides(RING - GRID, 650),
    "ring_right_at_limit": ring_sides(650, RING),
    "ring_right_step_short": ring_sides(650, RING - GRID),
    "ring_both_short_left_least": ring_sides(RING - 2 * GRID, RING - GRID),
    "ring_both_short_right_least": ring_sides(RING - GRID, RING - 2 * GRID),
    "ring_nwell_gap": ring_gap("nwell"),
    "ring_nbulay_gap": ring_gap("nbulay"),
    "device_in_substrate": Case(islands=(Island(device=None),), substrate_device="XN1"),
    # taps
    "untapped": island(tap=False),
    "two_islands_one_tap": Case(islands=(Island(), Island(device="XN2", tap=False, port=None))),
    # bias pin on Metal1, M1.b from the VSS rail
    "pin_metal1_at_limit": island(pin="metal1", pin_gap=METAL1_SPACE),
    "pin_metal1_step_short": island(pin="metal1", pin_gap=METAL1_SPACE - GRID),
    "pin_metal1_on_rail": island(pin="metal1", pin_gap=0),
    "pin_off_metal2": island(label_shift=600),
    # bias nets
    "tap_unlabelled": island(port=None),
    "bias_on_vss": island(strap_to_vss=True),
    "bias_on_bias": Case(islands=TWO, joined_pins=True),
}


class Drawing:
    def __init__(self):
        self.shapes = []

    def box(self, layer, left, bottom, right, top):
        self.shapes.append((layer, db.Box(left, bottom, right, top)))

    def text(self, layer, string, x, y):
        self.shapes.append((layer, db.Text(string, db.Trans(db.Point(x, y)))))

    def contact(self, x, y):
        half = CONTACT // 2
        self.box(CONT, x - half, y - half, x + half, y + half)
        self.box(METAL1, x - half - 50, y - half - 50, x + half + 50, y + half + 50)


def _nmos(drawing, name, left, bottom=BAND_BOTTOM):
    """An NMOS from x = left and y = bottom, its nets labelled after its number."""
    number = name[2:]
    middle = bottom + WIDTH // 2
    drawing.box(ACTIV, left, bottom, left + DEVICE, bottom + WIDTH)

    # gate, out through the hole's top to a contact above the ring
    gate = left + SIDE
    pad = bottom + WIDTH + 460
    drawing.box(GATPOLY, gate, bottom - 180, gate + LENGTH, pad)
    centre = gate + LENGTH // 2
    drawing.box(GATPOLY, centre - 150, pad, centre + 150, pad + 300)
    drawing.contact(centre, pad + 150)
    drawing.text(METAL1_TEXT, f"g{number}", centre, pad + 150)

    source = left + CONTACT_IN_ACTIV + CONTACT // 2
    drain = gate + LENGTH + CONTACT_TO_GATE + CONTACT // 2
    drawing.contact(source, middle)
    drawing.contact(drain, middle)
    drawing.text(METAL1_TEXT, f"s{number}", source, middle)
    drawing.text(METAL1_TEXT, f"d{number}", drain, middle)


def _island(drawing, spec, left, nwell, nbulay):
    """Draw one island from the nBuLay's left edge.

    Returns the NWell and nBuLay cuts, the pin point and the island's right edge.
    """
    enclosure_left, enclosure_right = spec.enclosure
    space_left, space_right = spec.space
    activ_left = left + enclosure_left
    activ_right = activ_left + SPAN
    right = activ_right + enclosure_right

    nbulay.insert(db.Box(left, NBULAY_BOTTOM, right, ROW))
    nwell.insert(db.Box(left, NBULAY_BOTTOM, right, ROW))
    hole = db.Box(activ_left - space_left, HOLE_BOTTOM, activ_right + space_right, HOLE_TOP)

    # a cut one grid step wide from the hole's lower edge out through the ring
    cut = db.Box(hole.left + 100, 0, hole.left + 100 + GRID, HOLE_BOTTOM)
    holes = [hole] + ([cut] if spec.gap == "nwell" else [])
    nbulay_cuts = [cut] if spec.gap == "nbulay" else []

    # P+ tap with its pin
    middle = (BAND_BOTTOM + BAND_TOP) // 2
    tap = activ_left + TAP // 2
    pin = db.Point(tap, middle)
    if spec.tap:
        drawing.box(ACTIV, activ_left, BAND_BOTTOM, activ_left + TAP, BAND_TOP)
        drawing.box(PSD, activ_left - 100, BAND_BOTTOM - 100,
                    activ_left + TAP + 100, BAND_TOP + 100)
        drawing.contact(tap, middle)
    if spec.pin == "metal2":
        if spec.tap:
            drawing.box(VIA1, tap - 95, middle - 95, tap + 95, middle + 95)
        for layer in (METAL2, METAL2_PIN):
            drawing.box(layer, tap - 200, middle - 200, tap + 200, middle + 200)
        if spec.port:
            drawing.text(METAL2_TEXT, spec.port, tap + spec.label_shift, middle)
    else:
        bottom = RAIL // 2 + spec.pin_gap
        for layer in (METAL1, METAL1_PIN):
            drawing.box(layer, tap - 130, bottom, tap + 130, middle + 130)
        pin = db.Point(tap, (bottom + middle) // 2)
        if spec.port:
            drawing.text(METAL1_TEXT, spec.port, pin.x, pin.y)
    if spec.strap_to_vss:
        drawing.box(METAL1, tap - 130, 0, tap + 130, middle)

    if spec.device:
        _nmos(drawing, spec.device, activ_right - DEVICE)
    return holes, nbulay_cuts, pin, right


def write(name, folder):
    spec = CASES[name]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    drawing = Drawing()
    nwell, nbulay = db.Region(), db.Region()

    holes, cuts, pins, x = [], [], [], MARGIN
    for island_spec in spec.islands:
        island_holes, island_cuts, pin, right = _island(drawing, island_spec, x, nwell, nbulay)
        holes += island_holes
        cuts += island_cuts
        pins.append(pin)
        x = right + ISLAND_GAP
    if spec.substrate_device:
        # below the row's NWell, on the substrate
        _nmos(drawing, spec.substrate_device, x, bottom=600)
        x += DEVICE + ISLAND_GAP
    width = x - ISLAND_GAP + MARGIN
    if spec.joined_pins:
        first, second = pins[:2]
        drawing.box(METAL2, first.x - 200, first.y - 200, second.x + 200, second.y + 200)

    # NWell over every island and the row's upper part, less the holes
    nwell.insert(db.Box(0, NWELL_ROW, width, ROW + 320))
    for hole in holes:
        nwell -= db.Region(hole)
    for cut in cuts:
        nbulay -= db.Region(cut)

    # rails, the substrate tap under VSS and the NWell tap under VDD
    for net, y in (("VSS", 0), ("VDD", ROW)):
        for layer in (METAL1, METAL1_PIN):
            drawing.box(layer, 0, y - RAIL // 2, width, y + RAIL // 2)
        drawing.text(METAL1_TEXT, net, MARGIN // 2, y)
        drawing.box(ACTIV, MARGIN // 2 - 150, y - 150, MARGIN // 2 + 150, y + 150)
        drawing.contact(MARGIN // 2, y)
    drawing.box(PSD, MARGIN // 2 - 250, -250, MARGIN // 2 + 250, 250)

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)
    for layer, shape in drawing.shapes:
        top.shapes(layout.layer(*layer)).insert(shape)
    top.shapes(layout.layer(*NWELL)).insert(nwell)
    top.shapes(layout.layer(*NBULAY)).insert(nbulay)
    layout.write(str(folder / f"{CELL}.gds"))
    (folder / f"{CELL}.spice").write_text(schematic(name))
    return folder / f"{CELL}.gds", folder / f"{CELL}.spice"


def schematic(name):
    spec = CASES[name]
    devices = [(island_spec.device, island_spec.port) for island_spec in spec.islands
               if island_spec.device]
    if spec.substrate_device:
        devices.append((spec.substrate_device, spec.islands[0].port))
    # a device in an island without a pin label still has VBN as its bulk
    bulks = {device: port or "VBN" for device, port in devices}

    ports = [f"{net}{device[2:]}" for device, _ in devices for net in "dgs"]
    ports += sorted({port for port in bulks.values()} |
                    {island_spec.port for island_spec in spec.islands if island_spec.port})
    lines = [f"* isolation deck case {name}", f".subckt {CELL} {' '.join(ports)} VDD VSS"]
    for device, _ in devices:
        number = device[2:]
        lines.append(f"{device} d{number} g{number} s{number} {bulks[device]} sg13_lv_nmos "
                     f"w={WIDTH / 1000:g}u l={LENGTH / 1000:g}u ng=1 m=1")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("case", choices=sorted(CASES))
    parser.add_argument("folder", type=Path)
    arguments = parser.parse_args(argv)
    for path in write(arguments.case, arguments.folder):
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
