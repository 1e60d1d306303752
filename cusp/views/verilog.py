"""Verilog model of a pulsed flip-flop cell, with a specify block timed from its Liberty."""

import argparse
import sys
from pathlib import Path

import numpy as np
from liberty.parser import LibertyParserError, parse_liberty

from cusp.files import write_atomic

COMMAND = "python3 -m cusp.views.verilog"
DESCRIPTION = "positive-edge D flip-flop"

# Stated points
DELAY_SLEW = 0.0966
DELAY_LOAD = 0.0234
CONSTRAINT_SLEW = 0.0186
TOLERANCE = 0.005
DELAY_VARIABLES = ("input_net_transition", "total_output_net_capacitance")
CHOICES = (
    f"// CLK->Q delays are the Liberty entries at {DELAY_SLEW:g} ns CLK slew and {DELAY_LOAD:g} pF Q load.",
    f"// Setup, hold and pulse widths are the entries at {CONSTRAINT_SLEW:g} ns CLK and D slew.",
    "// Negative limits are kept, and $setuphold moves delayed_CLK and delayed_D so that a late D is still captured.",
)

TIME_UNIT = "1ns"
LOAD_UNITS = (["1", "pf"], ["1.0", "pf"])

# The UDP is guarded so that several models can be compiled together.
BEHAVIOUR = """\
`timescale 1ns/1ps

`ifndef YOSYS
`ifndef CUSP_PFF_STATE
`define CUSP_PFF_STATE
primitive cusp_pff_state (q, clk, d, notifier);

	output q;
	reg q;
	input clk, d, notifier;

	table
	//	clk	d	notifier	: q	: q+
		(01)	0	?		: ?	: 0;
		(01)	1	?		: ?	: 1;
		(0x)	0	?		: 0	: 0;
		(0x)	1	?		: 1	: 1;
		(x1)	0	?		: 0	: 0;
		(x1)	1	?		: 1	: 1;
		(?0)	?	?		: ?	: -;
		(1x)	?	?		: ?	: -;
		b	*	?		: ?	: -;
		?	?	*		: ?	: x;
	endtable

endprimitive
`endif
`endif

`celldefine
module {cell} (CLK, D, Q);

	input CLK, D;
	output Q;
	reg notifier;
	wire delayed_CLK, delayed_D, state;

	// Yosys reads neither a UDP nor a notifier, so it gets a plain flip-flop and the CLK->Q path
`ifdef YOSYS
	reg plain_state;
	always @(posedge CLK)
		plain_state <= D;
	assign state = plain_state;
`else
	cusp_pff_state latch (state, delayed_CLK, delayed_D, notifier);
`endif
	buf (Q, state);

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


def axes(library, table, keys, name, where):
    """Index arrays of a table, taken from its template where the table gives none."""
    template = named(library, "lu_table_template", text(table.args[0])) if table.args else None
    try:
        return template, [(table if key in table else template).get_array(key)[0] for key in keys]
    except (AttributeError, TypeError, ValueError, IndexError):
        raise ModelError(f"{where}: {name} has no readable {' and '.join(keys)}") from None


def position(index, target, key, name, where):
    """Position of the index entry at the target, refused unless one lies within the tolerance."""
    nearest = min(range(len(index)), key=lambda place: abs(index[place] - target))
    if abs(index[nearest] - target) > TOLERANCE * target:
        raise ModelError(f"{where}: {key} of {name} has no point at {target:g} (nearest {index[nearest]:g})")
    return nearest


def delay(library, group, name, where, slew=DELAY_SLEW, load=DELAY_LOAD):
    table, array = values(group, name, where)
    template, (slews, loads) = axes(library, table, ("index_1", "index_2"), name, where)
    variables = template and (text(template.get("variable_1")), text(template.get("variable_2")))
    if variables != DELAY_VARIABLES:
        raise ModelError(f"{where}: {name} is not indexed by input transition, then output load")
    if array.shape != (len(slews), len(loads)):
        raise ModelError(f"{where}: {name} values do not match its index_1 and index_2")
    return array[position(slews, slew, "index_1", name, where), position(loads, load, "index_2", name, where)]


def constraint(library, group, name, where, slew=CONSTRAINT_SLEW):
    """Entry at the slew on every axis of a setup, hold or pulse width table."""
    table, array = values(group, name, where)
    keys = ("index_1", "index_2") if array.ndim == 2 and array.shape[0] > 1 else ("index_1",)
    _, indices = axes(library, table, keys, name, where)
    places = [position(index, slew, key, name, where) for index, key in zip(indices, keys)]
    if len(keys) == 1:
        array = array.reshape(-1)
    if array.shape != tuple(map(len, indices)):
        raise ModelError(f"{where}: {name} values do not match its {' and '.join(keys)}")
    return array[tuple(places)]


# Model text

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

    # CLK->Q
    clock_to_q = timing(pins["Q"], "CLK", "rising_edge", where["Q"])
    rise = delay(library, clock_to_q, "cell_rise", where["Q"])
    fall = delay(library, clock_to_q, "cell_fall", where["Q"])
    specify = [f"\t\t(posedge CLK => (Q +: D)) = ({ns(rise)}, {ns(fall)});"]

    # Setup and hold, one check for each D edge
    checks = []
    setup = timing(pins["D"], "CLK", "setup_rising", where["D"])
    hold = timing(pins["D"], "CLK", "hold_rising", where["D"])
    for table, edge in (("rise_constraint", "posedge"), ("fall_constraint", "negedge")):
        limits = [constraint(library, group, table, where["D"]) for group in (setup, hold)]
        checks.append(f"\t\t$setuphold(posedge CLK, {edge} D, {ns(limits[0])}, {ns(limits[1])}, notifier, , , "
                      "delayed_CLK, delayed_D);")

    # Pulse widths, each only where the Liberty has it
    widths = [group for group in pins["CLK"].get_groups("timing")
              if text(group.get("timing_type")) == "min_pulse_width"]
    for table, edge in (("rise_constraint", "posedge"), ("fall_constraint", "negedge")):
        if widths and widths[0].get_groups(table):
            width = constraint(library, widths[0], table, where["CLK"])
            checks.append(f"\t\t$width({edge} CLK, {ns(width)}, 0, notifier);")

    specify += ["`ifndef YOSYS", *checks, "`endif"]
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
