"""Metal1 router for one stack, on a grid of column wires and horizontal levels.

Every contact column and gate column carries one vertical Metal1 wire position,
and the levels run across the cell between and over the diffusion rows. The
pitches come from the rule table, so any two nodes of different nets, with the
end caps around their contacts, are legal by construction. Gate lines give
their own net two more ways across other wires: a gate can take its contact
pad beyond a narrow device, and two gates of one net can be joined by a poly
strap under the devices or over them, as the kit's cells do. Nets are routed
by negotiated congestion: each pass routes every net as a Steiner tree, shared
nodes grow dearer, and the passes stop when nothing is shared.

A cell that cannot close on Metal1 alone may allow a few vertical Metal2
jumpers. A jumper joins two levels of one column over the wires between, with
a via1 pad at each end, and keeps two columns clear of every pin bar so the
block router still reaches the pins from its Metal2 tracks.

Where the shortage is horizontal, a cell may also allow horizontal Metal2
wires on the same levels, joined to Metal1 by via1. They cost more than Metal1
and keep clear of the pin bars and of the cell's sides, because every one of
them takes vertical tracks from the block router.
"""

import heapq
import random

import klayout.db as db

from cusp.layout.row import LayoutError
from cusp.layout.stack import SUPPLY

PASSES = 80
SEEDS = tuple(range(1, 9))
PRESSURE = 0.3
GROWTH = 1.3
HISTORY = 1.0
PORT_NODES = 3
POLY = "poly"
JUMP = "metal2"
# a jumper costs as much as this many grid steps, so Metal1 is taken where it closes
JUMP_COST = 12.0
# columns kept free of jumpers at each cell edge
JUMP_EDGE = 2

# horizontal Metal2 nodes are (WIRE2, column, level), joined to Metal1 by VIA edges
WIRE2 = "wire2"
VIA = "via1"
# a Metal2 step costs this many Metal1 steps, and each via as much again as VIA_COST
WIRE2_STEP = 2.0
VIA_COST = 6.0
# clearances in x of a horizontal Metal2 wire, in nm: to each signal pin bar, so the
# block router keeps a track to reach the pin, and to each side of the cell
PIN_CLEARANCE = 600
SIDE_CLEARANCE = 480


class Router:
    def __init__(self, stack, ports=(), jumpers=0, metal2=False):
        self.stack = stack
        self.jumpers = jumpers
        self.metal2 = bool(metal2)
        self.cell = stack.cell
        self.geometry = stack.geometry
        self.levels = self.geometry.levels
        self.ports = [port for port in ports if port not in SUPPLY.values()]

        # node columns: every contact column, every gate column with a device, every pass
        self.columns = [column for column in stack.columns
                        if column.kind == "c" or column.devices or column.free]
        self.xs = [column.x for column in self.columns]
        self.fixed = {}          # grid node -> supply net
        self.stubs = []          # (column, row, level) supply contacts
        self.stub_contacts = {}  # grid node of a supply contact -> supply net
        self.groups = {}         # net -> list of node sets, one of each must be reached
        self.contact_nodes = {}  # grid node -> (column, row) whose diffusion it can contact
        self.pads = {}           # poly node -> grid nodes where it can take a contact
        self.straps = {}         # poly node -> [(row, first, last, other poly node)]
        self.routes = {}         # net -> (nodes, edges, straps, pin bar)
        self.faults = []         # Metal2 rules broken by the last refused route
        self.wire2_off = False
        self._collect()
        self._plan_metal2()

    # terminals

    def _collect(self):
        g = self.geometry
        stack = self.stack
        gate_a, gate_b = g.gate_levels
        gates = {}

        for index, column in enumerate(self.columns):
            if column.kind == "c":
                for row in ("n", "p"):
                    if not stack.needs_contact(column, row):
                        continue
                    net = column.nets[row]
                    if net in SUPPLY.values():
                        if net != SUPPLY[row]:
                            raise LayoutError(f"{self.cell.name}: {net} on the {row} row "
                                              f"at x={column.x}")
                        self._supply(index, column, row)
                        continue
                    levels = g.contact_levels(row, column.width[row])
                    nodes = {(index, level) for level in levels}
                    for node in nodes:
                        self.contact_nodes[node] = (column, row)
                    self.groups.setdefault(net, []).append(nodes)
                continue

            devices = column.devices
            if not devices:
                continue
            shared = len({device.gate for device in devices.values()}) == 1
            wanted = {}
            for row, device in devices.items():
                levels = self._pad_levels(column, row, device)
                if shared or len(devices) == 1:
                    levels |= {gate_a, gate_b}
                else:
                    levels.add(gate_a if row == "n" else gate_b)
                wanted.setdefault(device.gate, set()).update(levels)
            for net, levels in wanted.items():
                if net in SUPPLY.values():
                    raise LayoutError(f"{self.cell.name}: a gate is tied to {net}")
                poly = (POLY, index, net)
                self.pads[poly] = {(index, level) for level in levels}
                self.groups.setdefault(net, []).append({poly})
                gates.setdefault(net, []).append(index)

        for net, columns in gates.items():
            for first, last in zip(columns, columns[1:]):
                for row in ("n", "p"):
                    if self._strap_fits(net, row, first, last):
                        near, far = (POLY, first, net), (POLY, last, net)
                        self.straps.setdefault(near, []).append((row, first, last, far))
                        self.straps.setdefault(far, []).append((row, first, last, near))

        for port in self.ports:
            if port not in self.groups:
                raise LayoutError(f"{self.cell.name}: port {port} meets no device")

    def _supply(self, index, column, row):
        """A supply contact on the outermost level of its band, strapped to the rail.

        A diffusion too narrow to reach that level grows out to it, so the stub
        leaves the rest of the band free for wires.
        """
        level = self.geometry.outer(row)
        self.stubs.append((column, row, level))
        self.stub_contacts[(index, level)] = SUPPLY[row]
        band = range(0, level + 1) if row == "n" else range(level, len(self.levels))
        for k in band:
            self.fixed[(index, k)] = SUPPLY[row]

    def _plan_metal2(self):
        """Columns where a horizontal Metal2 wire keeps its side clearance, and its reach."""
        rules = self.cell.rules
        self.wire2_half = rules.nm("V1_a") // 2 + rules.nm("M2_c1")
        self.wire2_width = max(rules.nm("M2_a"), rules.nm("V1_a") + 2 * rules.nm("M2_c"))
        self.wire2_columns = set()
        # Metal2 needs a wider pitch than the levels, so horizontal wires skip levels, and
        # two pieces of one net never sit too close on neighbouring levels
        step = -(-(self.wire2_width + rules.nm("M2_b")) // self.geometry.level_pitch)
        self.wire2_levels = set(range(0, len(self.levels), step))
        self._wire2_key_cache = {}
        self._near_cache = {}
        if not self.metal2:
            return
        for index, x in enumerate(self.xs):
            if (x - self.wire2_half >= SIDE_CLEARANCE
                    and x + self.wire2_half <= self.cell.width - SIDE_CLEARANCE):
                self.wire2_columns.add(index)

    def _pad_levels(self, column, row, device):
        """Levels beyond a narrow device where its gate line can end in a contact pad."""
        g = self.geometry
        position = self.stack.columns.index(column)
        neighbours = []
        for side in (position - 1, position + 1):
            other = self.stack.columns[side]
            if row in other.nets:
                low, high = g.activ_span(row, other.width[row])
                if other.nets[row] == SUPPLY[row]:
                    level = g.outer(row)
                else:
                    level = g.contact_levels(row, other.width[row])[0]
                y = self.levels[level]
                neighbours.append((other.x - g.half_activ, min(low, y - g.half_activ),
                                   other.x + g.half_activ, max(high, y + g.half_activ)))
        low, high = g.activ_span(row, device.w)
        clear = max(g.cont // 2 + g.poly_cont_to_activ, g.pad // 2 + g.poly_to_activ)
        found = set()
        for k in g.band(row):
            y = self.levels[k]
            if (row == "n" and y + clear > low) or (row == "p" and y - clear < high):
                continue
            x = column.x
            contact = (x - g.cont // 2, y - g.cont // 2, x + g.cont // 2, y + g.cont // 2)
            pad = (x - g.pad // 2, y - g.pad // 2, x + g.pad // 2, y + g.pad // 2)
            if all(_gap(contact, box) >= g.poly_cont_to_activ
                   and _gap(pad, box) >= g.poly_to_activ for box in neighbours):
                found.add(k)
        return found

    def strap_band(self, row):
        """Poly track beyond the devices, clear of the tap diffusion under the rail."""
        g = self.geometry
        edge = g.half_activ + g.poly_to_activ
        if row == "n":
            return edge, edge + g.poly_width
        return self.cell.height - edge - g.poly_width, self.cell.height - edge

    def _strap_fits(self, net, row, first, last):
        g = self.geometry
        low, high = self.strap_band(row)
        for index in (first, last):
            devices = self.columns[index].devices
            if row in devices and devices[row].gate != net:
                return False
        for column in self.columns[first + 1:last]:
            if row not in column.devices:
                continue
            bottom, top = g.activ_span(row, column.devices[row].w)
            if row == "n" and bottom - g.endcap < high + g.poly_space:
                return False
            if row == "p" and top + g.endcap > low - g.poly_space:
                return False
        return True

    # graph

    def _moves(self, node, net):
        """Neighbours of a node for one net, with the poly strap used to get there."""
        if node[0] == POLY:
            for pad in self.pads[node]:
                yield pad, None
            for row, first, last, other in self.straps.get(node, ()):
                yield other, (row, first, last)
            return
        if node[0] == WIRE2:
            _, index, level = node
            for other in (index - 1, index + 1):
                if other in self.wire2_columns:
                    yield (WIRE2, other, level), None
            if self._via_end((index, level), net):
                yield (index, level), VIA
            return
        index, level = node
        for other in ((index - 1, level), (index + 1, level),
                      (index, level - 1), (index, level + 1)):
            if 0 <= other[0] < len(self.xs) and 0 <= other[1] < len(self.levels):
                if other not in self.fixed:
                    yield other, None
        poly = (POLY, index, net)
        if node in self.pads.get(poly, ()):
            yield poly, None
        if self.jumpers and self._jump_end(node, net):
            for other_level in range(len(self.levels)):
                other = (index, other_level)
                if abs(other_level - level) >= 2 and self._jump_end(other, net):
                    yield other, JUMP
        if (index in self.wire2_columns and level in self.wire2_levels and not self.wire2_off
                and self._via_end(node, net)):
            yield (WIRE2, index, level), VIA

    def _jump_end(self, node, net):
        """A jumper can land here: away from the cell edges, with no supply metal beside it.

        A contact of its own net beside the pad would leave a notch under the Metal1
        space, so that place is refused too.
        """
        index, level = node
        if not JUMP_EDGE <= index < len(self.xs) - JUMP_EDGE:
            return False
        return self._via_end(node, net)

    def _via_end(self, node, net):
        """A via1 pad fits here: no supply metal beside it and no contact of its own net."""
        index, level = node
        for other in ((index - 1, level), node, (index + 1, level)):
            if other in self.fixed:
                return False
            if other == node:
                continue
            column = self.contact_nodes.get(other)
            if column and column[0].nets[column[1]] == net:
                return False
            if other in self.pads.get((POLY, other[0], net), ()):
                return False
        return True

    def _jump_keys(self, a, b):
        """What a jumper takes from other nets: its Metal2 track and the room round its pads.

        A via1 pad is wider than a wire, so it blocks the nodes beside it on its level
        and any contact of another net on the levels above and below.
        """
        index = a[0]
        keys = [("m2", index), ("m2 space", index), ("m2 space", index + 1)]
        for end in (a, b):
            keys += self._via_keys(end)
        if self.metal2:
            low, high = sorted((a[1], b[1]))
            for level in range(low, high + 1):
                node = (WIRE2, index, level)
                keys += [node] + self._wire2_keys(node)
        return keys

    @staticmethod
    def _via_keys(node):
        """The Metal1 room a via1 pad takes from other nets."""
        index, level = node
        return [(index - 1, level), (index + 1, level),
                ("cap", (index, level - 1)), ("cap", (index, level + 1))]

    def _wire2_keys(self, node):
        """Keys a horizontal Metal2 node shares with the Metal2 of other nets.

        Metal2 needs more than the level pitch between wires, so a node meets each of
        its eight neighbours through a key named by the pair.
        """
        keys = self._wire2_key_cache.get(node)
        if keys is None:
            _, index, level = node
            keys = []
            for column in (index - 1, index, index + 1):
                for other_level in (level - 1, level, level + 1):
                    if (column, other_level) != (index, level):
                        pair = sorted(((index, level), (column, other_level)))
                        keys.append(("m2 near",) + tuple(pair))
            self._wire2_key_cache[node] = keys
        return keys

    # The pin clearance is one-sided: Metal2 must keep away from a bar, but two
    # wires or two bars in one column do not conflict. A wire claims ("m2 keep",
    # column) and pays for the ("bar", column) claims near it, and a bar the other
    # way round, and _negotiate pairs the two kinds up when it looks for sharing.

    def _keep_costs(self, index):
        return [("bar", column) for column in self._near_bar(index)]

    def _bar_costs(self, run):
        near = {index for column, _ in run for index in self._near_bar(column)}
        return [("m2 keep", index) for index in sorted(near)]

    def _near_bar(self, column):
        """Columns whose Metal2 would come within the pin clearance of a bar node here.

        The relation is symmetric, so it also gives the bar columns near a wire column.
        """
        found = self._near_cache.get(column)
        if found is None:
            half = self.geometry.m1_width // 2
            reach = PIN_CLEARANCE + half + self.wire2_half
            found = [index for index in range(len(self.xs))
                     if abs(self.xs[index] - self.xs[column]) < reach]
            self._near_cache[column] = found
        return found

    def _band(self, node, other):
        """The poly band a gate contact between these nodes takes, if it lies beyond a device."""
        pad = other if node[0] == POLY else node
        gate_a, gate_b = self.geometry.gate_levels
        if pad[1] < gate_a:
            return ("band", "n", pad[0])
        if pad[1] > gate_b:
            return ("band", "p", pad[0])
        return None

    def _resources(self, route, net):
        nodes, edges, straps, bar = route
        used = {node for node in nodes if node[0] != POLY}
        for node in nodes:
            if node[0] == WIRE2:
                used.update(self._wire2_keys(node))
                used.add(("m2 keep", node[1]))
        # a pin bar grows to the height of a via pad on one side, where no other net's
        # contact may sit on the next level
        used.update(("cap", node) for node in self._contact_nodes(net, nodes, edges))
        if bar:
            run, side = bar
            used.update(("cap", (index, level + side)) for index, level in run)
            used.update(("m2", index) for index in range(run[0][0] - 1, run[-1][0] + 2))
            if self.metal2:
                used.update(("bar", index) for index, _ in run)
        for edge in edges:
            a, b = tuple(edge)
            if POLY in (a[0], b[0]) and a[0] != b[0]:
                band = self._band(a, b)
                if band:
                    used.add(band)
            elif _via(edge):
                used.update(self._via_keys(_metal1_end(edge)))
            elif _jump(edge):
                used.update(self._jump_keys(a, b))
        for row, first, last in straps:
            used.update(("band", row, index) for index in range(first, last + 1))
        return used

    def _paths(self, sources, net, cost, stop=()):
        """Dijkstra from a set of nodes; returns distance and predecessor maps.

        With stop, the search ends at the first of those nodes it settles, which is
        the nearest one.
        """
        distance = {node: 0.0 for node in sources}
        before = {}
        queue = [(0.0, _order(node), node) for node in sources]
        heapq.heapify(queue)
        while queue:
            d, _, node = heapq.heappop(queue)
            if d > distance.get(node, float("inf")):
                continue
            if node in stop:
                break
            for other, strap in self._moves(node, net):
                if other[0] == POLY:
                    step = d
                elif other[0] == WIRE2:
                    step = d + self._wire2_cost(other, cost)
                else:
                    step = d + cost(other)
                if POLY in (node[0], other[0]):
                    band = self._band(node, other) if not strap else None
                    step += 0.5 + (cost(band) - 1.0 if band else 0.0)
                if strap == JUMP:
                    step += JUMP_COST + sum(cost(key) - 1.0 for key in self._jump_keys(node, other))
                elif strap == VIA:
                    step += self._wire2_cost(other if other[0] != WIRE2 else node, cost, VIA)
                elif strap:
                    row, first, last = strap
                    step += 1.0 + sum(cost(("band", row, index)) - 1.0
                                      for index in range(first, last + 1))
                if step < distance.get(other, float("inf")):
                    distance[other] = step
                    before[other] = (node, strap)
                    heapq.heappush(queue, (step, _order(other), other))
        return distance, before

    def _wire2_cost(self, node, cost, via=None):
        """Cost of a Metal2 node, or of a via1 over a Metal1 node, fixed while one net is routed."""
        key = (node, via)
        found = self._wire2_memo.get(key)
        if found is None:
            if via:
                found = VIA_COST + sum(cost(other) - 1.0 for other in self._via_keys(node))
            else:
                found = WIRE2_STEP * cost(node) + sum(
                    cost(other) - 1.0
                    for other in self._wire2_keys(node) + self._keep_costs(node[1]))
            self._wire2_memo[key] = found
        return found

    @staticmethod
    def _trace(node, before, tree, edges, straps):
        while node not in tree:
            tree.add(node)
            if node not in before:
                break
            previous, strap = before[node]
            edges.add(frozenset((node, previous)))
            if strap and strap not in (JUMP, VIA):
                straps.add(strap)
            node = previous

    def _route_net(self, net, cost):
        found = self._route_tree(net, cost)
        if found is None and self.metal2:
            # the net's own Metal2 may leave no room for its pin bar, so try once without
            self.wire2_off = True
            try:
                found = self._route_tree(net, cost)
            finally:
                self.wire2_off = False
        return found

    def _route_tree(self, net, cost):
        # costs stay fixed while one net is routed
        cost = _memo(cost)
        self._wire2_memo = {}
        groups = self.groups[net]
        first = min(groups[0], key=lambda node: 0.0 if node[0] == POLY else cost(node))
        tree, edges, straps = {first}, set(), set()
        waiting = [group for group in groups[1:] if not group & tree]

        while waiting:
            distance, before = self._paths(tree, net, cost,
                                           stop={node for group in waiting for node in group})
            reached = [(distance[node], _order(node), node) for group in waiting
                       for node in group if node in distance]
            if not reached:
                return None
            target = min(reached)[2]
            self._trace(target, before, tree, edges, straps)
            waiting = [group for group in waiting if not group & tree]

        if not any(node[0] != POLY for node in tree):
            self._join_metal(tree, edges, straps, net, cost)
        bar = None
        if net in self.ports:
            run = self._has_bar(tree, edges) or self._add_bar(tree, edges, straps, net, cost)
            if not run:
                return None
            side = min((1, -1), key=lambda side: sum(cost(("cap", (index, level + side)))
                                                     for index, level in run))
            bar = (run, side)
        return tree, edges, straps, bar

    def _join_metal(self, tree, edges, straps, net, cost):
        """A net of gates alone still needs one contact, for its pin or its label."""
        distance, before = self._paths(tree, net, cost)
        target = min((d, node) for node, d in distance.items() if _metal1(node))[1]
        self._trace(target, before, tree, edges, straps)

    def _has_bar(self, tree, edges):
        for node in sorted(n for n in tree if _metal1(n)):
            index, level = node
            run = [(index + step, level) for step in range(PORT_NODES)]
            if all(frozenset((a, b)) in edges for a, b in zip(run, run[1:])):
                if not (self.metal2 and self._bar_meets_wire2(run, tree)):
                    return run
        return []

    def _bar_meets_wire2(self, run, tree):
        """A bar here would sit within the pin clearance of its own net's Metal2."""
        near = {index for column, _ in run for index in self._near_bar(column)}
        return any(node[0] == WIRE2 and node[1] in near for node in tree)

    def _add_bar(self, tree, edges, straps, net, cost):
        """Join the cheapest straight run of PORT_NODES nodes, for pin access from above."""
        distance, before = self._paths(tree, net, cost)
        best = None
        for level in range(len(self.levels)):
            for index in range(len(self.xs) - PORT_NODES + 1):
                run = [(index + step, level) for step in range(PORT_NODES)]
                if any(node not in distance for node in run):
                    continue
                if self.metal2 and self._bar_meets_wire2(run, tree):
                    continue
                entry = min(run, key=lambda node: distance[node])
                total = distance[entry] + sum(cost(node) for node in run
                                              if node != entry and node not in tree)
                if self.jumpers:
                    total += sum(cost(("m2", column)) - 1.0
                                 for column in range(index - 1, index + PORT_NODES + 1))
                if self.metal2:
                    total += sum(cost(key) - 1.0 for key in self._bar_costs(run))
                if best is None or total < best[0]:
                    best = (total, entry, run)
        if best is None:
            return []
        _, entry, run = best
        self._trace(entry, before, tree, edges, straps)
        for a, b in zip(run, run[1:]):
            tree.update((a, b))
            edges.add(frozenset((a, b)))
        return run

    def route(self, passes=PASSES, seeds=SEEDS):
        """Route every net, trying each seed's order of nets in turn."""
        best = None
        many = None
        refused = 0
        for seed in seeds:
            shared = self._negotiate(passes, seed)
            if not shared:
                count = len(self.jumps())
                if count <= self.jumpers:
                    self._fill_area()
                    faults = self.metal2_faults()
                    if self._jumps_legal() and not faults:
                        self.seed = seed
                        return self.routes
                    if faults:
                        self.faults = faults
                    refused += 1
                    continue
                many = count if many is None else min(many, count)
                continue
            names = sorted({net for owners in shared.values() for net in owners})
            if best is None or len(names) < len(best):
                best = names
                kept = sorted({net for key, owners in shared.items()
                               if key[0] == "m2 keep" for net in owners})
        if best is None and many is None and self.faults:
            raise LayoutError(f"{self.cell.name}: every route that closed broke a Metal2 rule "
                              f"({refused} of them), the last one: {self.faults[0]}")
        if best is None and many is None:
            raise LayoutError(f"{self.cell.name}: every route that closed put its Metal2 jumpers "
                              f"where they break a rule ({refused} of them)")
        if best is None:
            raise LayoutError(f"{self.cell.name}: every route needs {many} Metal2 jumpers, "
                              f"more than the {self.jumpers} allowed")
        metal = self._metal_name(f"{self.jumpers} Metal2 jumpers")
        if kept:
            raise LayoutError(f"{self.cell.name}: nets {', '.join(best)} cannot close on {metal}, "
                              f"because among {', '.join(kept)} the Metal2 of one comes within "
                              f"the pin clearance ({PIN_CLEARANCE / 1000:.2f} um) of the "
                              "other's pin bar")
        raise LayoutError(f"{self.cell.name}: nets {', '.join(best)} cannot close on {metal} "
                          "without sharing a wire")

    def wire2(self, net):
        """Horizontal Metal2 of a routed net, each piece grown to the minimum area."""
        rules = self.cell.rules
        nodes, edges = self.routes[net][:2]
        half = self.wire2_width // 2
        boxes = []
        for edge in edges:
            a, b = sorted(edge, key=_order)
            if a[0] == WIRE2 and b[0] == WIRE2:
                x0, y = self._point(a[1:])
                x1, _ = self._point(b[1:])
                boxes.append((min(x0, x1) - self.wire2_half, y - half,
                              max(x0, x1) + self.wire2_half, y + half))
        for edge in edges:
            if _via(edge):
                x, y = self._point(_metal1_end(edge))
                boxes.append((x - self.wire2_half, y - half, x + self.wire2_half, y + half))
        pieces = []
        for x0, y0, x1, y1 in _merged(boxes):
            short = rules.nm("M2_d") - (x1 - x0) * (y1 - y0)
            if short > 0:
                # the missing length, half at each end on the 5 nm grid
                grow = -(-short // (y1 - y0) // 10) * 5
                x0, x1 = x0 - grow, x1 + grow
            pieces.append((x0, y0, x1, y1))
        return pieces

    def cuts(self, net):
        """Via1 cuts under the horizontal Metal2 of a routed net."""
        half = self.cell.rules.nm("V1_a") // 2
        found = []
        for edge in self.routes[net][1]:
            if _via(edge):
                x, y = self._point(_metal1_end(edge))
                found.append((x - half, y - half, x + half, y + half))
        return sorted(found)

    def metal2_faults(self):
        """Rules broken by the horizontal Metal2 of the routed nets, each named in a sentence."""
        if not self.metal2:
            return []
        rules = self.cell.rules
        half = self.geometry.m1_width // 2
        faults = []
        wires = {net: self.wire2(net) for net in sorted(self.routes)}
        bars = {net: (self._point(bar[0][0])[0] - half, self._point(bar[0][-1])[0] + half)
                for net, (_, _, _, bar) in sorted(self.routes.items()) if bar}
        for net, pieces in wires.items():
            for x0, _, x1, _ in pieces:
                for side, gap in (("left", x0), ("right", self.cell.width - x1)):
                    if gap < SIDE_CLEARANCE:
                        faults.append(f"Metal2 of {net} is {gap / 1000:.3f} um from the cell's "
                                      f"{side} side, under the side clearance of "
                                      f"{SIDE_CLEARANCE / 1000:.2f} um")
                for port, (left, right) in bars.items():
                    gap = max(left - x1, x0 - right)
                    if gap < PIN_CLEARANCE:
                        faults.append(f"Metal2 of {net} is {gap / 1000:.3f} um in x from the pin "
                                      f"bar of {port}, under the pin clearance of "
                                      f"{PIN_CLEARANCE / 1000:.2f} um")
        if not any(wires.values()):
            return faults

        # the drawn rules, over every net's Metal1, Metal2 and Via1
        metal2 = _region([box for pieces in wires.values() for box in pieces]
                         + [self._jump_wire(jump) for jump in self.jumps()])
        cuts = _region([cut for net in self.routes for cut in self.cuts(net)]
                       + [cut for jump in self.jumps() for cut in self._jump_cuts(jump)])
        metal1 = _region([box for net in self.routes for box in self._boxes(net)])
        if not metal2.space_check(rules.nm("M2_b")).is_empty():
            faults.append(f"Metal2 space M2.b ({rules.um('M2_b')} um) is broken")
        if not metal2.width_check(rules.nm("M2_a")).is_empty():
            faults.append(f"Metal2 width M2.a ({rules.um('M2_a')} um) is broken")
        if not cuts.space_check(rules.nm("V1_b")).is_empty():
            faults.append(f"Via1 space V1.b ({rules.um('V1_b')} um) is broken")
        if not metal1.space_check(self.geometry.m1_space).is_empty():
            faults.append(f"Metal1 space M1.b ({rules.um('M1_b')} um) is broken "
                          "beside a via1 pad")
        return faults

    def check_metal2(self):
        faults = self.metal2_faults()
        if faults:
            raise LayoutError(f"{self.cell.name}: {faults[0]}")

    def _jump_wire(self, jump):
        _, index, low, high = jump
        bottom, top = self._via_pad((index, low), "M2"), self._via_pad((index, high), "M2")
        return bottom[0], bottom[1], bottom[2], top[3]

    def _jump_cuts(self, jump):
        _, index, low, high = jump
        cut = self.cell.rules.nm("V1_a") // 2
        return [(x - cut, y - cut, x + cut, y + cut)
                for x, y in (self._point((index, level)) for level in (low, high))]

    def _jumps_legal(self):
        """What the shared keys cannot see, because a net never conflicts with itself.

        Jumpers of one net must still skip a column and keep off that net's own pin
        bar, and a via pad must leave no notch in the Metal1 of its own net.
        """
        columns = sorted(index for _, index, _, _ in self.jumps())
        if not columns:
            return True
        if any(later - earlier < 2 for earlier, later in zip(columns, columns[1:])):
            return False
        for _, _, _, bar in self.routes.values():
            if bar and any(bar[0][0][0] - 1 <= index <= bar[0][-1][0] + 1 for index in columns):
                return False
        boxes = [box for net in self.routes for box in self._boxes(net)]
        return _region(boxes).space_check(self.geometry.m1_space).is_empty()

    def _metal_name(self, jumpers):
        layers = ["Metal1"]
        if self.jumpers:
            layers.append(jumpers)
        if self.metal2:
            layers.append("horizontal Metal2")
        return " and ".join(layers)

    def jumps(self):
        """Metal2 jumpers of the routed nets, as (net, column, low level, high level)."""
        found = []
        for net, (_, edges, _, _) in sorted(self.routes.items()):
            for edge in edges:
                if _jump(edge):
                    a, b = sorted(edge)
                    found.append((net, a[0], a[1], b[1]))
        return sorted(found)

    def _negotiate(self, passes, seed):
        """Negotiated congestion from one seed; returns what is still shared."""
        nets = sorted(self.groups, key=lambda net: (-len(self.groups[net]), net))
        shuffle = random.Random(seed)
        self.routes = {}
        history = {}
        usage = {("cap", node): {net} for node, net in self.stub_contacts.items()}
        pressure = PRESSURE
        for count in range(passes):
            if count:
                shuffle.shuffle(nets)
            for net in nets:
                if net in self.routes:
                    for key in self._resources(self.routes[net], net):
                        usage[key].discard(net)

                def cost(key, net=net):
                    others = sum(1 for owner in usage.get(key, ()) if owner != net)
                    return (1.0 + history.get(key, 0.0)) * (1.0 + pressure * others)
                found = self._route_net(net, cost)
                if found is None:
                    metal = self._metal_name("Metal2 jumpers")
                    raise LayoutError(f"{self.cell.name}: net {net} cannot close on {metal}")
                self.routes[net] = found
                for key in self._resources(found, net):
                    usage.setdefault(key, set()).add(net)
            shared = {key: owners for key, owners in usage.items()
                      if len(owners) > 1 and key[0] not in ("bar", "m2 keep")}
            shared.update(self._kept(usage))
            if not shared:
                return shared
            for key, owners in shared.items():
                history[key] = history.get(key, 0.0) + HISTORY * (len(owners) - 1)
            pressure *= GROWTH
        return shared

    def _kept(self, usage):
        """Metal2 columns within the pin clearance of another net's bar, with both nets."""
        found = {}
        for key, wires in usage.items():
            if key[0] != "m2 keep" or not wires:
                continue
            bars = set()
            for column in self._near_bar(key[1]):
                bars |= usage.get(("bar", column), set())
            if any(wire != bar for wire in wires for bar in bars):
                found[key] = wires | bars
        return found

    # finishing

    def _fill_area(self):
        """Grow each piece of Metal1 below the minimum area into free neighbours."""
        owners = {}
        for net, route in self.routes.items():
            for key in self._resources(route, net):
                if isinstance(key[0], int):
                    owners.setdefault(key, set()).add(net)
        for net, (nodes, edges, _, _) in sorted(self.routes.items()):
            while True:
                small = [polygon for polygon in _region(self._boxes(net)).each()
                         if polygon.area() < self.geometry.m1_area]
                if not small:
                    break
                piece = small[0]
                options = [(abs(self.levels[other[1]] - self.levels[node[1]]), other, node)
                           for node in sorted(n for n in nodes if _metal1(n))
                           if piece.inside(db.Point(*self._point(node)))
                           for other, link in self._moves(node, net)
                           if _metal1(other) and link != JUMP and other not in nodes
                           and not owners.get(other, set()) - {net}]
                if not options:
                    raise LayoutError(f"{self.cell.name}: Metal1 of {net} is below the "
                                      "minimum area and cannot grow")
                _, other, node = min(options)
                nodes.add(other)
                edges.add(frozenset((node, other)))
                owners.setdefault(other, set()).add(net)

    def _point(self, node):
        return self.xs[node[0]], self.levels[node[1]]

    def _contact_nodes(self, net, nodes, edges):
        return [node for _, node in self._contact_list(net, nodes, edges)]

    def _contacts(self, net):
        """Diffusion contacts and gate pads of a routed net, as (kind, grid node)."""
        nodes, edges = self.routes[net][:2]
        return self._contact_list(net, nodes, edges)

    def _contact_list(self, net, nodes, edges):
        found = []
        for node in sorted(n for n in nodes if _metal1(n)):
            if node in self.contact_nodes:
                column, row = self.contact_nodes[node]
                if column.nets[row] == net:
                    found.append(("diffusion", node))
            elif frozenset((node, (POLY, node[0], net))) in edges:
                found.append(("gate", node))
        return found

    def _boxes(self, net):
        """Metal1 of a net: its wires, node squares and contact end caps."""
        g = self.geometry
        half = g.m1_width // 2
        nodes, edges, _, bar = self.routes[net]
        boxes = []
        for edge in edges:
            a, b = tuple(edge)
            if a[0] == POLY or b[0] == POLY or (a[0] == WIRE2 and b[0] == WIRE2):
                continue
            if _via(edge) or _jump(edge):
                ends = (a, b) if _jump(edge) else (_metal1_end(edge),)
                for end in ends:
                    boxes.append(self._via_pad(end, "M1"))
                    # a pad beside a wire of its own net is joined to it, because the gap
                    # would be under the Metal1 space
                    for side in (-1, 1):
                        other = (end[0] + side, end[1])
                        if other in nodes:
                            boxes.append(self._wire(end, other))
                            if _via(edge):
                                boxes += self._notches(end, other, edges, bar)
                continue
            boxes.append(self._wire(a, b))
        for node in nodes:
            if _metal1(node):
                x, y = self._point(node)
                boxes.append((x - half, y - half, x + half, y + half))
        for _, node in self._contacts(net):
            x, y = self._point(node)
            boxes.append((x - half, y - g.cap, x + half, y + g.cap))
        if bar:
            run, side = bar
            (x0, y), (x1, _) = self._point(run[0]), self._point(run[-1])
            grown = g.via_pad - half
            low, high = (y - half, y + grown) if side > 0 else (y - grown, y + half)
            boxes.append((x0 - half, low, x1 + half, high))
        return boxes

    def _notches(self, pad, other, edges, bar):
        """Metal1 that fills the notch between a via1 pad and a turn of its own net beside it.

        The pad is taller than a wire, so where the wire beside it turns up or down, or
        grows into a pin bar, the step between them would face the turn closer than the
        Metal1 space. Only that side is filled, where no other net can be.
        """
        half = self.geometry.m1_width // 2
        x, y = self._point(pad)
        pad_box = self._via_pad(pad, "M1")
        near = self.xs[other[0]] + (half if other[0] < pad[0] else -half)
        x0, x1 = sorted((near, pad_box[0] if other[0] < pad[0] else pad_box[2]))
        grown = set()
        if bar and other in bar[0]:
            grown.add(bar[1])
        for side in (-1, 1):
            if frozenset((other, (other[0], other[1] + side))) in edges:
                grown.add(side)
        boxes = []
        for side in sorted(grown):
            low, high = (y + half, pad_box[3]) if side > 0 else (pad_box[1], y - half)
            if x1 > x0:
                boxes.append((x0, low, x1, high))
        return boxes

    def _wire(self, a, b):
        """Metal1 of a straight wire between two grid nodes."""
        half = self.geometry.m1_width // 2
        (x0, y0), (x1, y1) = sorted((self._point(a), self._point(b)))
        return (x0 - half, y0 - half, x1 + half, y1 + half)

    def _via_pad(self, node, metal):
        """Metal over a via1 cut: the end cap runs along the level on Metal1, along the column on Metal2."""
        rules = self.cell.rules
        x, y = self._point(node)
        half = rules.nm("V1_a") // 2
        if metal == "M1":
            side, end = rules.nm("V1_c"), rules.nm("V1_c1")
            return (x - half - end, y - half - side, x + half + end, y + half + side)
        side, end = rules.nm("M2_c"), rules.nm("M2_c1")
        width = max(2 * (half + side), rules.nm("M2_a"))
        return (x - width // 2, y - half - end, x + width - width // 2, y + half + end)

    def draw(self):
        g = self.geometry
        half = g.m1_width // 2
        height = self.cell.height
        stack = self.stack

        for column, row, level in self.stubs:
            stack.draw_contact(column, row, level)
            y = self.levels[level]
            if row == "n":
                self.cell.box("Metal1.drawing", column.x - half, 0, column.x + half, y + g.cap)
            else:
                self.cell.box("Metal1.drawing", column.x - half, y - g.cap, column.x + half, height)

        pads = {}
        reach = {}
        for net in sorted(self.routes):
            for box in _merged(self._boxes(net)):
                self.cell.box("Metal1.drawing", *box)
            for kind, node in self._contacts(net):
                if kind == "diffusion":
                    column, row = self.contact_nodes[node]
                    stack.draw_contact(column, row, node[1])
                else:
                    pads.setdefault(node[0], {})[self.levels[node[1]]] = net
            for row, first, last in self.routes[net][2]:
                low, high = self.strap_band(row)
                length = max(max(device.l for device in self.columns[index].devices.values())
                             for index in (first, last))
                self.cell.box("GatPoly.drawing", self.xs[first] - length // 2, low,
                              self.xs[last] + length - length // 2, high)
                for index in (first, last):
                    reach.setdefault(index, {}).setdefault(net, []).extend([low, high])

        for index, column in enumerate(self.columns):
            if column.devices:
                stack.gate_poly(column, pads.get(index, {}), reach.get(index, {}))

        # Metal2 jumpers
        for jump in self.jumps():
            for cut in self._jump_cuts(jump):
                self.cell.box("Via1.drawing", *cut)
            self.cell.box("Metal2.drawing", *self._jump_wire(jump))

        # horizontal Metal2
        for net in sorted(self.routes):
            for cut in self.cuts(net):
                self.cell.box("Via1.drawing", *cut)
            for box in self.wire2(net):
                self.cell.box("Metal2.drawing", *box)
        self._check_gates()
        self.check()
        self.check_metal2()

    def _check_gates(self):
        """Every gate line reaches a contact, through its own pads or its straps."""
        for net, (nodes, edges, straps, _) in self.routes.items():
            joined = {}
            for node in nodes:
                if node[0] == POLY:
                    joined[node] = any(frozenset((pad, node)) in edges for pad in self.pads[node])
            for poly, contacted in joined.items():
                if contacted:
                    continue
                seen, stack = {poly}, [poly]
                while stack:
                    current = stack.pop()
                    for row, first, last, other in self.straps.get(current, ()):
                        if (row, first, last) in straps and other not in seen:
                            seen.add(other)
                            stack.append(other)
                if not any(joined.get(other) for other in seen):
                    raise LayoutError(f"{self.cell.name}: a gate of {net} has no contact")

    def check(self):
        """Spacing, width and area of the drawn Metal1, before anything is written."""
        g = self.geometry
        metal = self.cell.region("Metal1.drawing").merged()
        faults = []
        if not metal.width_check(g.m1_width).is_empty():
            faults.append("width")
        if not metal.space_check(g.m1_space).is_empty():
            faults.append("space")
        if any(polygon.area() < g.m1_area for polygon in metal.each()):
            faults.append("area")
        if faults:
            raise LayoutError(f"{self.cell.name}: drawn Metal1 fails {', '.join(faults)}")

        rules = self.cell.rules
        if not self.cell.region("Via1.drawing").merged().space_check(rules.nm("V1_b")).is_empty():
            raise LayoutError(f"{self.cell.name}: drawn Via1 fails space")
        metal2 = self.cell.region("Metal2.drawing").merged()
        if not metal2.width_check(rules.nm("M2_a")).is_empty():
            faults.append("width")
        if not metal2.space_check(rules.nm("M2_b")).is_empty():
            faults.append("space")
        if any(polygon.area() < rules.nm("M2_d") for polygon in metal2.each()):
            faults.append("area")
        if faults:
            raise LayoutError(f"{self.cell.name}: drawn Metal2 fails {', '.join(faults)}")

    def metal(self, net):
        """Merged Metal1 boxes of a routed net."""
        if net not in self.routes:
            return []
        return _merged(self._boxes(net))


def _memo(function):
    values = {}

    def cached(key):
        if key not in values:
            values[key] = function(key)
        return values[key]
    return cached


def _metal1(node):
    return isinstance(node[0], int)


def _jump(edge):
    """A Metal2 jumper: an edge between grid nodes that are not neighbours."""
    a, b = tuple(edge)
    if not (_metal1(a) and _metal1(b)):
        return False
    return abs(a[0] - b[0]) + abs(a[1] - b[1]) > 1


def _via(edge):
    """A via1 between a Metal1 node and the horizontal Metal2 node over it."""
    a, b = tuple(edge)
    return (a[0] == WIRE2) != (b[0] == WIRE2) and POLY not in (a[0], b[0])


def _metal1_end(edge):
    a, b = tuple(edge)
    return b if a[0] == WIRE2 else a


def _order(node):
    """Sort key shared by grid, poly and Metal2 nodes."""
    if node[0] == POLY:
        return (1, node[1], node[2])
    if node[0] == WIRE2:
        return (2, node[1], node[2])
    return (0, node[0], node[1])


def _gap(a, b):
    """Euclidean distance between two boxes, 0 where they touch or overlap."""
    dx = max(b[0] - a[2], a[0] - b[2], 0)
    dy = max(b[1] - a[3], a[1] - b[3], 0)
    return (dx * dx + dy * dy) ** 0.5


def _region(boxes):
    region = db.Region()
    for box in boxes:
        region.insert(db.Box(*box))
    return region.merged()


def _merged(boxes):
    region = db.Region()
    for box in boxes:
        region.insert(db.Box(*box))
    pieces = []
    for polygon in region.merged().each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            box = piece.bbox()
            pieces.append((box.left, box.bottom, box.right, box.top))
    return sorted(pieces)
