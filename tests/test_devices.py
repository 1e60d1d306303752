import importlib.util
from pathlib import Path

import pytest

from cusp.cells import build
from cusp.decks import devices
from cusp.decks.devices import DeckError
from cusp.layout import netlist

REPO = Path(__file__).resolve().parents[1]
CELLS = ("cusp_tgpff_1", "cusp_rppff_1", "cusp_cgpff_1")
CASES = REPO / "tests" / "cases" / "devices"

spec = importlib.util.spec_from_file_location("transistor", CASES / "transistor.py")
transistor = importlib.util.module_from_spec(spec)
spec.loader.exec_module(transistor)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    paths = {}
    for cell in CELLS:
        paths[cell] = folder / f"{cell}.gds"
        build.draw(cell).write(paths[cell])
    return paths


def schematic_path(cell):
    return REPO / "cells" / f"{cell}.spice"


# Drawn cells

@pytest.mark.parametrize("cell", CELLS)
def test_every_schematic_device_is_matched_with_its_size(drawn, cell):
    extraction = devices.extract(drawn[cell])
    matched = devices.match(extraction, devices.read_schematic(schematic_path(cell)), cell)
    expected = netlist.read(schematic_path(cell), cell).devices

    assert set(matched) == set(expected)
    for name, device in expected.items():
        mos = matched[name]
        assert (mos.w, mos.l) == (device.w, device.l), name
        assert netlist.MODELS[mos.kind] == device.kind
        assert mos.fingers == 1 and mos.vertical
        assert mos.gate.width() == mos.l and mos.gate.height() == mos.w


def test_replica_pair_is_two_devices_in_the_latch_and_the_replica(drawn):
    cell = "cusp_rppff_1"
    matched = devices.match(devices.extract(drawn[cell]),
                            devices.read_schematic(schematic_path(cell)), cell)
    assert matched["XN9"].name != matched["XN20"].name
    assert matched["XN9"].nets["G"] == matched["XN20"].nets["G"]


@pytest.mark.parametrize("step", (5, -5))
def test_width_one_grid_step_off_does_not_compare(drawn, tmp_path, step):
    cell = "cusp_rppff_1"
    text = schematic_path(cell).read_text()
    line = "XN9 dn p x VSS sg13_lv_nmos w=0.48u l=0.13u"
    assert line in text
    changed = tmp_path / f"{cell}.spice"
    changed.write_text(text.replace(line, line.replace("w=0.48u", f"w={(480 + step) / 1000}u")))

    with pytest.raises(DeckError, match="do not compare"):
        devices.match(devices.extract(drawn[cell]), devices.read_schematic(changed), cell)


# Drawn cases

def test_two_fingers_are_one_device_of_their_summed_width(tmp_path):
    path = transistor.build(tmp_path / "two.gds", width=480, fingers=2)
    (mos,) = devices.extract(path).devices
    assert (mos.kind, mos.w, mos.l, mos.fingers, mos.vertical) == ("sg13_lv_nmos", 960, 130, 2, True)
    assert len(mos.finger_gates) == 2
    assert mos.gate == mos.finger_gates[0] + mos.finger_gates[1]


def test_turned_gate_is_not_vertical(tmp_path):
    (upright,) = devices.extract(transistor.build(tmp_path / "upright.gds")).devices
    (turned,) = devices.extract(transistor.build(tmp_path / "turned.gds", turned=True)).devices
    assert upright.vertical and not turned.vertical
    assert (turned.w, turned.l) == (upright.w, upright.l) == (480, 130)
    assert (turned.gate.width(), turned.gate.height()) == (480, 130)


# Unreadable input

def test_missing_layout_fails(tmp_path):
    with pytest.raises(DeckError, match="layout file is missing"):
        devices.extract(tmp_path / "nothing.gds")


def test_garbled_layout_fails(drawn, tmp_path):
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(drawn["cusp_rppff_1"].read_bytes()[:3000])
    with pytest.raises(DeckError, match="not readable GDS"):
        devices.extract(truncated)

    noise = tmp_path / "noise.gds"
    noise.write_bytes(b"\x00\x01 not a stream {}\n" * 20)
    with pytest.raises(DeckError, match="not readable GDS"):
        devices.extract(noise)


def test_missing_cell_fails(drawn):
    with pytest.raises(DeckError, match="no cell nokit_cell"):
        devices.extract(drawn["cusp_rppff_1"], "nokit_cell")


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(DeckError, match="schematic is missing"):
        devices.read_schematic(tmp_path / "nothing.spice")


def test_garbled_schematic_fails(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(".subckt broken A B\nXN1 A B\n+ w=\n.ends\n")
    with pytest.raises(DeckError, match="not readable SPICE"):
        devices.read_schematic(broken)

    binary = tmp_path / "binary.spice"
    binary.write_bytes(bytes(range(256)) * 4)
    with pytest.raises(DeckError, match="not SPICE text"):
        devices.read_schematic(binary)


def test_schematic_without_the_cell_does_not_compare(drawn):
    schematic = devices.read_schematic(schematic_path("cusp_tgpff_1"))
    with pytest.raises(DeckError, match="no subcircuit cusp_rppff_1"):
        devices.match(devices.extract(drawn["cusp_rppff_1"]), schematic, "cusp_rppff_1")


# Poly neighbourhood

# Read off cusp_rppff_1 as its generator draws it at c331ed2, from a klayout.db listing of the
# GatPoly and Activ boxes around the tg_p markers (REPLICA:tg_p:ref at 10800,2380 and
# REPLICA:tg_p:copy at 1960,2380). Gates are poly over the PMOS Activ, y 2140 to 2620.
#   XP9:  poly 10735..10865, poly on its left 10055..10185 (up to y 2470),
#         poly on its right 12095..12225 (y 220..3160); its pad at y 1770..2070 is below the gate.
#   XP20: poly 1895..2025, poly on its left 1215..1345, on its right 3255..3385 (y 220..3160);
#         the pad at y 1770..2070 and the strap at y 3430..3560 are off the gate.
HAND_GATES = {"XP9": (10735, 2140, 10865, 2620), "XP20": (1895, 2140, 2025, 2620)}
HAND_NEIGHBOURHOOD = {"XP9": (10735 - 10185, 12095 - 10865), "XP20": (1895 - 1345, 3255 - 2025)}


def test_neighbourhood_of_a_replica_pair_agrees_with_the_hand_figures(drawn):
    cell = "cusp_rppff_1"
    extraction = devices.extract(drawn[cell])
    matched = devices.match(extraction, devices.read_schematic(schematic_path(cell)), cell)
    for name in ("XP9", "XP20"):
        gate = matched[name].gate
        assert (gate.left, gate.bottom, gate.right, gate.top) == HAND_GATES[name]
        assert devices.neighbourhood(extraction, matched[name]) == HAND_NEIGHBOURHOOD[name]


def neighbourhood_of(path):
    extraction = devices.extract(path)
    (mos,) = extraction.devices
    return devices.neighbourhood(extraction, mos)


@pytest.mark.parametrize("left, right", ((300, 420), (420, 300)))
def test_neighbourhood_keeps_its_sides(tmp_path, left, right):
    path = transistor.build(tmp_path / "sides.gds", left=left, right=right)
    assert neighbourhood_of(path) == (left, right)


@pytest.mark.parametrize("turned", (False, True))
def test_neighbourhood_sides_of_a_turned_gate(tmp_path, turned):
    path = transistor.build(tmp_path / "turned.gds", turned=turned, left=300, right=420)
    # R90 takes left to below and right to above
    assert neighbourhood_of(path) == (300, 420)


@pytest.mark.parametrize("order", ((300, 600), (600, 300)))
def test_neighbourhood_takes_the_nearest_poly(tmp_path, order):
    path = transistor.build(tmp_path / "two.gds", left=list(order), right=list(order))
    assert neighbourhood_of(path) == (300, 300)


def test_neighbourhood_reaches_five_micrometres_and_no_further(tmp_path):
    inside = transistor.build(tmp_path / "inside.gds", left=5000, right=5000)
    past = transistor.build(tmp_path / "past.gds", left=5005, right=5005)
    assert neighbourhood_of(inside) == (5000, 5000)
    assert neighbourhood_of(past) == (None, None)


def test_neighbourhood_skips_the_device_own_fingers(tmp_path):
    path = transistor.build(tmp_path / "fingers.gds", fingers=2, left=300, right=260)
    assert neighbourhood_of(path) == (300, 260)
    alone = transistor.build(tmp_path / "alone.gds", fingers=2)
    assert neighbourhood_of(alone) == (None, None)



ONE_DEVICE = "XA d g S b sg13_lv_nmos w=0.96u l=0.13u ng=2 m=1\n"
TWO_DEVICES = ("XA d g S b sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1\n"
               "XB S g d b sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1\n")


@pytest.mark.parametrize("lines, names", ((ONE_DEVICE, {"XA"}), (TWO_DEVICES, {"XA", "XB"})))
def test_fingers_match_one_device_or_two_in_parallel(tmp_path, lines, names):
    layout = transistor.build(tmp_path / "two.gds", fingers=2)
    schematic = tmp_path / "transistor.spice"
    schematic.write_text(f"* two fingers\n.subckt transistor S\n{lines}.ends\n")

    extraction = devices.extract(layout)
    matched = devices.match(extraction, devices.read_schematic(schematic), "transistor")
    (mos,) = extraction.devices
    assert set(matched) == names
    assert all(found is mos for found in matched.values()) and mos.fingers == 2
