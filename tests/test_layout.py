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
from cusp.layout.route import Router, Shape, Shapes
from cusp.layout.row import LayoutError, RowCell
from cusp.layout.stack import NMOS_TOP, SUPPLY, Geometry, Stack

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
        def __init__(self, stack):
            super().__init__(stack)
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
    return layout.top_cell().shapes(layout.find_layer(*table.layer(name)))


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
    router.min_area()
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


def test_gate_one_step_short_fails(table):
    with pytest.raises(LayoutError, match="shorter than Gat.a"):
        place(table, pair(length=table.nm("Gat_a") - STEP), [("XP", "XN")])


# Router

def spacing(table, a, b):
    if a.layer == "M1":
        return table.nm("M1_e") if a.wide or b.wide else table.nm("M1_b")
    return table.nm({"M2": "M2_b", "V1": "V1_b"}[a.layer])


def too_close(table, items):
    found = []
    for index, a in enumerate(items):
        for b in items[index + 1:]:
            if a.layer == b.layer and a.net != b.net and a.distance(b) < spacing(table, a, b):
                found.append((a, b))
    return found


def test_router_keeps_nets_apart(drawn, table):
    _, router = drawn
    layers = Counter(shape.layer for shape in router.shapes.items)
    assert layers["M1"] and layers["M2"] and layers["V1"]
    assert too_close(table, router.shapes.items) == []


def test_spacing_check_sees_one_step_too_close(drawn, table):
    _, router = drawn
    track = next(shape for shape in router.shapes.items if shape.layer == "M2")
    gap = table.nm("M2_b") - STEP
    intruder = Shape("M2", track.x0, track.y1 + gap, track.x1, track.y1 + gap + 200, "intruder")
    assert (track, intruder) in too_close(table, [track, intruder])


def column_nets(stack):
    """Net -> x of every column where the net meets a contact or a gate."""
    spots = {}
    for column in stack.columns[0::2]:
        for row in column.contacts:
            spots.setdefault(column.nets[row], set()).add(column.x)
    for column in stack.columns[1::2]:
        for device in column.devices.values():
            spots.setdefault(device.gate, set()).add(column.x)
    return {net: xs for net, xs in spots.items() if net not in SUPPLY.values()}


def test_every_multi_column_net_is_routed(drawn):
    cell, router = drawn
    spanning = {net: xs for net, xs in column_nets(router.stack).items() if len(xs) > 1}
    assert "cki" in spanning and "x" in spanning
    assert sorted(router.routes) == sorted(column_nets(router.stack))

    for net, xs in spanning.items():
        plan, _ = router.routes[net]
        assert {pin.x for pin, _ in plan} == xs, net
        assert all(tracks for _, tracks in plan), f"{net} has a column without a via"
        metal2 = router.metal(net, "M2")
        assert metal2, f"{net} has no Metal2"
        assert min(box[0] for box in metal2) < min(xs) and max(box[2] for box in metal2) > max(xs)


@pytest.mark.parametrize("layer, net, space, wide", [
    ("M1", "b", "M1_b", False), ("M1", "b", "M1_e", True),
    ("M2", "b", "M2_b", False), ("V1", "a", "V1_b", False),
])
def test_router_spacing_limit(table, layer, net, space, wide):
    shapes = Shapes(Geometry(table))
    shapes.add(Shape(layer, 0, 0, 500, 500, "a", wide))
    edge = 500 + table.nm(space)
    assert shapes.conflicts(Shape(layer, edge, 0, edge + 500, 500, net)) is None
    assert shapes.conflicts(Shape(layer, edge - STEP, 0, edge + 500, 500, net)) is not None


def test_router_joins_one_net_without_spacing(table):
    shapes = Shapes(Geometry(table))
    shapes.add(Shape("M1", 0, 0, 500, 500, "a"))
    assert shapes.conflicts(Shape("M1", 400, 0, 900, 500, "a")) is None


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
