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
DERIVED = TABLE_DATA.get("derived", {})
LAYERS = TABLE_DATA["layer"]

REQUIRED_RULES = """
grid site_width site_height rail_width
NW_a NW_b NW_c NW_d NW_e NBL_a NBL_b NBL_e NBL_f Act_a Act_b Act_d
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


def lef_text():
    return (kit_root() / KIT_FIELDS["lef"]).read_text(encoding="utf-8")


def lef_block(text, keyword, name):
    name = re.escape(name)
    found = re.search(rf"^\s*{keyword}\s+{name}\s*\n(.*?)^\s*END\s+{name}\s*$",
                      text, re.MULTILINE | re.DOTALL)
    assert found, f"LEF has no {keyword} {name}"
    return found[1]


def lef_size(block):
    found = re.findall(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", block, re.MULTILINE)
    assert len(found) == 1
    return tuple(Decimal(number) for number in found[0])


def lef_reading(entry):
    text = lef_text()
    if "site" in entry:
        width, height = lef_size(lef_block(text, "SITE", entry["site"]))
        return {width} if entry["dimension"] == "width" else {height}

    macro = lef_block(text, "MACRO", entry["macro"])
    width, _ = lef_size(macro)
    pin = lef_block(macro, "PIN", entry["pin"])
    heights = set()
    for layer, rects in re.findall(r"LAYER\s+(\S+)\s*;\s*((?:RECT[^;]*;\s*)+)", pin):
        for numbers in re.findall(r"RECT\s+([^;]*);", rects):
            x0, y0, x1, y1 = (Decimal(number) for number in numbers.split())
            if layer == entry["layer"] and (x0, x1) == (0, width):
                heights.add(y1 - y0)
    return heights


def kit_copy(tmp_path):
    """The kit files the table reads, copied under a scratch PDK root."""
    pdk_root = tmp_path / "pdk"
    source = kit_root()
    target = pdk_root / KIT_FIELDS["name"]
    decks = {entry["deck"] for entry in RULES.values() if "deck" in entry}
    relative = [KIT_FIELDS["json"], KIT_FIELDS["layers"], KIT_FIELDS["lef"]]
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
    if entry["source"] == "lef":
        assert lef_reading(entry) == {committed}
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
    assert table.nm("site_width") == 480
    assert table.nm("site_height") == 3780
    assert table.nm("rail_width") == 440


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
    table = rules.load(pdk_root=pdk_root)
    assert table.nm("nmosi_b") == 1240
    assert table.nm("rail_width") == 440


def edit_lef(kit, old, new):
    path = kit / KIT_FIELDS["lef"]
    text = path.read_text(encoding="utf-8")
    assert text.count(old) == 1, old
    path.write_text(text.replace(old, new), encoding="utf-8")


def test_kit_site_update_fails(tmp_path):
    pdk_root, kit = kit_copy(tmp_path)
    edit_lef(kit, "SIZE        0.48 BY 3.78 ;", "SIZE        0.485 BY 3.78 ;")
    with pytest.raises(rules.RuleError, match="rule site_width:") as raised:
        rules.load(pdk_root=pdk_root)
    assert "site_height" not in str(raised.value)


def test_kit_row_height_update_fails(tmp_path):
    pdk_root, kit = kit_copy(tmp_path)
    edit_lef(kit, "SIZE        0.48 BY 3.78 ;", "SIZE        0.48 BY 3.785 ;")
    with pytest.raises(rules.RuleError, match="rule site_height:"):
        rules.load(pdk_root=pdk_root)


def test_kit_rail_update_fails(tmp_path):
    pdk_root, kit = kit_copy(tmp_path)
    macro = lef_block(lef_text(), "MACRO", "sg13g2_inv_1")
    edit_lef(kit, macro, macro.replace("RECT 0 -0.22 1.44 0.22 ;", "RECT 0 -0.225 1.44 0.22 ;"))
    with pytest.raises(rules.RuleError, match="rule rail_width:"):
        rules.load(pdk_root=pdk_root)


def test_rail_other_than_full_width_is_ignored(tmp_path):
    pdk_root, kit = kit_copy(tmp_path)
    macro = lef_block(lef_text(), "MACRO", "sg13g2_inv_1")
    edit_lef(kit, macro, macro.replace("RECT 0.33 -0.22 0.59 1.21 ;", "RECT 0.33 -0.5 0.59 1.21 ;"))
    assert rules.load(pdk_root=pdk_root).nm("rail_width") == 440


def test_rails_of_two_heights_fail(tmp_path):
    pdk_root, kit = kit_copy(tmp_path)
    macro = lef_block(lef_text(), "MACRO", "sg13g2_inv_1")
    edit_lef(kit, macro, macro.replace("RECT 0 -0.22 1.44 0.22 ;",
                                       "RECT 0 -0.22 1.44 0.22 ;\n        RECT 0 -0.3 1.44 0.3 ;"))
    with pytest.raises(rules.RuleError, match="different heights"):
        rules.load(pdk_root=pdk_root)


# Unreadable input

def broken_input(case, tmp_path):
    """Load arguments for one kind of unreadable input, and a text the error must contain."""
    pdk_root, kit = kit_copy(tmp_path)
    text = TABLE.read_text(encoding="utf-8")
    json_path = kit / KIT_FIELDS["json"]
    layers_path = kit / KIT_FIELDS["layers"]
    deck_path = kit / KIT_FIELDS["decks"] / "sg13g2_maximal.drc"
    lef_path = kit / KIT_FIELDS["lef"]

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
    if case == "missing lef":
        lef_path.unlink()
        return {"pdk_root": pdk_root}, lef_path.name
    if case == "truncated lef":
        lef = lef_path.read_text(encoding="utf-8")
        lef_path.write_text(lef[: lef.index("END sg13g2_inv_1")], encoding="utf-8")
        return {"pdk_root": pdk_root}, "no END for MACRO sg13g2_inv_1"
    if case == "garbled lef size":
        edit_lef(kit, "SIZE        0.48 BY 3.78 ;", "SIZE        0.48 3.78 ;")
        return {"pdk_root": pdk_root}, "SIZE of SITE CoreSite"
    if case == "garbled lef number":
        edit_lef(kit, "SIZE        0.48 BY 3.78 ;", "SIZE        0,48 BY 3.78 ;")
        return {"pdk_root": pdk_root}, "'0,48'"
    if case == "garbled lef rect":
        macro = lef_block(lef_path.read_text(encoding="utf-8"), "MACRO", "sg13g2_inv_1")
        edit_lef(kit, macro, macro.replace("RECT 0 -0.22 1.44 0.22 ;", "RECT 0 -0.22 1.44 ;"))
        return {"pdk_root": pdk_root}, "RECT of PIN VSS of sg13g2_inv_1"
    if case == "binary lef":
        lef_path.write_bytes(b"\xff\xfe\x00SITE")
        return {"pdk_root": pdk_root}, lef_path.name
    if case == "unknown site":
        text = edit_entry(text, "[rule.site_width]", "site", '"nosite"')
        return {"table": write_table(tmp_path, text)}, "SITE nosite"
    if case == "unknown macro":
        text = edit_entry(text, "[rule.rail_width]", "macro", '"nomacro"')
        return {"table": write_table(tmp_path, text)}, "MACRO nomacro"
    if case == "unknown pin":
        text = edit_entry(text, "[rule.rail_width]", "pin", '"nopin"')
        return {"table": write_table(tmp_path, text)}, "PIN nopin"
    if case == "pin without rail":
        text = edit_entry(text, "[rule.rail_width]", "pin", '"A"')
        return {"table": write_table(tmp_path, text)}, "across the full cell width"
    if case == "unknown dimension":
        text = edit_entry(text, "[rule.site_width]", "dimension", '"depth"')
        return {"table": write_table(tmp_path, text)}, "'depth'"
    if case == "lef entry without site":
        text = text.replace('site = "CoreSite"\ndimension = "width"\n', 'dimension = "width"\n')
        return {"table": write_table(tmp_path, text)}, "needs either site and dimension"
    if case == "lef entry with deck":
        text = text.replace('[rule.site_height]\n', '[rule.site_height]\ndeck_rule = "NW.a"\n')
        return {"table": write_table(tmp_path, text)}, 'source "lef" but names deck_rule'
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


BROKEN = ["missing json", "missing deck", "missing layers", "missing lef", "garbled json",
          "garbled layers", "truncated lef", "garbled lef size", "garbled lef number",
          "garbled lef rect", "binary lef", "unknown site", "unknown macro", "unknown pin",
          "pin without rail", "unknown dimension", "lef entry without site", "lef entry with deck",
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
    assert len(lines) == len(RULES) + len(DERIVED) + len(LAYERS)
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


# Our own values, as sums of kit rules

def test_replica_window_is_a_sum_of_kit_rules():
    table = rules.load()
    assert DERIVED["replica_window"]["expression"] == "Cnt_f + Cnt_a + Cnt_f + Gat_b"
    assert table.nm("replica_window") == (2 * table.nm("Cnt_f") + table.nm("Cnt_a")
                                          + table.nm("Gat_b")) == 560


def test_derived_value_one_step_off_fails(tmp_path):
    text = edit_entry(TABLE.read_text(encoding="utf-8"), "[derived.replica_window]",
                      "value", "0.565")
    with pytest.raises(rules.RuleError, match="rule replica_window:"):
        rules.load(table=write_table(tmp_path, text))


def test_derived_value_follows_the_kit(tmp_path):
    pdk_root, kit = kit_copy(tmp_path)
    json_path = kit / KIT_FIELDS["json"]
    text = json_path.read_text(encoding="utf-8")
    json_path.write_text(text.replace('"Gat_b": 0.18,', '"Gat_b": 0.185,'), encoding="utf-8")
    entries = {entry.name: entry for entry in rules.compare(pdk_root=pdk_root)}
    assert entries["replica_window"].kit == Decimal("0.565")
    assert not entries["replica_window"].agrees


@pytest.mark.parametrize("expression, expected", [
    ("Cnt_f + 0.11", "'0'"),
    ("2 * Cnt_f", "'2'"),
    ("Cnt_f + Cnt_zz", "Cnt_zz"),
    ("Cnt_f +", "incomplete"),
    ("Cnt_f Cnt_a", "expected + or -"),
])
def test_derived_expression_holds_kit_rules_only(tmp_path, expression, expected):
    text = edit_entry(TABLE.read_text(encoding="utf-8"), "[derived.replica_window]",
                      "expression", f'"{expression}"')
    with pytest.raises(rules.RuleError, match=re.escape(expected)):
        rules.load(table=write_table(tmp_path, text))
