import shutil
from pathlib import Path

import pytest

from cusp.characterise import flop, judge

ROOT = Path(__file__).resolve().parents[1]
LIBERTY = ROOT / "lib" / "cusp_tt.lib"
IDEAL = ROOT / "tests" / "cases" / "characterise" / "ideal_pff.spice"


@pytest.fixture
def extracted(tmp_path):
    # the ideal latch under a cell name of the library, so the netlist check passes
    folder = tmp_path / "extracted"
    folder.mkdir()
    text = IDEAL.read_text().replace("ideal_pff", "cusp_tgpff_1")
    (folder / "cusp_tgpff_1.spice").write_text(text)
    return folder


def run(liberty, extracted, *extra, cells=("cusp_tgpff_1",)):
    return judge.main([str(liberty), *cells, "--extracted", str(extracted), "--corner", "tt", *extra])


def test_tables_are_read_by_data_slew(extracted):
    library = judge.read_library(LIBERTY, "tt")
    tables = judge.read_tables(library, LIBERTY, "cusp_tgpff_1")
    assert set(tables) == {(kind, edge) for kind in ("setup", "hold") for edge in ("rise", "fall")}
    # a slow D edge needs a later setup than a sharp one
    assert tables[("setup", "rise")][3][0] > tables[("setup", "rise")][0][0]


def test_missing_liberty_fails(tmp_path, extracted, capsys):
    report = tmp_path / "judge.txt"
    report.write_text("old\n")
    assert run(tmp_path / "none.lib", extracted, "-o", str(report)) == 2
    assert "cannot read Liberty" in capsys.readouterr().err
    assert report.read_text() == "old\n"


def test_garbled_liberty_fails(tmp_path, extracted, capsys):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(LIBERTY.read_text()[:3000])
    assert run(garbled, extracted) == 2
    assert "not readable Liberty" in capsys.readouterr().err


def test_liberty_of_another_corner_fails(extracted, capsys):
    assert run(ROOT / "lib" / "cusp_ss.lib", extracted) == 2
    assert "not at the tt corner" in capsys.readouterr().err


def test_cell_missing_from_liberty_fails(extracted, capsys):
    shutil.copy(extracted / "cusp_tgpff_1.spice", extracted / "nokit_dff.spice")
    text = (extracted / "nokit_dff.spice").read_text().replace("cusp_tgpff_1", "nokit_dff")
    (extracted / "nokit_dff.spice").write_text(text)
    assert run(LIBERTY, extracted, cells=("cusp_tgpff_1", "nokit_dff")) == 2
    assert "no cell nokit_dff" in capsys.readouterr().err


def test_table_off_the_grid_fails(extracted, monkeypatch, capsys):
    monkeypatch.setattr(flop, "CONSTRAINT_SLEWS", (0.0186, 0.5, 1.263, 2.5074))
    assert run(LIBERTY, extracted) == 2
    assert "not on the constraint grid" in capsys.readouterr().err


def _judged(failing):
    """A stand-in for the ngspice run that fails the entries in `failing`, by (search kind, i, j)."""
    def run_judge(cell, corner, search, table, start=None):
        return [[(search.kind, i, j) not in failing for j in range(4)] for i in range(4)]
    return run_judge


@pytest.mark.parametrize("failing, status", [(set(), 0), ({("hold", 3, 1)}, 1), ({("setup", 0, 0)}, 1)])
def test_report_names_each_failing_entry(tmp_path, extracted, monkeypatch, capsys, failing, status):
    monkeypatch.setattr(flop, "run_judge", _judged(failing))
    monkeypatch.setattr(flop, "run_starts", lambda cell, corner, starts: {key: "" for key in starts})
    report = tmp_path / "judge.txt"
    assert run(LIBERTY, extracted, "--jobs", "1", "-o", str(report)) == status
    text = report.read_text()
    assert text.splitlines()[-1] == f"{2 * len(failing)} entries fail"
    for kind, i, j in failing:
        assert f"fails at D slew {flop.CONSTRAINT_SLEWS[i]} ns, CLK slew {flop.CONSTRAINT_SLEWS[j]} ns" in text
        assert f"{kind} D rise, Q from" in text
