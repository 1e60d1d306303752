"""Track router for one stack: Metal1 up and down the columns, Metal2 along tracks.

Every net that spans more than one column gets one Metal2 track. Each of its
columns drops a via on that track and runs Metal1 from its contacts or gate pad
to the via. Tracks are chosen by depth-first search; every candidate shape is
held to the spacing rules against what is already drawn, so the result is
clean by construction on Metal1, Via1 and Metal2.
"""

import math

import klayout.db as db
from dataclasses import dataclass

from cusp.layout.row import LayoutError
from cusp.layout.stack import SUPPLY


@dataclass(frozen=True)
class Shape:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int
    net: str
    wide: bool = False

    def distance(self, other):
        dx = max(other.x0 - self.x1, self.x0 - other.x1, 0)
        dy = max(other.y0 - self.y1, self.y0 - other.y1, 0)
        return math.hypot(dx, dy)

    def touches(self, other):
        return (self.x0 <= other.x1 and other.x0 <= self.x1
                and self.y0 <= other.y1 and other.y0 <= self.y1)


class Shapes:
    def __init__(self, geometry):
        self.geometry = geometry
        self.items = []

    def space(self, a, b):
        g = self.geometry
        if a.layer == "M1":
            return g.m1_wide_space if (a.wide or b.wide) else g.m1_space
        if a.layer == "M2":
            return g.m2_space
        return g.via_space

    def conflicts(self, shape, extra=()):
        for other in list(self.items) + list(extra):
            if other.layer != shape.layer or other is shape:
                continue
            if shape.layer == "V1":
                if shape.distance(other) < self.space(shape, other):
                    return other
                continue
            # shapes of one net are joined by its own wires, so only other nets count
            if other.net != shape.net:
                if shape.touches(other) or shape.distance(other) < self.space(shape, other):
                    return other
        return None

    def add(self, shape):
        self.items.append(shape)


@dataclass
class Pin:
    net: str
    x: int
    kind: str          # "sd" contact stack, "gate" gate column
    low: int = 0       # contact stack span, Metal1 included
    high: int = 0
    rows: tuple = ()   # poly contact rows a gate pin may use
    column: object = None


def _merged_area(shapes):
    region = db.Region()
    for s in shapes:
        region.insert(db.Box(s.x0, s.y0, s.x1, s.y1))
    return region.merged().area()


class Router:
    def __init__(self, stack):
        self.stack = stack
        self.cell = stack.cell
        self.geometry = stack.geometry
        self.shapes = Shapes(self.geometry)
        self.pins = {}
        self.pads = {}           # gate column -> {row letter: net}
        self.routes = {}         # net -> track y
        self._collect()

    # pins and fixed metal

    def _collect(self):
        g = self.geometry
        stack = self.stack
        width = self.cell.width
        height = self.cell.height
        half = self.cell.rail // 2
        self.shapes.add(Shape("M1", 0, -half, width, half, "VSS", True))
        self.shapes.add(Shape("M1", 0, height - half, width, height + half, "VDD", True))

        for column in stack.columns[0::2]:
            stubs = {}
            for row, (low, high) in column.contacts.items():
                net = column.nets[row]
                low, high = low - g.m1_end, high + g.m1_end
                if net == SUPPLY[row]:
                    if row == "n":
                        low = 0
                    else:
                        high = height
                elif net in SUPPLY.values():
                    raise LayoutError(f"{self.cell.name}: {net} on the {row} row "
                                      f"at x={column.x}")
                stubs[row] = (net, low, high)
            if "n" in stubs and "p" in stubs and stubs["n"][0] == stubs["p"][0]:
                net = stubs["n"][0]
                stubs = {"np": (net, stubs["n"][1], stubs["p"][2])}
            for net, low, high in stubs.values():
                self._wire(column.x, low, high, net, fixed=True)
                if net not in SUPPLY.values():
                    self.pins.setdefault(net, []).append(
                        Pin(net, column.x, "sd", low, high, column=column))

        for column in stack.columns[1::2]:
            devices = column.devices
            if not devices:
                continue
            if "n" in devices and "p" in devices and devices["n"].gate != devices["p"].gate:
                self.pads[id(column)] = {"a": devices["n"].gate, "b": devices["p"].gate}
                for letter, net in (("a", devices["n"].gate), ("b", devices["p"].gate)):
                    pin = Pin(net, column.x, "gate", rows=(letter,), column=column)
                    self.pins.setdefault(net, []).append(pin)
                    for shape in self._pad_shapes(pin, letter):
                        self.shapes.add(shape)
            else:
                net = next(iter(devices.values())).gate
                rows = ("a", "b") if len(devices) == 2 else (("a",) if "n" in devices else ("b",))
                self.pins.setdefault(net, []).append(
                    Pin(net, column.x, "gate", rows=rows, column=column))

        for net, pins in self.pins.items():
            if net in SUPPLY.values():
                raise LayoutError(f"{self.cell.name}: a gate is tied to {net}")

    def _wire(self, x, low, high, net, fixed=False):
        half = self.geometry.m1_width // 2
        shape = Shape("M1", x - half, low, x + half, high, net)
        if fixed:
            clash = self.shapes.conflicts(shape)
            if clash:
                raise LayoutError(f"{self.cell.name}: contact metal of {net} at x={x} "
                                  f"meets {clash.net}")
            self.shapes.add(shape)
        return shape

    # candidate routes

    def _row_y(self, letter):
        return self.geometry.row_a if letter == "a" else self.geometry.row_b

    def _pad_shapes(self, pin, letter):
        g = self.geometry
        y = self._row_y(letter)
        half = g.cont // 2
        return [Shape("M1", pin.x - half, y - half - g.m1_end, pin.x + half, y + half + g.m1_end,
                      pin.net)]

    def _column_shapes(self, pin, tracks):
        """Metal1 from a pin to its vias on the given tracks, and the vias."""
        g = self.geometry
        shapes = []
        if pin.kind == "gate":
            centre = sum(tracks) / len(tracks) if tracks else 0
            letter = min(pin.rows, key=lambda r: abs(self._row_y(r) - centre))
            shapes += self._pad_shapes(pin, letter)
            low = high = self._row_y(letter)
        else:
            low, high = pin.low, pin.high
            letter = None
        if tracks:
            low = min([low] + [t - g.via_pad_height // 2 for t in tracks])
            high = max([high] + [t + g.via_pad_height // 2 for t in tracks])
            shapes.append(self._wire(pin.x, low, high, pin.net))
            pad_half = g.via_pad_width // 2
            for track in tracks:
                shapes.append(Shape("M1", pin.x - pad_half, track - g.via_pad_height // 2,
                                    pin.x + pad_half, track + g.via_pad_height // 2, pin.net))
                shapes.append(Shape("V1", pin.x - g.via // 2, track - g.via // 2,
                                    pin.x + g.via // 2, track + g.via // 2, pin.net))
        return shapes, letter

    def _candidate(self, net, plan):
        """Shapes for a plan: each pin with the tracks it drops vias on."""
        g = self.geometry
        shapes = []
        letters = {}
        on_track = {}
        for pin, tracks in plan:
            column_shapes, letter = self._column_shapes(pin, tracks)
            shapes += column_shapes
            if letter:
                letters[id(pin.column)] = letter
            for track in tracks:
                on_track.setdefault(track, []).append(pin.x)
        reach = g.via // 2 + g.via_in_m2_end
        shortest = -(-g.m2_area // g.m2_width)
        for track, xs in on_track.items():
            low, high = min(xs) - reach, max(xs) + reach
            if high - low < shortest:
                grow = -(-((shortest - (high - low) + 1) // 2) // 5) * 5
                low, high = low - grow, high + grow
            shapes.append(Shape("M2", low, track - g.m2_width // 2, high,
                                track + g.m2_width // 2, net))
        return shapes, letters

    def _reaches(self, pin, track):
        shapes, _ = self._column_shapes(pin, [track])
        return self._fits(shapes)

    def _plans(self, net):
        pins = self.pins[net]
        if len({pin.x for pin in pins}) == 1:
            yield [(pin, []) for pin in pins]
            return
        tracks = self._ordered_tracks(net)
        reach = {id(pin): {t for t in tracks if self._reaches(pin, t)} for pin in pins}
        for track in tracks:
            if all(track in reach[id(pin)] for pin in pins):
                yield [(pin, [track]) for pin in pins]

        # two tracks joined at one column
        pairs = [(a, b) for a in tracks for b in tracks if a < b]
        pairs.sort(key=lambda pair: (pair[1] - pair[0], tracks.index(pair[0]) + tracks.index(pair[1])))
        for first, second in pairs:
            both = [pin for pin in pins if {first, second} <= reach[id(pin)]]
            if any(not ({first, second} & reach[id(pin)]) for pin in pins):
                continue
            for joint in both:
                plan = [(joint, [first, second])]
                forced = {first: [], second: []}
                free = []
                for pin in pins:
                    if pin is joint:
                        continue
                    options = {first, second} & reach[id(pin)]
                    if len(options) == 1:
                        track = options.pop()
                        forced[track].append(pin.x)
                        plan.append((pin, [track]))
                    else:
                        free.append(pin)
                for pin in free:
                    def cost(track):
                        xs = forced[track] + [joint.x]
                        return max(abs(pin.x - x) for x in xs)
                    track = min((first, second), key=cost)
                    forced[track].append(pin.x)
                    plan.append((pin, [track]))
                if forced[first] and forced[second]:
                    yield plan

    def _fits(self, shapes):
        placed = []
        for shape in shapes:
            if self.shapes.conflicts(shape, placed):
                return False
            placed.append(shape)
        return True

    # search

    def route(self):
        nets = sorted(self.pins, key=lambda n: -self._span(n))
        if not self._search(nets, 0):
            raise LayoutError(f"{self.cell.name}: no track assignment found "
                              f"(last net tried: {self.failed})")
        return self.routes

    def _span(self, net):
        xs = [pin.x for pin in self.pins[net]]
        return max(xs) - min(xs)

    def _search(self, nets, index):
        if index == len(nets):
            return True
        net = nets[index]
        for plan in self._plans(net):
            shapes, letters = self._candidate(net, plan)
            if not self._fits(shapes):
                continue
            mark = len(self.shapes.items)
            for shape in shapes:
                self.shapes.add(shape)
            self.routes[net] = (plan, letters)
            if self._search(nets, index + 1):
                return True
            del self.shapes.items[mark:]
            del self.routes[net]
        self.failed = net
        return False

    def _ordered_tracks(self, net):
        ys = []
        for pin in self.pins[net]:
            if pin.kind == "sd":
                ys.append((pin.low + pin.high) / 2)
            else:
                ys.append(sum(self._row_y(r) for r in pin.rows) / len(pin.rows))
        mean = sum(ys) / len(ys)
        return sorted(self.geometry.tracks, key=lambda t: abs(t - mean))

    # finishing

    def _column(self, net, x):
        return [s for s in self.shapes.items
                if s.layer == "M1" and s.net == net and not s.wide and (s.x0 + s.x1) // 2 == x]

    def _grow(self, net, x, extra, why):
        """Lengthen the Metal1 of a net at column x by extra, split between up and down."""
        g = self.geometry
        shapes = self._column(net, x)
        low = min(s.y0 for s in shapes)
        high = max(s.y1 for s in shapes)
        extra = -(-extra // 5) * 5
        for step in range(0, extra // 2 + 5, 5):
            for down in (step, extra - step):
                shape = Shape("M1", x - g.m1_width // 2, low - down, x + g.m1_width // 2,
                              high + extra - down, net)
                if not self.shapes.conflicts(shape):
                    self.shapes.add(shape)
                    return
        raise LayoutError(f"{self.cell.name}: Metal1 of {net} at x={x} {why} and cannot grow")

    def min_area(self):
        """Grow short Metal1 columns up or down until they meet M1.d."""
        g = self.geometry
        columns = {(s.net, (s.x0 + s.x1) // 2) for s in self.shapes.items
                   if s.layer == "M1" and not s.wide and s.net not in SUPPLY.values()}
        for net, x in sorted(columns):
            area = _merged_area(self._column(net, x))
            if area < g.m1_area:
                self._grow(net, x, -(-(g.m1_area - area) // g.m1_width) + 5,
                           "is below the minimum area")

    def lengthen(self, net, length):
        """Give a one-column net a Metal1 bar of at least the given length."""
        xs = {(s.x0 + s.x1) // 2 for s in self.shapes.items if s.net == net and s.layer == "M1"}
        if len(xs) != 1:
            return
        x = xs.pop()
        shapes = self._column(net, x)
        span = max(s.y1 for s in shapes) - min(s.y0 for s in shapes)
        if span < length:
            self._grow(net, x, length - span, f"is shorter than {length} nm")

    def draw(self):
        layers = {"M1": "Metal1.drawing", "M2": "Metal2.drawing", "V1": "Via1.drawing"}
        for shape in self.shapes.items:
            if shape.wide:
                continue
            self.cell.box(layers[shape.layer], shape.x0, shape.y0, shape.x1, shape.y1)

        for column in self.stack.columns[1::2]:
            if not column.devices:
                continue
            pads = dict(self.pads.get(id(column), {}))
            if not pads:
                net = next(iter(column.devices.values())).gate
                letter = None
                if net in self.routes:
                    letter = self.routes[net][1].get(id(column))
                if letter is None:
                    letter = "a" if "n" in column.devices else "b"
                pads = {letter: net}
            self.stack.gate_poly(column, pads)

    def metal(self, net, layer="M1"):
        return [(s.x0, s.y0, s.x1, s.y1) for s in self.shapes.items
                if s.net == net and s.layer == layer and not s.wide]
