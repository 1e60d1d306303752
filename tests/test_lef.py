import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from cusp.views import lef

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "lef"
VERILOG = CASES / "lef_case.v"

spec = importlib.util.spec_from_file_location("lef_case", CASES / "lef_case.py")
lef_case = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lef_case)

pytestmark = pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="PDK_ROOT is not set")


def build(tmp_path, name="lef_case.gds", **options):
    return lef_case.build(tmp_path / name, **options)


def run(tmp_path, gds, output=None, verilog=VERILOG, extra=()):
    output = output or tmp_path / "lef_case.lef"
    status = lef.main([str(gds), "--verilog", str(verilog), "-o", str(output), *extra])
    return status, output


def sections(text):
    """Statements of each PIN and of OBS, by name and layer."""
    found = {}
    owner = layer = None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            owner = words[1]
        elif words[:1] == ["OBS"]:
            owner = "OBS"
        elif words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] in (["RECT"], ["POLYGON"]):
            found.setdefault(owner, {}).setdefault(layer, []).append(" ".join(words[1:-1]))
    return found


def pin_block(text, name):
    return re.search(rf"^  PIN {name}\n(.*?)^  END {name}\n", text, re.M | re.S).group(1)


def region_of(rectangles):
    region = db.Region()
    for rectangle in rectangles:
        left, bottom, right, top = (round(float(value) * 1000) for value in rectangle.split())
        region.insert(db.Box(left, bottom, right, top))
    return region


# Text of a clean cell

def test_macro_header(tmp_path):
    status, output = run(tmp_path, build(tmp_path))
    text = output.read_text()

    assert status == 0
    assert text.startswith("VERSION 5.7 ;\n")
    assert "MACRO lef_case\n  CLASS CORE ;\n  ORIGIN 0 0 ;\n  FOREIGN lef_case 0 0 ;\n" in text
    assert "  SIZE 2.88 BY 3.78 ;\n  SYMMETRY X Y ;\n  SITE CoreSite ;\n" in text
    assert text.endswith("END lef_case\n\nEND LIBRARY\n")


def test_pin_kinds(tmp_path):
    text = run(tmp_path, build(tmp_path))[1].read_text()

    assert re.findall(r"^  PIN (\S+)", text, re.M) == ["A", "VBN", "VDD", "VSS", "Y"]
    assert "DIRECTION INPUT ;\n    USE SIGNAL ;\n" in pin_block(text, "A")
    assert "DIRECTION OUTPUT ;\n    USE SIGNAL ;\n" in pin_block(text, "Y")
    assert "DIRECTION INOUT ;\n    USE SIGNAL ;\n" in pin_block(text, "VBN")
    assert "DIRECTION INOUT ;\n    USE POWER ;\n    SHAPE ABUTMENT ;\n" in pin_block(text, "VDD")
    assert "DIRECTION INOUT ;\n    USE GROUND ;\n    SHAPE ABUTMENT ;\n" in pin_block(text, "VSS")
    assert "SHAPE" not in pin_block(text, "A")


def test_pin_and_obstruction_shapes(tmp_path):
    found = sections(run(tmp_path, build(tmp_path))[1].read_text())

    assert found["A"] == {"Metal1": ["0.31 1.52 0.625 1.85"]}
    assert found["Y"] == {"Metal1": ["1.6 0.61 1.83 3.175"]}
    assert found["VBN"] == {"Metal2": ["2.2 0.9 2.6 2.6"]}
    assert found["VDD"] == {"Metal1": ["0 3.56 2.88 4"]}
    assert found["VSS"] == {"Metal1": ["0 -0.22 2.88 0.22", "0.33 0.22 0.59 1.21"]}
    assert found["OBS"] == {
        "Metal1": ["1 1 1.25 2.55", "1 2.55 1.45 2.8", "2.2 1 2.6 1.4"],
        "Metal2": ["0.4 2.9 2 3.1"],
    }


def test_all_metal_is_described_once(tmp_path):
    gds = build(tmp_path, touching_wire=True)
    found = sections(run(tmp_path, gds)[1].read_text())

    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell("lef_case")
    for metal, number in (("Metal1", lef_case.METAL1), ("Metal2", lef_case.METAL2)):
        drawn = db.Region(cell.begin_shapes_rec(layout.find_layer(*number))).merged()
        pieces = [region_of(owned.get(metal, [])) for owned in found.values()]
        described = db.Region()
        for piece in pieces:
            described += piece
        assert (described.merged() ^ drawn).is_empty()
        assert described.area() == drawn.area()


def test_numbers_have_at_most_three_decimals(tmp_path):
    text = run(tmp_path, build(tmp_path))[1].read_text()
    numbers = re.findall(r"-?\d+(?:\.\d+)?", "\n".join(re.findall(r"(?:RECT|SIZE).*", text)))
    assert numbers
    assert all(len(number.partition(".")[2]) <= 3 for number in numbers)
    assert all(not number.endswith(".") and not re.search(r"\.\d*0$", number) for number in numbers)


def test_output_does_not_depend_on_shape_order(tmp_path):
    cell = ["--cell", "lef_case"]
    first = run(tmp_path, build(tmp_path, "forward.gds"), tmp_path / "forward.lef", extra=cell)[1]
    second = run(tmp_path, build(tmp_path, "reverse.gds", reverse=True), tmp_path / "reverse.lef", extra=cell)[1]
    assert first.read_bytes() == second.read_bytes()


def test_wire_touching_pin_joins_it(tmp_path):
    found = sections(run(tmp_path, build(tmp_path, touching_wire=True))[1].read_text())

    pin = region_of(found["A"]["Metal1"])
    assert pin.merged().count() == 1
    assert pin.area() == region_of(["0.31 1.52 0.625 1.85", "0.625 1.6 0.85 1.8"]).area()
    assert not (region_of(found["OBS"]["Metal1"]) & db.Region(db.Box(625, 1600, 850, 1800))).area()


def test_metal2_net_keeps_metal1_pad_in_obstruction(tmp_path):
    found = sections(run(tmp_path, build(tmp_path))[1].read_text())
    assert "Metal1" not in found["VBN"]
    assert "2.2 1 2.6 1.4" in found["OBS"]["Metal1"]


# Double height

def ports(text, name):
    """Rectangles of each PORT of a pin, in order."""
    return [re.findall(r"RECT ([^;]+) ;", port)
            for port in re.findall(r"^    PORT\n(.*?)^    END\n", pin_block(text, name), re.M | re.S)]


def test_double_height_vdd_rails_are_two_ports(tmp_path):
    gds = lef_case.build_double(tmp_path / "lef_case.gds")
    status, output = run(tmp_path, gds)
    text = output.read_text()

    assert status == 0
    assert "  SIZE 2.88 BY 7.56 ;\n" in text
    assert ports(text, "VDD") == [["0 -0.22 2.88 0.22"], ["0 7.34 2.88 7.78"]]
    assert ports(text, "VSS") == [["0 3.56 2.88 4"]]
    assert ports(text, "A") == [["0.31 1.52 0.625 1.85"]]
    assert ports(text, "VBN") == [["2.2 0.9 2.6 2.6"]]


@pytest.mark.parametrize("name", ["A", "VBN"])
def test_signal_pin_on_unconnected_pieces_fails(tmp_path, capsys, name):
    gds = lef_case.build_double(tmp_path / "lef_case.gds", split=name)
    message = failure(tmp_path, capsys, gds)
    assert f"labels {name} sit on metal that is not connected" in message


# Site

def test_site_definition(tmp_path):
    assert lef.main(["--site", str(tmp_path / "site.lef")]) == 0
    text = (tmp_path / "site.lef").read_text()
    assert "SITE CoreSite\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE 0.48 BY 3.78 ;\nEND CoreSite\n" in text


def test_committed_site_file_is_current():
    assert (ROOT / "lef" / "site.lef").read_text() == lef.site_lef()


# Bad input

def failure(tmp_path, capsys, gds, **options):
    output = tmp_path / "lef_case.lef"
    output.write_text("previous\n")
    status, _ = run(tmp_path, gds, output, **options)
    assert status == 2
    assert output.read_text() == "previous\n"
    assert sorted(path.name for path in tmp_path.glob(".*.tmp")) == []
    return capsys.readouterr().err


def test_label_off_metal_fails(tmp_path, capsys):
    message = failure(tmp_path, capsys, build(tmp_path, label_off=True))
    assert "label A at (0.63, 1.685) has no Metal1 under it" in message


def test_width_off_site_fails(tmp_path, capsys):
    message = failure(tmp_path, capsys, build(tmp_path, width=2.885))
    assert "width 2.885 um of lef_case is not a multiple of the 0.48 um site" in message


def test_missing_gds_fails(tmp_path, capsys):
    message = failure(tmp_path, capsys, tmp_path / "absent.gds")
    assert "cannot read" in message and "absent.gds" in message


def test_garbled_gds_fails(tmp_path, capsys):
    garbled = tmp_path / "lef_case.gds"
    garbled.write_bytes(b"MACRO nothing\n" * 20)
    assert "is not a GDS file" in failure(tmp_path, capsys, garbled)


def test_truncated_gds_fails(tmp_path, capsys):
    gds = build(tmp_path)
    gds.write_bytes(gds.read_bytes()[:300])
    assert "could not be read" in failure(tmp_path, capsys, gds)


def test_gds_without_the_cell_fails(tmp_path, capsys):
    message = failure(tmp_path, capsys, build(tmp_path, "other.gds"))
    assert "has no cell other" in message


def test_missing_verilog_fails(tmp_path, capsys):
    message = failure(tmp_path, capsys, build(tmp_path), verilog=tmp_path / "absent.v")
    assert "cannot read Verilog model" in message


def test_port_without_label_fails(tmp_path, capsys):
    verilog = tmp_path / "lef_case.v"
    verilog.write_text("module lef_case (A, B, Y, VBN);\ninput A, B;\noutput Y;\ninout VBN;\nendmodule\n")
    assert "port B of" in failure(tmp_path, capsys, build(tmp_path), verilog=verilog)


def test_label_without_port_fails(tmp_path, capsys):
    verilog = tmp_path / "lef_case.v"
    verilog.write_text("module lef_case (A, VBN);\ninput A;\ninout VBN;\nendmodule\n")
    assert "pin Y is not a port" in failure(tmp_path, capsys, build(tmp_path), verilog=verilog)


def test_two_pins_on_one_net_fail(tmp_path, capsys):
    gds = build(tmp_path)
    layout = db.Layout()
    layout.read(str(gds))
    text_layer = layout.layer(*lef_case.METAL1_TEXT)
    layout.cell("lef_case").shapes(text_layer).insert(db.DText("B", db.DTrans(1.7, 3.0)))
    layout.write(str(gds))
    verilog = tmp_path / "lef_case.v"
    verilog.write_text("module lef_case (A, B, Y, VBN);\ninput A, B;\noutput Y;\ninout VBN;\nendmodule\n")
    assert "pins B and Y are shorted" in failure(tmp_path, capsys, gds, verilog=verilog)


# Verilog ports

@pytest.mark.parametrize("source", [
    "module m (CLK, D, Q);\n  input CLK, D;\n  output Q;\n  reg Q;\n  always @(posedge CLK) Q <= D;\nendmodule\n",
    "module m (input wire CLK, input D, output reg Q);\n  always @(posedge CLK) Q <= D;\nendmodule\n",
    "// module m (X);\nmodule m (CLK, /* clock */ D, Q);\n  input CLK;\n  input [0:0] D;\n  output reg Q = 1'b0;\nendmodule\n",
])
def test_verilog_port_styles(tmp_path, source):
    path = tmp_path / "m.v"
    path.write_text(source)
    assert lef.verilog_ports(path, "m") == {"CLK": "INPUT", "D": "INPUT", "Q": "OUTPUT"}


def test_cell_model_ports():
    model = ROOT / "cells" / "cusp_tgpff_1.v"
    if not model.exists():
        pytest.skip("no Verilog model of cusp_tgpff_1")
    assert lef.verilog_ports(model, "cusp_tgpff_1") == {"CLK": "INPUT", "D": "INPUT", "Q": "OUTPUT"}


# Command line

def test_command_line(tmp_path):
    gds = build(tmp_path)
    output = tmp_path / "out" / "lef_case.lef"
    command = [sys.executable, "-m", "cusp.views.lef", str(gds), "--verilog", str(VERILOG), "-o", str(output)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env={**os.environ, "PYTHONPATH": str(ROOT)})
    assert result.returncode == 0, result.stderr
    assert "MACRO lef_case" in output.read_text()

    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\xff\xff")
    command[3] = str(garbled)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env={**os.environ, "PYTHONPATH": str(ROOT)})
    assert result.returncode == 2
    assert result.stderr.startswith("lef: error: ")
    assert "MACRO lef_case" in output.read_text()
