"""Single-row MOS placement: a PMOS and an NMOS diffusion row on shared columns.

A cell is given as a list of gate columns, each naming the PMOS and the NMOS
device drawn there (or None). Contact columns sit between gate columns, and the
nets on them follow from the devices on either side, so a column list that does
not fit the schematic fails here rather than in LVS.
"""

from dataclasses import dataclass, field

from cusp.layout.row import NWELL_BOTTOM, LayoutError

NMOS_TOP = 1220
TRACK_PITCH = 420
SUPPLY = {"n": "VSS", "p": "VDD"}


@dataclass
class Column:
    x: int
    kind: str                      # "c" contact, "g" gate
    devices: dict = field(default_factory=dict)   # row -> Device at a gate column
    nets: dict = field(default_factory=dict)      # row -> net at a contact column
    contacts: dict = field(default_factory=dict)  # row -> (y0, y1) contact stack
    width: dict = field(default_factory=dict)     # row -> diffusion height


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
        self.m1_width = r.nm("M1_a")
        self.m1_space = r.nm("M1_b")
        self.m1_wide_space = r.nm("M1_e")
        self.m1_end = r.nm("M1_c1")
        self.m1_area = r.nm("M1_d")
        self.via = r.nm("V1_a")
        self.via_space = r.nm("V1_b")
        self.via_in_m1 = r.nm("V1_c")
        self.via_in_m1_end = r.nm("V1_c1")
        self.m2_width = r.nm("M2_a")
        self.m2_space = r.nm("M2_b")
        self.via_in_m2_end = r.nm("M2_c1")
        self.m2_area = r.nm("M2_d")
        self.activ_space = r.nm("Act_b")

        self.pad = self.cont + 2 * self.cont_in_poly
        self.via_pad_width = self.via + 2 * self.via_in_m1
        self.via_pad_height = self.via + 2 * self.via_in_m1_end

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

        # M2 tracks, two of them on the poly contact rows
        lowest = rail // 2 + self.m1_wide_space + self.via_pad_height // 2
        highest = height - rail // 2 - self.m1_wide_space - self.via_pad_height // 2
        tracks = []
        y = self.row_a
        while y >= lowest:
            tracks.insert(0, y)
            y -= TRACK_PITCH
        y = self.row_b
        while y <= highest:
            tracks.append(y)
            y += TRACK_PITCH
        self.tracks = tracks

        # column pitch: contact to gate, and M1 beside a via pad
        self.m1_pitch = _grid(self.via_pad_width // 2 + self.m1_space + self.m1_width // 2)
        self.gap = 2 * (self.cont // 2 + self.cont_in_activ) + self.activ_space

    def contact_to_gate(self, length):
        return max(_grid(self.cont // 2 + self.cont_to_gate + (length + 1) // 2), self.m1_pitch)

    def activ_span(self, row, width):
        if row == "n":
            return NMOS_TOP - width, NMOS_TOP
        return self.pmos_bottom, self.pmos_bottom + width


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
        for pmos, nmos in gate_columns:
            pair = {"p": self._device(pmos, "p"), "n": self._device(nmos, "n")}
            for device in pair.values():
                if device is None:
                    continue
                if device.name in used:
                    raise LayoutError(f"{self.cell.name}: {device.name} is placed twice")
                used.add(device.name)
                if device.l < self.cell.rules.nm("Gat_a"):
                    raise LayoutError(f"{self.cell.name}: {device.name} is shorter than Gat.a")
            gates.append({row: device for row, device in pair.items() if device})
        missing = set(self.schematic.devices) - used
        if missing:
            raise LayoutError(f"{self.cell.name}: not placed: {', '.join(sorted(missing))}")

        # x positions
        x = left if left is not None else g.gap // 2 + g.cont // 2 + g.cont_in_activ
        for pair in gates:
            self.columns.append(Column(x, "c"))
            if pair:
                half = max(g.contact_to_gate(device.l) for device in pair.values())
            else:
                half = g.gap // 2
            self.columns.append(Column(x + half, "g", devices=pair))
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
        if net in SUPPLY.values():
            return True
        if any(net == d.gate for d in self.schematic.devices.values()):
            return True
        if net in self.schematic.ports:
            return True
        terminals = sum(1 for d in self.schematic.devices.values()
                        for t in (d.drain, d.source) if t == net)
        return terminals > 2

    # drawing

    def draw_devices(self):
        g = self.geometry
        cell = self.cell
        half_activ = g.cont // 2 + g.cont_in_activ
        contacts_c = self.columns[0::2]

        for index, column in enumerate(self.columns[1::2]):
            left = contacts_c[index].x
            right = contacts_c[index + 1].x
            for row, device in column.devices.items():
                low, high = g.activ_span(row, device.w)
                cell.box("Activ.drawing", left - half_activ, low, right + half_activ, high)

        for column in contacts_c:
            for row in ("n", "p"):
                if not self.needs_contact(column, row):
                    continue
                # a device narrower than a contact gets a dog-bone landing
                width = max(column.width[row], 2 * half_activ)
                low, high = g.activ_span(row, width)
                if width > column.width[row]:
                    cell.box("Activ.drawing", column.x - half_activ, low,
                             column.x + half_activ, high)
                low += g.cont_in_activ
                high -= g.cont_in_activ
                count = (high - low + g.cont_space) // (g.cont + g.cont_space)
                if count < 1:
                    raise LayoutError(f"{cell.name}: diffusion at x={column.x} is too narrow "
                                      "for a contact")
                span = count * g.cont + (count - 1) * g.cont_space
                bottom = low + ((high - low - span) // 2 // 5) * 5
                for k in range(count):
                    y = bottom + k * (g.cont + g.cont_space)
                    cell.box("Cont.drawing", column.x - g.cont // 2, y,
                             column.x + g.cont // 2, y + g.cont)
                column.contacts[row] = (bottom, bottom + span)

    def gate_poly(self, column, pads):
        """Gate lines of one column with their contact pads; pads maps row letter to net."""
        g = self.geometry
        cell = self.cell
        devices = column.devices
        length = max(device.l for device in devices.values())
        x0, x1 = column.x - length // 2, column.x + length - length // 2
        pad = max(g.pad, length)
        px0, px1 = column.x - pad // 2, column.x + pad - pad // 2
        rows_y = {"a": g.row_a, "b": g.row_b}

        for letter, _net in pads.items():
            y = rows_y[letter]
            cell.box("GatPoly.drawing", px0, y - g.pad // 2, px1, y + g.pad // 2)
            cell.box("Cont.drawing", column.x - g.cont // 2, y - g.cont // 2,
                     column.x + g.cont // 2, y + g.cont // 2)

        shared = ("n" in devices and "p" in devices
                  and devices["n"].gate == devices["p"].gate)
        if "n" in devices:
            low, _ = g.activ_span("n", devices["n"].w)
            top = g.activ_span("p", devices["p"].w)[1] + g.endcap if shared else None
            if top is None:
                top = rows_y["a"] + g.pad // 2 if "a" in pads else NMOS_TOP + g.endcap
            cell.box("GatPoly.drawing", x0, low - g.endcap, x1, top)
        if "p" in devices and not shared:
            _, high = g.activ_span("p", devices["p"].w)
            bottom = rows_y["b"] - g.pad // 2 if "b" in pads else g.pmos_bottom - g.endcap
            cell.box("GatPoly.drawing", x0, bottom, x1, high + g.endcap)
