import subprocess
import sys
from pathlib import Path

import klayout.rdb as rdb
import pytest

from cusp import check, rules
from cusp.decks import bias, devices, isolation, wells

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases" / "isolation"
sys.path.insert(0, str(CASES))
import isolation_case  # noqa: E402

# case: exit status, the rules that must fail, and a piece of the summary
EXPECTED = {
    "isolated": (0, set(), None),
    "tap_only": (0, set(), "bias: 1 bias port (VBN)"),
    "two_islands": (0, set(), "2 isolated p-wells"),
    "enclosure_left_at_limit": (0, set(), None),
    "enclosure_left_step_short": (1, {"isolation.enclosure"}, "by 1235 nm"),
    "enclosure_right_at_limit": (0, set(), None),
    "enclosure_right_step_short": (1, {"isolation.enclosure"}, "by 1235 nm"),
    "enclosure_both_short_left_least": (1, {"isolation.enclosure"}, "by 1230 nm"),
    "enclosure_both_short_right_least": (1, {"isolation.enclosure"}, "by 1230 nm"),
    "space_left_at_limit": (0, set(), None),
    "space_left_step_short": (1, {"isolation.space"}, "is 385 nm from"),
    "space_right_at_limit": (0, set(), None),
    "space_right_step_short": (1, {"isolation.space"}, "is 385 nm from"),
    "space_both_short_left_least": (1, {"isolation.space"}, "is 380 nm from"),
    "space_both_short_right_least": (1, {"isolation.space"}, "is 380 nm from"),
    "ring_left_at_limit": (0, set(), None),
    "ring_left_step_short": (1, {"isolation.ring"}, "615 nm wide"),
    "ring_right_at_limit": (0, set(), None),
    "ring_right_step_short": (1, {"isolation.ring"}, "615 nm wide"),
    "ring_both_short_left_least": (1, {"isolation.ring"}, "610 nm wide"),
    "ring_both_short_right_least": (1, {"isolation.ring"}, "610 nm wide"),
    # a gap lets the well reach the substrate, so the bias net meets VSS as well
    "ring_nwell_gap": (1, {"isolation.ring", "bias.short"}, "no NWell ring closes"),
    "ring_nbulay_gap": (1, {"isolation.ring", "bias.short"}, "um is open"),
    "device_in_substrate": (1, {"isolation.ring", "bias.devices"}, "sits on the substrate"),
    "untapped": (1, {"isolation.tap", "bias.devices"}, "holds no P+ tap"),
    "two_islands_one_tap": (1, {"isolation.tap", "bias.devices"}, "XN2 has bulk VBN"),
    "pin_metal1_at_limit": (0, set(), None),
    "pin_metal1_step_short": (1, {"isolation.pin"}, "175 nm from the VSS rail"),
    "pin_metal1_on_rail": (1, {"isolation.pin", "bias.short"}, "touches the VSS rail"),
    "pin_off_metal2": (1, {"isolation.pin", "bias.port"}, "lies on no Metal2 shape"),
    "tap_unlabelled": (1, {"isolation.pin", "bias.port"}, "net with no bias port"),
    "bias_on_vss": (1, {"bias.short"}, "VBN is joined to VSS"),
    "bias_on_bias": (1, {"bias.port", "bias.short"}, "VBN is joined to VBP"),
}

PREFIXES = ("  isolation.", "  bias.", "  replica.")


def violations(text):
    return [line.strip() for line in text.splitlines() if line.startswith(PREFIXES)]


def run(tmp_path, name):
    gds, schematic = isolation_case.write(name, tmp_path / "case")
    out = tmp_path / "out"
    status = check.main([str(gds), "--schematic", str(schematic), "--out", str(out)])
    summary = out / "case.txt"
    return status, summary.read_text() if summary.exists() else ""


def decks(tmp_path, name):
    """The two decks on a case without the command around them."""
    gds, schematic_path = isolation_case.write(name, tmp_path / "case")
    extraction = devices.extract(gds)
    schematic = devices.read_schematic(schematic_path, "case")
    matched = check.pair_devices(extraction, schematic, "case")
    survey = wells.survey(extraction, schematic, "case", matched)
    table = rules.load()
    return survey, isolation.check(survey, table) + bias.check(survey, table)


def test_every_case_has_an_expectation():
    assert sorted(EXPECTED) == sorted(isolation_case.CASES)


@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_case_through_the_command(tmp_path, name):
    status, text = run(tmp_path, name)
    expected, names, fragment = EXPECTED[name]
    assert status == expected, text
    assert {line.split(":")[0] for line in violations(text)} == names, text
    if fragment:
        assert fragment in text


@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_case_through_the_decks(tmp_path, name):
    _, found = decks(tmp_path, name)
    assert {violation.rule for violation in found} == EXPECTED[name][1]
    assert all(violation.message for violation in found)


def test_case_values_are_the_rule_table_values():
    table = rules.load()
    assert [table.nm(name) for name in ("nmosi_b", "nmosi_c", "nmosi_d", "M1_b", "grid")] == [
        isolation_case.ENCLOSURE, isolation_case.SPACE, isolation_case.RING,
        isolation_case.METAL1_SPACE, isolation_case.GRID]
    assert table.nm("rail_width") == isolation_case.RAIL
    assert table.nm("site_height") == isolation_case.ROW


def test_island_of_the_architecture():
    """The default island is drawn at the limits in y, as the isolated-well tap will be."""
    case = isolation_case
    assert case.BAND_BOTTOM - case.NBULAY_BOTTOM == case.ROW - case.BAND_TOP == case.ENCLOSURE
    assert case.BAND_BOTTOM - case.HOLE_BOTTOM == case.SPACE
    assert case.HOLE_BOTTOM - case.NBULAY_BOTTOM >= case.RING
    assert case.ROW - case.HOLE_TOP >= case.RING
    assert case.WIDTH == 480 and case.LENGTH == 130


def test_markers_are_written(tmp_path):
    status, text = run(tmp_path, "ring_right_step_short")
    assert status == 1
    database = rdb.ReportDatabase("check")
    database.load(str(tmp_path / "out" / "case.lyrdb"))
    items = list(database.each_item())
    assert len(items) == len(violations(text)) == 1
    values = list(items[0].each_value())
    assert any(value.is_box() for value in values)
    assert any("nmosi.d" in value.string() for value in values if value.is_string())


def test_every_violation_has_a_marker(tmp_path):
    for name in ("untapped", "pin_metal1_on_rail", "bias_on_bias", "ring_nbulay_gap"):
        _, found = decks(tmp_path / name, name)
        assert found and all(violation.boxes for violation in found), name


def test_generator_command(tmp_path):
    result = subprocess.run([sys.executable, str(CASES / "isolation_case.py"), "isolated",
                             str(tmp_path)], capture_output=True, text=True, check=True)
    assert result.stdout.split() == [str(tmp_path / "case.gds"), str(tmp_path / "case.spice")]


@pytest.mark.parametrize("name, status", [("isolated", 0), ("bias_on_vss", 1)])
def test_exit_status_of_the_command(tmp_path, name, status):
    gds, schematic = isolation_case.write(name, tmp_path / "case")
    result = subprocess.run([sys.executable, "-m", "cusp.check", str(gds), "--schematic",
                             str(schematic), "--out", str(tmp_path / "out")],
                            capture_output=True, text=True, cwd=REPO)
    assert result.returncode == status, result.stdout + result.stderr
    assert "isolation:" in result.stdout and "bias:" in result.stdout


# Unreadable input

@pytest.mark.parametrize("what, how", [("gds", "missing"), ("schematic", "missing"),
                                       ("gds", "garbled"), ("schematic", "garbled")])
def test_unreadable_input_exits_2(tmp_path, capsys, what, how):
    gds, schematic = isolation_case.write("isolated", tmp_path / "case")
    path = {"gds": gds, "schematic": schematic}[what]
    if how == "missing":
        path.unlink()
    elif what == "gds":
        path.write_bytes(b"\x00\x06\x00\x02garbled" * 8)
    else:
        path.write_bytes(b"\xff\xfe.subckt case VBN\n")
    out = tmp_path / "out"
    out.mkdir()
    for name in ("case.lyrdb", "case.txt"):
        (out / name).write_text("built before\n")

    assert check.main([str(gds), "--schematic", str(schematic), "--out", str(out)]) == 2
    assert "error" in capsys.readouterr().err
    for name in ("case.lyrdb", "case.txt"):
        assert (out / name).read_text() == "built before\n"


def test_garbled_gds_through_the_command(tmp_path):
    gds, schematic = isolation_case.write("isolated", tmp_path / "case")
    gds.write_bytes(b"\x00\x06\x00\x02garbled" * 8)
    result = subprocess.run([sys.executable, "-m", "cusp.check", str(gds), "--schematic",
                             str(schematic), "--out", str(tmp_path / "out")],
                            capture_output=True, text=True, cwd=REPO)
    assert result.returncode == 2
    assert "GDS" in result.stderr
    assert not (tmp_path / "out").exists()


def test_layout_that_does_not_compare_exits_2(tmp_path, capsys):
    """A device missing from the layout leaves nothing to pair, which the decks cannot judge."""
    gds, schematic = isolation_case.write("isolated", tmp_path / "case")
    text = schematic.read_text().replace(".ends", "XN9 d1 g1 s1 VBN sg13_lv_nmos w=0.48u "
                                                  "l=0.13u ng=1 m=1\n.ends")
    schematic.write_text(text.replace("XN9 d1 g1 s1", "XN9 d1 s1 g1"))
    assert check.main([str(gds), "--schematic", str(schematic),
                       "--out", str(tmp_path / "out")]) == 2
    assert "do not compare" in capsys.readouterr().err
