"""Verilog model of a pulsed flip-flop cell, with a specify block timed from its Liberty."""

import argparse
import sys
from pathlib import Path

import numpy as np
from liberty.parser import LibertyParserError, parse_liberty

from cusp.files import write_atomic

COMMAND = "python3 -m cusp.views.verilog"
DESCRIPTION = "positive-edge D flip-flop"

# Table picks
DELAY_SLEW = 0.097
DELAY_LOAD = 0.020
DELAY_VARIABLES = ("input_net_transition", "total_output_net_capacitance")
SETUP_HOLD_TABLES = ("rise_constraint", "fall_constraint")
CHOICES = (
    f"// CLK->Q delays are the table entries nearest {DELAY_SLEW:.3f} ns CLK slew and {DELAY_LOAD:.3f} pF Q load.",
    "// Setup, hold and width limits are the greatest entries of their tables, the worst case for a check.",
)

TIME_UNIT = "1ns"
LOAD_UNITS = (["1", "pf"], ["1.0", "pf"])

BEHAVIOUR = """\
`timescale 1ns/10ps
`celldefine

module {cell} (CLK, D, Q);

	input CLK, D;
	output Q;
	reg Q;

	always @(posedge CLK)
		Q <= D;

	specify
{specify}
	endspecify

endmodule
`endcelldefine
"""


class ModelError(Exception):
    pass


def text(value):
    return str(getattr(value, "value", value))


def nearest(index, target):
    """Position of the index value nearest the target, the lower one on a tie."""
    return min(range(len(index)), key=lambda position: abs(index[position] - target))


def ns(value):
    return f"{value:.3f}"


# Liberty access

def read_library(path):
    try:
        data = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"cannot read Liberty {path}: {getattr(error, 'strerror', None) or error}") from None
    try:
        library = parse_liberty(data)
    except LibertyParserError as error:
        raise ModelError(f"{path} is not readable Liberty: {error}") from None
    if library.group_name != "library":
        raise ModelError(f"{path} has no library group")
    return library


def named(group, kind, name):
    found = [child for child in group.get_groups(kind) if child.args and text(child.args[0]) == name]
    return found[0] if found else None


def timing(pin, related, kind, where):
    for group in pin.get_groups("timing"):
        if text(group.get("related_pin")) == related and text(group.get("timing_type")) == kind:
            return group
    raise ModelError(f"{where} has no timing group of type {kind} related to {related}")


def values(group, name, where):
    tables = group.get_groups(name)
    if not tables:
        raise ModelError(f"{where} has no {name} table")
    try:
        array = tables[0].get_array("values")
    except (TypeError, ValueError):
        array = np.empty(0)
    if array.size == 0 or not np.isfinite(array).all():
        raise ModelError(f"{where}: {name} has no readable values")
    return tables[0], array


def delay(library, group, name, where, slew=DELAY_SLEW, load=DELAY_LOAD):
    """Delay table entry nearest the slew and load, and the index point it sits at."""
    table, array = values(group, name, where)
    template = named(library, "lu_table_template", text(table.args[0])) if table.args else None
    variables = template and (text(template.get("variable_1")), text(template.get("variable_2")))
    if variables != DELAY_VARIABLES:
        raise ModelError(f"{where}: {name} is not indexed by input transition, then output load")

    try:
        axes = [(table if key in table else template).get_array(key)[0] for key in ("index_1", "index_2")]
    except (TypeError, ValueError, IndexError):
        raise ModelError(f"{where}: {name} has no readable index_1 and index_2") from None
    if array.shape != (len(axes[0]), len(axes[1])):
        raise ModelError(f"{where}: {name} values do not match its index_1 and index_2")

    row = nearest(axes[0], slew)
    column = nearest(axes[1], load)
    return array[row, column], (axes[0][row], axes[1][column])


def greatest(group, names, where):
    return max(values(group, name, where)[1].max() for name in names)


# Model text

def check_line(kind, arguments, value, source):
    """A $setup or $hold line, clipped at zero because Verilog takes no negative limit."""
    line = f"\t\t${kind}({arguments}, {ns(value if value > 0 else 0.0)});"
    if value < 0:
        return f"\t\t// {kind} is {ns(value)} ns in {source}, clipped to 0\n{line}"
    return line


def model(path, cell_name, description=DESCRIPTION):
    source = Path(path).name
    library = read_library(path)

    if text(library.get("time_unit")) != TIME_UNIT:
        raise ModelError(f"{source}: time_unit must be {TIME_UNIT}")
    if [text(part).lower() for part in library.get("capacitive_load_unit") or []] not in LOAD_UNITS:
        raise ModelError(f"{source}: capacitive_load_unit must be (1,pf)")

    cell = named(library, "cell", cell_name)
    if cell is None:
        raise ModelError(f"{source} has no cell {cell_name}")
    flop = cell.get_groups("ff")
    if not flop or text(flop[0].get("clocked_on")) != "CLK" or text(flop[0].get("next_state")) != "D":
        raise ModelError(f"{source}: cell {cell_name} has no ff group clocked on CLK with next_state D")

    pins = {}
    for name in ("CLK", "D", "Q"):
        pins[name] = named(cell, "pin", name)
        if pins[name] is None:
            raise ModelError(f"{source}: cell {cell_name} has no pin {name}")
    where = {name: f"{source}: pin {name} of {cell_name}" for name in pins}

    clock_to_q = timing(pins["Q"], "CLK", "rising_edge", where["Q"])
    rise, rise_point = delay(library, clock_to_q, "cell_rise", where["Q"])
    fall, fall_point = delay(library, clock_to_q, "cell_fall", where["Q"])
    setup = greatest(timing(pins["D"], "CLK", "setup_rising", where["D"]), SETUP_HOLD_TABLES, where["D"])
    hold = greatest(timing(pins["D"], "CLK", "hold_rising", where["D"]), SETUP_HOLD_TABLES, where["D"])

    points = " and ".join(dict.fromkeys(f"{point[0]:g} ns CLK slew, {point[1]:g} pF Q load"
                                        for point in (rise_point, fall_point)))
    specify = [
        f"\t\t// delays at {points}",
        f"\t\t(posedge CLK => (Q +: D)) = ({ns(rise)}, {ns(fall)});",
        check_line("setup", "D, posedge CLK", setup, source),
        check_line("hold", "posedge CLK, D", hold, source),
    ]

    # Pulse widths, each only where the Liberty has it
    widths = [group for group in pins["CLK"].get_groups("timing")
              if text(group.get("timing_type")) == "min_pulse_width"]
    width_lines = []
    for name, edge in (("rise_constraint", "posedge"), ("fall_constraint", "negedge")):
        if widths and widths[0].get_groups(name):
            width = greatest(widths[0], (name,), where["CLK"])
            width_lines.append(f"\t\t$width({edge} CLK, {ns(width)});")
    if width_lines:
        specify += [
            "\t\t// Yosys read_verilog -specify refuses $width, so it does not see these",
            "`ifndef YOSYS", *width_lines, "`endif",
        ]

    header = [
        f"// Generated by {COMMAND} from {source}; do not edit.",
        f"// {cell_name}: {' '.join(description.split())}",
        *CHOICES,
    ]
    return "\n".join(header) + "\n" + BEHAVIOUR.format(cell=cell_name, specify="\n".join(specify))


# Output

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog=COMMAND,
        description="Write the Verilog model of a flip-flop cell with a specify block from its Liberty.",
    )
    parser.add_argument("liberty", help="Liberty file, for instance lib/cusp_tt.lib")
    parser.add_argument("cell", help="cell name")
    parser.add_argument("-o", "--output", help="Verilog file to write, standard output if not given")
    parser.add_argument("--describe", default=DESCRIPTION,
                        help=f"one-line cell description for the header (default: {DESCRIPTION})")
    args = parser.parse_args(argv)

    try:
        verilog = model(args.liberty, args.cell, args.describe)
        if args.output:
            write_atomic(args.output, verilog)
        else:
            sys.stdout.write(verilog)
    except ModelError as error:
        print(f"verilog: error: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"verilog: error: cannot write {error.filename}: {error.strerror}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
