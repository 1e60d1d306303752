import sys
from pathlib import Path

import klayout.rdb as rdb
import pytest

from cusp import check
from cusp.cells import build
from cusp.decks import replica

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO / "tests" / "cases" / "replica"))
import replica_case  # noqa: E402

# case: exit status and the rule that must fail
EXPECTED = {
    "matched": (0, None),
    "copy_wider": (1, "replica.size"),
    "ref_wider": (1, "replica.size"),
    "copy_longer": (1, "replica.size"),
    "ref_longer": (1, "replica.size"),
    "two_fingers_both": (0, None),
    "copy_one_finger_more": (1, "replica.size"),
    "ref_one_finger_more": (1, "replica.size"),
    "both_turned": (0, None),
    "copy_turned": (1, "replica.orientation"),
    "ref_turned": (1, "replica.orientation"),
    "neighbours_equal": (0, None),
    "copy_neighbour_step_further": (1, "replica.neighbourhood"),
    "ref_neighbour_step_further": (1, "replica.neighbourhood"),
    "neighbour_inside_window": (1, "replica.neighbourhood"),
    "neighbour_on_window": (1, "replica.neighbourhood"),
    "neighbour_past_window": (0, None),
    "copy_neighbour_inside_window": (1, "replica.neighbourhood"),
    "copy_neighbour_past_window": (0, None),
    "wide_matched": (0, None),
    "wide_copy_step_wider": (1, "replica.size"),
    "unmarked": (1, "replica.marker"),
    "ref_marked_only": (1, "replica.marker"),
    "copy_marked_only": (1, "replica.marker"),
    "ref_marked_twice": (1, "replica.marker"),
    "copy_on_another_device": (1, "replica.marker"),
    "ref_off_gate": (1, "replica.marker"),
    "misspelt_pair": (1, "replica.marker"),
}


def run(tmp_path, *arguments):
    out = tmp_path / "out"
    status = check.main([*map(str, arguments), "--out", str(out)])
    summary = out / "case.txt"
    return status, summary.read_text() if summary.exists() else ""


def violations(text):
    return [line.strip() for line in text.splitlines() if line.startswith("  replica.")]


def test_every_case_has_an_expectation():
    assert sorted(EXPECTED) == sorted(replica_case.CASES)


@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_case(tmp_path, name):
    gds, schematic, _ = replica_case.write(name, tmp_path / "case")
    status, text = run(tmp_path, gds, "--schematic", schematic)
    expected, rule = EXPECTED[name]
    assert status == expected, text
    found = violations(text)
    if rule is None:
        assert found == []
    else:
        assert found and all(line.startswith(rule) for line in found), text


def test_case_values_are_the_rule_table_values():
    from cusp import rules
    table = rules.load()
    assert table.nm("replica_window") == replica_case.WINDOW == 560
    assert [table.nm(name) for name in ("Cnt_a", "Cnt_b", "Cnt_c", "Cnt_f", "Gat_b", "Gat_c",
                                        "grid")] == [
        replica_case.CONTACT, replica_case.CONTACT_SPACE, replica_case.CONTACT_IN_ACTIV,
        replica_case.CONTACT_TO_GATE, replica_case.POLY_SPACE, replica_case.ENDCAP,
        replica_case.GRID]


def test_wide_step_is_inside_lvs_tolerance(tmp_path):
    gds, schematic, _ = replica_case.write("wide_copy_step_wider", tmp_path / "case")
    assert (1005 - 1000) / 1000 < 0.01
    status, text = run(tmp_path, gds, "--schematic", schematic)
    assert status == 1
    assert "W 1000 nm against 1005 nm" in text


def test_markers_are_written(tmp_path):
    gds, schematic, _ = replica_case.write("copy_turned", tmp_path / "case")
    status, text = run(tmp_path, gds, "--schematic", schematic)
    assert status == 1
    database = rdb.ReportDatabase("check")
    database.load(str(tmp_path / "out" / "case.lyrdb"))
    items = list(database.each_item())
    assert len(items) == len(violations(text)) >= 1
    values = [value for item in items for value in item.each_value()]
    assert any(value.is_box() for value in values)
    assert any("orientation" in value.string() for value in values if value.is_string())


# Unreadable input

def broken(tmp_path, what, how):
    gds, schematic, pairs = replica_case.write("matched", tmp_path / "case")
    path = {"gds": gds, "schematic": schematic, "pairs": pairs}[what]
    if how == "missing":
        path.unlink()
    elif what == "gds":
        path.write_bytes(b"\x00\x06\x00\x02garbled" * 8)
    elif what == "schematic":
        path.write_bytes(b"\xff\xfe.subckt case d1\n")
    else:
        path.write_text("tg_n XN1\n")
    return gds, schematic, pairs


@pytest.mark.parametrize("what", ["gds", "schematic", "pairs"])
@pytest.mark.parametrize("how", ["missing", "garbled"])
def test_unreadable_input_exits_2(tmp_path, capsys, what, how):
    gds, schematic, pairs = broken(tmp_path, what, how)
    out = tmp_path / "out"
    out.mkdir()
    for name in ("case.lyrdb", "case.txt"):
        (out / name).write_text("built before\n")

    status = check.main([str(gds), "--schematic", str(schematic), "--pairs", str(pairs),
                         "--out", str(out)])
    assert status == 2
    assert "error" in capsys.readouterr().err
    for name in ("case.lyrdb", "case.txt"):
        assert (out / name).read_text() == "built before\n"


def test_empty_pair_list_exits_2(tmp_path):
    gds, schematic, pairs = replica_case.write("matched", tmp_path / "case")
    pairs.write_text("# no pairs\n")
    assert check.main([str(gds), "--schematic", str(schematic),
                       "--out", str(tmp_path / "out")]) == 2


@pytest.mark.parametrize("text", ["tg_n XN1 XN9\n", "tg_n XN9 XN2\n"])
def test_pair_outside_the_schematic_exits_2(tmp_path, capsys, text):
    gds, schematic, pairs = replica_case.write("matched", tmp_path / "case")
    pairs.write_text(text)
    assert check.main([str(gds), "--schematic", str(schematic),
                       "--out", str(tmp_path / "out")]) == 2
    assert "XN9" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_pair_list_reader_refuses_repeats(tmp_path):
    path = tmp_path / "case.replica"
    for text in ("a XN1 XN2\na XN3 XN4\n", "a XN1 XN2\nb XN2 XN3\n", "a XN1 XN1\n"):
        path.write_text(text)
        with pytest.raises(replica.DeckError):
            replica.read_pairs(path)


# Our cells

@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    assert build.main([*build.GENERATORS, "--out", str(folder)]) == 0
    return folder


@pytest.mark.parametrize("cell", ["cusp_rppff_1", "cusp_cgpff_1"])
def test_replica_cells_pass(cells, tmp_path, cell):
    status = check.main([str(cells / f"{cell}.gds"), "--schematic", str(REPO / "cells" / f"{cell}.spice"),
                         "--out", str(tmp_path)])
    text = (tmp_path / f"{cell}.txt").read_text()
    assert status == 0, text
    assert "replica: 4 pairs" in text


def test_cell_without_pair_list_says_so(cells, tmp_path):
    cell = "cusp_tgpff_1"
    status = check.main([str(cells / f"{cell}.gds"), "--schematic", str(REPO / "cells" / f"{cell}.spice"),
                         "--out", str(tmp_path)])
    assert status == 0
    assert "nothing to check" in (tmp_path / f"{cell}.txt").read_text()
