from pathlib import Path

import pytest

from cusp import spice
from cusp.characterise import gating

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "cells" / "cusp_cgpff_1.spice"


def test_missing_gating_node_fails(tmp_path, capsys):
    # the TG flip-flop has no K and no G_CLK
    assert gating.main([str(ROOT / "cells" / "cusp_tgpff_1.spice"), "--corner", "tt"]) == 2
    assert "has no net k, gclk" in capsys.readouterr().err


def test_garbled_netlist_fails(tmp_path, capsys):
    garbled = tmp_path / "cusp_cgpff_1.spice"
    garbled.write_bytes(b"\xff\xfe.subckt garbled")
    assert gating.main([str(garbled), "--corner", "tt"]) == 2
    assert "not text" in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path, capsys):
    assert gating.main([str(tmp_path / "none.spice"), "--corner", "tt"]) == 2
    assert "not found" in capsys.readouterr().err


@pytest.mark.parametrize("state, q_end, q_far, outcome", [
    (0, 0.119, 0.119, "held"), (0, 0.121, 0.121, "between the rails"),
    (0, 1.081, 1.2, "captured"), (0, 1.079, 1.2, "between the rails"),
    (1, 1.081, 1.081, "held"), (1, 1.079, 1.079, "between the rails"),
    (1, 0.119, 0.0, "captured"), (1, 0.121, 0.0, "between the rails"),
    # back at its rail by the end, but it left the band on the way
    (0, 0.0, 0.121, "between the rails"), (1, 1.2, 1.079, "between the rails"),
])
def test_window_outcome_bands(state, q_end, q_far, outcome):
    assert gating.Window(state, 20e-12, 0.0, q_end, q_far, None).outcome(1.2) == outcome


def _values(high, low):
    """Measures of both keeper cases and every window case, with Q of keeper case 0 between `low` and `high`."""
    values = {"k0": 1.08, "gh0": 0.06, "gl0": 0.0, "qh0": high, "ql0": low,
              "k1": 1.14, "gh1": 0.012, "gl1": 0.0, "qh1": 1.2, "ql1": 1.17}
    for index in range(2, 2 + 2 * len(gating.DELAYS)):
        values.update({f"p{index}": 1.2, f"qe{index}": 0.0, f"qx{index}": 0.0, f"t{index}": 300e-12})
    return values


@pytest.mark.parametrize("high, low, moved", [(0.06, -0.012, 5.0), (0.012, -0.06, 5.0)])
def test_keeper_takes_the_larger_move_either_way(monkeypatch, high, low, moved):
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: _values(high, low))
    cell = gating.read_cell(SCHEMATIC, inner=gating.INNER)
    keepers, windows = gating.run(cell, "tt")
    assert keepers[0].droop == pytest.approx(10.0)
    assert keepers[1].droop == pytest.approx(5.0)
    assert keepers[0].gclk == pytest.approx(5.0)
    assert keepers[0].q == pytest.approx(moved)
    assert keepers[1].q == pytest.approx(2.5)
    assert len(windows) == 2 * len(gating.DELAYS)


def test_missing_measure_fails(monkeypatch):
    values = _values(0.0, 0.0)
    del values["qe3"]
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: values)
    cell = gating.read_cell(SCHEMATIC, inner=gating.INNER)
    with pytest.raises(spice.SpiceError, match="no value for qe3"):
        gating.run(cell, "tt")
