import os
import re
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from cusp import rules
from cusp.cells import build, tgpff
from cusp.layout import netlist
from cusp.layout.netlist import Device, Subcircuit
from cusp.layout.route import POLY, Router
from cusp.layout.row import LayoutError, RowCell
from cusp.layout.stack import NMOS_TOP, PASS, SUPPLY, Geometry, Stack

REPO = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "layout"
SCHEMATIC = REPO / "cells" / "cusp_tgpff_1.spice"
CELL = "cusp_tgpff_1"
PORTS = ("CLK", "D", "Q", "VDD", "VSS")
STEP = 5


@pytest.fixture(scope="module")
def table():
    return rules.load()


@pytest.fixture(scope="module")
def schematic():
    return netlist.read(SCHEMATIC, CELL)


@pytest.fixture(scope="module")
def drawn():
    """The drawn cell and the router that drew it."""
    routers = []

    class RecordingRouter(Router):
        def __init__(self, stack, ports=(), **options):
            super().__init__(stack, ports, **options)
            routers.append(self)

    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(build, "Router", RecordingRouter)
        cell = build.draw(CELL)
    assert len(routers) == 1
    return cell, routers[0]


@pytest.fixture(scope="module")
def gds(drawn, tmp_path_factory):
    """The drawn cell written to GDS and read back."""
    cell, _ = drawn
    path = tmp_path_factory.mktemp("gds") / f"{CELL}.gds"
    cell.write(path)
    layout = db.Layout()
    layout.read(str(path))
    return layout


# GDS access

def shapes(layout, table, name):
    index = layout.find_layer(*table.layer(name))
    if index is None:
        return db.Shapes()
    return layout.top_cell().shapes(index)


def region(layout, table, name):
    return db.Region(shapes(layout, table, name)).merged()


def labels(layout, table, name):
    return [(shape.text_string, shape.text_pos) for shape in shapes(layout, table, name).each()
            if shape.is_text()]


def covers(area, point):
    return not area.interacting(db.Region(db.Box(point.x - 1, point.y - 1,
                                                 point.x + 1, point.y + 1))).is_empty()


# Drawn cell

def test_width_is_whole_sites(gds, table):
    width = region(gds, table, "prBoundary.boundary").bbox().width()
    assert width > 0
    assert width % table.nm("site_width") == 0


def test_boundary_is_full_cell(gds, table, drawn):
    cell, _ = drawn
    boundary = region(gds, table, "prBoundary.boundary")
    assert boundary.count() == 1
    assert boundary[0].bbox() == db.Box(0, 0, cell.width, table.nm("site_height"))
    assert boundary[0].is_box()

    for name in ("Activ.drawing", "GatPoly.drawing", "Metal1.drawing", "Metal2.drawing"):
        extent = region(gds, table, name).bbox()
        assert extent.left >= 0 and extent.right <= cell.width, name


def test_rails_span_the_cell(gds, table, drawn):
    cell, _ = drawn
    height = table.nm("site_height")
    half = table.nm("rail_width") // 2
    metal1 = region(gds, table, "Metal1.drawing")
    for y in (0, height):
        rail = db.Region(db.Box(0, y - half, cell.width, y + half))
        assert (rail - metal1).is_empty(), f"rail at y={y} is not fully drawn"
        wider = db.Region(db.Box(0, y - half - STEP, cell.width, y + half + STEP))
        assert not (wider - metal1).is_empty(), f"rail at y={y} is wider than the kit's"
    assert metal1.bbox().bottom == -half
    assert metal1.bbox().top == height + half


@pytest.mark.parametrize("port", PORTS)
def test_port_is_labelled_on_metal1(gds, table, port):
    metal1 = region(gds, table, "Metal1.drawing")
    pins = region(gds, table, "Metal1.pin")
    found = [position for text, position in labels(gds, table, "Metal1.text") if text == port]
    assert len(found) == 1, f"{port} has {len(found)} Metal1 labels"
    assert covers(metal1, found[0]), f"{port} label is off Metal1"
    assert covers(pins, found[0]), f"{port} label is off the Metal1 pin shapes"


def test_pin_shapes_lie_on_metal1(gds, table):
    pins = region(gds, table, "Metal1.pin")
    assert not pins.is_empty()
    assert (pins - region(gds, table, "Metal1.drawing")).is_empty()


def test_labels_name_only_ports(gds, table):
    found = [text for text, _ in labels(gds, table, "Metal1.text")]
    assert sorted(found) == sorted(PORTS)


def test_every_device_is_one_gate(gds, table, schematic):
    gates = (region(gds, table, "GatPoly.drawing") & region(gds, table, "Activ.drawing")).merged()
    nwell = region(gds, table, "NWell.drawing")
    assert gates.count() == len(schematic.devices) == 28

    drawn_gates = Counter()
    for polygon in gates.each():
        box = polygon.bbox()
        assert polygon.is_box()
        kind = "p" if not nwell.interacting(db.Region(box)).is_empty() else "n"
        drawn_gates[kind, box.height(), box.width()] += 1
    wanted = Counter((device.kind, device.w, device.l) for device in schematic.devices.values())
    assert drawn_gates == wanted


# Placer

def inverter(name, kind, input_net, output_net, width, length=130):
    supply = SUPPLY[kind]
    return Device(name, kind, output_net, input_net, supply, supply, width, length)


def schematic_of(*devices, ports=("A", "Y", "VDD", "VSS")):
    return Subcircuit("case", list(ports), {device.name: device for device in devices})


def place(table, devices, columns, sites=6):
    cell = RowCell("case", sites, table)
    stack = Stack(cell, schematic_of(*devices), columns)
    return cell, stack


def draw_all(table, devices, columns, sites=6):
    cell, stack = place(table, devices, columns, sites)
    cell.draw_template()
    stack.draw_devices()
    router = Router(stack)
    router.route()
    router.draw()
    return cell


def pair(n_width=420, p_width=420, length=130):
    return [inverter("XP", "p", "A", "Y", p_width, length),
            inverter("XN", "n", "A", "Y", n_width, length)]


def test_placer_takes_the_cell_columns(table, schematic):
    stack = Stack(RowCell(CELL, 40, table), schematic, tgpff.COLUMNS)
    placed = [device.name for column in stack.columns[1::2]
              for device in column.devices.values()]
    assert sorted(placed) == sorted(schematic.devices)


@pytest.mark.parametrize("columns, message", [
    ([row for row in tgpff.COLUMNS if row != ("XP4", "XN4")], "not placed: XN4, XP4"),
    (tgpff.COLUMNS + [(None, None), ("XP0", None)], "XP0 is placed twice"),
    (tgpff.COLUMNS + [(None, None), ("XP14", None)], "XP14, which the schematic does not have"),
    ([("XN0", "XP0") if row == ("XP0", "XN0") else row for row in tgpff.COLUMNS],
     "XN0 is not a pMOS"),
], ids=["left out", "twice", "not in schematic", "nmos in pmos slot"])
def test_placer_rejects_bad_columns(table, schematic, columns, message):
    with pytest.raises(LayoutError, match=message):
        Stack(RowCell(CELL, 40, table), schematic, columns)


def test_chain_sharing_a_net_is_placed(table):
    devices = [inverter("XN1", "n", "A", "B", 420), inverter("XN2", "n", "B", "Y", 420)]
    _, stack = place(table, devices, [(None, "XN1"), (None, "XN2")])
    nets = [column.nets.get("n") for column in stack.columns[0::2]]
    assert nets == ["B", "VSS", "Y"]


def test_chain_sharing_no_net_fails(table):
    devices = [inverter("XN1", "n", "A", "B", 420),
               Device("XN2", "n", "Y", "B", "C", "VSS", 420, 130)]
    with pytest.raises(LayoutError, match="chain XN1 XN2 shares no diffusion net"):
        place(table, devices, [(None, "XN1"), (None, "XN2")])


def test_chain_broken_by_open_column_is_placed(table):
    devices = [inverter("XN1", "n", "A", "B", 420),
               Device("XN2", "n", "Y", "B", "C", "VSS", 420, 130)]
    place(table, devices, [(None, "XN1"), (None, None), (None, "XN2")])


def series_pair():
    return [Device("XN1", "n", "Y", "A", "f", "VSS", 420, 130),
            Device("XN2", "n", "f", "B", "VSS", "VSS", 420, 130)]


def test_net_inside_one_shared_diffusion_takes_no_contact(table):
    _, stack = place(table, series_pair(), [(None, "XN1"), (None, "XN2")])
    shared = stack.columns[2]
    assert shared.nets["n"] == "f"
    assert not stack.needs_contact(shared, "n")


def test_net_split_by_a_break_takes_contacts_on_both_sides(table):
    _, stack = place(table, series_pair(), [(None, "XN1"), (None, None), (None, "XN2")], sites=8)
    sides = [column for column in stack.columns[0::2] if column.nets.get("n") == "f"]
    assert len(sides) == 2
    assert all(stack.needs_contact(column, "n") for column in sides)


def test_pass_gives_the_router_a_free_column(table):
    plain = Router(place(table, pair(), [("XP", "XN"), (None, None)], sites=8)[1])
    wider = Router(place(table, pair(), [("XP", "XN"), PASS], sites=8)[1])
    assert len(wider.xs) == len(plain.xs) + 1
    gap = wider.xs[-1] - wider.xs[-2]
    assert gap == Geometry(table).m1_pitch


def diffusion_spans(cell):
    return {(polygon.bbox().bottom, polygon.bbox().top)
            for polygon in cell.region("Activ.drawing").merged().each()}


def test_nmos_at_row_limit_draws(table):
    geometry = Geometry(table)
    widest = NMOS_TOP - geometry.nmos_lowest
    cell = draw_all(table, pair(n_width=widest), [("XP", "XN")])
    assert (geometry.nmos_lowest, NMOS_TOP) in diffusion_spans(cell)


def test_nmos_one_step_past_row_limit_fails(table):
    widest = NMOS_TOP - Geometry(table).nmos_lowest
    with pytest.raises(LayoutError, match="XN is too wide for the row"):
        place(table, pair(n_width=widest + STEP), [("XP", "XN")])


def test_pmos_at_row_limit_draws(table):
    geometry = Geometry(table)
    widest = geometry.pmos_highest - geometry.pmos_bottom
    cell = draw_all(table, pair(p_width=widest), [("XP", "XN")])
    assert (geometry.pmos_bottom, geometry.pmos_highest) in diffusion_spans(cell)


def test_pmos_one_step_past_row_limit_fails(table):
    geometry = Geometry(table)
    widest = geometry.pmos_highest - geometry.pmos_bottom
    with pytest.raises(LayoutError, match="XP is too wide for the row"):
        place(table, pair(p_width=widest + STEP), [("XP", "XN")])


def test_gate_at_minimum_length_draws(table):
    draw_all(table, pair(length=table.nm("Gat_a")), [("XP", "XN")])


def test_gates_of_two_lengths_in_one_column_fail(table):
    # one gate line serves both rows of a column, so the drawn lengths would not match
    devices = [inverter("XP", "p", "A", "Y", 420, 260), inverter("XN", "n", "A", "Y", 420, 130)]
    with pytest.raises(LayoutError, match="XP and XN share a gate column but differ in length"):
        place(table, devices, [("XP", "XN")])


def test_gate_one_step_short_fails(table):
    with pytest.raises(LayoutError, match="shorter than Gat.a"):
        place(table, pair(length=table.nm("Gat_a") - STEP), [("XP", "XN")])


def field_poly_near_diffusion(cell, table):
    poly = cell.region("GatPoly.drawing").merged()
    diffusion = cell.region("Activ.drawing").merged()
    near = (poly - diffusion).separation_check(diffusion, table.nm("Gat_d"))
    return [pair for pair in near.each() if pair.distance() > 0]


@pytest.mark.parametrize("length", [130, 260, 300, 500])
def test_gate_end_cap_clears_grown_supply_diffusion(table, length):
    # narrow devices, so both supply contacts grow out to the outermost level
    cell = draw_all(table, pair(n_width=150, p_width=150, length=length), [("XP", "XN")])
    assert not field_poly_near_diffusion(cell, table)


def test_gate_one_step_nearer_grown_diffusion_fails_gat_d(table, monkeypatch):
    rule = Geometry.contact_to_gate
    monkeypatch.setattr(Geometry, "contact_to_gate",
                        lambda self, length: rule(self, length) - STEP)
    cell = draw_all(table, pair(n_width=150, p_width=150, length=300), [("XP", "XN")])
    assert field_poly_near_diffusion(cell, table)


# Router

def net_regions(cell, router):
    return {net: db.Region([db.Box(*box) for box in router.metal(net)]).merged()
            for net in router.routes}


def test_drawn_metal1_keeps_nets_apart(drawn, table):
    cell, router = drawn
    regions = net_regions(cell, router)
    names = sorted(regions)
    for index, first in enumerate(names):
        for second in names[index + 1:]:
            near = regions[first].separation_check(regions[second], table.nm("M1_b"))
            assert near.is_empty(), (first, second)


def test_cell_has_no_metal2(gds, table):
    assert region(gds, table, "Metal2.drawing").is_empty()
    assert region(gds, table, "Via1.drawing").is_empty()


def test_metal1_check_sees_one_step_too_close(drawn, table):
    cell, router = drawn
    router.check()
    box = router.metal("Q")[0]
    gap = table.nm("M1_b") - STEP
    copy = RowCell("probe", cell.width // cell.site, table)
    copy.cell.copy_shapes(cell.cell)
    copy.box("Metal1.drawing", box[2] + gap, box[1], box[2] + gap + 400, box[1] + 400)
    probe = Router.__new__(Router)
    probe.cell, probe.geometry = copy, router.geometry
    with pytest.raises(LayoutError, match="space"):
        probe.check()


def test_level_pitch_holds_a_contact_beside_a_wire(table):
    geometry = Geometry(table)
    cap_edge = geometry.levels[1] + geometry.cap
    wire_edge = geometry.levels[2] - geometry.m1_width // 2
    assert wire_edge - cap_edge >= table.nm("M1_b")
    assert geometry.m1_pitch - geometry.m1_width >= table.nm("M1_b")


def test_every_terminal_is_reached(drawn):
    _, router = drawn
    assert sorted(router.routes) == sorted(router.groups)
    for net, groups in router.groups.items():
        nodes = router.routes[net][0]
        assert all(group & nodes for group in groups), net


def test_every_route_is_one_tree(drawn):
    _, router = drawn
    for net, (nodes, edges, _, _) in router.routes.items():
        start = next(iter(nodes))
        seen, todo = {start}, [start]
        while todo:
            node = todo.pop()
            for edge in edges:
                if node in edge:
                    (other,) = edge - {node}
                    if other not in seen:
                        seen.add(other)
                        todo.append(other)
        assert seen == nodes, net


@pytest.mark.parametrize("port", ["CLK", "D", "Q"])
def test_signal_pin_gives_a_bar_for_every_track_phase(drawn, table, port):
    """Each pin holds a Metal1 bar that takes a via1 pad under any 0.42 um track."""
    cell, router = drawn
    metal = db.Region([db.Box(*box) for box in router.metal(port)]).merged()
    half = (table.nm("V1_a") + 2 * table.nm("V1_c")) // 2
    longest = 0
    for level in router.levels:
        band = metal & db.Region(db.Box(0, level - half, cell.width, level + half))
        longest = max([longest] + [polygon.bbox().width() for polygon in band.merged().each()
                                   if polygon.bbox().height() == 2 * half])
    assert longest >= 420 + 290


def test_pin_bar_grows_away_from_every_contact(drawn):
    """The side a pin bar grows to holds no contact of another net, supply contacts included."""
    _, router = drawn
    contacts = dict(router.stub_contacts)
    for net in router.routes:
        for _, node in router._contacts(net):
            contacts[node] = net
    for net, (_, _, _, bar) in router.routes.items():
        if not bar:
            continue
        run, side = bar
        for index, level in run:
            assert contacts.get((index, level + side), net) == net, (net, index, level)


def crossing_pair():
    """Two split gates whose nets must swap rows between wide devices."""
    return [
        Device("XP1", "p", "Y1", "A", "VDD", "VDD", 1120, 130),
        Device("XN1", "n", "Y1", "B", "VSS", "VSS", 740, 130),
        Device("XP2", "p", "Y2", "B", "VDD", "VDD", 1120, 130),
        Device("XN2", "n", "Y2", "A", "VSS", "VSS", 740, 130),
    ]


def test_router_names_a_net_that_cannot_close(table):
    cell = RowCell("case", 6, table)
    stack = Stack(cell, schematic_of(*crossing_pair(), ports=("A", "B", "VDD", "VSS")),
                  [("XP1", "XN1"), ("XP2", "XN2")])
    cell.draw_template()
    stack.draw_devices()
    router = Router(stack)
    with pytest.raises(LayoutError, match=r"nets (.*, )?(A|B)(, .*)? cannot close on Metal1"):
        router.route(passes=8, seeds=(1, 2))


def strap_case(table, middle_p, middle_n):
    """Router for two gates of A with an inverter of the given widths between them."""
    devices = [inverter("XP1", "p", "A", "Y1", 420), inverter("XN1", "n", "A", "Y1", 300),
               inverter("XP2", "p", "Y1", "Y2", middle_p), inverter("XN2", "n", "Y1", "Y2", middle_n),
               inverter("XP3", "p", "A", "Y3", 420), inverter("XN3", "n", "A", "Y3", 300)]
    cell = RowCell("case", 8, table)
    stack = Stack(cell, schematic_of(*devices, ports=("A", "Y3", "VDD", "VSS")),
                  [("XP1", "XN1"), ("XP2", "XN2"), (None, None), ("XP3", "XN3")])
    return Router(stack)


def test_poly_strap_joins_gates_under_narrow_devices(table):
    router = strap_case(table, 420, 300)
    ends = {(row, first, last) for row, first, last, _ in router.straps[(POLY, 1, "A")]}
    assert ends == {("n", 1, 6), ("p", 1, 6)}


def test_poly_strap_stays_off_a_wide_device_between(table):
    router = strap_case(table, 1120, 740)
    assert (POLY, 1, "A") not in router.straps


def strap_rows(router):
    return {row for row, _, _, _ in router.straps.get((POLY, 1, "A"), ())}


def test_poly_strap_limit_under_the_nmos_row(table):
    geometry = Geometry(table)
    router = strap_case(table, 420, 300)
    _, top = router.strap_band("n")
    widest = NMOS_TOP - (top + geometry.poly_space + geometry.endcap)
    assert "n" in strap_rows(strap_case(table, 420, widest))
    assert "n" not in strap_rows(strap_case(table, 420, widest + STEP))


def test_poly_strap_limit_over_the_pmos_row(table):
    geometry = Geometry(table)
    router = strap_case(table, 420, 300)
    bottom, _ = router.strap_band("p")
    widest = bottom - geometry.poly_space - geometry.endcap - geometry.pmos_bottom
    assert "p" in strap_rows(strap_case(table, widest, 300))
    assert "p" not in strap_rows(strap_case(table, widest + STEP, 300))


def pad_case(table, width):
    """Router for an NMOS on gate G between two signal contacts, after an inverter."""
    devices = [inverter("XP1", "p", "A", "Y1", 420), inverter("XN1", "n", "A", "Y1", 300),
               Device("XN2", "n", "Y2", "G", "Y1", "VSS", width, 130)]
    cell = RowCell("case", 8, table)
    stack = Stack(cell, schematic_of(*devices, ports=("A", "G", "Y2", "VDD", "VSS")),
                  [("XP1", "XN1"), (None, "XN2")])
    return Router(stack)


def test_outer_gate_pad_limit(table):
    geometry = Geometry(table)
    lowest = geometry.levels[0]
    clear = max(geometry.cont // 2 + geometry.poly_cont_to_activ,
                geometry.pad // 2 + geometry.poly_to_activ)
    widest = NMOS_TOP - (lowest + clear)
    assert (3, 0) in pad_case(table, widest).pads[(POLY, 3, "G")]
    assert (3, 0) not in pad_case(table, widest + STEP).pads[(POLY, 3, "G")]


def test_outer_gate_pad_stays_clear_of_a_supply_strip(table):
    # a supply contact takes the outermost level, so its diffusion reaches down beside the gate
    router = strap_case(table, 420, 300)
    assert (3, 0) not in router.pads[(POLY, 3, "Y1")]


def test_supply_contact_takes_the_outermost_level(table):
    router = strap_case(table, 420, 300)
    levels = {(row, level) for _, row, level in router.stubs}
    band_n, band_p = router.geometry.band("n"), router.geometry.band("p")
    assert levels == {("n", min(band_n)), ("p", max(band_p))}


def test_router_rejects_gate_on_supply(table):
    devices = [inverter("XP", "p", "VSS", "Y", 420), inverter("XN", "n", "VSS", "Y", 420)]
    cell, stack = place(table, devices, [("XP", "XN")])
    cell.draw_template()
    stack.draw_devices()
    with pytest.raises(LayoutError, match="a gate is tied to VSS"):
        Router(stack)


# Schematic reader

def test_reader_takes_good_subcircuit():
    good = netlist.read(CASES / "schematics.spice", "good")
    assert good.ports == ["A", "Y", "VDD", "VSS"]
    assert good.devices["XN"] == Device("XN", "n", "Y", "A", "VSS", "VSS", 420, 130)
    assert good.devices["XP"].kind == "p"


def test_reader_takes_the_cell(schematic):
    assert len(schematic.devices) == 28
    assert schematic.ports == ["CLK", "D", "Q", "VDD", "VSS"]
    assert {name[:2] for name in schematic.devices} == {"XN", "XP"}
    assert all(device.kind == name[1].lower() for name, device in schematic.devices.items())


@pytest.mark.parametrize("cell, message", [
    ("nocell", "no subcircuit nocell"),
    ("unknown_model", "XN: unknown device model sg13_hv_nmos"),
    ("resistor", "R1: only MOS subcircuit instances"),
    ("short_line", "XN: only MOS subcircuit instances"),
    ("bare_word", "XN: cannot read '0.13u'"),
    ("bad_value", "XN: cannot read the value '0.42um'"),
    ("no_length", "XN: no l"),
    ("two_fingers", "XN: the layout draws single devices only"),
    ("two_multipliers", "XP: the layout draws single devices only"),
    ("named_twice", "XN: device named twice"),
    ("no_ends", "no_ends has no .ends"),
])
def test_reader_rejects(cell, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.read(CASES / "schematics.spice", cell)


def test_reader_rejects_missing_file(tmp_path):
    with pytest.raises(netlist.NetlistError, match="cannot read the schematic"):
        netlist.read(tmp_path / "absent.spice", CELL)


def test_reader_rejects_undecodable_line():
    with pytest.raises(netlist.NetlistError, match="latin1.spice"):
        netlist.read(CASES / "latin1.spice", "latin1")


# Build command

def run_build(*arguments):
    environment = dict(os.environ, PYTHONPATH=str(REPO))
    return subprocess.run([sys.executable, "-m", "cusp.cells.build", *map(str, arguments)],
                          cwd=REPO, env=environment, capture_output=True, text=True, timeout=120)


@pytest.fixture
def out_dir(tmp_path):
    """An output directory already holding a GDS that a failed build must not touch."""
    out = tmp_path / "gds"
    out.mkdir()
    (out / f"{CELL}.gds").write_bytes(b"earlier build")
    return out


def broken_copy(tmp_path, pattern, new):
    schematics = tmp_path / "schematics"
    schematics.mkdir()
    text, count = re.subn(pattern, new, SCHEMATIC.read_text(), flags=re.MULTILINE)
    assert count == 1, pattern
    (schematics / f"{CELL}.spice").write_text(text)
    return schematics


def assert_untouched(out):
    assert sorted(path.name for path in out.iterdir()) == [f"{CELL}.gds"]
    assert (out / f"{CELL}.gds").read_bytes() == b"earlier build"


def test_build_writes_from_schematics_option(tmp_path, out_dir):
    schematics = tmp_path / "schematics"
    schematics.mkdir()
    shutil.copyfile(SCHEMATIC, schematics / f"{CELL}.spice")
    result = run_build(CELL, "--out", out_dir, "--schematics", schematics)
    assert result.returncode == 0, result.stderr
    layout = db.Layout()
    layout.read(str(out_dir / f"{CELL}.gds"))
    assert layout.top_cell().name == CELL


def test_build_rejects_unknown_cell(out_dir):
    result = run_build("nocell", "--out", out_dir)
    assert result.returncode == 2
    assert "build: error: no generator for nocell" in result.stderr
    assert_untouched(out_dir)


@pytest.mark.parametrize("pattern, new, message", [
    (r"^XN4 .*\n", "", "column names XN4, which the schematic does not have"),
    (r"(?<=^XN4 ckd d2 VSS VSS )sg13_lv_nmos", "sg13_hv_nmos", "unknown device model sg13_hv_nmos"),
    (r"(?<=^XN4 )(.*) ng=1", r"\1 ng=2", "the layout draws single devices only"),
    (r"(?<=^XN13 Q x VSS VSS sg13_lv_nmos )w=\S+", "w={nmos_past_limit}",
     "XN13 is too wide for the row"),
    (r"^\.subckt cusp_tgpff_1", ".subckt cusp_tgpff_2", "no subcircuit cusp_tgpff_1"),
], ids=["device missing", "unknown model", "two fingers", "too wide", "no subcircuit"])
def test_build_rejects_broken_schematic(tmp_path, out_dir, table, pattern, new, message):
    nanometres = NMOS_TOP - Geometry(table).nmos_lowest + STEP
    new = new.format(nmos_past_limit=f"{nanometres}n")
    schematics = broken_copy(tmp_path, pattern, new)
    result = run_build(CELL, "--out", out_dir, "--schematics", schematics)
    assert result.returncode == 2
    assert result.stderr.startswith("build: error: ")
    assert message in result.stderr
    assert "Traceback" not in result.stderr
    assert_untouched(out_dir)


def test_build_rejects_missing_schematic(tmp_path, out_dir):
    result = run_build(CELL, "--out", out_dir, "--schematics", tmp_path / "absent")
    assert result.returncode == 2
    assert "cannot read the schematic" in result.stderr
    assert_untouched(out_dir)


def test_build_rejects_undecodable_schematic(tmp_path, out_dir):
    schematics = tmp_path / "schematics"
    schematics.mkdir()
    text = SCHEMATIC.read_text().replace("w=0.74u", "w=0.74\u00b5")
    (schematics / f"{CELL}.spice").write_bytes(text.encode("latin-1"))
    result = run_build(CELL, "--out", out_dir, "--schematics", schematics)
    assert result.returncode == 2
    assert "Traceback" not in result.stderr
    assert_untouched(out_dir)


def test_dummy_poly_gives_a_replica_its_reference_neighbours(tmp_path):
    # XP20 follows a pass column, XP9 has XP11 on its left, so one unconnected line stands left of XP20
    from cusp.cells import build
    from cusp.decks import devices

    path = tmp_path / "cusp_cgpff_1.gds"
    build.draw("cusp_cgpff_1").write(str(path))
    extraction = devices.extract(path)
    schematic = devices.read_schematic(build.ROOT / "cells" / "cusp_cgpff_1.spice")
    matched = devices.match(extraction, schematic, "cusp_cgpff_1")
    assert devices.neighbourhood(extraction, matched["XP20"]) == devices.neighbourhood(extraction, matched["XP9"])
    assert devices.neighbourhood(extraction, matched["XP9"])[0] is not None
