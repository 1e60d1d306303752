import json
import os
import re
import shutil
import subprocess
import sys
import tomllib
from decimal import Decimal
from pathlib import Path

import pytest

from cusp import rules

REPO = Path(__file__).resolve().parents[1]
TABLE = REPO / "rules" / "sg13g2.toml"
CASES = Path(__file__).parent / "cases" / "rules"

TABLE_DATA = tomllib.loads(TABLE.read_text(encoding="utf-8"), parse_float=Decimal)
KIT_FIELDS = TABLE_DATA["kit"]
RULES = TABLE_DATA["rule"]
LAYERS = TABLE_DATA["layer"]

REQUIRED_RULES = """
grid NW_a NW_b NW_c NW_d NW_e NBL_a NBL_b NBL_e NBL_f Act_a Act_b Act_d
Gat_a Gat_b Gat_c Gat_d Gat_e pSD_a pSD_b pSD_c pSD_c1 pSD_d pSD_d1 pSD_i pSD_j pSD_k
Cnt_a Cnt_b Cnt_c Cnt_d Cnt_e Cnt_f Cnt_g1 Cnt_g2 M1_a M1_b M1_c M1_c1 M1_d M1_e
V1_a V1_b V1_c V1_c1 M2_a M2_b M2_c M2_c1 M2_d nmosi_b nmosi_c nmosi_d
""".split()
REQUIRED_LAYERS = """
Activ.drawing GatPoly.drawing Cont.drawing nSD.drawing nSD.block pSD.drawing NWell.drawing
nBuLay.drawing PWell.block SalBlock.drawing ThickGateOx.drawing Metal1.drawing Metal1.pin
Metal1.text Via1.drawing Metal2.drawing Metal2.pin Metal2.text TEXT.drawing prBoundary.boundary
""".split()


# Kit access

def kit_root():
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT must point at the installed kits"
    root = Path(pdk_root) / KIT_FIELDS["name"]
    assert root.is_dir(), f"{root} is not installed"
    return root


def kit_json():
    path = kit_root() / KIT_FIELDS["json"]
    return json.loads(path.read_text(encoding="utf-8"), parse_float=Decimal)["drc_rules"]


def deck_text(deck):
    return (kit_root() / KIT_FIELDS["decks"] / deck).read_text(encoding="utf-8")


def deck_number(text, rule):
    found = re.findall(rf'output\("{re.escape(rule)}",\s*"[^"]*=\s*([\d.]+)"\)', text)
    assert found, f"deck has no output for {rule}"
    return {Decimal(number) for number in found}


def lyp_layer(name):
    text = (kit_root() / KIT_FIELDS["layers"]).read_text(encoding="utf-8")
    found = re.findall(rf"<name>{re.escape(name)}</name>\s*<source>(\d+)/(\d+)</source>", text)
    assert found, f"layer properties have no {name}"
    return {(int(layer), int(datatype)) for layer, datatype in found}


def kit_copy(tmp_path):
    """The three kit files the table reads, copied under a scratch PDK root."""
    pdk_root = tmp_path / "pdk"
    source = kit_root()
    target = pdk_root / KIT_FIELDS["name"]
    decks = {entry["deck"] for entry in RULES.values() if "deck" in entry}
    relative = [KIT_FIELDS["json"], KIT_FIELDS["layers"]]
    relative += [f"{KIT_FIELDS['decks']}/{deck}" for deck in decks]
    for path in relative:
        (target / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(source / path, target / path)
    return pdk_root, target


# Table editing

def edit_entry(text, header, field, new_value):
    lines = text.splitlines(keepends=True)
    start = lines.index(header + "\n")
    for index in range(start + 1, len(lines)):
        if lines[index].startswith("["):
            break
        if lines[index].startswith(f"{field} = "):
            lines[index] = f"{field} = {new_value}\n"
            return "".join(lines)
    raise AssertionError(f"no {field} under {header}")


def write_table(tmp_path, text):
    path = tmp_path / "sg13g2.toml"
    path.write_text(text, encoding="utf-8")
    return path


def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "cusp.rules", *map(str, arguments)],
                          cwd=REPO, capture_output=True, text=True, timeout=60)


# Table against the kit

def test_required_entries_present():
    assert sorted(set(REQUIRED_RULES) - set(RULES)) == []
    assert sorted(set(REQUIRED_LAYERS) - set(LAYERS)) == []


@pytest.mark.parametrize("name", list(RULES))
def test_rule_matches_every_kit_source(name):
    entry = RULES[name]
    committed = Decimal(entry["value"])
    sources = 0
    if entry["source"] == "json":
        assert Decimal(kit_json()[entry.get("key", name)]) == committed
        sources += 1
    if "deck_rule" in entry:
        assert deck_number(deck_text(entry["deck"]), entry["deck_rule"]) == {committed}
        sources += 1
    assert sources >= 1


@pytest.mark.parametrize("name", list(RULES))
def test_rule_in_deck_text_is_cross_checked(name):
    entry = RULES[name]
    deck_rule = name.replace("_", ".", 1)
    text = deck_text("sg13g2_maximal.drc")
    if re.search(rf'output\("{re.escape(deck_rule)}",\s*"[^"]*=\s*[\d.]+"\)', text):
        assert entry.get("deck_rule") == deck_rule


@pytest.mark.parametrize("name", list(LAYERS))
def test_layer_matches_kit(name):
    assert lyp_layer(name) == {tuple(LAYERS[name]["value"])}


def test_load_gives_kit_values():
    table = rules.load()
    assert table.um("Cnt_a") == 0.16
    assert table.nm("Cnt_a") == 160
    assert table.nm("nmosi_b") == 1240
    assert table.nm("M2_c") == 5
    assert table.nm("M1_d") == 90000
    assert table.layer("Activ.drawing") == (1, 0)
    assert table.layer("prBoundary.boundary") == (189, 4)
    assert table.grid == 0.005
    assert table.nm("grid") == 5


def test_names_outside_table_fail():
    table = rules.load()
    with pytest.raises(rules.RuleError, match="Cnt_zz"):
        table.um("Cnt_zz")
    with pytest.raises(rules.RuleError, match="Cnt_zz"):
        table.nm("Cnt_zz")
    with pytest.raises(rules.RuleError, match="Metal9.drawing"):
        table.layer("Metal9.drawing")


# One grid step off

def stepped_rule(name):
    grid = Decimal(RULES["grid"]["value"])
    step = grid * grid if RULES[name].get("unit") == "um2" else grid
    return f"[rule.{name}]", str(Decimal(RULES[name]["value"]) + step)


@pytest.mark.parametrize("name", list(RULES))
def test_rule_one_step_off_fails(tmp_path, name):
    header, moved = stepped_rule(name)
    text = edit_entry(TABLE.read_text(encoding="utf-8"), header, "value", moved)
    table = write_table(tmp_path, text)
    with pytest.raises(rules.RuleError, match=rf"rule {re.escape(name)}:"):
        rules.load(table=table)


@pytest.mark.parametrize("name", list(LAYERS))
def test_layer_one_datatype_off_fails(tmp_path, name):
    layer, datatype = LAYERS[name]["value"]
    text = edit_entry(TABLE.read_text(encoding="utf-8"), f'[layer."{name}"]', "value",
                      f"[{layer}, {datatype + 1}]")
    with pytest.raises(rules.RuleError, match=rf"layer {re.escape(name)}:"):
        rules.load(table=write_table(tmp_path, text))


def test_kit_update_fails(tmp_path):
    pdk_root, kit = kit_copy(tmp_path)
    json_path = kit / KIT_FIELDS["json"]
    text = json_path.read_text(encoding="utf-8")
    json_path.write_text(text.replace('"Cnt_a": 0.16,', '"Cnt_a": 0.165,'), encoding="utf-8")
    with pytest.raises(rules.RuleError, match="rule Cnt_a:"):
        rules.load(pdk_root=pdk_root)


def test_deck_disagreeing_with_json_fails(tmp_path):
    pdk_root, kit = kit_copy(tmp_path)
    deck_path = kit / KIT_FIELDS["decks"] / RULES["nmosi_b"]["deck"]
    text = deck_path.read_text(encoding="utf-8")
    moved = re.sub(r'(output\("nmosi\.b",\s*"[^"]*= )1\.24"', r'\g<1>1.245"', text)
    assert moved != text
    deck_path.write_text(moved, encoding="utf-8")
    with pytest.raises(rules.RuleError, match="rule nmosi_b:"):
        rules.load(pdk_root=pdk_root)


def test_kit_copy_loads(tmp_path):
    pdk_root, _ = kit_copy(tmp_path)
    assert rules.load(pdk_root=pdk_root).nm("nmosi_b") == 1240


# Unreadable input

def broken_input(case, tmp_path):
    """Load arguments for one kind of unreadable input, and a text the error must contain."""
    pdk_root, kit = kit_copy(tmp_path)
    text = TABLE.read_text(encoding="utf-8")
    json_path = kit / KIT_FIELDS["json"]
    layers_path = kit / KIT_FIELDS["layers"]
    deck_path = kit / KIT_FIELDS["decks"] / "sg13g2_maximal.drc"

    if case == "missing json":
        json_path.unlink()
        return {"pdk_root": pdk_root}, json_path.name
    if case == "missing deck":
        deck_path.unlink()
        return {"pdk_root": pdk_root}, deck_path.name
    if case == "missing layers":
        layers_path.unlink()
        return {"pdk_root": pdk_root}, layers_path.name
    if case == "garbled json":
        shutil.copyfile(CASES / "garbled_tech.json", json_path)
        return {"pdk_root": pdk_root}, json_path.name
    if case == "garbled layers":
        layers = layers_path.read_text(encoding="utf-8")
        layers_path.write_text(layers[: len(layers) // 2], encoding="utf-8")
        return {"pdk_root": pdk_root}, layers_path.name
    if case == "garbled table":
        return {"table": CASES / "garbled_table.toml"}, "garbled_table.toml"
    if case == "unknown rule":
        text = text.replace("[rule.Cnt_a]\n", "[rule.Cnt_zz]\n")
        return {"table": write_table(tmp_path, text)}, "Cnt_zz"
    if case == "unknown deck rule":
        text = edit_entry(text, "[rule.nmosi_b]", "deck_rule", '"nmosi.zz"')
        return {"table": write_table(tmp_path, text)}, "nmosi.zz"
    if case == "unknown layer":
        text = text.replace('[layer."Activ.drawing"]\n', '[layer."Activ.nolayer"]\n')
        return {"table": write_table(tmp_path, text)}, "Activ.nolayer"
    if case == "nokit":
        return {"kit": "nokit"}, "nokit"
    if case == "nokit in table":
        text = text.replace('name = "ihp-sg13g2"', 'name = "nokit"')
        return {"table": write_table(tmp_path, text)}, "nokit"
    raise AssertionError(case)


BROKEN = ["missing json", "missing deck", "missing layers", "garbled json", "garbled layers",
          "garbled table", "unknown rule", "unknown deck rule", "unknown layer", "nokit",
          "nokit in table"]
OPTIONS = {"table": "--table", "pdk_root": "--pdk-root", "kit": "--kit"}


@pytest.mark.parametrize("case", BROKEN)
def test_unreadable_input_fails(tmp_path, case):
    arguments, expected = broken_input(case, tmp_path)
    with pytest.raises(rules.RuleError, match=re.escape(expected)):
        rules.load(**arguments)


@pytest.mark.parametrize("case", BROKEN)
def test_cli_exits_2_on_unreadable_input(tmp_path, capsys, case):
    arguments, expected = broken_input(case, tmp_path)
    options = [part for key, value in arguments.items() for part in (OPTIONS[key], str(value))]
    assert rules.main(options) == 2
    assert expected in capsys.readouterr().err


# Command line

def test_cli_agrees_on_real_table():
    result = run_cli()
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == len(RULES) + len(LAYERS)
    assert lines[0].split() == ["grid", "0.005", "0.005", "json:grid"]
    assert "differs" not in result.stdout


def test_cli_exits_1_on_step_off_copy(tmp_path):
    header, moved = stepped_rule("Cnt_a")
    text = edit_entry(TABLE.read_text(encoding="utf-8"), header, "value", moved)
    table = write_table(tmp_path, text)
    result = run_cli("--table", table)
    assert result.returncode == 1, result.stderr
    differing = [line for line in result.stdout.splitlines() if line.endswith("differs")]
    assert [line.split()[:3] for line in differing] == [["Cnt_a", "0.165", "0.16"]]


def test_cli_exits_2_on_nokit():
    result = run_cli("--kit", "nokit")
    assert result.returncode == 2
    assert "nokit" in result.stderr
