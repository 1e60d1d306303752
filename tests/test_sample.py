import shutil
from pathlib import Path

import pytest

from cusp.characterise import sample
from cusp.characterise.pulse import NetlistError, read_cell

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "cells" / "cusp_tgpff_1.spice"


def test_missing_netlist_fails(tmp_path, capsys):
    assert sample.main([str(tmp_path / "none.spice"), "--out", str(tmp_path)]) == 2
    assert "not found" in capsys.readouterr().err


def test_garbled_netlist_fails(tmp_path, capsys):
    garbled = tmp_path / "cusp_tgpff_1.spice"
    garbled.write_bytes(b"\xff\xfe.subckt")
    assert sample.main([str(garbled), "--out", str(tmp_path)]) == 2
    assert "not text" in capsys.readouterr().err


def test_witness_is_a_device_gated_by_the_pulse():
    cell = read_cell(SCHEMATIC)
    witness = sample._witness(cell)
    assert witness.endswith(".nsg13_lv_nmos") or witness.endswith(".nsg13_lv_pmos")
    gate = next(line.split()[2] for line in cell.body if line.split() and line.split()[0].lower() == witness.split(".")[0])
    assert gate.lower() == "p"


def test_cell_without_pulse_gate_fails(tmp_path):
    text = SCHEMATIC.read_text()
    lines = [line for line in text.splitlines() if not (line.split() and line.split()[0].startswith("X")
                                                        and len(line.split()) > 2 and line.split()[2] == "p")]
    path = tmp_path / "cusp_tgpff_1.spice"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(NetlistError, match="no MOS device has its gate on p"):
        sample._witness(read_cell(path, inner=()))


def test_session_runs_stream_pulse_and_probes_in_order():
    cell = read_cell(SCHEMATIC)
    text = sample.control(cell, 1)
    steps = [line.split()[1] for line in text.splitlines() if line.startswith("tran ")]
    assert steps == ["2e-11", "5e-12"] + ["5e-12"] * len(sample.PROBES)
    assert text.index("tran 2e-11") < text.index("source capture.cir") < text.index("alterparam w")
    assert "mos_tt_mismatch" in sample.stream_circuit(cell, 1)
    assert "mos_tt_mismatch" in sample.capture_circuit(cell, 1)
    # the cell is the first instance of each circuit, so its devices draw first
    for circuit in (sample.stream_circuit(cell, 1), sample.capture_circuit(cell, 1)):
        instances = [line for line in circuit.splitlines() if line.startswith("X") and "sg13_lv" not in line]
        assert instances[0].startswith("XDUT")
