import math
import re
from pathlib import Path

import pytest

from cusp import spice

# Typical saturation current at |VGS| = |VDS| = 1.2 V, W x L = 10 x 0.13 um,
# from the targets in the kit's SG13G2 process specification (IDSN013, IDSP013).
NMOS_DRIVE = 480e-6
PMOS_DRIVE = 215e-6
NMOS_W = 0.74
PMOS_W = 1.12
LOAD = 20e-15

INVERTER = f"""
VDD vdd 0 {{vdd}}
VIN in 0 PWL(0 0 200p 0 210p {{vdd}} 1.2n {{vdd}} 1.21n 0)
XP out in vdd vdd sg13_lv_pmos w={PMOS_W}u l=0.13u ng=1 m=1
XN out in 0 0 sg13_lv_nmos w={NMOS_W}u l=0.13u ng=1 m=1
CL out 0 {LOAD * 1e15:g}f
.tran 1p 2.4n 0 5p
.meas tran tphl trig v(in) val={{vdd/2}} rise=1 targ v(out) val={{vdd/2}} fall=1
.meas tran tplh trig v(in) val={{vdd/2}} fall=1 targ v(out) val={{vdd/2}} rise=1
"""


def hand_delay(drive_per_um: float, width_um: float, vdd: float = 1.2) -> float:
    # R_on taken as VDD over the saturation current, then ln2 R C for the
    # 50% point of a step; the inverter's own drain charge and the 10 ps
    # input ramp are left out, so the simulation should come out a little slower.
    r_on = vdd / (drive_per_um * width_um)
    return math.log(2) * r_on * LOAD


def test_inverter_delay_matches_hand_estimate(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK", "sky130A")
    result = spice.run(INVERTER, folder=tmp_path, corner="tt")

    fall = hand_delay(NMOS_DRIVE, NMOS_W)
    rise = hand_delay(PMOS_DRIVE, PMOS_W)
    assert 0.6 < result["tphl"] / fall < 1.6, (result["tphl"], fall)
    assert 0.6 < result["tplh"] / rise < 1.6, (result["tplh"], rise)


def test_run_folder_gets_single_thread_spiceinit(tmp_path):
    spice.run(INVERTER, folder=tmp_path)

    init = (tmp_path / ".spiceinit").read_text()
    assert re.search(r"^set num_threads=1$", init, re.MULTILINE)
    assert "psp103.osdi" in init
    deck = (tmp_path / "deck.cir").read_text()
    assert "mos_tt" in deck and ".option seed=" in deck
    assert (tmp_path / "ngspice.log").is_file()


def test_runs_without_folder_get_fresh_ones():
    before = set(spice.RUN_ROOT.glob("run-*"))
    spice.run(INVERTER)
    spice.run(INVERTER)
    fresh = set(spice.RUN_ROOT.glob("run-*")) - before
    assert len(fresh) == 2
    assert all((folder / ".spiceinit").is_file() for folder in fresh)


def test_corners_match_kit_sections():
    text = (spice.kit_root() / "libs.tech/ngspice/models/cornerMOSlv.lib").read_text()
    expected = {"tt": (1.20, 25.0), "ss": (1.08, 125.0), "ff": (1.32, -40.0)}
    for name, (vdd, temp) in expected.items():
        spec = spice.corner(name)
        assert (spec.vdd, spec.temp) == (vdd, temp)
        assert spec.lib[0].endswith(f"mos_{name}")
        assert re.search(rf"^\.LIB mos_{name}\s*$", text, re.MULTILINE)
    with pytest.raises(ValueError, match="unknown corner"):
        spice.corner("xx")


def test_garbled_deck_raises_with_log(tmp_path):
    garbled = INVERTER.replace("sg13_lv_nmos w=", "sg13_lv_nmoss w=")
    with pytest.raises(spice.SpiceError) as caught:
        spice.run(garbled, folder=tmp_path)
    assert "unknown subckt" in str(caught.value)
    assert "ngspice log" in str(caught.value)


def test_failing_measure_raises(tmp_path):
    deck = INVERTER + ".meas tran never when v(out)={vdd*2}\n"
    with pytest.raises(spice.MeasureError) as caught:
        spice.run(deck, folder=tmp_path)
    assert caught.value.failed == ["never"]
    assert caught.value.results["tphl"] > 0


def test_step_limit_stops_run(tmp_path):
    with pytest.raises(spice.SpiceError, match="step limit of 50"):
        spice.run(INVERTER, folder=tmp_path, max_steps=50)


def test_missing_kit_raises(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(spice.SpiceError, match="spiceinit is missing"):
        spice.run(INVERTER, folder=tmp_path / "run")


def test_own_control_section_is_limited_per_run():
    deck = ".tran 1p 1n\n.control\nrun\nreset\nrun\n.endc\n"
    lines = spice.compose(deck, corner_name=None, max_steps=1234).splitlines()
    runs = [i for i, line in enumerate(lines) if line == "run"]
    assert len(runs) == 2
    assert all(lines[i - 1] == "stop after 1234" for i in runs)
    assert lines[lines.index(".endc") - 1] == "quit"
