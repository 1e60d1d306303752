import importlib.util
import json
import os
import shutil
import subprocess
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BLOCK = ROOT / "block"
CASES = ROOT / "tests" / "cases" / "block_report"
CUSP_CELLS = ("cusp_tgpff_1", "cusp_rppff_1", "cusp_cgpff_1")
KIT_CELLS = ("sg13g2_dfrbp_1", "sg13g2_dlhq_1")

spec = importlib.util.spec_from_file_location("block_report", BLOCK / "report.py")
report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(report)


def config_values(config, *names):
    """Variables of a block config as make expands them."""
    if shutil.which("make") is None:
        pytest.fail("make is not on PATH")
    printer = (
        "show:\n"
        "\t@:$(foreach name,$(NAMES),$(info $(name)=$($(name))))\n"
    )
    process = subprocess.run(
        ["make", "-s", "-f", str(config), "-f", "-", "show",
         f"DESIGN_CONFIG={config}", f"NAMES={' '.join(names)}"],
        input=printer, capture_output=True, text=True, timeout=30,
    )
    assert process.returncode == 0, process.stderr
    values = dict(line.split("=", 1) for line in process.stdout.splitlines() if "=" in line)
    return {name: values.get(name, "") for name in names}


def elaborate(top, tmp_path):
    """Cell types of the flattened top, with the cells read from their Liberty like the flow does."""
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not on PATH")
    kit_lib = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"),
                   "platforms", "ihp-sg13g2", "lib", "sg13g2_stdcell_typ_1p20V_25C.lib")
    if not kit_lib.is_file():
        pytest.fail(f"no kit Liberty at {kit_lib}, FLOW_HOME must name the OpenROAD flow folder")
    netlist = tmp_path / f"{top}.json"
    script = (
        f"read_liberty -lib {ROOT / 'lib' / 'cusp_tt.lib'}; read_liberty -lib {kit_lib}; "
        f"read_verilog -sv {BLOCK / 'pipeline.v'}; hierarchy -check -top {top}; "
        f"proc; flatten; write_json {netlist}"
    )
    process = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True, timeout=60)
    assert process.returncode == 0, process.stdout + process.stderr
    cells = json.loads(netlist.read_text())["modules"][top]["cells"]
    return Counter(cell["type"] for cell in cells.values())


# RTL

@pytest.fixture(scope="module")
def designs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("elaborated")
    names = {path: config_values(BLOCK / path, "DESIGN_NAME")["DESIGN_NAME"]
             for path in ("config.mk", "config_ref.mk")}
    return {path: elaborate(name, folder) for path, name in names.items()}


def test_block_holds_every_cell_type(designs):
    cells = designs["config.mk"]
    for name in CUSP_CELLS + KIT_CELLS:
        assert cells[name] >= 1, f"cusp_block has no {name}"


def test_block_holds_four_clock_gated_flops(designs):
    # the cell with horizontal Metal2 is placed at least four times
    assert designs["config.mk"]["cusp_cgpff_1"] >= 4


def test_reference_swaps_pulsed_cells_for_kit_flops(designs):
    block, reference = designs["config.mk"], designs["config_ref.mk"]
    assert not [name for name in reference if name.startswith("cusp_")]
    assert reference["sg13g2_dfrbp_1"] == block["sg13g2_dfrbp_1"] + sum(block[name] for name in CUSP_CELLS)
    assert reference["sg13g2_dlhq_1"] == block["sg13g2_dlhq_1"]


# configs

def test_config_names_views_of_each_cusp_cell():
    values = config_values(BLOCK / "config.mk", "DONT_BUFFER_PORTS", "ADDITIONAL_LEFS",
                           "ADDITIONAL_LIBS", "ADDITIONAL_TYP_LIBS", "ADDITIONAL_GDS", "DONT_USE_CELLS")
    assert values["DONT_BUFFER_PORTS"].strip() == "1"
    lefs = values["ADDITIONAL_LEFS"].split()
    gds = values["ADDITIONAL_GDS"].split()
    for cell in CUSP_CELLS:
        assert str(ROOT / "lef" / f"{cell}.lef") in lefs
        assert str(ROOT / "build" / "gds" / f"{cell}.gds") in gds
        assert cell in values["DONT_USE_CELLS"].split()
    liberty = ROOT / "lib" / "cusp_tt.lib"
    assert str(liberty) in values["ADDITIONAL_LIBS"].split()
    assert str(liberty) in values["ADDITIONAL_TYP_LIBS"].split()
    text = liberty.read_text()
    for cell in CUSP_CELLS:
        assert f"cell ({cell})" in text


def test_reference_config_matches_block_but_cusp_views():
    names = ("PLATFORM", "VERILOG_FILES", "SDC_FILE", "DONT_BUFFER_PORTS", "CORE_UTILIZATION",
             "PLACE_DENSITY", "USE_FILL", "OR_SEED")
    block = config_values(BLOCK / "config.mk", *names)
    reference = config_values(BLOCK / "config_ref.mk", *names, "ADDITIONAL_LEFS",
                              "ADDITIONAL_LIBS", "ADDITIONAL_GDS")
    for name in names:
        assert reference[name] == block[name], name
    for name in ("ADDITIONAL_LEFS", "ADDITIONAL_LIBS", "ADDITIONAL_GDS"):
        assert "cusp_" not in reference[name]


def test_configs_name_no_absolute_project_path():
    for path in (BLOCK / "config.mk", BLOCK / "config_ref.mk"):
        text = path.read_text()
        assert str(ROOT) not in text


# report

def sample_run(tmp_path, design="cusp_block"):
    log_dir = tmp_path / "run" / "logs" / "ihp-sg13g2" / design / "base"
    log_dir.mkdir(parents=True)
    shutil.copy(CASES / "6_report.json", log_dir / "6_report.json")
    shutil.copy(CASES / "4_1_cts.txt", log_dir / "4_1_cts.log")
    shutil.copy(CASES / "5_1_grt.txt", log_dir / "5_1_grt.log")
    return tmp_path / "run", log_dir


def report_error(capsys, work_home):
    assert report.main([str(work_home)]) == 1
    return capsys.readouterr().err


def test_report_reads_sample(tmp_path, capsys):
    run, _ = sample_run(tmp_path)
    figures = report.block_figures(run)
    assert figures["design"] == "cusp_block"
    assert figures["hold_buffers"] == 3
    assert figures["setup_slack"] == pytest.approx(0.225451)
    assert figures["hold_slack"] == pytest.approx(0.0520622)
    assert figures["core_area"] == pytest.approx(7264.86)
    assert figures["utilisation"] == pytest.approx(0.356643)
    assert report.main([str(run)]) == 0
    row = capsys.readouterr().out.splitlines()[1].split()
    assert row == ["cusp_block", "3", "0.225", "0.052", "7264.9", "35.7%"]


def test_report_adds_hold_buffers_of_both_stages(tmp_path):
    run, log_dir = sample_run(tmp_path)
    with open(log_dir / "5_1_grt.log", "a") as log:
        log.write("[INFO RSZ-0032] Inserted 2 hold buffers.\n")
    assert report.block_figures(run)["hold_buffers"] == 5


def test_report_fails_on_unfinished_run(tmp_path, capsys):
    run, log_dir = sample_run(tmp_path)
    (log_dir / "6_report.json").unlink()
    assert "the flow has not finished" in report_error(capsys, run)


def test_report_fails_on_missing_log(tmp_path, capsys):
    run, log_dir = sample_run(tmp_path)
    (log_dir / "4_1_cts.log").unlink()
    error = report_error(capsys, run)
    assert "cannot read" in error and "4_1_cts.log" in error


def test_report_fails_on_truncated_metrics(tmp_path, capsys):
    run, log_dir = sample_run(tmp_path)
    metrics = log_dir / "6_report.json"
    metrics.write_text(metrics.read_text()[:500])
    assert "6_report.json is not valid JSON" in report_error(capsys, run)


def test_report_fails_on_missing_metric(tmp_path, capsys):
    run, log_dir = sample_run(tmp_path)
    metrics = log_dir / "6_report.json"
    data = json.loads(metrics.read_text())
    data["finish__timing__hold__ws"] = "N/A"
    metrics.write_text(json.dumps(data))
    assert "no number for finish__timing__hold__ws" in report_error(capsys, run)


def test_report_fails_on_log_without_repair(tmp_path, capsys):
    run, log_dir = sample_run(tmp_path)
    (log_dir / "5_1_grt.log").write_text("[INFO GRT-0018] Total wirelength: 3263 um\n")
    assert "5_1_grt.log has no repair_timing run" in report_error(capsys, run)


def test_report_fails_on_two_runs_in_one_folder(tmp_path, capsys):
    run, log_dir = sample_run(tmp_path)
    other = log_dir.parent / "dense"
    shutil.copytree(log_dir, other)
    assert "more than one finished run" in report_error(capsys, run)
