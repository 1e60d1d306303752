import sys
from collections import Counter
from pathlib import Path

import pytest

from cusp.decks import devices, kitcells

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases" / "isolation"))
import isolation_case  # noqa: E402

# an inverter, a flip-flop, and a buffer whose output devices have four fingers
MATCHING = ["sg13g2_inv_1", "sg13g2_dfrbp_1", "sg13g2_buf_4"]


@pytest.fixture(scope="module")
def kit():
    root = devices.kit_root()
    return root / kitcells.GDS, root / kitcells.CDL


def test_kit_cells_match_their_cdl(kit):
    results = kitcells.compare_cells(*kit, MATCHING)
    assert [(name, why) for name, why, _, _ in results] == [(name, None)
                                                             for name in sorted(MATCHING)]
    counts = {name: count for name, _, count, _ in results}
    assert counts["sg13g2_inv_1"] == 2
    assert all(decks == ([], 0, 0) for _, _, _, decks in results)


def test_antenna_cell_names_the_diodes(kit):
    ((name, why, _, decks),) = kitcells.compare_cells(*kit, ["sg13g2_antennanp"])
    assert "does not extract" in why and "dantenna" in why and "dpantenna" in why
    assert decks == ([], 0, 0)


def test_command_writes_the_report(kit, tmp_path):
    out = tmp_path / "kitcells.txt"
    assert kitcells.main(["sg13g2_inv_1", "sg13g2_antennanp", "-o", str(out)]) == 1
    text = out.read_text()
    assert text.startswith("Kit cells: 1 of 2 match")
    assert "; 2 of 2 pass the isolation and bias decks" in text.splitlines()[0]
    assert "sg13g2_antennanp: device kind" in text

    assert kitcells.main(["sg13g2_inv_1", "sg13g2_antennanp", "--known", "sg13g2_antennanp",
                          "-o", str(out)]) == 0
    # a known mismatch that matches fails the run
    assert kitcells.main(["sg13g2_inv_1", "--known", "sg13g2_inv_1", "-o", str(out)]) == 1


W = ("sg13_lv_nmos", 1480, 130, 2)
SPLIT = ("sg13_lv_nmos", 740, 130, 1)


@pytest.mark.parametrize("layout, schematic", ((Counter({W: 1}), Counter({SPLIT: 2})),
                                               (Counter({SPLIT: 2}), Counter({W: 1}))))
def test_fingers_merged_differently_in_both_directions(layout, schematic):
    assert kitcells.cause(layout, schematic).startswith("fingers merged differently")


@pytest.mark.parametrize("step", (5, -5))
def test_one_grid_step_is_a_difference(step):
    wider = ("sg13_lv_nmos", 740 + step, 130, 1)
    why = kitcells.cause(Counter({wider: 1}), Counter({SPLIT: 1}))
    assert why.startswith("devices differ") and str(740 + step) in why
    assert kitcells.cause(Counter({SPLIT: 1}), Counter({SPLIT: 1})) is None


def test_missing_layout_fails_and_keeps_the_report(kit, tmp_path, capsys):
    out = tmp_path / "kitcells.txt"
    out.write_text("earlier run\n")
    assert kitcells.main(["--gds", str(tmp_path / "nothing.gds"), "--cdl", str(kit[1]),
                          "-o", str(out)]) == 2
    assert "layout file is missing" in capsys.readouterr().err
    assert out.read_text() == "earlier run\n"


def test_garbled_cdl_fails(kit, tmp_path, capsys):
    cdl = tmp_path / "broken.cdl"
    cdl.write_text(".SUBCKT sg13g2_inv_1 Y A VDD VSS\nMN0 Y A VSS\n+ w=\n.ENDS\n")
    assert kitcells.main(["--gds", str(kit[0]), "--cdl", str(cdl), "-o",
                          str(tmp_path / "out.txt")]) == 2
    assert "not readable SPICE" in capsys.readouterr().err
    assert not (tmp_path / "out.txt").exists()


def test_unknown_cell_and_missing_kit_fail(kit, tmp_path, monkeypatch, capsys):
    assert kitcells.main(["sg13g2_nokit_1", "-o", str(tmp_path / "out.txt")]) == 2
    assert "no cell sg13g2_nokit_1" in capsys.readouterr().err

    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert kitcells.main(["-o", str(tmp_path / "out.txt")]) == 2
    assert "is not installed" in capsys.readouterr().err
    assert not (tmp_path / "out.txt").exists()


@pytest.mark.parametrize("name, status, line", [
    ("isolated", 0, "1 of 1 pass the isolation and bias decks"),
    ("bias_on_vss", 1, "0 of 1 pass the isolation and bias decks")])
def test_deck_flags_fail_the_run(tmp_path, name, status, line):
    gds, schematic = isolation_case.write(name, tmp_path / "case")
    out = tmp_path / "kitcells.txt"
    assert kitcells.main(["--gds", str(gds), "--cdl", str(schematic), "-o", str(out)]) == status
    text = out.read_text()
    assert line in text.splitlines()[0]
    assert "isolated p-wells 1, bias ports 1" in text
    if status:
        assert "case: bias.short: bias net VBN is joined to VSS" in text
