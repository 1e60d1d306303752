"""Design runs of the clock-gated flip-flop: its keeper under a toggling D, and D moving inside the window."""

from __future__ import annotations

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from cusp import spice
from cusp.characterise.pulse import NetlistError, pwl, read_cell

CORNERS = ("tt", "ss", "ff")
LOAD = 20e-15
STEP = 5e-12
# a sharp edge, the constraint grid's 0.0186 ns slew as a full ramp
EDGE = 0.0186e-9 / 0.6

# the init edge sets Q, the measured edge comes with D equal to Q
INIT = 0.1e-9
INIT_HIGH = 0.8e-9
EDGE_AT = 2.5e-9
# CLK stays high this long after the measured edge
HIGH = 3.5e-9
# keeper: D toggles against Q four times once the window has long shut
TOGGLE_START = 1.0e-9
TOGGLE_GAP = 0.5e-9
TOGGLES = 4
# window: D changes this long after the measured edge
DELAYS = (20e-12, 60e-12, 120e-12, 250e-12)
BAND = 0.10

INNER = ("k", "gclk", "p")


@dataclass(frozen=True)
class Keeper:
    state: int          # Q and D at the measured edge
    droop: float        # lowest K below VDD, % of VDD
    gclk: float         # largest move of G_CLK from its rail, % of VDD
    q: float            # largest move of Q from its rail, % of VDD


@dataclass(frozen=True)
class Window:
    state: int          # Q and D at the measured edge
    delay: float        # D changes this long after the CLK edge, s
    pulse: float        # highest p after the edge, % of VDD
    q_end: float        # Q before CLK falls, V
    q_far: float        # Q furthest from its earlier rail while CLK is high, V
    clock_to_q: float | None   # from the CLK edge to Q at half VDD, s, where Q moved

    def outcome(self, vdd: float) -> str:
        if abs(self.q_far - self.state * vdd) <= BAND * vdd:
            return "held"
        if abs(self.q_end - (1 - self.state) * vdd) <= BAND * vdd:
            return "captured"
        return "between the rails"


def _data(state: int, vdd: float, changes: list[float]) -> list[tuple[float, float]]:
    """D at `state` from the start, toggled at each time in `changes`."""
    level = state
    points = [(0.0, state * vdd)]
    for at in changes:
        points += [(at, level * vdd), (at + EDGE, (1 - level) * vdd)]
        level = 1 - level
    return points


def deck(cell, vdd: float) -> str:
    """One transient with every case as its own instance on a shared clock."""
    clock = [(0.0, 0.0), (INIT, 0.0), (INIT + EDGE, vdd), (INIT + INIT_HIGH, vdd), (INIT + INIT_HIGH + EDGE, 0.0),
             (EDGE_AT, 0.0), (EDGE_AT + EDGE, vdd), (EDGE_AT + HIGH, vdd), (EDGE_AT + HIGH + EDGE, 0.0)]
    edge = EDGE_AT + EDGE / 2
    stop = EDGE_AT + HIGH + EDGE + 0.5e-9
    cases = [("keep", state, None) for state in (0, 1)]
    cases += [("window", state, delay) for state in (0, 1) for delay in DELAYS]

    lines = [f".include '{cell.path}'", f"VDD vdd 0 {vdd:g}", "VSS vss 0 0", f"VCLK clk 0 {pwl(clock)}"]
    half = vdd / 2
    for index, (kind, state, delay) in enumerate(cases):
        if kind == "keep":
            changes = [EDGE_AT + TOGGLE_START + n * TOGGLE_GAP for n in range(TOGGLES)]
        else:
            changes = [edge + delay - EDGE / 2]
        nets = {"CLK": "clk", "D": f"d{index}", "Q": f"q{index}", "VDD": "vdd", "VSS": "vss"}
        lines += [f"VD{index} d{index} 0 {pwl(_data(state, vdd, changes))}",
                  " ".join([f"X{index}", *(nets[port.upper()] for port in cell.ports), cell.name]),
                  f"C{index} q{index} 0 {LOAD:g}"]

    lines.append(f".tran {STEP:g} {stop:.6g} 0 {STEP:g}")
    for index, (kind, state, delay) in enumerate(cases):
        if kind == "keep":
            # from the first toggle until CLK falls
            span = f"from={EDGE_AT + TOGGLE_START:.6g} to={EDGE_AT + HIGH:.6g}"
            lines += [f".meas tran k{index} min v(x{index}.k) {span}",
                      f".meas tran gh{index} max v(x{index}.gclk) {span}",
                      f".meas tran gl{index} min v(x{index}.gclk) {span}",
                      f".meas tran qh{index} max v(q{index}) {span}",
                      f".meas tran ql{index} min v(q{index}) {span}"]
        else:
            sense = "fall" if state else "rise"
            # Q is watched for the whole high phase, because a runt pulse at ss can flip it a nanosecond late
            span = f"from={edge:.6g} to={EDGE_AT + HIGH:.6g}"
            lines += [f".meas tran p{index} max v(x{index}.p) {span}",
                      f".meas tran qe{index} find v(q{index}) at={EDGE_AT + HIGH:.6g}",
                      f".meas tran qx{index} {'min' if state else 'max'} v(q{index}) {span}",
                      f".meas tran t{index} trig v(clk) val={half:g} rise=1 td={EDGE_AT:.6g} "
                      f"targ v(q{index}) val={half:g} {sense}=1 td={EDGE_AT:.6g}"]
    return "\n".join(lines) + "\n"


def run(cell, corner: str, folder: Path | None = None) -> tuple[list[Keeper], list[Window]]:
    vdd = spice.corner(corner).vdd
    window_cases = [(state, delay) for state in (0, 1) for delay in DELAYS]
    timed = tuple(f"t{2 + index}" for index in range(len(window_cases)))
    values = spice.run(deck(cell, vdd), folder=folder, corner=corner, may_fail=timed)

    def take(name):
        if name not in values:
            raise spice.SpiceError(f"{cell.name} {corner}: no value for {name}")
        return values[name]

    keepers = []
    for index, state in enumerate((0, 1)):
        rail = state * vdd
        keepers.append(Keeper(
            state,
            droop=100 * (vdd - take(f"k{index}")) / vdd,
            gclk=100 * max(take(f"gh{index}") - 0.0, 0.0) / vdd,
            q=100 * max(abs(take(f"qh{index}") - rail), abs(take(f"ql{index}") - rail)) / vdd))
    windows = []
    for offset, (state, delay) in enumerate(window_cases):
        index = 2 + offset
        windows.append(Window(state, delay, pulse=100 * take(f"p{index}") / vdd, q_end=take(f"qe{index}"),
                              q_far=take(f"qx{index}"), clock_to_q=values.get(f"t{index}")))
    return keepers, windows


def table(cell_name: str, results: dict) -> str:
    lines = [f"{cell_name}: keeper while CLK is high after the window and D toggles against Q {TOGGLES} times",
             "", "| corner | Q and D at the edge | lowest K below VDD (%) | G_CLK moves (%) | Q moves (%) |",
             "|---|---|---:|---:|---:|"]
    for corner, (keepers, _) in results.items():
        lines += [f"| {corner} | {keeper.state} | {keeper.droop:.2f} | {keeper.gclk:.2f} | {keeper.q:.2f} |"
                  for keeper in keepers]
    lines += ["", f"{cell_name}: D equal to Q at the CLK edge, then changed", "",
              "| corner | Q before | D changes after (ps) | highest p (% of VDD) | Q before CLK falls (V) | "
              "CLK to Q (ps) | Q |", "|---|---|---:|---:|---:|---:|---|"]
    for corner, (_, windows) in results.items():
        vdd = spice.corner(corner).vdd
        for window in windows:
            delay = "" if window.clock_to_q is None else f"{window.clock_to_q * 1e12:.1f}"
            lines.append(f"| {corner} | {window.state} | {window.delay * 1e12:.0f} | {window.pulse:.1f} | "
                         f"{window.q_end:.3f} | {delay} | {window.outcome(vdd)} |")
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m cusp.characterise.gating", description=__doc__)
    parser.add_argument("netlist", help="cell netlist, schematic or extracted")
    parser.add_argument("--cell", help="subcircuit name, if the netlist holds several")
    parser.add_argument("--corner", nargs="+", choices=CORNERS, default=list(CORNERS))
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once, one thread each")
    args = parser.parse_args(argv)

    try:
        cell = read_cell(args.netlist, args.cell, inner=INNER)
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            found = dict(zip(args.corner, pool.map(lambda corner: run(cell, corner), args.corner)))
    except (NetlistError, spice.SpiceError) as error:
        print(f"gating: error: {error}", file=sys.stderr)
        return 2
    sys.stdout.write(table(cell.name, found))
    return 0


if __name__ == "__main__":
    sys.exit(main())
