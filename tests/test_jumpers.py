from pathlib import Path

import klayout.db as db
import pytest

from cusp import rules
from cusp.layout import netlist
from cusp.layout.route import JUMP_EDGE, Router
from cusp.layout.row import LayoutError, RowCell
from cusp.layout.stack import Stack

ROWS = Path(__file__).parent / "cases" / "jumpers" / "rows.spice"
COLUMNS = [(f"XP{index}", f"XN{index}") for index in range(5)]
# enough passes for every seed used here, and far quicker than the default
PASSES = 20
STEP = 5


@pytest.fixture(scope="module")
def table():
    return rules.load()


def place(table, name, jumpers):
    schematic = netlist.read(ROWS, name)
    cell = RowCell(name, 8, table)
    stack = Stack(cell, schematic, COLUMNS)
    cell.draw_template()
    stack.draw_devices()
    return Router(stack, schematic.ports, jumpers=jumpers)


def routed(table, name, jumpers, seed):
    router = place(table, name, jumpers)
    router.route(passes=PASSES, seeds=(seed,))
    return router


@pytest.fixture(scope="module")
def drawn(table):
    router = routed(table, "crossed", 2, seed=1)
    router.draw()
    return router.cell, router


def boxes(region):
    return [polygon.bbox() for polygon in region.each()]


def encloses(metal, cut, side, end):
    """Side enclosure all round and the end enclosure on one pair of opposite sides."""
    def covered(dx, dy):
        return (db.Region(cut.enlarged(dx, dy)) - metal).is_empty()
    return covered(side, side) and (covered(end, side) or covered(side, end))


def bar_columns(router):
    return {net: [index for index, _ in bar[0]]
            for net, (_, _, _, bar) in router.routes.items() if bar}


# Routing with jumpers

def test_jumpers_close_a_row_that_metal1_cannot(table, drawn):
    # the row does not close on Metal1 at the default 80 passes and 8 seeds either
    with pytest.raises(LayoutError, match=r"nets [A-D](, [A-D])* cannot close on Metal1 without"):
        place(table, "crossed", 0).route(passes=PASSES, seeds=(1, 2, 3))

    _, router = drawn
    jumps = router.jumps()
    assert 0 < len(jumps) <= router.jumpers
    assert sorted(router.routes) == sorted(router.groups)


def test_route_with_too_many_jumpers_is_refused(table):
    needed = len(routed(table, "crossed", 8, seed=1).jumps())
    assert needed >= 2
    router = place(table, "crossed", needed - 1)
    with pytest.raises(LayoutError, match=f"needs {needed} Metal2 jumpers, more than "
                                          f"the {needed - 1} allowed"):
        router.route(passes=PASSES, seeds=(1,))


# Drawn jumpers

def test_metal2_and_via1_belong_to_the_jumpers(drawn):
    cell, router = drawn
    cuts = boxes(cell.region("Via1.drawing").merged())
    wires = boxes(cell.region("Metal2.drawing").merged())
    ends = sorted((router.xs[index], router.levels[level])
                  for _, index, low, high in router.jumps() for level in (low, high))
    assert sorted((cut.center().x, cut.center().y) for cut in cuts) == ends
    assert len(wires) == len(router.jumps())
    for _, index, low, high in router.jumps():
        x = router.xs[index]
        assert any(wire.left < x < wire.right and wire.bottom < router.levels[low]
                   and wire.top > router.levels[high] for wire in wires), index


def test_via1_cuts_are_enclosed(drawn, table):
    cell, _ = drawn
    metal1 = cell.region("Metal1.drawing").merged()
    metal2 = cell.region("Metal2.drawing").merged()
    cuts = cell.region("Via1.drawing").merged()
    assert cuts.space_check(table.nm("V1_b")).is_empty()
    for cut in boxes(cuts):
        assert cut.width() == cut.height() == table.nm("V1_a")
        assert encloses(metal1, cut, table.nm("V1_c"), table.nm("V1_c1")), cut
        assert encloses(metal2, cut, table.nm("M2_c"), table.nm("M2_c1")), cut


def test_drawn_metal2_passes_width_space_and_area(drawn, table):
    cell, _ = drawn
    metal2 = cell.region("Metal2.drawing").merged()
    assert not metal2.is_empty()
    assert metal2.width_check(table.nm("M2_a")).is_empty()
    assert metal2.space_check(table.nm("M2_b")).is_empty()
    assert all(polygon.area() >= table.nm("M2_d") for polygon in metal2.each())


def test_drawn_metal1_keeps_nets_apart(drawn, table):
    _, router = drawn
    regions = {net: db.Region([db.Box(*box) for box in router.metal(net)]).merged()
               for net in router.routes}
    names = sorted(regions)
    for index, first in enumerate(names):
        for second in names[index + 1:]:
            near = regions[first].separation_check(regions[second], table.nm("M1_b"))
            assert near.is_empty(), (first, second)


def test_jumpers_keep_off_the_edges_and_pin_bars(drawn):
    _, router = drawn
    bars = bar_columns(router)
    assert bars
    columns = [index for _, index, _, _ in router.jumps()]
    for index in columns:
        assert JUMP_EDGE <= index < len(router.xs) - JUMP_EDGE
        for net, run in bars.items():
            assert min(abs(index - other) for other in run) >= 2, (net, index)
    assert all(abs(a - b) >= 2 for a in columns for b in columns if a != b)


# Metal2 check

def probe(drawn, table, box):
    """A router over a copy of the drawn cell with one more Metal2 box."""
    cell, router = drawn
    copy = RowCell("probe", cell.width // cell.site, table)
    copy.cell.copy_shapes(cell.cell)
    copy.box("Metal2.drawing", *box)
    found = Router.__new__(Router)
    found.cell, found.geometry = copy, router.geometry
    return found


def test_metal2_check_sees_one_step_too_close(drawn, table):
    cell, router = drawn
    router.check()
    # probe to the right of the rightmost jumper, where no other Metal2 is near
    wire = max(boxes(cell.region("Metal2.drawing").merged()), key=lambda box: box.right)
    space = table.nm("M2_b")
    probe(drawn, table, (wire.right + space, wire.bottom,
                         wire.right + space + 400, wire.bottom + 400)).check()
    with pytest.raises(LayoutError, match="Metal2 fails space"):
        probe(drawn, table, (wire.right + space - STEP, wire.bottom,
                             wire.right + space - STEP + 400, wire.bottom + 400)).check()


def test_metal2_check_sees_a_piece_under_minimum_area(drawn, table):
    _, router = drawn
    width = 400
    height = -(-table.nm("M2_d") // width // STEP) * STEP
    assert width * (height - STEP) < table.nm("M2_d") <= width * height
    # left of the first jumper column, clear of every jumper
    y = router.levels[3]
    probe(drawn, table, (0, y, width, y + height)).check()
    with pytest.raises(LayoutError, match="Metal2 fails area"):
        probe(drawn, table, (0, y, width, y + height - STEP)).check()


# Jumper ends

def test_jump_end_refuses_a_pad_beside_its_own_contact(table):
    router = place(table, "crossed", 2)
    # (4, 1) holds a contact of B and (6, 1) one of A
    assert router.contact_nodes[(4, 1)][0].nets["n"] == "B"
    assert router.contact_nodes[(6, 1)][0].nets["n"] == "A"
    assert not router._jump_end((5, 1), "A")
    assert not router._jump_end((5, 1), "B")
    assert router._jump_end((5, 1), "C")

    # gate pads count as contacts: (3, 2) is a pad of A and (5, 2) one of D
    assert not router._jump_end((4, 2), "A")
    assert not router._jump_end((4, 2), "D")
    assert router._jump_end((4, 2), "C")


def test_jump_end_refuses_a_pad_beside_supply_metal(table):
    router = place(table, "crossed", 2)
    assert router.fixed[(2, 0)] == router.fixed[(8, 0)] == "VSS"
    for node in ((3, 0), (7, 0), (8, 0)):
        assert not router._jump_end(node, "C"), node
    assert router._jump_end((5, 0), "C")


# Known faults

# routes whose jumpers break a rule that the shared keys cannot see

def test_route_leaving_a_notch_beside_a_via_pad_is_refused(table):
    # the pad of B sits beside a turning wire of B, 115 nm away
    with pytest.raises(LayoutError, match="break a rule"):
        routed(table, "crossed", 2, seed=4)


def test_route_with_a_jumper_on_its_own_pin_bar_is_refused(table):
    with pytest.raises(LayoutError, match="break a rule"):
        routed(table, "own_bar", 2, seed=2)


def test_route_with_one_net_jumping_in_neighbouring_columns_is_refused(table):
    with pytest.raises(LayoutError, match="break a rule"):
        routed(table, "twin", 2, seed=2)

