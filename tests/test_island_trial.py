import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "island"

spec = importlib.util.spec_from_file_location("island_trial", ROOT / "scripts" / "island_trial.py")
island_trial = importlib.util.module_from_spec(spec)
spec.loader.exec_module(island_trial)
TrialError = island_trial.TrialError

TAP = "cusp_isotap_1"
# kit cell widths in nm, from the kit LEF
KIT_WIDTHS = {"sg13g2_dfrbp_1": 13920, "sg13g2_inv_1": 1440, "sg13g2_fill_1": 480,
              "sg13g2_mux4_1": 10080}


# DRC reports

def test_report_items_in_a_cell_and_in_the_top():
    assert island_trial.read_lyrdb(CASES / "report.lyrdb") == [
        ("NW.b1", "own_below", (1.23, -0.82, 5.485, 0.82)),
        ("pSD.d", "trial", (-0.16, 1123.96, -0.03, 1124.124)),
    ]


def test_report_item_without_a_place_fails():
    with pytest.raises(TrialError, match="an item of NBL.f has no place"):
        island_trial.read_lyrdb(CASES / "no_place.lyrdb")


def test_truncated_report_fails(tmp_path):
    text = (CASES / "report.lyrdb").read_text()
    truncated = tmp_path / "front.lyrdb"
    truncated.write_text(text[: text.index("<items>") + 20])
    with pytest.raises(TrialError, match="cannot read the DRC report"):
        island_trial.read_lyrdb(truncated)


# Locating an item in the top cell

WINDOWS = {"alone": (-8.0, -2.0, 12.0, 25.0), "own_beside": (-8.0, 25.0, 12.0, 60.0)}
BOXES = {
    (1.0, 1.0, 2.0, 2.0): "alone",
    (1.0, 41.0, 2.0, 42.0): "own_beside",
    (1.0, 24.0, 2.0, 25.0): "alone",
    (1.0, 25.0, 2.0, 26.0): "own_beside",
    (1.0, 24.995, 2.0, 25.005): None,
    (-8.0, 1.0, -7.0, 2.0): "alone",
    (-8.005, 1.0, -7.0, 2.0): None,
}


@pytest.mark.parametrize("order", [("alone", "own_beside"), ("own_beside", "alone")],
                         ids=["lower first", "upper first"])
@pytest.mark.parametrize("box", BOXES)
def test_item_is_located_in_its_configuration(order, box):
    windows = {name: WINDOWS[name] for name in order}
    assert island_trial.located(box, windows) == BOXES[box]


def placed_box(placement, widths, origin):
    height = 7560 if placement.cell == TAP else 3780
    bottom = placement.y - height if placement.mirror_x else placement.y
    x, y = placement.x + origin.x, bottom + origin.y
    return (x / 1000, y / 1000, (x + widths[placement.cell]) / 1000, (y + height) / 1000)


def test_every_placed_cell_lies_in_its_own_window():
    cell = island_trial.Drawn(TAP, 4800, 7560, 480)
    widths = {TAP: cell.width, **KIT_WIDTHS}
    heights = {name: 7560 if name == TAP else 3780 for name in widths}
    configs = island_trial.configurations(cell, widths, cell.site)
    origins = {config.name: db.Vector(0, index * island_trial.SPACING)
               for index, config in enumerate(configs)}
    windows = {config.name: island_trial.window(config, widths, heights, origins[config.name])
               for config in configs}

    missed = [(config.name, placement.cell, placement.x) for config in configs
              for placement in config.placements
              if island_trial.located(placed_box(placement, widths, origins[config.name]),
                                      windows) != config.name]
    assert not missed


def test_windows_do_not_overlap():
    cell = island_trial.Drawn(TAP, 4800, 7560, 480)
    widths = {TAP: cell.width, **KIT_WIDTHS}
    heights = {name: 7560 if name == TAP else 3780 for name in widths}
    configs = island_trial.configurations(cell, widths, cell.site)
    boxes = [island_trial.window(config, widths, heights, db.Vector(0, index * island_trial.SPACING))
             for index, config in enumerate(configs)]
    for below, above in zip(boxes, boxes[1:]):
        assert below[3] < above[1]


# Magic netlists

def test_bulk_on_vbn():
    bulks, models = island_trial.isolated_bulk(CASES / "bulk_vbn.spice")
    assert bulks == [("cusp_island_double_0/", "VBN")]
    assert models == {"sg13_lv_nmos": 2}


def test_bulk_on_vss():
    bulks, _ = island_trial.isolated_bulk(CASES / "bulk_vss.spice")
    assert bulks == [("cusp_island_double_0/", "VBN"), ("cusp_island_double_1/", "VSS")]


def test_netlist_without_a_trial_device_fails():
    with pytest.raises(TrialError, match="no trial NMOS was extracted"):
        island_trial.isolated_bulk(CASES / "no_trial_device.spice")


def test_one_tap_apart():
    found, _ = island_trial.tap_apart(CASES / "tap_alone.spice", 1)
    assert found == [("cusp_isotap_1_0/", "VBN")]


# the pair names sub first in one capacitor and last in the other
def test_two_taps_apart():
    found, _ = island_trial.tap_apart(CASES / "tap_pair.spice", 2)
    assert found == [("cusp_isotap_1_0/", "VBN"), ("cusp_isotap_1_1/", "VBN")]


@pytest.mark.parametrize("netlist, copies", [("tap_alone.spice", 2), ("tap_pair.spice", 1),
                                             ("tap_pair.spice", 3)])
def test_tap_count_against_copies_fails(netlist, copies):
    found = 1 if netlist == "tap_alone.spice" else 2
    with pytest.raises(TrialError, match=f"{found} VBN nodes apart from the substrate for {copies} copies"):
        island_trial.tap_apart(CASES / netlist, copies)
