"""Isolated p-wells, bias ports and the nets that join them, for the isolation and bias decks."""

from dataclasses import dataclass, field

import klayout.db as db

from cusp.decks import devices
from cusp.decks.devices import DeckError

SUPPLIES = ("VDD", "VSS")
PIN_LAYERS = (("metal1", "metal1_con"), ("metal2", "metal2_con"))


def inside_point(polygon):
    """A point inside a polygon: the mean corner of its first trapezoid."""
    piece = polygon.decompose_trapezoids()[0]
    points = list(piece.each_point())
    return db.Point(sum(point.x for point in points) // len(points),
                    sum(point.y for point in points) // len(points))


def where(box):
    centre = box.center()
    return f"({centre.x / 1000:g}, {centre.y / 1000:g}) um"


def marker(point, half=100):
    return db.Box(point.x - half, point.y - half, point.x + half, point.y + half)


@dataclass(frozen=True)
class Label:
    text: str
    layer: str
    point: db.Point
    net: tuple


class Nets:
    """Conductor nets of one cell, found by probing a derived layer at a point."""

    def __init__(self, extraction):
        self.l2n, self.regions, texts = devices.connectivity(extraction)
        self.labels = []
        for layer, conductor in PIN_LAYERS:
            for text in texts[f"{layer}_text"].each():
                point = db.Point(text.trans.disp.x, text.trans.disp.y)
                self.labels.append(Label(text.string, layer, point, self.at(conductor, point)))

    def at(self, region, point):
        net = self.l2n.probe_net(self.regions[region], point)
        if net is None:
            return None
        return (net.circuit().name, net.cluster_id)

    def names(self, net):
        """Label texts on a net, upper case."""
        return {label.text.upper() for label in self.labels if net is not None and label.net == net}

    def carrying(self, name):
        """Nets that carry a label of this name."""
        return {label.net for label in self.labels
                if label.net is not None and label.text.upper() == name}


@dataclass
class Well:
    region: db.Region
    hole: db.Region
    box: db.Box
    net: tuple = None
    tapped: bool = False

    def __str__(self):
        return f"isolated p-well at {where(self.box)}"


@dataclass
class Isolated:
    """An NMOS whose schematic bulk is not VSS, with the layout device it paired with."""

    name: str
    bulk: str
    mos: devices.Mos


@dataclass
class Survey:
    extraction: devices.Extraction
    matched: dict
    pins: set
    bulks: dict
    wells: list = field(default_factory=list)
    isolated: list = field(default_factory=list)
    ports: list = field(default_factory=list)
    nets: Nets = None

    def layout_names(self, mos):
        """Schematic names of a layout device, or its layout name where it paired with none."""
        names = sorted(name for name, paired in self.matched.items() if paired.name == mos.name)
        return names or [f"layout device {mos.name}"]

    def bulk_net(self, mos):
        well = "pwell" if "nmos" in mos.kind else "nwell"
        gate = mos.finger_gates[0] if mos.finger_gates else mos.gate
        return self.nets.at(well, gate.center())


def _schematic(schematic, cell):
    """Pin names and the bulk of every MOS device (folded members named one by one)."""
    circuit = schematic.circuit_by_name(cell)
    if circuit is None:
        raise DeckError(f"schematic has no subcircuit {cell}")
    pins = {circuit.net_for_pin(pin).name.upper() for pin in circuit.each_pin()
            if circuit.net_for_pin(pin) is not None}
    bulks = {}
    for device in circuit.each_device():
        kind = device.device_class().name.lower()
        net = device.net_for_terminal("B")
        if kind not in devices.MOS_KINDS or net is None:
            continue
        names = (device.property(devices.MEMBERS) or device.name).split()
        for name in names:
            bulks[name] = (kind, net.name.upper())
    return pins, bulks


def survey(extraction, schematic, cell, matched):
    """Wells, isolated devices and bias ports of one cell.

    A bias port is a schematic pin, other than VDD and VSS, that is the bulk of an NMOS or
    whose layout net reaches an isolated p-well through a tap. matched maps schematic device
    names to Mos, and may be None for a cell that has neither.
    """
    pins, bulks = _schematic(schematic, cell)
    result = Survey(extraction, matched or {}, pins, bulks)
    regions = extraction.regions

    for polygon in regions["iso_pwell"].each():
        region = db.Region(polygon)
        hole = regions["nwell_holes"].interacting(region)
        result.wells.append(Well(region, hole, polygon.bbox()))

    for name, (kind, bulk) in sorted(bulks.items()):
        if "nmos" not in kind or bulk == "VSS":
            continue
        if matched is None or name not in matched:
            raise DeckError(f"{cell}: {name} paired with no layout device")
        result.isolated.append(Isolated(name, bulk, matched[name]))

    ports = {bulk for kind, bulk in bulks.values()
             if "nmos" in kind and bulk in pins and bulk not in SUPPLIES}
    if result.wells or ports:
        result.nets = Nets(extraction)
        for well in result.wells:
            taps = regions["ptap"] & well.region
            well.tapped = not taps.is_empty()
            well.net = result.nets.at("pwell", inside_point(next(well.region.each())))
            if well.tapped:
                ports |= {name for name in result.nets.names(well.net)
                          if name in pins and name not in SUPPLIES}
    result.ports = sorted(ports)
    return result
