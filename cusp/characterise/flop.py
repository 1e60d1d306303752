"""Timing, power and constraint figures of a positive-edge flip-flop, for Liberty."""

from __future__ import annotations

import argparse
import json
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from cusp import spice
from cusp.characterise.pulse import NetlistError, pwl, read_cell
from cusp.files import write_atomic

ROOT = Path(__file__).resolve().parents[2]

# the kit's grids, ns and pF
SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
CONSTRAINT_SLEWS = (0.0186, 0.51636, 1.263, 2.5074)

# a straight ramp spends 60% of its time between the 20% and 80% points
RAMP = 0.6
LOW, HIGH = 0.2, 0.8

# Time step: 5 ps at the smallest load, where a 15 ps step moved the Q slew by
# 10%; 15 ps elsewhere, where it moved delays and slews by less than 1%, and in
# the searches, where it moved a hold table by up to 4 ps.
STEP = 5e-12
STEP_LARGE = 15e-12
STEP_LOAD = 0.02
SEARCH_STEP = STEP_LARGE

# delay runs: D slew in ns, phase lengths in s and s per pF of load
DATA_SLEW = 0.0186
HIGH_TIME = 1.0e-9
LOW_TIME = 1.5e-9
# D moves this long before the clock ramp, once the clock's fall has died down
DATA_LEAD = 0.35e-9
LOAD_TIME = 20e-9
# the high phase at each corner, as a share of the slow corner's
PACE = {"tt": 0.65, "ss": 1.0, "ff": 0.5}

# constraint searches
CONSTRAINT_LOAD = 0.001
PUSH_OUT = 0.05
RAIL_BAND = 0.10
SETTLED = 0.02
RESOLUTION = 1e-12
WINDOW = 3e-12
EDGE_WINDOW = 40e-12
BRACKET_TRIES = 8
BISECT_TRIES = 14
SEARCH_RANGE = {"setup": (-1.0e-9, 3.0e-9), "hold": (-1.0e-9, 3.0e-9)}

# an edge that sets the flip-flop's state before the measured one
INIT_RISE = 0.1e-9
INIT_WIDTH = 0.8e-9
INIT_EDGE = 20e-12
QUIET = 0.2e-9
SETTLE = 1.0e-9


class CharacteriseError(RuntimeError):
    pass


@dataclass
class Flop:
    """The extracted netlist of one flip-flop with pins CLK, D, Q, VDD and VSS."""

    name: str
    netlist: Path
    # searches start from both earlier Q states, D equal to Q included
    both_states: bool = False

    def instance(self) -> str:
        return f"X1 CLK D Q VDD VSS {self.name}"

    def include(self) -> str:
        return f".include {self.netlist.resolve()}"


def check_netlist(path: Path, name: str) -> None:
    """The netlist holds subcircuit `name` with the flip-flop's ports in their order."""
    cell = read_cell(path, name, inner=())
    if [port.upper() for port in cell.ports] != ["CLK", "D", "Q", "VDD", "VSS"]:
        raise NetlistError(f"{path}: {name} has ports {' '.join(cell.ports)}, expected CLK D Q VDD VSS")


def ramp(slew_ns: float) -> float:
    """Full 0-100% time of a straight ramp with this 20-80% slew, in s."""
    return slew_ns * 1e-9 / RAMP


def step_for(load_pf: float) -> float:
    return STEP if load_pf < STEP_LOAD else STEP_LARGE


def supplies(vdd: float) -> list[str]:
    return [f"VDD VDD 0 {vdd:g}", "VSS VSS 0 0"]


def _number(value: float) -> str:
    return f"{value:.10g}"


# delay, slew, energy and capacitance

@dataclass
class EdgePlan:
    """Four rising edges: D is 0, 1, 0, 0 at them, so Q rises at the second and falls at the third.

    The high phase leaves Q time to settle on the largest load of the session, and
    D changes with a sharp edge late in the low phase, clear of both clock ramps.
    """

    slew: float
    load: float
    pace: float = 1.0

    @property
    def ramp(self) -> float:
        return ramp(self.slew)

    @property
    def high(self) -> float:
        return self.ramp + self.pace * (HIGH_TIME + LOAD_TIME * self.load)

    @property
    def low(self) -> float:
        return self.ramp + LOW_TIME

    def rise(self, index: int) -> float:
        return self.low + index * (self.low + self.high)

    def fall(self, index: int) -> float:
        return self.rise(index) + self.high

    def data(self, index: int) -> float:
        return self.rise(index) - self.ramp / 2 - DATA_LEAD

    def stop(self, edges: int) -> float:
        """End of the run that measures the first `edges` rising edges."""
        return self.fall(edges - 1) + self.low / 2


def _clock(plan: EdgePlan, vdd: float) -> str:
    half = plan.ramp / 2
    points = [(0.0, 0.0)]
    for index in range(4):
        points += [(plan.rise(index) - half, 0.0), (plan.rise(index) + half, vdd),
                   (plan.fall(index) - half, vdd), (plan.fall(index) + half, 0.0)]
    return pwl(points)


def _data(plan: EdgePlan, vdd: float) -> str:
    half = ramp(DATA_SLEW) / 2
    return pwl([(0.0, 0.0), (plan.data(1) - half, 0.0), (plan.data(1) + half, vdd),
                 (plan.data(2) - half, vdd), (plan.data(2) + half, 0.0)])


def delay_deck(flop: Flop, vdd: float, slew: float, loads: tuple[float, ...], pace: float = 1.0) -> str:
    """One session for one input slew: a transient for each load.

    The first run also clocks once with Q held, for the clock's own energy, and
    gives the input charge and energy of D.
    """
    mid, low, high = vdd / 2, vdd * LOW, vdd * HIGH
    lines = [f"* {flop.name} delay, slew {slew} ns", flop.include(), *supplies(vdd)]
    plan = EdgePlan(slew, max(loads), pace)
    lines += [f"VCLK CLK 0 {_clock(plan, vdd)}", f"VD D 0 {_data(plan, vdd)}",
              flop.instance(), f"CL Q 0 {loads[0]}p", ".control"]
    half = plan.ramp / 2
    t1, t2, t3 = plan.rise(1), plan.rise(2), plan.rise(3)
    for index, load in enumerate(loads):
        tag = f"_{index}"
        step = step_for(load)
        stop = plan.stop(4 if index == 0 else 3)
        lines += [f"alter CL = {load}p", f"tran {_number(step)} {_number(stop)} 0 {_number(step)}"]
        lines += [
            f"meas tran dr{tag} trig v(clk) val={mid:g} rise=1 td={_number(t1 - half)} "
            f"targ v(q) val={mid:g} rise=1 td={_number(t1 - half)}",
            f"meas tran df{tag} trig v(clk) val={mid:g} rise=1 td={_number(t2 - half)} "
            f"targ v(q) val={mid:g} fall=1 td={_number(t2 - half)}",
            f"meas tran sr{tag} trig v(q) val={low:g} rise=1 td={_number(t1 - half)} "
            f"targ v(q) val={high:g} rise=1 td={_number(t1 - half)}",
            f"meas tran sf{tag} trig v(q) val={high:g} fall=1 td={_number(t2 - half)} "
            f"targ v(q) val={low:g} fall=1 td={_number(t2 - half)}",
            # Q settled before each next edge
            f"meas tran qa{tag} find v(q) at={_number(t2 - half)}",
            f"meas tran qb{tag} find v(q) at={_number(plan.fall(2) + plan.low / 2 - half)}",
            # supply charge of the Q rise and the Q fall
            f"meas tran er{tag} integ i(VDD) from={_number(t1 - half)} to={_number(plan.fall(1) - half)}",
            f"meas tran ef{tag} integ i(VDD) from={_number(t2 - half)} to={_number(plan.fall(2) - half)}",
        ]
        if index == 0:
            d1, d2 = plan.data(1) - ramp(DATA_SLEW) / 2, plan.data(2) - ramp(DATA_SLEW) / 2
            lines += [
                f"meas tran qh max v(q) from={_number(t3 - half)} to={_number(stop)}",
                f"meas tran ec integ i(VDD) from={_number(t3 - half)} to={_number(plan.fall(3) - half)}",
                f"meas tran en integ i(VDD) from={_number(plan.fall(3) - half)} to={_number(stop)}",
                f"meas tran cdr integ i(VD) from={_number(d1)} to={_number(t1 - half)}",
                f"meas tran cdf integ i(VD) from={_number(d2)} to={_number(t2 - half)}",
                f"meas tran edr integ i(VDD) from={_number(d1)} to={_number(t1 - half)}",
                f"meas tran edf integ i(VDD) from={_number(d2)} to={_number(t2 - half)}",
                f"meas tran ccr integ i(VCLK) from={_number(t3 - half)} to={_number(plan.fall(3) - half)}",
                f"meas tran ccf integ i(VCLK) from={_number(plan.fall(3) - half)} to={_number(stop)}",
            ]
    lines += [".endc"]
    return "\n".join(lines) + "\n"


def read_delays(values: dict[str, float], vdd: float, slew: float, loads: tuple[float, ...]) -> dict:
    """Delays and slews in ns, energies in pJ, capacitances in pF."""
    def take(name):
        if name not in values:
            raise CharacteriseError(f"no value for {name} at slew {slew} ns")
        return values[name]

    out = {"cell_rise": [], "cell_fall": [], "rise_transition": [], "fall_transition": [],
           "rise_power": [], "fall_power": []}
    for index, load in enumerate(loads):
        tag = f"_{index}"
        if take(f"qa{tag}") < (1 - SETTLED) * vdd or take(f"qb{tag}") > SETTLED * vdd:
            raise CharacteriseError(f"Q did not settle before the next edge at slew {slew} ns, "
                                    f"load {load} pF")
        out["cell_rise"].append(take(f"dr{tag}") * 1e9)
        out["cell_fall"].append(take(f"df{tag}") * 1e9)
        out["rise_transition"].append(take(f"sr{tag}") * 1e9)
        out["fall_transition"].append(take(f"sf{tag}") * 1e9)
        # supply energy, less the load's C V^2 where the supply charged it
        rise = -take(f"er{tag}") * vdd - load * 1e-12 * vdd * vdd
        fall = -take(f"ef{tag}") * vdd
        out["rise_power"].append(rise * 1e12)
        out["fall_power"].append(fall * 1e12)
    if take("qh") > RAIL_BAND * vdd:
        raise CharacteriseError(f"Q did not hold 0 through a clock edge at slew {slew} ns")
    out["clock_rise_power"] = -take("ec") * vdd * 1e12
    out["clock_fall_power"] = -take("en") * vdd * 1e12
    out["data_rise_power"] = -take("edr") * vdd * 1e12
    out["data_fall_power"] = -take("edf") * vdd * 1e12
    out["data_rise_capacitance"] = -take("cdr") / vdd * 1e12
    out["data_fall_capacitance"] = take("cdf") / vdd * 1e12
    out["clock_rise_capacitance"] = -take("ccr") / vdd * 1e12
    out["clock_fall_capacitance"] = take("ccf") / vdd * 1e12
    return out


# constraint searches

@dataclass(frozen=True)
class Search:
    """One constraint: `kind` is setup or hold, `edge` the sense of the constrained D edge."""

    kind: str
    edge: str
    start: int   # earlier Q

    @property
    def captured(self) -> int:
        """Q value the flip-flop must hold after the clock edge."""
        if self.kind == "setup":
            return 1 if self.edge == "rise" else 0
        return 0 if self.edge == "rise" else 1


def _grid_order() -> list[tuple[int, int]]:
    """Data slew i inner, clock slew j outer, so every point after the first has a found neighbour."""
    size = len(CONSTRAINT_SLEWS)
    return [(i, j) for j in range(size) for i in range(size)]


def _prediction(i: int, j: int, done: set) -> str | None:
    """A ngspice expression for point (i, j) from the points already found.

    Inside the grid the plane through three neighbours; along an edge a straight
    line through the two points before, over the ramp time; next to the first
    point a copy of it.
    """
    if {(i - 1, j), (i, j - 1), (i - 1, j - 1)} <= done:
        return f"r_{i - 1}_{j} + r_{i}_{j - 1} - r_{i - 1}_{j - 1}"
    for (a, b), (c, d), slews, k in (((i - 1, j), (i - 2, j), CONSTRAINT_SLEWS, i),
                                     ((i, j - 1), (i, j - 2), CONSTRAINT_SLEWS, j)):
        if {(a, b), (c, d)} <= done:
            scale = (slews[k] - slews[k - 1]) / (slews[k - 1] - slews[k - 2])
            return f"r_{a}_{b} + (r_{a}_{b} - r_{c}_{d}) * {scale:.6g}"
    if (i - 1, j) in done:
        return f"r_{i - 1}_{j}"
    if (i, j - 1) in done:
        return f"r_{i}_{j - 1}"
    return None


def _levels(search: Search, vdd: float) -> tuple[float, float, float]:
    """D before the init edge, before the measured D edge, and after it."""
    if search.kind == "setup":
        return search.start * vdd, (1 - search.captured) * vdd, search.captured * vdd
    return search.start * vdd, search.captured * vdd, (1 - search.captured) * vdd


def _clock_head(vdd: float) -> str:
    """The init pulse that sets Q, as PWL points."""
    return (f"0 0 {_number(INIT_RISE)} 0 {_number(INIT_RISE + INIT_EDGE)} {vdd:g} "
            f"{_number(INIT_RISE + INIT_WIDTH)} {vdd:g} {_number(INIT_RISE + INIT_WIDTH + INIT_EDGE)} 0")


def search_sources(search: Search, vdd: float) -> list[str]:
    """CLK and D as first drawn; each run moves their measured edges with alter."""
    start, before, after = _levels(search, vdd)
    settle = INIT_RISE + INIT_WIDTH + 2 * INIT_EDGE
    clock = f"PWL({_clock_head(vdd)} 5n 0 5.1n {vdd:g})"
    data = (f"PWL(0 {start:g} {_number(settle)} {start:g} {_number(settle + INIT_EDGE)} {before:g} "
            f"4n {before:g} 4.1n {after:g})")
    return [f"VCLK CLK 0 {clock}", f"VD D 0 {data}"]


def _data_head(search: Search, vdd: float) -> str:
    start, before, _ = _levels(search, vdd)
    settle = INIT_RISE + INIT_WIDTH + 2 * INIT_EDGE
    return f"0 {start:g} {_number(settle)} {start:g} {_number(settle + INIT_EDGE)} {before:g}"


def _trial(search: Search, vdd: float, limit: bool) -> list[str]:
    """Run the cell with the D edge at x, and set ok to 1 where Q ends as it must.

    The clock edge moves with x, so each run is only as long as its own D edge
    needs. The sources are changed with alter, which needs no reset.
    """
    band = RAIL_BAND * vdd
    sign = "-" if search.kind == "setup" else "+"
    ready = INIT_RISE + INIT_WIDTH + 2 * INIT_EDGE + QUIET
    lines = [f"let te_v = {_number(ready)} + rc_v / 2",
             f"let shift = {_number(ready)} + rd_v / 2 {'+' if sign == '-' else '-'} x - te_v",
             "if shift gt 0", "let te_v = te_v + shift", "end",
             f"let dc = te_v {sign} x",
             "let begin = te_v - rc_v / 2",
             f"let tstop = te_v + rc_v / 2 + {_number(SETTLE)}",
             f"if dc + rd_v / 2 + {_number(SETTLE)} gt tstop",
             f"let tstop = dc + rd_v / 2 + {_number(SETTLE)}", "end",
             "let c1 = te_v - rc_v / 2", "let c2 = te_v + rc_v / 2",
             "let d1 = dc - rd_v / 2", "let d2 = dc + rd_v / 2",
             f"alter @vclk[pwl] = [ {_clock_head(vdd)} $&c1 0 $&c2 {vdd:g} ]",
             f"alter @vd[pwl] = [ {_data_head(search, vdd)} $&d1 {_levels(search, vdd)[1]:g} "
             f"$&d2 {_levels(search, vdd)[2]:g} ]",
             f"tran {_number(SEARCH_STEP)} $&tstop 0 {_number(SEARCH_STEP)}",
             # the init edge must have left Q at its earlier state
             "meas tran qs find v(q) at=$&begin",
             f"if abs(qs - {search.start * vdd:g}) gt {band:g}", "let bad = bad + 1", "end"]
    if search.start == search.captured:
        # Q never moves: it stays in the band of its rail
        lines += ["meas tran qmax max v(q) from=$&begin to=$&tstop",
                  "meas tran qmin min v(q) from=$&begin to=$&tstop"]
        held = f"qmin ge {vdd - band:g}" if search.captured else f"qmax le {band:g}"
        return lines + [f"let ok = {held}"]

    # Q moves once, to the captured value, and stays there
    sense = "rise" if search.captured else "fall"
    settled = vdd - band if search.captured else band
    lines += ["let tq = 1", "let tb = 1", f"let qx = {0 if search.captured else vdd:g}",
              f"meas tran tq when v(q)={vdd / 2:g} {sense}=1 from=$&begin",
              f"meas tran tb when v(q)={settled:g} {sense}=1 from=$&begin",
              "let tb = tb + 1p",
              "if tb lt tstop",
              f"meas tran qx {'min' if search.captured else 'max'} v(q) from=$&tb to=$&tstop",
              "end"]
    held = f"qx ge {vdd - band:g}" if search.captured else f"qx le {band:g}"
    if limit:
        return lines + [f"let ok = ({held}) and (tq - te_v le lim)"]
    return lines + [f"let ok = {held}"]


def search_deck(flop: Flop, search: Search, vdd: float) -> str:
    """One session that bisects every grid point of one constraint, each warm-started from its neighbours."""
    low, high = SEARCH_RANGE[search.kind]
    timed = search.kind == "setup" and search.start != search.captured
    lines = [f"* {flop.name} {search.kind} {search.edge}, Q from {search.start}",
             flop.include(), *supplies(vdd), *search_sources(search, vdd),
             flop.instance(), f"CL Q 0 {CONSTRAINT_LOAD}p", ".control"]

    # vectors made before the first run belong to the constant plot and outlast every run
    points = _grid_order()
    lines += [f"let r_{i}_{j} = 0" for i, j in points]
    lines += [f"let {name} = 0" for name in
              ("lo", "hi", "x", "n", "go", "ok", "ref", "lim", "bad", "guess", "shift",
               "te_v", "rc_v", "rd_v", "dc", "begin", "tstop", "c1", "c2", "d1", "d2")]

    done = set()
    for i, j in points:
        clock_slew, data_slew = CONSTRAINT_SLEWS[j], CONSTRAINT_SLEWS[i]
        tag = f"r_{i}_{j}"
        lines += [f"* point {i} {j}",
                  f"let rc_v = {_number(ramp(clock_slew))}",
                  f"let rd_v = {_number(ramp(data_slew))}"]

        # CLK to Q with D long before the edge, once for each clock slew
        if timed and i == 0:
            lines += [f"let x = {_number(high)}", *_trial(search, vdd, False),
                      "let ref = tq - te_v", "if ok eq 0", "let bad = bad + 1", "end",
                      f"let lim = ref * {1 + PUSH_OUT:g}", f"echo \"ref_{j} = $&ref\""]

        guess = _prediction(i, j, done)
        if guess is None:
            lines += [f"let lo = {_number(low)}", f"let hi = {_number(high)}"]
        else:
            # widen the window round the prediction until hi passes and lo fails
            window = WINDOW if (i and j) else EDGE_WINDOW
            lines += [f"let guess = {guess}", f"let lo = guess - {_number(window)}",
                      f"let hi = guess + {_number(window)}",
                      "let n = 0", "let go = 1", "while go",
                      "let x = hi", *_trial(search, vdd, timed),
                      "if ok", "let go = 0", "else",
                      "let lo = hi", f"let hi = hi + {_number(4 * window)} * 2^n", "end",
                      "let n = n + 1",
                      f"if n ge {BRACKET_TRIES}", "let go = 0", "let bad = bad + 1", "end",
                      "end",
                      "let n = 0", "let go = 1", "while go",
                      "let x = lo", *_trial(search, vdd, timed),
                      "if ok", "let hi = lo", f"let lo = lo - {_number(4 * window)} * 2^n",
                      "else", "let go = 0", "end",
                      "let n = n + 1",
                      f"if n ge {BRACKET_TRIES}", "let go = 0", "let bad = bad + 1", "end",
                      "end"]
        lines += ["let n = 0",
                  f"while (hi - lo gt {_number(RESOLUTION)}) and (n lt {BISECT_TRIES})",
                  "let x = (lo + hi) / 2", *_trial(search, vdd, timed),
                  "if ok", "let hi = x", "else", "let lo = x", "end",
                  "let n = n + 1", "end",
                  f"if hi - lo gt {_number(RESOLUTION)}", "let bad = bad + 1", "end",
                  f"if (hi ge {_number(high)}) or (hi le {_number(low)})", "let bad = bad + 1", "end",
                  f"let {tag} = hi", f"echo \"{tag} = $&{tag}\""]
        done.add((i, j))
    lines += ["echo \"bad = $&bad\"", ".endc"]
    return "\n".join(lines) + "\n"


def run_search(flop: Flop, corner: str, search: Search) -> dict:
    vdd = spice.corner(corner).vdd
    name = f"{search.kind}_{search.edge}_q{search.start}"
    values = spice.run(search_deck(flop, search, vdd), folder=_folder(flop, corner, name),
                       corner=corner, may_fail=("tq", "tb", "qx"))
    if "bad" not in values:
        raise CharacteriseError(f"{flop.name} {corner} {name}: the session did not finish")
    if values["bad"] != 0:
        raise CharacteriseError(f"{flop.name} {corner} {name}: {values['bad']:g} "
                                "searches did not close inside their range or tries")
    table = [[0.0] * len(CONSTRAINT_SLEWS) for _ in CONSTRAINT_SLEWS]
    for i, j in _grid_order():
        key = f"r_{i}_{j}"
        if key not in values:
            raise CharacteriseError(f"{flop.name} {corner} {name}: no result for point {i} {j}")
        table[i][j] = values[key] * 1e9
    return {"table": table}


def run_delay(flop: Flop, corner: str, slew: float) -> dict:
    vdd = spice.corner(corner).vdd
    deck = delay_deck(flop, vdd, slew, LOADS, PACE[corner])
    values = spice.run(deck, folder=_folder(flop, corner, f"delay_{slew}"), corner=corner)
    return read_delays(values, vdd, slew, LOADS)


def _folder(flop: Flop, corner: str, name: str) -> Path:
    root = ROOT / "build" / "char" / flop.name / corner
    root.mkdir(parents=True, exist_ok=True)
    return root / name


# minimum pulse width

MPW_RANGE = 3.0e-9


def mpw_deck(flop: Flop, vdd: float, high: bool, captured: int) -> str:
    """Narrowest CLK pulse, high or low, after which a rising edge still captures D over the other Q."""
    band = RAIL_BAND * vdd
    settle = INIT_RISE + INIT_WIDTH + 2 * INIT_EDGE
    if high:
        # init edge sets Q, then the measured pulse from te to te + w
        head = _clock_head(vdd)
        levels = (0, vdd, vdd, 0)
    else:
        # high from the init edge to te, low for w, then the capturing edge
        head = f"0 0 {_number(INIT_RISE)} 0 {_number(INIT_RISE + INIT_EDGE)} {vdd:g}"
        levels = (vdd, 0, 0, vdd)
    clock = f"PWL({head} 5n {levels[0]:g} 5.1n {levels[1]:g} 6n {levels[2]:g} 6.1n {levels[3]:g})"
    start, end = (1 - captured) * vdd, captured * vdd
    data = f"PWL(0 {start:g} {_number(settle)} {start:g} {_number(settle + INIT_EDGE)} {end:g})"
    sense, extreme = ("rise", "min") if captured else ("fall", "max")
    settled = vdd - band if captured else band
    held = f"qx ge {vdd - band:g}" if captured else f"qx le {band:g}"
    lines = [f"* {flop.name} minimum pulse width, {'high' if high else 'low'}, D = {captured}", flop.include(),
             *supplies(vdd), f"VCLK CLK 0 {clock}", f"VD D 0 {data}",
             flop.instance(), f"CL Q 0 {CONSTRAINT_LOAD}p", ".control"]
    lines += [f"let r_{j} = 0" for j in range(len(CONSTRAINT_SLEWS))]
    lines += [f"let {name} = 0" for name in ("lo", "hi", "x", "n", "ok", "bad", "floor", "tstop",
                                             "c1", "c2", "c3", "c4")]
    for j, slew in enumerate(CONSTRAINT_SLEWS):
        rc = ramp(slew)
        edge = settle + 0.5e-9 + rc
        lines += [f"* slew {slew}", f"let floor = {_number(rc + RESOLUTION)}",
                  f"let lo = {_number(rc + RESOLUTION)}", f"let hi = {_number(MPW_RANGE)}"]
        if j:
            lines += [f"if r_{j - 1} gt lo", f"let lo = r_{j - 1} - {_number(4 * WINDOW)}", "end",
                      "if lo lt floor", "let lo = floor", "end"]
        # the floor is a pulse of bare ramps; a pass there is the answer
        trial = [f"let c1 = {_number(edge - rc / 2)}", f"let c2 = {_number(edge + rc / 2)}",
                 f"let c3 = {_number(edge - rc / 2)} + x", f"let c4 = {_number(edge + rc / 2)} + x",
                 f"alter @vclk[pwl] = [ {head} $&c1 {levels[0]:g} $&c2 {levels[1]:g} "
                 f"$&c3 {levels[2]:g} $&c4 {levels[3]:g} ]",
                 f"let tstop = {_number(edge)} + x + {_number(rc + SETTLE)}",
                 f"tran {_number(STEP)} $&tstop 0 {_number(STEP)}",
                 "let tb = 1", f"let qx = {vdd - end:g}",
                 f"meas tran tb when v(q)={settled:g} {sense}=1 from={_number(edge - rc / 2)}",
                 "let tb = tb + 1p", "if tb lt tstop",
                 f"meas tran qx {extreme} v(q) from=$&tb to=$&tstop", "end",
                 f"let ok = {held}"]
        lines += ["let x = lo", *trial,
                  "if ok", "let hi = lo", "else",
                  "let x = hi", *trial, "if ok eq 0", "let bad = bad + 1", "end",
                  "let n = 0",
                  f"while (hi - lo gt {_number(RESOLUTION)}) and (n lt {BISECT_TRIES + 4})",
                  "let x = (lo + hi) / 2", *trial,
                  "if ok", "let hi = x", "else", "let lo = x", "end",
                  "let n = n + 1", "end",
                  f"if hi - lo gt {_number(RESOLUTION)}", "let bad = bad + 1", "end",
                  "end",
                  f"let r_{j} = hi", f"echo \"w_{j} = $&hi\""]
    lines += ["echo \"bad = $&bad\"", ".endc"]
    return "\n".join(lines) + "\n"


def run_mpw(flop: Flop, corner: str, high: bool, captured: int) -> dict:
    vdd = spice.corner(corner).vdd
    name = f"mpw_{'high' if high else 'low'}_d{captured}"
    values = spice.run(mpw_deck(flop, vdd, high, captured), folder=_folder(flop, corner, name),
                       corner=corner, may_fail=("tb", "qx"))
    if values.get("bad", 1) != 0:
        raise CharacteriseError(f"{flop.name} {corner} {name}: the search did not close")
    widths = []
    for j in range(len(CONSTRAINT_SLEWS)):
        if f"w_{j}" not in values:
            raise CharacteriseError(f"{flop.name} {corner} {name}: no width for slew {j}")
        widths.append(values[f"w_{j}"] * 1e9)
    return {"table": widths}


# leakage

# Floating stack and replica nodes drift from their last edge for up to
# milliseconds, so each state is held for 5 ms and its supply current averaged
# over the last millisecond.
LEAK_PHASE = 5e-3
LEAK_AVERAGE = 1e-3
LEAK_STEP = 20e-6
# CLK, D and Q in each phase, and the changes that open it (pin, level, delay);
# D moves only long after a clock edge, or just before the one that sets Q
LEAK_STATES = [(1, 0, 0), (1, 1, 0), (0, 1, 0), (0, 0, 0), (1, 1, 1), (1, 0, 1), (0, 0, 1), (0, 1, 1)]
LEAK_CHANGES = [[("c", 1, 0.0)], [("d", 1, 0.0)], [("c", 0, 0.0)], [("d", 0, 0.0)],
                [("d", 1, 0.0), ("c", 1, 0.5e-9)], [("d", 0, 0.0)], [("c", 0, 0.0)], [("d", 1, 0.0)]]


def leakage_deck(flop: Flop, vdd: float) -> str:
    waves = {"c": [(0.0, 0.0)], "d": [(0.0, 0.0)]}
    ends = []
    for index, changes in enumerate(LEAK_CHANGES):
        start = INIT_RISE + index * LEAK_PHASE
        for pin, level, delay in changes:
            at = start + delay
            waves[pin] += [(at, (1 - level) * vdd), (at + INIT_EDGE, level * vdd)]
        ends.append(start + LEAK_PHASE)
    lines = [f"* {flop.name} leakage", flop.include(), *supplies(vdd),
             f"VCLK CLK 0 {pwl(waves['c'])}", f"VD D 0 {pwl(waves['d'])}", flop.instance(),
             "CL Q 0 1f", ".control",
             f"tran {_number(LEAK_STEP)} {_number(ends[-1])} 0 {_number(LEAK_STEP)}"]
    for index, end in enumerate(ends):
        span = f"from={_number(end - LEAK_AVERAGE)} to={_number(end)}"
        lines += [f"meas tran leak_{index} avg i(VDD) {span}", f"meas tran q_{index} avg v(q) {span}",
                  f"meas tran c_{index} avg v(clk) {span}", f"meas tran d_{index} avg v(d) {span}"]
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def run_leakage(flop: Flop, corner: str) -> dict:
    vdd = spice.corner(corner).vdd
    values = spice.run(leakage_deck(flop, vdd), folder=_folder(flop, corner, "leakage"), corner=corner)
    states = []
    for index, (clk, d, q) in enumerate(LEAK_STATES):
        seen = tuple(int(values[f"{name}_{index}"] > vdd / 2) for name in ("c", "d", "q"))
        if seen != (clk, d, q):
            raise CharacteriseError(f"{flop.name} {corner}: leakage state {index} is "
                                    f"CLK D Q = {seen}, expected {(clk, d, q)}")
        states.append({"when": (clk, d, q), "power": -values[f"leak_{index}"] * vdd * 1e12})
    return {"states": states}


# whole cell

def searches(flop: Flop) -> list[Search]:
    found = []
    for kind in ("setup", "hold"):
        for edge in ("rise", "fall"):
            captured = Search(kind, edge, 0).captured
            starts = (1 - captured, captured) if flop.both_states else (1 - captured,)
            found += [Search(kind, edge, start) for start in starts]
    return found


def _task(task):
    kind, flop, corner, arg = task
    if kind == "delay":
        return task, run_delay(flop, corner, arg)
    if kind == "search":
        return task, run_search(flop, corner, arg)
    if kind == "mpw":
        return task, run_mpw(flop, corner, *arg)
    return task, run_leakage(flop, corner)


def tasks(flop: Flop, corner: str) -> list[tuple]:
    # the long sessions first, so the pool ends together
    found = [("search", flop, corner, search) for search in searches(flop)]
    found += [("delay", flop, corner, slew) for slew in reversed(SLEWS)]
    found += [("mpw", flop, corner, (high, captured)) for high in (True, False) for captured in (0, 1)]
    found.append(("leakage", flop, corner, None))
    return found


def assemble(flop: Flop, corner: str, results: dict) -> dict:
    spec = spice.corner(corner)
    delays = [results[("delay", slew)] for slew in SLEWS]
    table = {name: [row[name] for row in delays]
             for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                          "rise_power", "fall_power")}
    figure = {"cell": flop.name, "corner": corner, "vdd": spec.vdd, "temp": spec.temp,
              "slews": list(SLEWS), "loads": list(LOADS), "constraint_slews": list(CONSTRAINT_SLEWS),
              "delay": table}
    first = delays[0]
    figure["capacitance"] = {
        "D": {"rise": first["data_rise_capacitance"], "fall": first["data_fall_capacitance"]},
        "CLK": {"rise": first["clock_rise_capacitance"], "fall": first["clock_fall_capacitance"]}}
    figure["clock_power"] = {"rise": [row["clock_rise_power"] for row in delays],
                             "fall": [row["clock_fall_power"] for row in delays]}
    # D moves with a sharp edge in every delay run, so its energy is one figure
    figure["data_power"] = {"rise": first["data_rise_power"], "fall": first["data_fall_power"]}

    # each constraint is the worst over the earlier Q states searched
    for search in searches(flop):
        key = f"{search.kind}_{search.edge}"
        table = results[("search", search)]["table"]
        figure.setdefault("states", {})[f"{key}_q{search.start}"] = table
        if key in figure:
            table = [[max(a, b) for a, b in zip(row, other)] for row, other in zip(table, figure[key])]
        figure[key] = table
    # each width is the worse of the two captured values
    figure["min_pulse_width"] = {
        name: [max(a, b) for a, b in zip(results[("mpw", (high, 0))]["table"],
                                          results[("mpw", (high, 1))]["table"])]
        for name, high in (("high", True), ("low", False))}
    figure["leakage"] = results[("leakage", None)]["states"]
    return figure


def characterise(flops: list[Flop], corners: list[str], jobs: int) -> dict:
    work = [task for flop in flops for corner in corners for task in tasks(flop, corner)]
    done = {}
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        for task, result in pool.map(_task, work):
            kind, flop, corner, arg = task
            done.setdefault((flop.name, corner), {})[(kind, arg)] = result
    return {(flop.name, corner): assemble(flop, corner, done[(flop.name, corner)])
            for flop in flops for corner in corners}


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="cusp.characterise.flop")
    parser.add_argument("cells", nargs="+", help="CELL, read from EXTRACTED/CELL.spice")
    parser.add_argument("--extracted", type=Path, default=ROOT / "build" / "extracted")
    parser.add_argument("--corner", nargs="+", default=["tt", "ss", "ff"])
    parser.add_argument("--both-states", nargs="*", default=[],
                        help="cells whose searches start from both earlier Q states")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "char")
    args = parser.parse_args(argv)

    flops = []
    try:
        for name in args.cells:
            path = args.extracted / f"{name}.spice"
            check_netlist(path, name)
            flops.append(Flop(name, path, name in args.both_states))
        for corner in args.corner:
            spice.corner(corner)
        figures = characterise(flops, args.corner, args.jobs)
    except (NetlistError, ValueError, spice.SpiceError, CharacteriseError) as error:
        print(f"characterise: error: {error}", file=sys.stderr)
        return 2

    for (name, corner), figure in figures.items():
        write_atomic(args.out / name / f"{corner}.json", json.dumps(figure, indent=1))
        print(f"{name} {corner}: written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
