from pathlib import Path

import klayout.db as db
import pytest

from cusp import rules
from cusp.cells import build
from cusp.layout import netlist
from cusp.layout.route import PIN_CLEARANCE, SIDE_CLEARANCE, WIRE2, Router
from cusp.layout.row import LayoutError, RowCell
from cusp.layout.stack import Stack

REPO = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "metal2"
ROWS = CASES / "rows.spice"
CLEARANCE = CASES / "clearance.spice"
# enough passes for every seed used here
PASSES = 20
STEP = 5


@pytest.fixture(scope="module")
def table():
    return rules.load()


def place(table, path, name, sites, metal2=True, left=None):
    schematic = netlist.read(path, name)
    count = sum(1 for device in schematic.devices if device.startswith("XP"))
    columns = [(f"XP{index}", f"XN{index}") for index in range(count)]
    cell = RowCell(name, sites, table)
    stack = Stack(cell, schematic, columns, left=left)
    cell.draw_template()
    stack.draw_devices()
    return Router(stack, schematic.ports, metal2=metal2)


@pytest.fixture(scope="module")
def drawn(table):
    router = place(table, ROWS, "crowded", 18)
    router.route(passes=PASSES, seeds=(1,))
    router.draw()
    return router


def boxes(region):
    return [polygon.bbox() for polygon in region.each()]


def encloses(metal, cut, side, end):
    """Side enclosure all round and the end enclosure on one pair of opposite sides."""
    def covered(dx, dy):
        return (db.Region(cut.enlarged(dx, dy)) - metal).is_empty()
    return covered(side, side) and (covered(end, side) or covered(side, end))


# Routing

def test_metal2_closes_a_row_that_metal1_cannot(table, drawn):
    with pytest.raises(LayoutError, match=r"cannot close on Metal1 without sharing"):
        place(table, ROWS, "crowded", 18, metal2=False).route(passes=PASSES, seeds=(1,))
    assert any(drawn.wire2(net) for net in drawn.routes)
    assert sorted(drawn.routes) == sorted(drawn.groups)


def test_metal1_is_taken_where_it_closes(table):
    router = place(table, ROWS, "open", 18)
    router.route(passes=PASSES, seeds=(1,))
    router.draw()
    assert router.cell.region("Metal2.drawing").is_empty()
    assert router.cell.region("Via1.drawing").is_empty()


def test_metal2_runs_on_every_other_level(drawn, table):
    # 0.39 um between levels, where Metal2 needs 0.41 um from wire to wire
    pitch = drawn.levels[1] - drawn.levels[0]
    assert pitch < table.nm("M2_a") + table.nm("M2_b") <= 2 * pitch
    assert drawn.wire2_levels == set(range(0, len(drawn.levels), 2))
    levels = {node[2] for nodes, _, _, _ in drawn.routes.values()
              for node in nodes if node[0] == WIRE2}
    assert levels and levels <= drawn.wire2_levels


# Drawn Metal2 and Via1

def test_via1_cuts_are_enclosed(drawn, table):
    metal1 = drawn.cell.region("Metal1.drawing").merged()
    metal2 = drawn.cell.region("Metal2.drawing").merged()
    cuts = drawn.cell.region("Via1.drawing").merged()
    assert not cuts.is_empty()
    assert cuts.space_check(table.nm("V1_b")).is_empty()
    for cut in boxes(cuts):
        assert cut.width() == cut.height() == table.nm("V1_a")
        assert encloses(metal1, cut, table.nm("V1_c"), table.nm("V1_c1")), cut
        assert encloses(metal2, cut, table.nm("M2_c"), table.nm("M2_c1")), cut


def test_drawn_metal2_passes_width_space_and_area(drawn, table):
    metal2 = drawn.cell.region("Metal2.drawing").merged()
    assert metal2.width_check(table.nm("M2_a")).is_empty()
    assert metal2.space_check(table.nm("M2_b")).is_empty()
    assert all(polygon.area() >= table.nm("M2_d") for polygon in metal2.each())
    assert drawn.cell.region("Metal1.drawing").merged().space_check(table.nm("M1_b")).is_empty()


def test_drawn_metal2_keeps_its_clearances(drawn):
    assert drawn.metal2_faults() == []
    half = drawn.geometry.m1_width // 2
    bars = [(drawn.xs[bar[0][0][0]] - half, drawn.xs[bar[0][-1][0]] + half)
            for _, _, _, bar in drawn.routes.values() if bar]
    assert bars
    for wire in boxes(drawn.cell.region("Metal2.drawing").merged()):
        assert wire.left >= SIDE_CLEARANCE
        assert drawn.cell.width - wire.right >= SIDE_CLEARANCE
        for left, right in bars:
            assert max(left - wire.right, wire.left - right) >= PIN_CLEARANCE


# Hand-made routes


def hand_route(router, first, last, level=2, bar=None):
    """B on Metal2 from column first to last with a via at each end, and A's pin bar."""
    wires = [(WIRE2, index, level) for index in range(first, last + 1)]
    ends = [(first, level), (last, level)]
    edges = {frozenset(pair) for pair in zip(wires, wires[1:])}
    edges |= {frozenset((end, (WIRE2, end[0], level))) for end in ends}
    router.routes = {"B": (set(wires) | set(ends), edges, set(), None)}
    if bar is not None:
        run = [(index, 4) for index in bar]
        router.routes["A"] = (set(run), {frozenset(pair) for pair in zip(run, run[1:])},
                              set(), (run, 1))
    return router


def test_short_metal2_grows_to_the_minimum_area(table):
    # two neighbouring columns give 0.63 um of wire, 0.126 um2, and their cuts too close
    router = hand_route(place(table, CLEARANCE, "gap600", 14), 5, 6)
    (wire,) = router.wire2("B")
    height = wire[3] - wire[1]
    area = (wire[2] - wire[0]) * height
    assert table.nm("M2_d") <= area < table.nm("M2_d") + 2 * STEP * height
    faults = router.metal2_faults()
    assert any("Via1 space V1.b" in fault for fault in faults)
    assert not any("Metal2" in fault for fault in faults)


@pytest.mark.parametrize("name, gap", [("gap600", PIN_CLEARANCE), ("gap595", PIN_CLEARANCE - STEP)])
def test_pin_clearance_at_the_limit(table, name, gap):
    router = hand_route(place(table, CLEARANCE, name, 14), 3, 5, bar=(0, 1, 2))
    (wire,) = router.wire2("B")
    half = router.geometry.m1_width // 2
    assert wire[0] - (router.xs[2] + half) == gap
    if gap >= PIN_CLEARANCE:
        assert router.metal2_faults() == []
        router.check_metal2()
        return
    with pytest.raises(LayoutError, match=r"Metal2 of B is 0\.595 um in x from the pin bar of A, "
                                          r"under the pin clearance of 0\.60 um"):
        router.check_metal2()


@pytest.mark.parametrize("past", [0, STEP])
def test_left_side_clearance_at_the_limit(table, past):
    # the wire's left end is the via pad on column 1
    left = SIDE_CLEARANCE + table.nm("V1_a") // 2 + table.nm("M2_c1") - 340 - past
    router = hand_route(place(table, CLEARANCE, "gap600", 14, left=left), 1, 3)
    (wire,) = router.wire2("B")
    assert wire[0] == SIDE_CLEARANCE - past
    if not past:
        assert router.metal2_faults() == []
        return
    with pytest.raises(LayoutError, match=r"Metal2 of B is 0\.475 um from the cell's left side, "
                                          r"under the side clearance of 0\.48 um"):
        router.check_metal2()


@pytest.mark.parametrize("past", [0, STEP])
def test_right_side_clearance_at_the_limit(table, past):
    router = place(table, CLEARANCE, "gap600", 14)
    reach = router.xs[7] + table.nm("V1_a") // 2 + table.nm("M2_c1") - router.xs[0]
    left = router.cell.width - SIDE_CLEARANCE - reach + past
    router = hand_route(place(table, CLEARANCE, "gap600", 14, left=left), 5, 7)
    (wire,) = router.wire2("B")
    assert router.cell.width - wire[2] == SIDE_CLEARANCE - past
    if not past:
        assert router.metal2_faults() == []
        return
    with pytest.raises(LayoutError, match=r"0\.475 um from the cell's right side"):
        router.check_metal2()


def test_router_offers_no_metal2_inside_the_side_clearance(table):
    pad = table.nm("V1_a") // 2 + table.nm("M2_c1")
    left = SIDE_CLEARANCE + pad - 340
    inside = place(table, CLEARANCE, "gap600", 14, left=left)
    past = place(table, CLEARANCE, "gap600", 14, left=left - STEP)
    assert inside.xs[1] - pad == SIDE_CLEARANCE
    assert 1 in inside.wire2_columns
    assert 1 not in past.wire2_columns
    assert not any(other[0] == WIRE2 for other, _ in past._moves((1, 2), "B"))


# Refused routes

def test_route_with_metal2_by_a_pin_bar_is_refused(table):
    # F's pin can only sit over the crossing, where the sixth net needs Metal2
    router = place(table, ROWS, "crowded_pin", 18)
    with pytest.raises(LayoutError, match=r"the Metal2 of one comes within the pin clearance "
                                          r"\(0\.60 um\) of the other's pin bar"):
        router.route(passes=PASSES, seeds=(3,))


def test_metal2_check_sees_a_wire_too_close_to_its_own_pin_bar(table):
    router = hand_route(place(table, CLEARANCE, "gap595", 14), 3, 5, bar=(0, 1, 2))
    bar = router.routes.pop("A")[3]
    nodes, edges, straps, _ = router.routes["B"]
    router.routes["B"] = (nodes | set(bar[0]), edges, straps, bar)
    with pytest.raises(LayoutError, match="from the pin bar of B"):
        router.check_metal2()


# The clock-gated cell

def lef_rectangles(text, layer):
    """RECT statements on one layer, by owner (a pin's name or OBS)."""
    found = {}
    owner = current = None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            owner = words[1]
        elif words[:1] == ["OBS"]:
            owner = "OBS"
        elif words[:1] == ["LAYER"]:
            current = words[1]
        elif words[:1] == ["RECT"] and current == layer:
            left, bottom, right, top = (round(float(value) * 1000) for value in words[1:5])
            found.setdefault(owner, db.Region()).insert(db.Box(left, bottom, right, top))
    return found


def test_cgpff_lef_carries_its_metal2_as_obstruction():
    cell = build.draw("cusp_cgpff_1")
    drawn = cell.region("Metal2.drawing").merged()
    assert not drawn.is_empty()
    found = lef_rectangles((REPO / "lef" / "cusp_cgpff_1.lef").read_text(), "Metal2")
    assert list(found) == ["OBS"]
    assert (found["OBS"].merged() ^ drawn).is_empty()
