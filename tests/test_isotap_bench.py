import math
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from cusp import rules, spice
from cusp.cells import build

REPO = Path(__file__).resolve().parents[1]
BENCH = REPO / "benches" / "isotap.py"
CELL = "cusp_isotap_1"

BOLTZMANN_OVER_Q = 8.617333e-5
NOMINAL_K = 300.15

# The p-well diodes of the kit's dpwdnw at 1 um2 of aw or 1 um of pw: which side is
# the anode, saturation current, emission coefficient n and xti. dinneredge carries
# pw both as its area (is) and as its sidewall (jsw, scaled with ns = 1). dincaparea
# (1e-25 A/um2) is left out.
PWELL_DIODES = [
    ("dinner", "well", "aw", 1.5e-19, 1.02, 1.9),
    ("dinneredge", "well", "pw", 3.89e-20, 1.01, 1.529),
    ("dinneredge sidewall", "well", "pw", 7.239e-20, 1.0, 1.529),
    ("dinrevl", "ring", "aw", 1e-18, 100, 2200),
    ("dinrevlside", "ring", "pw", 10e-18, 100, 2200),
    ("dinrevh", "ring", "aw", 3e-21, 30, 700),
]


def band_gap(kelvin):
    # ngspice's tlev = 2 scaling
    return 1.16 - 7.02e-4 * kelvin ** 2 / (kelvin + 1108)


def diode_current(volts, saturation, emission, xti, kelvin):
    thermal = BOLTZMANN_OVER_Q * kelvin
    scale = math.exp((band_gap(NOMINAL_K) / (BOLTZMANN_OVER_Q * NOMINAL_K) - band_gap(kelvin) / thermal) / emission
                     + xti / emission * math.log(kelvin / NOMINAL_K))
    return saturation * scale * (math.exp(volts / (emission * thermal)) - 1)


def hand_leak_na(aw, pw, vbn, vdd, celsius):
    """Current from the ring (VDD) into the p-well (VBN), in nA."""
    kelvin = celsius + 273.15
    size = {"aw": aw, "pw": pw}
    total = 0.0
    for _, anode, per, saturation, emission, xti in PWELL_DIODES:
        if anode == "well":
            total -= diode_current(vbn - vdd, saturation * size[per], emission, xti, kelvin)
        else:
            total += diode_current(vdd - vbn, saturation * size[per], emission, xti, kelvin)
    return total * 1e9


def bench(*args, folder=None):
    # the bench's own ngspice run must set the kit, whatever this shell exports
    environment = dict(os.environ, PDK="sky130A", PYTHONPATH=str(REPO))
    return subprocess.run([sys.executable, str(BENCH), *map(str, args)], cwd=folder or REPO,
                          env=environment, capture_output=True, text=True)


def printed(stdout):
    found = {}
    for name, value, rest in re.findall(r"(?m)^(\w+) = (\S+)(.*)$", stdout):
        found.setdefault(name, []).append((float(value), rest))
    return found


@pytest.fixture(scope="module")
def layers():
    table = rules.load()
    return table.layer("nBuLay.drawing"), table.layer("NWell.drawing")


def island_gds(path, layers, hole):
    """nBuLay of 10 x 6 um under NWell, with the NWell hole `hole` (nm)."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(CELL)
    nbulay, nwell = (layout.layer(*layer) for layer in layers)
    box = db.Box(0, 0, 10000, 6000)
    cell.shapes(nbulay).insert(box)
    cell.shapes(nwell).insert(db.Region(box.enlarged(500, 500)) - db.Region(db.Box(*hole)))
    layout.write(str(path))
    return path


# geometry

def test_geometry_of_a_closed_ring(tmp_path, layers):
    path = island_gds(tmp_path / "island.gds", layers, (2000, 2000, 8000, 4000))
    done = bench(path, "--geometry")
    assert done.returncode == 0, done.stderr
    values = {name: found[0][0] for name, found in printed(done.stdout).items()}
    assert values == {"island_aw_um2": 12, "island_pw_um": 16, "box_ab_um2": 60, "box_pb_um": 32}


@pytest.mark.parametrize("case, message", [
    ("missing", "no such layout file"),
    ("garbled", "not a readable GDS"),
    ("open ring", "the ring is open"),
    ("no hole", "no NWell hole"),
    ("other cell", "no cell cusp_isotap_1"),
])
def test_bad_layout_stops_with_a_message(tmp_path, layers, case, message):
    path = tmp_path / "island.gds"
    if case == "garbled":
        path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    elif case == "open ring":
        island_gds(path, layers, (2000, 2000, 10000, 4000))
    elif case == "no hole":
        island_gds(path, layers, (0, 0, 0, 0))
    elif case == "other cell":
        layout = db.Layout()
        layout.create_cell("other")
        layout.write(str(path))
    done = bench(path, "--geometry")
    assert done.returncode == 2
    assert message in done.stderr
    assert "vbn_leak_na" not in done.stdout


def test_missing_header_stops_before_ngspice(tmp_path, layers):
    path = island_gds(tmp_path / "island.gds", layers, (2000, 2000, 8000, 4000))
    done = bench(path, "--header", tmp_path / "none.spice", "--netlist", tmp_path / "none.spice",
                 "--folder", tmp_path / "run")
    assert done.returncode == 2
    assert "no header file" in done.stderr
    assert not (tmp_path / "run").exists()


# leakage against the diode equation

def test_leak_at_tt_matches_the_diode_equation(tmp_path):
    gds = tmp_path / f"{CELL}.gds"
    build.draw(CELL).write(gds)
    corner = spice.corner("tt")
    models = spice.kit_root() / "libs.tech" / "ngspice" / "models"
    header = tmp_path / "header.spice"
    header.write_text(f".lib '{models / 'cornerDIO.lib'}' dio_tt\n.temp {corner.temp:g}\n.param vdd={corner.vdd:g}\n")

    # DC sees no wiring capacitance, so the schematic stands in for the extracted cell
    done = bench(gds, "--header", header, "--netlist", REPO / "cells" / f"{CELL}.spice", "--folder", tmp_path / "run")
    assert done.returncode == 0, done.stderr
    values = printed(done.stdout)
    aw, pw = values["island_aw_um2"][0][0], values["island_pw_um"][0][0]
    leaks = values["vbn_leak_na"]
    assert [rest.strip() for _, rest in leaks] == ["(VBN +0.3 V)", "(VBN -0.3 V)"]

    for (figure, _), vbn in zip(leaks, (0.3, -0.3)):
        hand = hand_leak_na(aw, pw, vbn, corner.vdd, corner.temp)
        assert figure == pytest.approx(hand, rel=0.01)
