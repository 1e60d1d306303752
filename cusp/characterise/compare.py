"""Markdown table of our flip-flops against the kit's at tt, for the README."""

from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty

from cusp.characterise.liberty import LibertyError, cell_area, read_figure
from cusp.files import write_atomic

ROOT = Path(__file__).resolve().parents[2]
KIT_LIBERTY = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")
CORNER = "tt"

# the points the Verilog models read, ns and pF
CLOCK_SLEW = 0.0966
LOAD = 0.0234
CONSTRAINT_SLEW = 0.0186

# key, figure, unit, scale from the Liberty units (ns, pJ, pW, um2)
ROWS = [
    ("area", "area", "µm²", 1.0),
    ("clk_q_rise", "CLK to Q, Q rising", "ps", 1e3),
    ("clk_q_fall", "CLK to Q, Q falling", "ps", 1e3),
    ("q_rise_slew", "Q rise slew", "ps", 1e3),
    ("q_fall_slew", "Q fall slew", "ps", 1e3),
    ("setup_rise", "setup, D rising", "ps", 1e3),
    ("setup_fall", "setup, D falling", "ps", 1e3),
    ("hold_rise", "hold, D rising", "ps", 1e3),
    ("hold_fall", "hold, D falling", "ps", 1e3),
    ("clock_energy", "clock energy per rising edge, D and Q at 0", "fJ", 1e3),
    ("leakage", "leakage, average of the CLK, D, Q states", "pW", 1.0),
]


class CompareError(Exception):
    pass


def _index(values, point: float, what: str, source: Path) -> int:
    for index, value in enumerate(values):
        if abs(float(value) - point) < 1e-9:
            return index
    raise CompareError(f"{source}: no {what} of {point:g}")


def from_figures(path: Path, name: str) -> dict[str, float]:
    """Our characteriser's figures of one cell at tt, from build/char/CELL/tt.json."""
    try:
        figure = read_figure(path)
    except LibertyError as error:
        raise CompareError(str(error)) from None
    try:
        if figure["cell"] != name or figure["corner"] != CORNER:
            raise CompareError(f"{path}: figures of {figure['cell']} at {figure['corner']}, "
                               f"expected {name} at {CORNER}")
        slew = _index(figure["slews"], CLOCK_SLEW, "CLK slew", path)
        load = _index(figure["loads"], LOAD, "load", path)
        first = _index(figure["constraint_slews"], CONSTRAINT_SLEW, "constraint slew", path)
        delay = figure["delay"]
        found = {
            "clk_q_rise": delay["cell_rise"][slew][load],
            "clk_q_fall": delay["cell_fall"][slew][load],
            "q_rise_slew": delay["rise_transition"][slew][load],
            "q_fall_slew": delay["fall_transition"][slew][load],
            "clock_energy": figure["clock_power"]["rise"][slew],
            "leakage": sum(state["power"] for state in figure["leakage"]) / len(figure["leakage"]),
        }
        for kind in ("setup", "hold"):
            for edge in ("rise", "fall"):
                found[f"{kind}_{edge}"] = figure[f"{kind}_{edge}"][first][first]
        return {key: float(value) for key, value in found.items()}
    except (KeyError, IndexError, TypeError, ValueError, ZeroDivisionError) as error:
        raise CompareError(f"{path}: garbled figures ({type(error).__name__}: {error})") from None


def _one(group, kind: str, where: str, source: Path, **match):
    found = [child for child in group.get_groups(kind)
             if all(str(child[key]).strip('"') == value for key, value in match.items())]
    if len(found) != 1:
        raise CompareError(f"{source}: {len(found)} {kind} groups {where}, expected 1")
    return found[0]


def _literals(when: str) -> dict[str, int]:
    """A `when` term such as "!CLK&D&RESET_B" as pin values."""
    # the kit mixes & and * in the same term
    terms = when.strip('"').replace("(", "").replace(")", "").replace("*", "&").split("&")
    return {term.strip().lstrip("!"): 0 if term.strip().startswith("!") else 1 for term in terms}


def _entry(table, row: float, column: float | None, source: Path, what: str) -> float:
    i = _index(table.get_array("index_1")[0], row, f"index_1 in {what}", source)
    values = table.get_array("values")
    if column is None:
        return float(values[0][i])
    j = _index(table.get_array("index_2")[0], column, f"index_2 in {what}", source)
    return float(values[i][j])


def from_kit_liberty(path: Path, name: str) -> dict[str, float]:
    """The same figures read from the kit's Liberty, with RESET_B high as in our runs."""
    try:
        library = parse_liberty(path.read_text())
    except (OSError, UnicodeDecodeError, LibertyParserError) as error:
        raise CompareError(f"{path}: cannot read the kit's Liberty: {error}") from None
    try:
        cells = [group for group in library.get_groups("cell") if str(group.args[0]).strip('"') == name]
        if len(cells) != 1:
            raise CompareError(f"{path}: no cell {name}")
        cell = cells[0]
        pins = {str(pin.args[0]).strip('"'): pin for pin in cell.get_groups("pin")}
        if not {"CLK", "D", "Q"} <= set(pins):
            raise CompareError(f"{path}: {name} lacks one of the pins CLK, D and Q")

        found = {"area": float(cell["area"])}
        where = f"of {name}, pin Q, related to CLK"
        arc = _one(pins["Q"], "timing", where, path, related_pin="CLK", timing_type="rising_edge")
        for key, table in (("clk_q_rise", "cell_rise"), ("clk_q_fall", "cell_fall"),
                           ("q_rise_slew", "rise_transition"), ("q_fall_slew", "fall_transition")):
            found[key] = _entry(arc.get_group(table), CLOCK_SLEW, LOAD, path, table)
        for kind in ("setup", "hold"):
            check = _one(pins["D"], "timing", f"of {name}, pin D, {kind}", path,
                         related_pin="CLK", timing_type=f"{kind}_rising")
            for edge in ("rise", "fall"):
                found[f"{kind}_{edge}"] = _entry(check.get_group(f"{edge}_constraint"), CONSTRAINT_SLEW,
                                                 CONSTRAINT_SLEW, path, f"{kind} {edge}")

        # our clock energy is read with D and Q at 0 and RESET_B tied high
        clock = [group for group in pins["CLK"].get_groups("internal_power")
                 if group["when"] is not None
                 and _literals(str(group["when"])).items() >= {("D", 0), ("Q", 0), ("RESET_B", 1)}]
        if len(clock) != 1:
            raise CompareError(f"{path}: {len(clock)} CLK internal_power groups of {name} "
                               "with D and Q at 0 and RESET_B at 1, expected 1")
        found["clock_energy"] = _entry(clock[0].get_group("rise_power"), CLOCK_SLEW, None, path, "CLK rise_power")

        states = [float(group["value"]) for group in cell.get_groups("leakage_power")
                  if group["when"] is not None and _literals(str(group["when"])).get("RESET_B") == 1]
        if not states:
            raise CompareError(f"{path}: no leakage states of {name} with RESET_B at 1")
        found["leakage"] = sum(states) / len(states)
        return found
    except (AssertionError, KeyError, IndexError, TypeError, ValueError) as error:
        raise CompareError(f"{path}: garbled entry for {name} ({type(error).__name__}: {error})") from None


def our_area(name: str, folders: list[Path]) -> float:
    for folder in folders:
        lef = folder / f"{name}.lef"
        if lef.is_file():
            try:
                return cell_area(lef, name)
            except LibertyError as error:
                raise CompareError(str(error)) from None
    raise CompareError(f"no {name}.lef in {', '.join(str(folder) for folder in folders)}")


def table(columns: list[tuple[str, dict[str, float]]]) -> str:
    lines = ["| figure | unit | " + " | ".join(title for title, _ in columns) + " |",
             "|---|---|" + "---:|" * len(columns)]
    for key, label, unit, scale in ROWS:
        cells = []
        for _, figures in columns:
            value = figures[key] * scale
            cells.append(f"{value:.2f}" if key in ("area", "clock_energy") else f"{value:.1f}")
        lines.append(f"| {label} | {unit} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="cusp.characterise.compare")
    parser.add_argument("cells", nargs="+", help="our cells, read from CHAR/CELL/tt.json")
    parser.add_argument("--kit", required=True, help="the kit's cell, from CHAR/CELL/tt.json and the kit's Liberty")
    parser.add_argument("--char", type=Path, default=ROOT / "build" / "char")
    parser.add_argument("--lef", type=Path, action="append",
                        help="folder of CELL.lef, for our areas (default build/lef, then lef)")
    parser.add_argument("--kit-liberty", type=Path,
                        help=f"default $PDK_ROOT/{KIT_LIBERTY}")
    parser.add_argument("-o", "--out", type=Path, help="also write the table here")
    args = parser.parse_args(argv)

    try:
        kit_liberty = args.kit_liberty
        if kit_liberty is None:
            if not os.environ.get("PDK_ROOT"):
                raise CompareError("PDK_ROOT is not set, so the kit's Liberty cannot be found")
            kit_liberty = Path(os.environ["PDK_ROOT"]) / KIT_LIBERTY
        folders = args.lef or [ROOT / "build" / "lef", ROOT / "lef"]

        columns = []
        for name in args.cells:
            figures = from_figures(args.char / name / f"{CORNER}.json", name)
            figures["area"] = our_area(name, folders)
            columns.append((name, figures))
        figures = from_figures(args.char / args.kit / f"{CORNER}.json", args.kit)
        read = from_kit_liberty(kit_liberty, args.kit)
        figures["area"] = read["area"]
        columns += [(args.kit, figures), (f"{args.kit}, read from the kit's Liberty", read)]
    except CompareError as error:
        print(f"compare: error: {error}", file=sys.stderr)
        return 2

    text = table(columns)
    if args.out:
        write_atomic(args.out, text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
