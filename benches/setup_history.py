#!/usr/bin/env python3
"""Setup of cusp_cgpff_1 after firing and after gated clock edges, against its Liberty setup."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from cusp import spice  # noqa: E402
from cusp.characterise.flop import (CONSTRAINT_SLEWS, Flop, Pulses, Search, history_control,  # noqa: E402
                                    history_sources, history_steps, ic_line, ramp)
from cusp.characterise.judge import JudgeError, read_library, read_tables  # noqa: E402
from cusp.characterise.pulse import NetlistError  # noqa: E402

CELL = "cusp_cgpff_1"
EDGES = ("rise", "fall")
# gated edges between the firing edge and the measured one
HISTORIES = (0, 1, 3, 100, 1000)
# (D slew, CLK slew) in ns: the constraint grid's first point, and its second D slew with its last CLK slew
POINTS = ((0.0186, 0.0186), (0.51636, 2.5074))

# history: sharp edges, each clock phase 2 ns
SHARP = 0.0186
HIGH = 2e-9
LOW = 2e-9
FIRST_EDGE = 0.2e-9
# at tt, against 5 ps, this step moved no setup after 3 and 100 gated edges
HISTORY_STEP = 20e-12
# The snapshot is taken this long before the end of the last low phase, and every
# trial keeps CLK low at least as long again.
WAIT = 0.5e-9
# earliest start of the D ramp in a trial
DATA_LEAD = 20e-12

# the README's setup rule, with the characteriser's load on Q
LOAD = 1e-15
STEP = 2e-12
PUSH_OUT = 0.05
RAIL_BAND = 0.10
REFERENCE_LEAD = 1e-9
SETTLE = 1e-9
# the search range: D settled, and D this late after the clock edge
LATEST = -1e-9
FIRST_STEP = 8e-12
RESOLUTION = 0.5e-12
# trials above each answer, where a slow D edge can pass, fail and pass again;
# each failure found there moves the answer up
PROBES = (10e-12, 40e-12)
ROUNDS = 4

# the re-simulation tolerance of a Liberty entry
TOLERANCE_SHARE = 0.05
TOLERANCE_PS = 2.0


class BenchError(RuntimeError):
    pass


def tolerance(entry_ps):
    return max(TOLERANCE_SHARE * abs(entry_ps), TOLERANCE_PS)


def margin(entry_ps, setups_ps):
    """Tolerance of the Liberty entry less how far it lies before the largest setup found.

    A Liberty setup later than every re-simulated one errs on the safe side, so
    its distance counts as negative.
    """
    return tolerance(entry_ps) - (max(setups_ps) - entry_ps)


def least(rows):
    """The figure: the least margin over the rows of `bench`."""
    return min(row[-1] for row in rows)


def _number(value):
    return f"{value:.10g}"


def history(vdd, edge):
    """The clock pulses, D as PWL points, and the snapshot time after each count of gated edges.

    The first clock edge sets Q to the new value of D, the second flips it back
    to the old one (a firing edge), and the gated edges follow with D equal to Q.
    """
    new = vdd if edge == "rise" else 0.0
    old = vdd - new
    sharp = ramp(SHARP)
    pulses = Pulses(FIRST_EDGE, sharp, HIGH, 2 * sharp + HIGH + LOW)
    change = pulses.fallen(0) + LOW / 2
    data = ((0.0, new), (change, new), (change + sharp, old))
    times = {gated: pulses.fallen(1 + gated) + LOW - WAIT for gated in HISTORIES}
    return pulses, data, times


def head(header, cell, vdd, sources=("VCLK CLK 0 PWL(0 0 1 0)", "VD D 0 PWL(0 0 1 0)")):
    return [f".include {header}", cell.include(), f"VDD VDD 0 {vdd:g}", "VSS VSS 0 0",
            *sources, cell.instance(), f"CL Q 0 {LOAD:g}"]


def snapshot_deck(header, cell, vdd, edge):
    pulses, data, times = history(vdd, edge)
    lines = [f"* {cell.name} clock history, D {edge}",
             *head(header, cell, vdd, history_sources(pulses, data, vdd)), ".control",
             *history_control(list(times.values()), HISTORY_STEP, cell.nodes()), ".endc"]
    return "\n".join(lines) + "\n"


def _trial(vdd, edge):
    """Run with the D edge `x` before the clock edge and set ok where the setup rule holds."""
    new = vdd if edge == "rise" else 0.0
    old = vdd - new
    band = RAIL_BAND * vdd
    sense = "rise" if edge == "rise" else "fall"
    settled = vdd - band if edge == "rise" else band
    extreme = "min" if edge == "rise" else "max"
    held = f"qx ge {vdd - band:g}" if edge == "rise" else f"qx le {band:g}"
    return [
        f"let te_v = {_number(WAIT)} + rc_v / 2",
        "let dc = te_v - x",
        f"if dc - rd_v / 2 lt {_number(DATA_LEAD)}",
        f"let te_v = te_v + {_number(DATA_LEAD)} - (dc - rd_v / 2)",
        "let dc = te_v - x",
        "end",
        f"let tstop = te_v + rc_v / 2 + {_number(SETTLE)}",
        f"if dc + rd_v / 2 + {_number(SETTLE)} gt tstop",
        f"let tstop = dc + rd_v / 2 + {_number(SETTLE)}",
        "end",
        "let c1 = te_v - rc_v / 2", "let c2 = te_v + rc_v / 2",
        "let d1 = dc - rd_v / 2", "let d2 = dc + rd_v / 2",
        f"alter @vclk[pwl] = [ 0 0 $&c1 0 $&c2 {vdd:g} ]",
        f"alter @vd[pwl] = [ 0 {old:g} $&d1 {old:g} $&d2 {new:g} ]",
        f"tran {_number(STEP)} $&tstop 0 {_number(STEP)}",
        # Q must still be at its old value when the clock starts
        "meas tran qs find v(q) at=$&c1",
        f"if abs(qs - {old:g}) gt {band:g}", "let bad = bad + 1", "end",
        "let tq = 1", "let tb = 1", f"let qx = {old:g}",
        f"meas tran tq when v(q)={vdd / 2:g} {sense}=1 from=$&c1",
        f"meas tran tb when v(q)={settled:g} {sense}=1 from=$&c1",
        "let tb = tb + 1p",
        "if tb lt tstop", f"meas tran qx {extreme} v(q) from=$&tb to=$&tstop", "end",
        f"let ok = ({held}) and (tq - te_v le lim)",
    ]


def search_deck(header, cell, vdd, edge, start, guesses):
    """Reference CLK to Q and the setup at each point, from the snapshot `start` (an .ic line).

    Each search starts at its guess (s) and steps out by doubling steps until it
    has a passing and a failing D edge, then halves that bracket. Trials above
    the answer then look for a failure there, which moves the answer past it.
    """
    trial = _trial(vdd, edge)
    # from a failing lo, up by doubling steps to a passing hi
    upward = [f"let step = {_number(FIRST_STEP)}", "let go = 1",
              "while go",
              "let x = lo + step",
              f"if x ge {_number(REFERENCE_LEAD)}", f"let hi = {_number(REFERENCE_LEAD)}", "let go = 0",
              "else", *trial,
              "if ok", "let hi = x", "let go = 0", "else", "let lo = x", "let step = 2 * step", "end",
              "end",
              "end"]
    downward = [f"let step = {_number(FIRST_STEP)}", "let go = 1",
                "while go",
                "let x = hi - step", *trial,
                "if ok", "let hi = x", "let step = 2 * step", "else", "let lo = x", "let go = 0", "end",
                f"if go and (x le {_number(LATEST)})", "let go = 0", "let bad = bad + 1", "end",
                "end"]
    halve = [f"while hi - lo gt {_number(RESOLUTION)}",
             "let x = (lo + hi) / 2", *trial,
             "if ok", "let hi = x", "else", "let lo = x", "end",
             "end"]

    lines = [f"* {cell.name} setup, D {edge}", *head(header, cell, vdd), start, ".control"]
    lines += [f"let {name} = 0" for name in ("bad", "lo", "hi", "x", "ok", "ref", "lim", "rc_v", "rd_v",
                                            "te_v", "dc", "tstop", "c1", "c2", "d1", "d2", "qs", "tq",
                                            "tb", "qx", "rounds", "go", "step")]
    for index, (data_slew, clock_slew) in enumerate(POINTS):
        lines += [f"* point {index}",
                  f"let rc_v = {_number(ramp(clock_slew))}", f"let rd_v = {_number(ramp(data_slew))}",
                  # CLK to Q with D settled long before the edge
                  "let lim = 1", f"let x = {_number(REFERENCE_LEAD)}", *trial,
                  "if ok eq 0", "let bad = bad + 1", "end",
                  "let ref = tq - te_v", f"let lim = ref * {1 + PUSH_OUT:g}",
                  f"echo \"ref_{index} = $&ref\"",
                  # the first bracket, from the guess
                  f"let x = {_number(guesses[index])}", *trial,
                  "if ok", "let hi = x", *downward, "else", "let lo = x", *upward, "end",
                  *halve]
        # a failure above the answer moves it up
        for offset in PROBES:
            lines += [f"let x = hi + {_number(offset)}",
                      f"if x lt {_number(REFERENCE_LEAD)}", *trial,
                      "if ok eq 0", "let rounds = rounds + 1", "let lo = x", *upward, *halve, "end",
                      "end"]
        lines += [f"echo \"setup_{index} = $&hi\""]
    lines += [f"if rounds gt {ROUNDS}", "let bad = bad + 1", "end", "echo \"bad = $&bad\"", ".endc"]
    return "\n".join(lines) + "\n"


def snapshots(header, cell, vdd, edge, folder):
    """An .ic line after each count of gated edges, from one run."""
    times = list(history(vdd, edge)[2].values())
    values = spice.run(snapshot_deck(header, cell, vdd, edge), folder=folder / f"history_{edge}",
                       corner=None, max_steps=history_steps(times, HISTORY_STEP))
    found = {}
    for index, gated in enumerate(HISTORIES):
        try:
            found[(edge, gated)] = ic_line(values, index, cell.nodes())
        except KeyError as missing:
            raise BenchError(f"no voltage of {missing.args[0]} after D {edge} and {gated} gated edges") from None
    return found


def search(header, cell, vdd, edge, gated, start, guesses, folder):
    """Setups in ps at each point, after `gated` gated edges, each searched from its guess in ps."""
    guesses = [min(max(guess * 1e-12, LATEST + FIRST_STEP), REFERENCE_LEAD - FIRST_STEP) for guess in guesses]
    deck = search_deck(header, cell, vdd, edge, start, guesses)
    values = spice.run(deck, folder=folder / f"{edge}_g{gated}",
                       corner=None, may_fail=("tq", "tb", "qx"))
    if values.get("bad", 1) != 0:
        raise BenchError(f"D {edge} after {gated} gated edges: a reference did not capture, D "
                         f"{-LATEST * 1e9:g} ns after the clock still passed, Q left its old value before the clock, or the probes did not settle "
                         f"(run folder {folder / f'{edge}_g{gated}'})")
    setups = []
    for index in range(len(POINTS)):
        if f"setup_{index}" not in values:
            raise BenchError(f"D {edge} after {gated} gated edges: no setup at point {index}")
        setups.append(values[f"setup_{index}"] * 1e12)
    return setups


def liberty_entries(path, corner, cell_name):
    """Liberty setup in ps at each point, by D edge."""
    tables = read_tables(read_library(path, corner), path, cell_name)
    entries = {}
    for edge in EDGES:
        table = tables[("setup", edge)]
        entries[edge] = [table[CONSTRAINT_SLEWS.index(d)][CONSTRAINT_SLEWS.index(c)] * 1e3 for d, c in POINTS]
    return entries


def bench(header, netlist, corner, vdd, liberty, folder, cell_name=CELL, jobs=1):
    entries = liberty_entries(liberty, corner, cell_name)
    cell = Flop(cell_name, Path(netlist))
    cases = [(edge, gated) for edge in EDGES for gated in HISTORIES]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        starts = {}
        for found in pool.map(lambda edge: snapshots(header, cell, vdd, edge, folder), EDGES):
            starts.update(found)
        # the Liberty entry is only the first trial
        futures = {case: pool.submit(search, header, cell, vdd, *case, starts[case], entries[case[0]], folder)
                   for case in cases}
        setups = {case: future.result() for case, future in futures.items()}

    rows = []
    for edge in EDGES:
        for index, point in enumerate(POINTS):
            found = [setups[(edge, gated)][index] for gated in HISTORIES]
            entry = entries[edge][index]
            rows.append((edge, point, found, entry, margin(entry, found)))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/setup_history.py", description=__doc__.splitlines()[0])
    parser.add_argument("--cell", default=CELL)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"),
                        help="models, temperature and seed (default: the kit's lines for the corner)")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--liberty", type=Path, help="default lib/cusp_CORNER.lib")
    parser.add_argument("--folder", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "spice" / "setup_history")))
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)

    try:
        vdd = float(os.environ["SIGNOFF_VDD"]) if "SIGNOFF_VDD" in os.environ else spice.corner(args.corner).vdd
        liberty = args.liberty or ROOT / "lib" / f"cusp_{args.corner}.lib"
        if not args.netlist or not Path(args.netlist).is_file():
            raise BenchError(f"no netlist file ({args.netlist or 'none given'}); "
                             "give --netlist or set SIGNOFF_NETLIST")
        args.folder.mkdir(parents=True, exist_ok=True)
        header = args.header
        if not header:
            header = args.folder / "header.spice"
            header.write_text(spice.header(args.corner))
        elif not Path(header).is_file():
            raise BenchError(f"no header file {header}")
        header = Path(header).resolve()
        liberty_entries(liberty, args.corner, args.cell)
        Flop(args.cell, Path(args.netlist)).instance()
    except (BenchError, JudgeError, NetlistError, ValueError, spice.SpiceError) as error:
        print(f"setup_history: {error}", file=sys.stderr)
        return 2

    try:
        rows = bench(header, Path(args.netlist).resolve(), args.corner, vdd, liberty, args.folder,
                     args.cell, args.jobs)
    except (BenchError, NetlistError, spice.SpiceError) as error:
        print(f"setup_history: {error}", file=sys.stderr)
        return 1

    for edge, (data_slew, clock_slew), found, entry, left in rows:
        setups = ", ".join(f"{Search('setup', edge, 0, gated).after.strip()} {value:.1f} ps" for gated, value in zip(HISTORIES, found))
        print(f"{args.cell} {args.corner}, D {edge}, D slew {data_slew} ns, CLK slew {clock_slew} ns: "
              f"setup {setups}; Liberty {entry:.1f} ps within {tolerance(entry):.1f} ps, margin {left:.1f} ps")
    print(f"cgpff_margin_ps = {least(rows):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
