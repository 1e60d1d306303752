import os
import re
from decimal import Decimal
from pathlib import Path

import klayout.db as db
import pytest

from cusp import rules
from cusp.cells import build
from cusp.layout.island import (DERIVED_GROW, DERIVED_SHRINK, KIT_LOWEST_NACTIV, Island,
                                double_frame, single_frame)
from cusp.layout.row import LayoutError, RowCell

CELL = "cusp_isotap_1"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
DECK = KIT / "libs.tech" / "klayout" / "tech" / "drc" / "ihp-sg13g2.drc"
KIT_GDS = KIT / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"
GRID = 5

pytestmark = pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="PDK_ROOT is not set")


@pytest.fixture(scope="module")
def table():
    return rules.load()


@pytest.fixture(scope="module", params=["single", "double"])
def frame(request, table):
    row = table.nm("site_height")
    if request.param == "single":
        return single_frame(table, row)
    return double_frame(table, row)


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    out = tmp_path_factory.mktemp("gds")
    assert build.main([CELL, "--out", str(out)]) == 0
    layout = db.Layout()
    layout.read(str(out / f"{CELL}.gds"))
    return layout


def region(layout, table, name):
    index = layout.find_layer(*table.layer(name))
    if index is None:
        return db.Region()
    return db.Region(layout.top_cell().shapes(index)).merged()


def labels(layout, table, name):
    index = layout.find_layer(*table.layer(name))
    return [(shape.text_string, shape.text_pos)
            for shape in layout.top_cell().shapes(index).each(db.Shapes.STexts)]


def at(point):
    return db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))


# Frames against the rule table

def test_nbulay_encloses_isolated_activ(frame, table):
    enclosure = table.nm("nmosi_b")
    assert frame.activ_bottom - frame.nbulay_bottom >= enclosure
    assert frame.nbulay_top - frame.activ_top >= enclosure
    assert frame.activ_inset >= enclosure


def test_isolated_activ_keeps_its_space_from_the_ring(frame, table):
    space = table.nm("nmosi_c")
    assert frame.activ_bottom - frame.hole_bottom >= space
    assert frame.hole_top - frame.activ_top >= space
    assert frame.activ_inset - frame.ring >= space


def test_ring_is_wide_enough(frame, table):
    ring = table.nm("nmosi_d")
    assert frame.hole_bottom - frame.nbulay_bottom >= ring
    assert frame.nbulay_top - frame.hole_top >= ring
    assert frame.ring >= ring


def test_nbulay_keeps_the_side_margin(frame, table):
    assert frame.side >= table.nm("NBL_e")


def test_single_frame_clears_the_flipped_row_below(table):
    edges = single_frame(table, table.nm("site_height"))
    assert edges.nbulay_bottom + KIT_LOWEST_NACTIV >= table.nm("NBL_e")


def test_double_frame_stays_in_its_rows(table):
    row = table.nm("site_height")
    edges = double_frame(table, row)
    assert 0 <= edges.nbulay_bottom and edges.nbulay_top <= 2 * row


# Kit facts behind the constants

def test_derivation_constants_match_the_kit_deck():
    found = re.findall(r"nwell_drw\.sized\(-([\d.]+)\.um\)\.sized\(([\d.]+)\.um\)", DECK.read_text())
    assert len(found) == 1, f"{DECK} derives nBuLay from NWell {len(found)} times"
    shrink, grow = (int(Decimal(value) * 1000) for value in found[0])
    assert (DERIVED_SHRINK, DERIVED_GROW) == (shrink, grow)


def test_lowest_kit_nactiv(table):
    layout = db.Layout()
    layout.read(str(KIT_GDS))
    activ = layout.find_layer(*table.layer("Activ.drawing"))
    implant = layout.find_layer(*table.layer("pSD.drawing"))
    bottoms = []
    for cell in layout.each_cell():
        nactiv = db.Region(cell.begin_shapes_rec(activ)) - db.Region(cell.begin_shapes_rec(implant))
        if cell.name.startswith("sg13g2_") and not nactiv.is_empty():
            bottoms.append(nactiv.bbox().bottom)
    assert min(bottoms) == KIT_LOWEST_NACTIV


# Drawn tap cell

def test_nbulay_lies_inside_the_cell(gds, table):
    nbulay = region(gds, table, "nBuLay.drawing")
    cell = region(gds, table, "prBoundary.boundary").bbox()
    margin = table.nm("NBL_e")
    assert nbulay.count() == 1
    assert nbulay.bbox().inside(db.Box(cell.left + margin, cell.bottom, cell.right - margin, cell.top))


def test_hole_sits_inside_nbulay_by_the_ring(gds, table):
    nbulay = region(gds, table, "nBuLay.drawing")
    hole = nbulay - region(gds, table, "NWell.drawing")
    assert hole.count() == 1
    assert (hole - nbulay.sized(-table.nm("nmosi_d"))).is_empty()


def test_substrate_tap_stops_short_of_nbulay(gds, table):
    row = table.nm("site_height")
    nbulay = region(gds, table, "nBuLay.drawing")
    width = region(gds, table, "prBoundary.boundary").bbox().width()
    rail = db.Region(db.Box(0, row - GRID, width, row + GRID))
    tap = region(gds, table, "Activ.drawing").interacting(rail)
    gap = table.nm("NBL_f")

    assert tap.count() == 2
    assert (tap & nbulay).is_empty()
    assert tap.separation_check(nbulay, gap).is_empty()
    # the cut is as short as NBL.f allows, so a check one step wider sees it
    assert not tap.separation_check(nbulay, gap + GRID).is_empty()


def test_every_implant_piece_keeps_min_area(gds, table):
    pieces = list(region(gds, table, "pSD.drawing").each())
    assert len(pieces) == 3
    for piece in pieces:
        assert piece.area() >= table.nm("pSD_k"), f"pSD piece {piece.bbox()}"


def test_vbn_pin_reaches_the_tap(gds, table):
    found = [point for text, point in labels(gds, table, "Metal2.text") if text == "VBN"]
    assert len(found) == 1
    bar = region(gds, table, "Metal2.drawing").interacting(at(found[0]))
    assert bar.count() == 1
    assert not region(gds, table, "Metal2.pin").interacting(at(found[0])).is_empty()

    via = region(gds, table, "Via1.drawing") & bar
    assert via.count() == 1
    pad = region(gds, table, "Metal1.drawing").interacting(via)
    assert (via - pad).is_empty()

    hole = region(gds, table, "nBuLay.drawing") - region(gds, table, "NWell.drawing")
    activ = region(gds, table, "Activ.drawing") & hole
    assert activ.count() == 1
    assert (activ - region(gds, table, "pSD.drawing")).is_empty()
    contacts = region(gds, table, "Cont.drawing").inside(activ).inside(pad)
    assert contacts.count() >= 1


# Island width against its cell

@pytest.mark.parametrize("rows", [1, 2])
@pytest.mark.parametrize("shift, widen", [(0, 0), (GRID, 0), (0, GRID)],
                         ids=["at the limit", "one step left", "one step wide"])
def test_island_width_limit(table, rows, shift, widen):
    cell = RowCell("island_case", 12, table, rows=rows)
    row = table.nm("site_height")
    edges = single_frame(table, row) if rows == 1 else double_frame(table, row)
    left = edges.side - shift
    inner = cell.width - 2 * edges.side - 2 * edges.activ_inset + widen

    if not shift and not widen:
        island = Island(cell, left, inner, edges)
        assert island.nbulay.left == edges.side
        assert island.nbulay.right == cell.width - edges.side
    else:
        with pytest.raises(LayoutError, match=f"the island needs {edges.side} nm from each cell edge"):
            Island(cell, left, inner, edges)


# The decks on the double-height trial cell, whose island the kit's DRC passes

TRIAL_SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "island_trial.py"
CASES = Path(__file__).resolve().parent / "cases" / "island"


@pytest.fixture(scope="module")
def trial_gds(tmp_path_factory, table):
    import importlib.util
    spec = importlib.util.spec_from_file_location("island_trial", TRIAL_SCRIPT)
    trial = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(trial)
    path = tmp_path_factory.mktemp("trial") / "cusp_island_double.gds"
    trial.draw_trial(table, 2).write(path)
    return path


@pytest.mark.parametrize("schematic, status, rules_found", [
    ("trial_double.spice", 0, []),
    ("trial_double_bulk_vss.spice", 1, ["bias.devices"]),
])
def test_decks_on_the_trial_cell(trial_gds, tmp_path, schematic, status, rules_found):
    from cusp import check
    summary = tmp_path / "summary.txt"
    assert check.main([str(trial_gds), "--schematic", str(CASES / schematic),
                       "--out", str(tmp_path), "--summary", str(summary)]) == status
    text = summary.read_text()
    assert "isolation: 1 isolated p-well" in text
    assert sorted(set(re.findall(r"^  (\w+\.\w+):", text, re.M))) == rules_found
