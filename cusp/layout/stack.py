"""Single-row MOS placement: a PMOS and an NMOS diffusion row on shared columns.

A cell is given as a list of gate columns, each naming the PMOS and the NMOS
device drawn there (or None). Contact columns sit between gate columns, and the
nets on them follow from the devices on either side, so a column list that does
not fit the schematic fails here rather than in LVS.
"""

from dataclasses import dataclass, field

from cusp.layout.row import NWELL_BOTTOM, LayoutError

NMOS_TOP = 1220
SUPPLY = {"n": "VSS", "p": "VDD"}
# a gap in both rows wide enough for a Metal1 wire to pass between the diffusions
PASS = "pass"


@dataclass
class Column:
    x: int
    kind: str                      # "c" contact, "g" gate
    devices: dict = field(default_factory=dict)   # row -> Device at a gate column
    nets: dict = field(default_factory=dict)      # row -> net at a contact column
    contacts: dict = field(default_factory=dict)  # row -> contact centres (y)
    width: dict = field(default_factory=dict)     # row -> diffusion height
    free: bool = False                            # a routing column in a gap


class Geometry:
    """Vertical plan of the row, derived from the rule table."""

    def __init__(self, rules):
        r = rules
        height = r.nm("site_height")
        rail = r.nm("rail_width")
        self.cont = r.nm("Cnt_a")
        self.cont_space = r.nm("Cnt_b")
        self.cont_in_activ = r.nm("Cnt_c")
        self.cont_in_poly = r.nm("Cnt_d")
        self.poly_cont_to_activ = r.nm("Cnt_e")
        self.cont_to_gate = r.nm("Cnt_f")
        self.endcap = r.nm("Gat_c")
        self.poly_space = r.nm("Gat_b")
        self.poly_to_activ = r.nm("Gat_d")
        self.poly_width = r.nm("Gat_a")
        self.m1_width = r.nm("M1_a")
        self.m1_space = r.nm("M1_b")
        self.m1_wide_space = r.nm("M1_e")
        self.m1_end = r.nm("M1_c1")
        self.m1_area = r.nm("M1_d")
        # Metal1 under a via1 cut with its side enclosure, the height of a pin bar
        self.via_pad = r.nm("V1_a") + 2 * r.nm("V1_c")
        self.activ_space = r.nm("Act_b")

        self.pad = self.cont + 2 * self.cont_in_poly
        self.half_activ = self.cont // 2 + self.cont_in_activ

        # poly contact rows in the gap between the diffusion rows
        self.row_a = NMOS_TOP + self.poly_cont_to_activ + self.cont // 2
        self.row_b = self.row_a + self.pad + self.poly_space
        self.pmos_bottom = self.row_b + self.cont // 2 + self.poly_cont_to_activ
        if self.pmos_bottom - r.nm("NW_c") < NWELL_BOTTOM:
            raise LayoutError("PMOS row would sit too close to the NWell edge")

        # narrowest NMOS bottom: tap implant plus the implant-to-gate rule
        self.nmos_lowest = self.cont // 2 + self.cont_in_activ + r.nm("pSD_c1") + r.nm("pSD_j")
        # highest PMOS top: poly end cap must clear the well tap
        self.pmos_highest = (height - self.cont // 2 - self.cont_in_activ
                             - r.nm("Gat_d") - self.endcap)

        # Metal1 grid: one wire per column, and levels far enough apart that a
        # contact with its end caps sits beside a wire of another net
        self.m1_pitch = _grid(self.m1_width + self.m1_space)
        self.cap = self.cont // 2 + self.m1_end
        self.level_pitch = _grid(self.cap + self.m1_space + self.m1_width // 2)
        lowest = rail // 2 + self.m1_wide_space + self.cap
        highest = height - rail // 2 - self.m1_wide_space - self.cap
        levels = [self.row_a, self.row_b]
        while levels[0] - self.level_pitch >= lowest:
            levels.insert(0, levels[0] - self.level_pitch)
        while levels[-1] + self.level_pitch <= highest:
            levels.append(levels[-1] + self.level_pitch)
        self.levels = levels
        self.gate_levels = (levels.index(self.row_a), levels.index(self.row_b))

        self.gap = 2 * self.half_activ + self.activ_space
        # first contact column: half the diffusion space to the cell edge
        self.edge = _grid(self.half_activ + (self.activ_space + 1) // 2)

    def contact_to_gate(self, length):
        # a supply diffusion grown out to its contact runs beside the gate's end cap
        return max(_grid(self.cont // 2 + self.cont_to_gate + (length + 1) // 2),
                   _grid(self.half_activ + self.poly_to_activ + (length + 1) // 2),
                   self.m1_pitch)

    def activ_span(self, row, width):
        if row == "n":
            return NMOS_TOP - width, NMOS_TOP
        return self.pmos_bottom, self.pmos_bottom + width

    def contact_levels(self, row, width):
        """Levels where a contact fits in a diffusion of this width, innermost first.

        A diffusion too narrow for any contact gets the innermost level and a
        dog-bone landing there.
        """
        low, high = self.activ_span(row, width)
        band = self.band(row)
        inside = [k for k in band if self.levels[k] - self.half_activ >= low
                  and self.levels[k] + self.half_activ <= high]
        inner = max(band) if row == "n" else min(band)
        return sorted(inside or [inner], key=lambda k: abs(k - inner))

    def band(self, row):
        """Levels of one diffusion row, outside the two gate contact levels."""
        gate_a, gate_b = self.gate_levels
        return range(0, gate_a) if row == "n" else range(gate_b + 1, len(self.levels))

    def outer(self, row):
        """The level of a row nearest its rail, where supply contacts sit."""
        band = self.band(row)
        return min(band) if row == "n" else max(band)


def _grid(value, step=5):
    return -(-value // step) * step


class Stack:
    def __init__(self, cell, schematic, columns, left=None):
        self.cell = cell
        self.schematic = schematic
        self.geometry = Geometry(cell.rules)
        self.columns = []
        self._place(columns, left)

    # placement

    def _device(self, name, row):
        if name is None:
            return None
        device = self.schematic.devices.get(name)
        if device is None:
            raise LayoutError(f"{self.cell.name}: column names {name}, "
                              "which the schematic does not have")
        if device.kind != row:
            raise LayoutError(f"{self.cell.name}: {name} is not a {row}MOS")
        return device

    def _place(self, gate_columns, left):
        g = self.geometry
        used = set()
        gates = []
        for entry in gate_columns:
            if entry == PASS:
                gates.append(PASS)
                continue
            pmos, nmos = entry
            pair = {"p": self._device(pmos, "p"), "n": self._device(nmos, "n")}
            for device in pair.values():
                if device is None:
                    continue
                if device.name in used:
                    raise LayoutError(f"{self.cell.name}: {device.name} is placed twice")
                used.add(device.name)
                if device.l < self.cell.rules.nm("Gat_a"):
                    raise LayoutError(f"{self.cell.name}: {device.name} is shorter than Gat.a")
            placed = [device for device in pair.values() if device]
            if len({device.l for device in placed}) > 1:
                raise LayoutError(f"{self.cell.name}: {placed[0].name} and {placed[1].name} "
                                  "share a gate column but differ in length")
            gates.append({row: device for row, device in pair.items() if device})
        missing = set(self.schematic.devices) - used
        if missing:
            raise LayoutError(f"{self.cell.name}: not placed: {', '.join(sorted(missing))}")

        # x positions
        x = left if left is not None else g.edge
        for pair in gates:
            self.columns.append(Column(x, "c"))
            if pair == PASS:
                half = max(g.m1_pitch, g.gap // 2)
                self.columns.append(Column(x + half, "g", free=True))
            elif pair:
                half = max(g.contact_to_gate(device.l) for device in pair.values())
                self.columns.append(Column(x + half, "g", devices=pair))
            else:
                half = g.gap // 2
                self.columns.append(Column(x + half, "g"))
            x += 2 * half
        self.columns.append(Column(x, "c"))
        self.right = x

        for row in ("p", "n"):
            self._orient(row)

    def _orient(self, row):
        """Give each contact column its net by walking the diffusion chains."""
        gates = self.columns[1::2]
        chain = []
        for index, column in enumerate(gates + [None]):
            device = column.devices.get(row) if column else None
            if device is not None:
                chain.append((index, device))
                continue
            if chain:
                self._orient_chain(row, chain)
            chain = []

    def _orient_chain(self, row, chain):
        first = chain[0][1]
        options = [(first.source, first.drain), (first.drain, first.source)]
        for left_net, right_net in options:
            nets = [left_net, right_net]
            good = True
            for _, device in chain[1:]:
                if nets[-1] not in device.diffusion:
                    good = False
                    break
                other = (device.diffusion - {nets[-1]}) or {nets[-1]}
                nets.append(other.pop())
            if good:
                break
        else:
            names = " ".join(device.name for _, device in chain)
            raise LayoutError(f"{self.cell.name}: {row} row chain {names} shares no "
                              "diffusion net between neighbours")

        g = self.geometry
        for position, (index, device) in enumerate(chain):
            for side, net in ((0, nets[position]), (1, nets[position + 1])):
                column = self.columns[2 * index + 2 * side]
                column.nets[row] = net
                column.width[row] = max(column.width.get(row, 0), device.w)
            low, high = g.activ_span(row, device.w)
            if row == "n" and low < g.nmos_lowest:
                raise LayoutError(f"{self.cell.name}: {device.name} is too wide for the row")
            if row == "p" and high > g.pmos_highest:
                raise LayoutError(f"{self.cell.name}: {device.name} is too wide for the row")

    # nets seen by the router

    def needs_contact(self, column, row):
        net = column.nets.get(row)
        if net is None:
            return False
        if net in SUPPLY.values() or net in self.schematic.ports:
            return True
        if any(net == d.gate for d in self.schematic.devices.values()):
            return True
        # a net that lives only in this shared diffusion needs no metal
        index = self.columns.index(column)
        here = sum(1 for neighbour in (index - 1, index + 1)
                   if 0 <= neighbour < len(self.columns)
                   and row in self.columns[neighbour].devices
                   and net in self.columns[neighbour].devices[row].diffusion)
        total = sum(1 for d in self.schematic.devices.values()
                    for t in (d.drain, d.source) if t == net)
        return total > here

    # drawing

    def draw_devices(self):
        g = self.geometry
        contacts_c = self.columns[0::2]
        for index, column in enumerate(self.columns[1::2]):
            left = contacts_c[index].x
            right = contacts_c[index + 1].x
            for row, device in column.devices.items():
                low, high = g.activ_span(row, device.w)
                self.cell.box("Activ.drawing", left - g.half_activ, low,
                              right + g.half_activ, high)

    def draw_contact(self, column, row, level):
        """One diffusion contact at a Metal1 level, with a dog-bone landing where needed."""
        g = self.geometry
        y = g.levels[level]
        low, high = g.activ_span(row, column.width[row])
        if y - g.half_activ < low or y + g.half_activ > high:
            self.cell.box("Activ.drawing", column.x - g.half_activ, min(low, y - g.half_activ),
                          column.x + g.half_activ, max(high, y + g.half_activ))
        self.cell.box("Cont.drawing", column.x - g.cont // 2, y - g.cont // 2,
                      column.x + g.cont // 2, y + g.cont // 2)
        column.contacts.setdefault(row, []).append(y)

    def gate_poly(self, column, pads, reach=None):
        """Gate lines of one column with their contact pads.

        pads maps a pad's y to its net, and reach maps a net to the y values its
        line must also cover (the poly straps it meets).
        """
        g = self.geometry
        cell = self.cell
        devices = column.devices
        length = max(device.l for device in devices.values())
        x0, x1 = column.x - length // 2, column.x + length - length // 2
        pad = max(g.pad, length)
        px0, px1 = column.x - pad // 2, column.x + pad - pad // 2

        for y in pads:
            cell.box("GatPoly.drawing", px0, y - g.pad // 2, px1, y + g.pad // 2)
            cell.box("Cont.drawing", column.x - g.cont // 2, y - g.cont // 2,
                     column.x + g.cont // 2, y + g.cont // 2)

        # one line per gate net, from its pads through its devices
        lines = {}
        for row, device in devices.items():
            low, high = g.activ_span(row, device.w)
            lines.setdefault(device.gate, []).extend([low - g.endcap, high + g.endcap])
        for y, net in pads.items():
            lines[net].extend([y - g.pad // 2, y + g.pad // 2])
        for net, ys in (reach or {}).items():
            lines[net].extend(ys)
            # fill the notch between an outer pad and a strap of its own line
            for y, pad_net in pads.items():
                if pad_net != net:
                    continue
                low, high = min(ys), max(ys)
                if 0 < low - (y + g.pad // 2) < g.poly_space:
                    cell.box("GatPoly.drawing", px0, y, px1, low)
                if 0 < (y - g.pad // 2) - high < g.poly_space:
                    cell.box("GatPoly.drawing", px0, high, px1, y)
        for ends in lines.values():
            cell.box("GatPoly.drawing", x0, min(ends), x1, max(ends))
