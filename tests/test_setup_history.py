import importlib.util
import math
import shutil
from pathlib import Path

import pytest

from cusp import spice

REPO = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "characterise"
IDEAL = CASES / "ideal_pff.spice"

spec = importlib.util.spec_from_file_location("setup_history", REPO / "benches" / "setup_history.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


# tolerance and margin

def test_tolerance_is_five_percent_or_two_ps():
    assert bench.tolerance(20.0) == 2.0
    assert bench.tolerance(-40.0) == pytest.approx(2.0)
    assert bench.tolerance(-52.3) == pytest.approx(2.615)
    assert bench.tolerance(80.0) == pytest.approx(4.0)


def test_margin_at_the_tolerance_and_one_step_past_it():
    assert bench.margin(20.0, [22.0]) == pytest.approx(0.0)
    assert bench.margin(20.0, [22.01]) < 0
    assert bench.margin(-60.0, [-57.0]) == pytest.approx(0.0)
    assert bench.margin(-60.0, [-56.99]) < 0


def test_a_later_liberty_setup_errs_on_the_safe_side():
    assert bench.margin(30.0, [10.0]) == pytest.approx(22.0)


@pytest.mark.parametrize("setups", [[-53.0, 6.0, 18.0], [18.0, 6.0, -53.0]])
def test_margin_takes_the_largest_setup(setups):
    assert bench.margin(-52.3, setups) == pytest.approx(2.615 - 70.3)


@pytest.mark.parametrize("order", [1, -1])
def test_figure_is_the_least_margin(order):
    rows = [("rise", bench.POINTS[0], [0.0], 0.0, 1.5), ("fall", bench.POINTS[1], [0.0], 0.0, -8.0)]
    assert bench.least(rows[::order]) == -8.0


def test_history_flips_q_with_a_firing_edge_before_the_gated_ones():
    pulses, data, times = bench.history(1.2, "rise")
    # D sets Q to 1 at the first edge and stays at 0 from before the second
    assert data[0][1] == 1.2 and data[-1][1] == 0.0
    assert pulses.first + pulses.edge < data[-1][0] < pulses.first + pulses.period
    # each snapshot lies in the low phase after its last gated edge, where a trial takes over
    assert set(times) == set(bench.HISTORIES)
    for gated, at in times.items():
        assert at == pytest.approx(pulses.fallen(1 + gated) + bench.LOW - bench.WAIT)
        assert at < pulses.first + (2 + gated) * pulses.period


def test_history_runs_from_a_pulse_source():
    # a PWL of a thousand edges through alter leaves ngspice's source at 0 V
    deck = bench.snapshot_deck(Path("header.spice"), bench.Flop("ideal_pff", IDEAL), 1.2, "fall")
    assert "alter" not in deck
    assert sum(line.startswith("VCLK CLK 0 PULSE(") for line in deck.splitlines()) == 1


# inputs

def _run(tmp_path, *args):
    return bench.main(["--corner", "tt", "--folder", str(tmp_path / "run"), *args])


def test_missing_netlist_fails(tmp_path, capsys):
    assert _run(tmp_path, "--netlist", str(tmp_path / "none.spice")) == 2
    assert "no netlist" in capsys.readouterr().err


def test_missing_liberty_fails(tmp_path, capsys):
    assert _run(tmp_path, "--netlist", str(IDEAL), "--liberty", str(tmp_path / "none.lib")) == 2
    assert "cannot read Liberty" in capsys.readouterr().err


def test_garbled_liberty_fails(tmp_path, capsys):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text("library (cusp_tt) { cell (cusp_cgpff_1) { pin (D) {")
    assert _run(tmp_path, "--netlist", str(IDEAL), "--liberty", str(garbled)) == 2
    assert "not readable Liberty" in capsys.readouterr().err


def test_liberty_of_another_corner_fails(tmp_path, capsys):
    assert _run(tmp_path, "--netlist", str(IDEAL), "--liberty", str(REPO / "lib" / "cusp_ss.lib")) == 2
    assert "not at the tt corner" in capsys.readouterr().err


def test_cell_missing_from_the_liberty_fails(tmp_path, capsys):
    assert _run(tmp_path, "--netlist", str(IDEAL), "--cell", "ideal_pff") == 2
    assert "has no cell ideal_pff" in capsys.readouterr().err


def test_missing_header_fails(tmp_path, capsys):
    netlist = tmp_path / "cusp_cgpff_1.spice"
    netlist.write_text(IDEAL.read_text().replace("ideal_pff", "cusp_cgpff_1"))
    assert _run(tmp_path, "--netlist", str(netlist), "--header", str(tmp_path / "none.spice")) == 2
    assert "no header" in capsys.readouterr().err


def test_netlist_without_the_cell_fails(tmp_path, capsys):
    assert _run(tmp_path, "--netlist", str(IDEAL)) == 2
    assert "expected subcircuit cusp_cgpff_1" in capsys.readouterr().err


# the search against the ideal pulsed latch, whose setup follows from its time constant

@needs_ngspice
@pytest.mark.parametrize("edge", bench.EDGES)
def test_setup_of_the_ideal_latch_is_its_five_percent_push_out(tmp_path, monkeypatch, edge):
    # Q follows D through 300 ps while the 1 ns window is open, so D arriving at
    # the edge's 50% point pushes Q's 50% point out by tau ln 2 and setup is
    # -5% of that. The hard window needs a 1 ps step. The window leaves Q 3.5%
    # short of its rail, so the firing edge alone starts Q off its rail and one
    # gated edge is taken as the first case.
    monkeypatch.setattr(bench, "STEP", 1e-12)
    monkeypatch.setattr(bench, "POINTS", bench.POINTS[:1])
    tau = (0.749e-12 + bench.LOAD) / 2.5e-3
    header = tmp_path / "header.spice"
    header.write_text(spice.header("tt"))
    monkeypatch.setattr(bench, "HISTORIES", (1, 3))
    cell = bench.Flop("ideal_pff", IDEAL)
    starts = bench.snapshots(header, cell, 1.2, edge, tmp_path)
    for case in starts:
        setup, = bench.search(header, cell, 1.2, *case, starts[case], [0.0], tmp_path)
        assert setup * 1e-12 == pytest.approx(-bench.PUSH_OUT * tau * math.log(2), abs=2e-12)
