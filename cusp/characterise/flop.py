"""Timing, power and constraint figures of a positive-edge flip-flop, for Liberty."""

from __future__ import annotations

import argparse
import json
import os
import sys
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from cusp import spice
from cusp.characterise.pulse import NetlistError, device_nodes, is_element, is_mos, pwl, read_cell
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
# 10%; 15 ps elsewhere, where it moved delays and slews by less than 1%.
STEP = 5e-12
STEP_LARGE = 15e-12
STEP_LOAD = 0.02
# Searches close their bracket at SEARCH_STEP and then judge the answer again
# at FINE_STEP, because setups found at 15 ps were up to 6 ps optimistic at tt
# and holds up to 56 ps at ff. At 10 ps the corrections at ff were at most
# 13 ps, and a table cost less than at 15 or 5 ps.
SEARCH_STEP = 10e-12
FINE_STEP = 2e-12

# delay runs: D slew in ns, phase lengths in s and s per pF of load
DATA_SLEW = 0.0186
# The high phase grows with the load. A 7 ns cap left Q at 0.3 pF short of its
# rail, and the rise energy there read up to 9% low against a 12 ns phase.
HIGH_TIME = 1.0e-9
LOAD_TIME = 35e-9
HIGH_LIMIT = 12.0e-9
LOW_TIME = 1.5e-9
# D moves this long before the clock ramp, once the clock's fall has died down
DATA_LEAD = 0.35e-9
# the high phase at each corner, as a share of the slow corner's
PACE = {"tt": 0.65, "ss": 1.0, "ff": 0.5}

# constraint searches
CONSTRAINT_LOAD = 0.001
PUSH_OUT = 0.05
RAIL_BAND = 0.10
SETTLED = 0.02
RESOLUTION = 1e-12
# the coarse bracket only places the fine trials, so it closes sooner
COARSE_RESOLUTION = 3e-12
# a trial this far inside a bracket closes it when it lands on the far side
CLOSE = 0.95 * COARSE_RESOLUTION
# first outward step from a prediction
WINDOW = 3e-12
EDGE_WINDOW = 40e-12
SEARCH_TRIES = 30
FINE_TRIES = 16
# The first fine trial goes this far above the coarse answer at most, by the
# largest correction seen so far in the table, so most points need one trial.
GUARD_LIMIT = 4e-12
# Coarse trials above each answer, where a slow D edge can make the criteria
# pass, fail and pass again within tens of ps; a failure there moves the answer up.
PROBES = (15e-12, 40e-12)
PROBE_SLEW = 0.5
PROBE_ROUNDS = 4
# With Q already at the new D and D ramping over 3 ns, cusp_cgpff_1 at ss still
# held Q with D crossing 1 ns after the clock, so setup reaches further back.
SEARCH_RANGE = {"setup": (-3.0e-9, 3.0e-9), "hold": (-1.0e-9, 3.0e-9)}
# D this long before the clock edge counts as settled
REFERENCE_LEAD = 1.0e-9
# a margin is the log of a limit over a deviation, floored at this share of the limit
METRIC_FLOOR = 1e-3

# an edge that sets the flip-flop's state before the measured one
INIT_RISE = 0.1e-9
INIT_WIDTH = 0.8e-9
INIT_EDGE = 20e-12
INIT_END = INIT_RISE + INIT_WIDTH + 2 * INIT_EDGE
# A starting state is read this long after the init edges. The window delay of
# cusp_cgpff_1 at ss was still mid-swing 0.2 ns after the clock fell, so its
# first search edge found the window shut and no pulse fired.
QUIET = LOW_TIME
SETTLE = 1.0e-9
# Where Q must hold, it is watched for longer: at ss a D change 250 ps after the
# edge made cusp_cgpff_1 fire a full pulse late and flip Q 1.2 ns after D moved.
SETTLE_HELD = 2.5e-9
# runs that start from a stored state begin this long before their first edge
LEAD = 20e-12
# In the clock-gated cell the K pull-down's inner nodes float from one edge to
# the next, charged by K on each gated edge, and a late D must discharge them
# with K. They creep up for thousands of gated edges, and the setup after 1000
# lay within 2 ps of that after 10,000 at tt and ff. Its setup searches where Q
# switches start after a firing edge and after 1, 3 and 1000 gated edges that
# follow it, each phase 2 ns, and one run at HISTORY_STEP gives them all.
HISTORIES = (0, 1, 3, 1000)
HISTORY_PHASE = 2.0e-9
HISTORY_STEP = 20e-12
# longest alter line of PWL points we let through: points of 5,290 characters
# worked, while 10,690 left the source at 0 V without a message
ALTER_LIMIT = 5000
_GATED = [str(count) for count in HISTORIES if count]
HISTORIES_HELP = ("cells whose setup searches where Q switches start after a firing edge and after "
                  f"{', '.join(_GATED[:-1])} and {_GATED[-1]} gated edges")


class CharacteriseError(RuntimeError):
    pass


PINS = ("CLK", "D", "Q", "VDD", "VSS")
SUPPLIES = ("VDD", "VSS")
# deck node of an output the testbench leaves open
OPEN = "open_"


@dataclass
class Flop:
    """The extracted netlist of one flip-flop with pins CLK, D, Q, VDD and VSS.

    Any other input is tied to a supply (`ties`, supply by port name) and any
    other output is left open, as check_netlist sets out.
    """

    name: str
    netlist: Path
    # searches start from both earlier Q states, D equal to Q included
    both_states: bool = False
    ties: dict[str, str] = field(default_factory=dict)
    # setup searches where Q switches start after these counts of gated edges
    histories: tuple[int, ...] = ()

    def instance(self) -> str:
        return " ".join(["X1", *check_netlist(self.netlist, self.name, self.ties), self.name])

    def include(self) -> str:
        return f".include {self.netlist.resolve()}"

    def nodes(self) -> list[str]:
        """Q, any open output and the cell's inner nodes, as ngspice names them."""
        cell = read_cell(self.netlist, self.name, inner=(), other_ports=True)
        ports = {port.lower() for port in cell.ports}
        opened = [node for node in check_netlist(self.netlist, self.name, self.ties) if node.startswith(OPEN)]
        # ground is global, not a node of the cell; Magic ties floating poly to it
        return ["q", *opened] + [f"x1.{net}" for net in sorted(cell.nets() - ports - {"0", "gnd"})]


def check_netlist(path: Path, name: str, ties: dict[str, str] | None = None) -> list[str]:
    """The deck node of each port of subcircuit `name`, in the subcircuit's port order.

    CLK, D, Q, VDD and VSS take the nodes of those names. A port that is a
    transistor's drain or source, or a source's output, is an output and is left
    open. Every other port is an input and must be tied to VDD or VSS.
    """
    cell = read_cell(path, name, inner=(), other_ports=True)
    ports = [port.upper() for port in cell.ports]
    tied = {port.upper(): supply.upper() for port, supply in (ties or {}).items()}
    for port, supply in tied.items():
        if port not in ports:
            raise NetlistError(f"{path}: {name} has no port {port} to tie (ports {' '.join(cell.ports)})")
        if port in PINS:
            raise NetlistError(f"{name}: {port} is driven by the testbench and cannot be tied")
        if supply not in SUPPLIES:
            raise NetlistError(f"{name}: {port} tied to {supply}, but a port can only be tied to VDD or VSS")

    # outputs
    driven = set()
    for line in cell.body:
        if not is_element(line):
            continue
        nodes, _ = device_nodes(line)
        if is_mos(line):
            driven.update(nodes[0::2])
        elif line.strip()[0].lower() in "bvieghf":
            driven.update(nodes[:2])
    driven = {node.upper() for node in driven}

    found = []
    for port, given in zip(ports, cell.ports):
        if port in PINS:
            found.append(port)
        elif port in tied:
            if port in driven:
                raise NetlistError(f"{name}: {given} is an output and cannot be tied")
            found.append(tied[port])
        elif port in driven:
            found.append(OPEN + port.lower())
        else:
            raise NetlistError(f"{path}: input {given} of {name} is not tied "
                               f"(--tie {name}:{given}=VDD or --tie {name}:{given}=VSS)")
    return found


def ramp(slew_ns: float) -> float:
    """Full 0-100% time of a straight ramp with this 20-80% slew, in s."""
    return slew_ns * 1e-9 / RAMP


def step_for(load_pf: float) -> float:
    return STEP if load_pf < STEP_LOAD else STEP_LARGE


def supplies(vdd: float) -> list[str]:
    return [f"VDD VDD 0 {vdd:g}", "VSS VSS 0 0"]


def _number(value: float) -> str:
    return f"{value:.10g}"


def _points(points) -> str:
    return " ".join(f"{_number(t)} {v:.10g}" for t, v in points)


# starting states

@dataclass(frozen=True)
class Pulses:
    """Equal clock pulses from `first`, with ramps of `edge`, a high phase and a period.

    Long clock histories run from a PULSE source, as their PWL points would
    pass ALTER_LIMIT.
    """

    first: float
    edge: float
    high: float
    period: float

    def fallen(self, index: int) -> float:
        """End of the falling ramp of pulse `index`, counted from 0."""
        return self.first + index * self.period + 2 * self.edge + self.high

    def source(self, vdd: float) -> str:
        times = " ".join(_number(t) for t in (self.first, self.edge, self.edge, self.high, self.period))
        return f"VCLK CLK 0 PULSE(0 {vdd:g} {times})"


@dataclass(frozen=True)
class Start:
    """CLK and D up to `at`, where a later run takes over the node voltages.

    CLK is PWL points or Pulses, D PWL points. The later run begins at t = 0 in
    that state, through `.ic`, so it does not simulate again the edges that set
    it. The kit's PSP models keep no state but node voltages, and a search trial
    started this way gave the same CLK to Q as one that ran the edges, within
    0.01 ps.
    """

    clock: tuple | Pulses
    data: tuple
    at: float
    step: float


def _init_pulse(vdd: float) -> tuple:
    """The init pulse that sets Q, as PWL points."""
    return ((0.0, 0.0), (INIT_RISE, 0.0), (INIT_RISE + INIT_EDGE, vdd),
            (INIT_RISE + INIT_WIDTH, vdd), (INIT_RISE + INIT_WIDTH + INIT_EDGE, 0.0))


def starts_deck(flop: Flop, vdd: float, starts: list[Start]) -> str:
    lines = [f"* {flop.name} starting states", flop.include(), *supplies(vdd),
             "VCLK CLK 0 PWL(0 0 1 0)", "VD D 0 PWL(0 0 1 0)",
             flop.instance(), f"CL Q 0 {CONSTRAINT_LOAD}p", ".control"]
    for index, start in enumerate(starts):
        lines += snapshot(index, start.clock, start.data, start.at, start.step, flop.nodes())
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def history_deck(flop: Flop, vdd: float, starts: list[Start]) -> str:
    """One run of the pulses and D that `starts` share, read at each start's time."""
    first = starts[0]
    lines = [f"* {flop.name} clock history", flop.include(), *supplies(vdd),
             *history_sources(first.clock, first.data, vdd),
             flop.instance(), f"CL Q 0 {CONSTRAINT_LOAD}p", ".control",
             *history_control([start.at for start in starts], first.step, flop.nodes()), ".endc"]
    return "\n".join(lines) + "\n"


def history_sources(pulses: Pulses, data, vdd: float) -> list[str]:
    return [pulses.source(vdd), f"VD D 0 PWL({_points(data)})"]


def history_control(times: list[float], step: float, nodes: list[str]) -> list[str]:
    """Control lines that run to the last of `times` and read every node at each, as snapshot `index`."""
    lines = [f"tran {_number(step)} {_number(max(times) + 2 * step)} 0 {_number(step)}"]
    for index, at in enumerate(times):
        lines += [f"meas tran n{index}_{number} find v({node}) at={_number(at)}"
                  for number, node in enumerate(nodes)]
    return lines


def history_steps(times: list[float], step: float) -> int:
    """A time-point limit for a history run, with room for the ramps' breakpoints."""
    return max(spice.MAX_STEPS, int(2 * max(times) / step))


def snapshot(index: int, clock, data, at: float, step: float, nodes: list[str]) -> list[str]:
    """Control lines that run CLK and D as PWL points and read every node at `at`."""
    alters = [f"alter @vclk[pwl] = [ {_points(clock)} ]", f"alter @vd[pwl] = [ {_points(data)} ]"]
    if max(len(line) for line in alters) > ALTER_LIMIT:
        raise CharacteriseError(f"a PWL of {len(clock)} clock points is too long for alter; "
                                "give a long clock history as Pulses")
    # find needs a point past `at`
    lines = [*alters, f"tran {_number(step)} {_number(at + 2 * step)} 0 {_number(step)}"]
    return lines + [f"meas tran n{index}_{number} find v({node}) at={_number(at)}"
                    for number, node in enumerate(nodes)]


def ic_line(values: dict, index: int, nodes: list[str]) -> str:
    """The `.ic` line of snapshot `index`; a missing voltage raises KeyError with its node."""
    voltages = []
    for number, node in enumerate(nodes):
        name = f"n{index}_{number}"
        if name not in values:
            raise KeyError(node)
        voltages.append(f"v({node})={values[name]:.7g}")
    return ".ic " + " ".join(voltages)


def start_groups(starts: dict) -> list[dict]:
    """Starts that share one run: the PWL ones together, and those of each pulse train and D."""
    groups: dict = {}
    for key, start in starts.items():
        share = None if not isinstance(start.clock, Pulses) else (start.clock, start.data, start.step)
        groups.setdefault(share, {})[key] = start
    return list(groups.values())


def pulsed(group: dict) -> bool:
    return isinstance(next(iter(group.values())).clock, Pulses)


def run_starts(flop: Flop, corner: str, starts: dict) -> dict:
    """An `.ic` line for each start, one session for each group of start_groups."""
    vdd = spice.corner(corner).vdd
    found = {}
    for group in start_groups(starts):
        keys = list(group)
        chosen = [group[key] for key in keys]
        if pulsed(group):
            times = [start.at for start in chosen]
            name = f"history_{_tag(keys[0])}"
            values = spice.run(history_deck(flop, vdd, chosen), folder=_folder(flop, corner, name),
                               corner=corner, max_steps=history_steps(times, chosen[0].step))
        else:
            values = spice.run(starts_deck(flop, vdd, chosen), folder=_folder(flop, corner, "starts"), corner=corner)
        for index, key in enumerate(keys):
            try:
                found[key] = ic_line(values, index, flop.nodes())
            except KeyError as missing:
                raise CharacteriseError(f"{flop.name} {corner}: no starting voltage for {missing.args[0]}") from None
    return found


def _run_starts(flop: Flop, corner: str, starts: dict) -> dict:
    # looked up when the worker runs, so a test's stand-in reaches it
    return run_starts(flop, corner, starts)


def start_all(pool, wanted: dict):
    """Run the start groups of every (flop, corner, starts) in `wanted` on `pool`, the long
    histories first, and yield each key with its `.ic` lines once all its groups are in."""
    owners = {}
    left = {}
    for key, (flop, corner, starts) in wanted.items():
        groups = start_groups(starts)
        left[key] = [len(groups), {}]
        for group in sorted(groups, key=lambda group: not pulsed(group)):
            owners[pool.submit(_run_starts, flop, corner, group)] = key
    for future in as_completed(owners):
        key = owners[future]
        left[key][0] -= 1
        left[key][1].update(future.result())
        if left[key][0] == 0:
            yield key, left[key][1]


def _tag(key) -> str:
    """A short folder name for a start's key."""
    search = key[-1] if isinstance(key, tuple) else key
    return search.name if isinstance(search, Search) else str(search)


# delay, slew, energy and capacitance

def delay_start(vdd: float) -> Start:
    """CLK, D and Q at 0, the init pulse's fall LOW_TIME before the first measured ramp.

    Q sits at 0, so the load of the starting run does not matter.
    """
    at = INIT_END - INIT_EDGE + LOW_TIME - DATA_LEAD - ramp(DATA_SLEW) / 2 - LEAD
    return Start(_init_pulse(vdd), ((0.0, 0.0),), at, STEP)


@dataclass
class EdgePlan:
    """Three rising edges from the state CLK = D = Q = 0.

    D rises before edge 0 and falls before edge 1, so Q rises at edge 0 and
    falls at edge 1; edge 2, with D at 0, gives the clock's own energy. The high
    phase leaves Q time to settle on this load. The clock falls sharply except
    at edge 2, whose fall energy is measured, and D changes with a sharp edge
    late in the low phase.
    """

    slew: float
    load: float
    pace: float = 1.0

    @property
    def ramp(self) -> float:
        return ramp(self.slew)

    @property
    def high(self) -> float:
        """From the end of a rising ramp to the start of the fall."""
        return self.pace * min(HIGH_TIME + LOAD_TIME * self.load, HIGH_LIMIT)

    def start(self, index: int) -> float:
        """Start of rising ramp `index`."""
        first = LEAD + ramp(DATA_SLEW) / 2 + DATA_LEAD
        return first + index * (self.ramp + self.high + ramp(DATA_SLEW) + LOW_TIME)

    def fall(self, index: int) -> float:
        """Start of falling ramp `index`."""
        return self.start(index) + self.ramp + self.high

    def data(self, index: int) -> float:
        """Start of the D edge before rising ramp `index`."""
        return self.start(index) - DATA_LEAD - ramp(DATA_SLEW) / 2

    def tail(self) -> float:
        """End of the window of the clock's fall energy."""
        return self.fall(2) + self.ramp + LOW_TIME / 2

    def stop(self, edges: int) -> float:
        """End of a run of `edges` edges, a step past its last measure."""
        return (self.tail() if edges == 3 else self.fall(edges - 1)) + STEP_LARGE


def _clock(plan: EdgePlan, vdd: float, edges: int) -> tuple:
    sharp = ramp(DATA_SLEW)
    points = [(0.0, 0.0)]
    for index in range(edges):
        fall = plan.ramp if index == 2 else sharp
        points += [(plan.start(index), 0.0), (plan.start(index) + plan.ramp, vdd),
                   (plan.fall(index), vdd), (plan.fall(index) + fall, 0.0)]
    return tuple(points)


def _data(plan: EdgePlan, vdd: float) -> tuple:
    sharp = ramp(DATA_SLEW)
    return ((0.0, 0.0), (plan.data(0), 0.0), (plan.data(0) + sharp, vdd),
            (plan.data(1), vdd), (plan.data(1) + sharp, 0.0))


def delay_deck(flop: Flop, vdd: float, slew: float, loads: tuple[float, ...], start: str,
               pace: float = 1.0) -> str:
    """One session for one input slew: a transient for each load, each from the state `start`.

    The first run also clocks once with Q held, for the clock's own energy, and
    gives the input charge and energy of D.
    """
    mid, low, high = vdd / 2, vdd * LOW, vdd * HIGH
    lines = [f"* {flop.name} delay, slew {slew} ns", flop.include(), *supplies(vdd)]
    first = EdgePlan(slew, loads[0], pace)
    lines += [f"VCLK CLK 0 {pwl(_clock(first, vdd, 3))}", f"VD D 0 {pwl(_data(first, vdd))}",
              flop.instance(), f"CL Q 0 {loads[0]}p", start,
              *_integrators({"VDD": "qdd", "VD": "qd", "VCLK": "qclk"}), ".control"]
    for index, load in enumerate(loads):
        tag = f"_{index}"
        plan = EdgePlan(slew, load, pace)
        edges = 3 if index == 0 else 2
        step = step_for(load)
        stop = plan.stop(edges)
        s0, s1, f0, f1 = plan.start(0), plan.start(1), plan.fall(0), plan.fall(1)
        lines += [f"alter CL = {load}p",
                  f"alter @vclk[pwl] = [ {_points(_clock(plan, vdd, edges))} ]",
                  f"alter @vd[pwl] = [ {_points(_data(plan, vdd))} ]",
                  f"tran {_number(step)} {_number(stop)} 0 {_number(step)}"]
        lines += [
            f"meas tran dr{tag} trig v(clk) val={mid:g} rise=1 td={_number(s0)} "
            f"targ v(q) val={mid:g} rise=1 td={_number(s0)}",
            f"meas tran df{tag} trig v(clk) val={mid:g} rise=1 td={_number(s1)} "
            f"targ v(q) val={mid:g} fall=1 td={_number(s1)}",
            f"meas tran sr{tag} trig v(q) val={low:g} rise=1 td={_number(s0)} "
            f"targ v(q) val={high:g} rise=1 td={_number(s0)}",
            f"meas tran sf{tag} trig v(q) val={high:g} fall=1 td={_number(s1)} "
            f"targ v(q) val={low:g} fall=1 td={_number(s1)}",
            # Q settled when each energy window closes
            f"meas tran qa{tag} find v(q) at={_number(f0)}",
            f"meas tran qb{tag} find v(q) at={_number(f1)}",
            # supply charge of the Q rise and the Q fall
            *_charge("er" + tag, "qdd", s0, f0),
            *_charge("ef" + tag, "qdd", s1, f1),
        ]
        if index == 0:
            s2, f2, d0, d1 = plan.start(2), plan.fall(2), plan.data(0), plan.data(1)
            lines += [
                f"meas tran qh max v(q) from={_number(s2)} to={_number(plan.tail())}",
                *_charge("ec", "qdd", s2, f2), *_charge("en", "qdd", f2, plan.tail()),
                *_charge("cdr", "qd", d0, s0), *_charge("cdf", "qd", d1, s1),
                *_charge("edr", "qdd", d0, s0), *_charge("edf", "qdd", d1, s1),
                *_charge("ccr", "qclk", s2, f2), *_charge("ccf", "qclk", f2, plan.tail()),
            ]
    lines += [".endc"]
    return "\n".join(lines) + "\n"


def _integrators(sources: dict[str, str]) -> list[str]:
    """A copy of each source's current into 1 pF at its node, so v(node) is its charge in pC.

    Charges are read off these rather than with the integ measure, which put the
    first step after each breakpoint in error and moved the pin charges by up
    to 7% with the step size.
    """
    lines = []
    for source, node in sources.items():
        lines += [f"B{node} 0 {node} I = i({source})", f"C{node} {node} 0 1p"]
    return lines + [".ic " + " ".join(f"v({node})=0" for node in sources.values())]


def _charge(name: str, node: str, start: float, end: float) -> list[str]:
    """Charge into a source from `start` to `end`, in C, as `name`."""
    return [f"meas tran {name}_a find v({node}) at={_number(start)}",
            f"meas tran {name}_b find v({node}) at={_number(end)}",
            f"let {name} = ({name}_b - {name}_a) * 1p", f"echo \"{name} = $&{name}\""]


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
            raise CharacteriseError(f"Q did not settle within its high phase at slew {slew} ns, "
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
    # gated edges after a firing edge; None for the one init edge after the DC state
    history: int | None = None

    @property
    def name(self) -> str:
        tail = "" if self.history is None else f"_g{self.history}"
        return f"{self.kind}_{self.edge}_q{self.start}{tail}"

    @property
    def after(self) -> str:
        """The clock history in words, empty for the one init edge."""
        if self.history is None:
            return ""
        if self.history == 0:
            return " after a firing edge"
        return f" after {self.history} gated edge{'s' if self.history > 1 else ''}"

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
    """A ngspice expression for point (i, j) from the coarse answers already found.

    Inside the grid the plane through three neighbours; along an edge a straight
    line through the two points before, over the ramp time; next to the first
    point a copy of it.
    """
    if {(i - 1, j), (i, j - 1), (i - 1, j - 1)} <= done:
        return f"c_{i - 1}_{j} + c_{i}_{j - 1} - c_{i - 1}_{j - 1}"
    for (a, b), (c, d), slews, k in (((i - 1, j), (i - 2, j), CONSTRAINT_SLEWS, i),
                                     ((i, j - 1), (i, j - 2), CONSTRAINT_SLEWS, j)):
        if {(a, b), (c, d)} <= done:
            scale = (slews[k] - slews[k - 1]) / (slews[k - 1] - slews[k - 2])
            return f"c_{a}_{b} + (c_{a}_{b} - c_{c}_{d}) * {scale:.6g}"
    if (i - 1, j) in done:
        return f"c_{i - 1}_{j}"
    if (i, j - 1) in done:
        return f"c_{i}_{j - 1}"
    return None


def _levels(search: Search, vdd: float) -> tuple[float, float, float]:
    """D before the init edge, before the measured D edge, and after it."""
    if search.kind == "setup":
        return search.start * vdd, (1 - search.captured) * vdd, search.captured * vdd
    return search.start * vdd, search.captured * vdd, (1 - search.captured) * vdd


def search_start(search: Search, vdd: float) -> Start:
    """Q set to its earlier state, D at its level before the measured edge."""
    if search.history is not None:
        return history_start(search, vdd)
    start, before, _ = _levels(search, vdd)
    data = ((0.0, start), (INIT_END, start), (INIT_END + INIT_EDGE, before))
    return Start(_init_pulse(vdd), data, INIT_END + QUIET - LEAD, SEARCH_STEP)


def history_start(search: Search, vdd: float) -> Start:
    """Q set to the other value, flipped back by a firing edge, then `history` gated edges.

    D equals Q on the gated edges, so no pulse fires and K shares its charge
    with the nodes of its pull-down. The starts of every history from one
    earlier Q share their pulses and D, so one run gives them all.
    """
    start = search.start * vdd
    pulses = Pulses(INIT_RISE, INIT_EDGE, HISTORY_PHASE, 2 * INIT_EDGE + 2 * HISTORY_PHASE)
    change = pulses.fallen(0) + HISTORY_PHASE / 2
    data = ((0.0, vdd - start), (change, vdd - start), (change + INIT_EDGE, start))
    return Start(pulses, data, pulses.fallen(1 + search.history) + QUIET - LEAD, HISTORY_STEP)


def _metric(parts: list[tuple[str, str, str]]) -> list[str]:
    """The margin m, the least of ln(limit / deviation) over the criteria.

    It is positive where every deviation is within its limit, and only places
    the next trial; pass and fail come from ok alone.
    """
    lines = []
    for index, (deviation, limit, valid) in enumerate(parts):
        lines += [f"let dev = {deviation}", f"let span = {limit}",
                  f"if dev lt span * {METRIC_FLOOR:g}", f"let dev = span * {METRIC_FLOOR:g}", "end",
                  "let mk = ln(span / dev)"]
        if index == 0:
            lines += ["let m = mk", f"let mv = {valid}"]
        else:
            lines += ["if mk lt m", "let m = mk", "end", f"let mv = mv and ({valid})"]
    return lines + ["let mv = mv and (ok eq (m ge 0))"]


def _trial(search: Search, vdd: float, limit: bool, still: bool = False) -> list[str]:
    """Run the cell with the D edge at x, at the step tstep, and set ok to 1 where Q ends as it must.

    The clock edge moves with x, so each run is only as long as its own D edge
    needs. With `still`, D keeps its level, for CLK to Q with D held. The
    sources are changed with alter, which needs no reset.
    """
    band = RAIL_BAND * vdd
    _, before, after = _levels(search, vdd)
    sign = "-" if search.kind == "setup" else "+"
    settle = SETTLE_HELD if search.start == search.captured else SETTLE
    if still:
        lines = [f"let te_v = {_number(LEAD)} + rc_v / 2",
                 f"let tstop = te_v + rc_v / 2 + {_number(settle)}",
                 f"alter @vd[pwl] = [ 0 {before:g} 1 {before:g} ]"]
    else:
        lines = [f"let te_v = {_number(LEAD)} + rc_v / 2",
                 f"let shift = {_number(LEAD)} + rd_v / 2 {'+' if sign == '-' else '-'} x - te_v",
                 "if shift gt 0", "let te_v = te_v + shift", "end",
                 f"let dc = te_v {sign} x",
                 f"let tstop = te_v + rc_v / 2 + {_number(settle)}",
                 f"if dc + rd_v / 2 + {_number(settle)} gt tstop",
                 f"let tstop = dc + rd_v / 2 + {_number(settle)}", "end",
                 "let d1 = dc - rd_v / 2", "let d2 = dc + rd_v / 2",
                 f"alter @vd[pwl] = [ 0 {before:g} $&d1 {before:g} $&d2 {after:g} ]"]
    lines += ["let begin = te_v - rc_v / 2",
              "let c1 = te_v - rc_v / 2", "let c2 = te_v + rc_v / 2",
              f"alter @vclk[pwl] = [ 0 0 $&c1 0 $&c2 {vdd:g} ]",
              "tran $&tstep $&tstop 0 $&tstep",
              # the starting state must have Q at its earlier value
              "meas tran qs find v(q) at=$&begin",
              f"if abs(qs - {search.start * vdd:g}) gt {band:g}", "let bad = bad + 1", "end"]
    if search.start == search.captured:
        # Q never moves: it stays in the band of its rail
        lines += ["meas tran qmax max v(q) from=$&begin to=$&tstop",
                  "meas tran qmin min v(q) from=$&begin to=$&tstop"]
        held = f"qmin ge {vdd - band:g}" if search.captured else f"qmax le {band:g}"
        deviation = f"{vdd:g} - qmin" if search.captured else "qmax"
        return lines + [f"let ok = {held}", *_metric([(deviation, f"{band:g}", "1")])]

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
    stays = (f"{vdd:g} - qx" if search.captured else "qx", f"{band:g}", "tb lt tstop")
    if limit:
        return lines + [f"let ok = ({held}) and (tq - te_v le lim)",
                        *_metric([("tq - te_v - ref", "lim - ref", "tq lt tstop"), stays])]
    return lines + [f"let ok = {held}", *_metric([stays])]


def _point(search: Search, vdd: float, timed: bool, guess: str, window: float,
           probes: tuple[float, ...] = ()) -> list[str]:
    """Close a pass/fail bracket round one grid point to COARSE_RESOLUTION, at SEARCH_STEP.

    hi passes and lo fails. Until both are known the search steps out from the
    guess, by the margin over its slope at the bracket before or by doubling
    steps. Then each trial goes where the margin, drawn as a line between lo and
    hi, crosses zero (regula falsi, with the Illinois halving), or to the middle
    where that has not halved the bracket over two trials or an end has no
    margin. A crossing within CLOSE of an end moves the trial CLOSE inside it,
    so that one trial can close the bracket.

    Once closed, trials at each of `probes` above hi look for a failure there.
    The first one found becomes lo, and the search steps out upwards again.
    """
    low, high = SEARCH_RANGE[search.kind]
    restart = ["let go = 1", "let side = -1", "let step = 0", "let fresh = 1", "let w1 = 1", "let w2 = 1"]
    lines = ["let n = 0", *restart, "let hl = 0", "let hh = 0", "let vl = 0", "let vh = 0",
             f"let x = {guess}",
             f"if x gt {_number(high)}", f"let x = {_number(high)}", "end",
             f"if x lt {_number(low)}", f"let x = {_number(low)}", "end"]
    bracket = [f"if hi - lo le {_number(COARSE_RESOLUTION)}", "let go = 0", "else",
               "if vl and vh and fresh",
               "let slope = (mh - ml) / (hi - lo)", "let sv = 1", "let fresh = 0", "end",
               "let r = (lo + hi) / 2",
               "if vl and vh and (hi - lo le w2 / 2)", "let r = lo + (hi - lo) * ml / (ml - mh)", "end",
               "let w2 = w1", "let w1 = hi - lo",
               "let x = r",
               f"if hi - r lt {_number(CLOSE)}", f"let x = hi - {_number(CLOSE)}", "end",
               f"if r - lo lt {_number(CLOSE)}", f"let x = lo + {_number(CLOSE)}", "end",
               "end"]
    outward = ["let reach = 0",
               "if mv and sv", "let reach = abs(m) / slope * 1.2 + 0.5p", "end",
               "if step eq 0", f"let step = {_number(window)}", "else", "let step = 2 * step", "end",
               # a flat margin gives a long reach, so it is held to four steps
               "if reach gt 4 * step", "let reach = 4 * step", "end",
               "if reach gt step", "let step = reach", "end",
               "let xo = x",
               "if hl", "let x = x + step", "else", "let x = x - step", "end",
               f"if x gt {_number(high)}", f"let x = {_number(high)}", "end",
               f"if x lt {_number(low)}", f"let x = {_number(low)}", "end",
               # a range end that was tried already
               "if x eq xo", "let go = 0", "let bad = bad + 1", "end"]
    search_loop = ["let n0 = n", "while go", *_trial(search, vdd, timed),
                   "if ok",
                   "if (side eq 1) and vl", "let ml = ml / 2", "end",
                   "let hi = x", "let mh = m", "let vh = mv", "let hh = 1", "let side = 1",
                   "else",
                   "if (side eq 0) and vh", "let mh = mh / 2", "end",
                   "let lo = x", "let ml = m", "let vl = mv", "let hl = 1", "let side = 0",
                   "end",
                   "let n = n + 1",
                   "if hl and hh", *bracket, "else", *outward, "end",
                   f"if go and (n - n0 ge {SEARCH_TRIES})", "let go = 0", "let bad = bad + 1", "end",
                   "end"]
    checks = []
    for offset in probes:
        checks += ["if again eq 0", f"let x = hi + {_number(offset)}",
                   f"if x lt {_number(high)}", *_trial(search, vdd, timed), "let n = n + 1",
                   "if ok eq 0",
                   # step out upwards from the failure
                   "let again = 1", "let lo = x", "let ml = m", "let vl = mv", "let hh = 0",
                   *restart, f"let x = lo + {_number(window)}",
                   "end", "end", "end"]
    lines += ["let rounds = 0", "let again = 1",
              "while again", *search_loop, "let again = 0", *checks,
              "let rounds = rounds + 1",
              f"if again and (rounds ge {PROBE_ROUNDS})", "let again = 0", "let bad = bad + 1", "end",
              "end",
              f"if (hi ge {_number(high)}) or (hi le {_number(low)})", "let bad = bad + 1", "end"]
    return lines


def _confirm(search: Search, vdd: float, timed: bool) -> list[str]:
    """Judge the coarse answer hi again at FINE_STEP, and move it up until it passes there.

    The first trial goes guard above hi. A failure steps up by doubling steps
    until a trial passes, and the last failure and that pass are then closed to
    RESOLUTION, so the answer lies above every failure found.
    """
    high = SEARCH_RANGE[search.kind][1]
    swap = ["let ref = reff", "let lim = limf"] if timed else []
    back = ["let ref = refc", "let lim = limc"] if timed else []
    trial = [*_trial(search, vdd, timed), "let nf = nf + 1"]
    return [f"let tstep = {_number(FINE_STEP)}", *swap, "let nf = 0",
            "let x = hi + guard", *trial,
            "if ok", "let fh = x", "else",
            "let fl = x", f"let s = {_number(2 * RESOLUTION)}", "let go = 1",
            "while go",
            "let x = fl + s", *trial,
            "if ok", "let fh = x", "let go = 0", "else", "let fl = x", "let s = 2 * s", "end",
            f"if go and ((nf ge {FINE_TRIES}) or (x ge {_number(high)}))",
            "let go = 0", "let fh = x", "let bad = bad + 1", "end",
            "end",
            f"while (fh - fl gt {_number(RESOLUTION)}) and (nf lt {FINE_TRIES})",
            "let x = (fl + fh) / 2", *trial,
            "if ok", "let fh = x", "else", "let fl = x", "end",
            "end",
            f"if fh - fl gt {_number(RESOLUTION)}", "let bad = bad + 1", "end",
            "end",
            "let gap = fh - hi",
            "if gap gt guard", "let guard = gap", "end",
            f"if guard gt {_number(GUARD_LIMIT)}", f"let guard = {_number(GUARD_LIMIT)}", "end",
            "let hi = fh",
            f"let tstep = {_number(SEARCH_STEP)}", *back]


SEARCH_VECTORS = ("lo", "hi", "x", "xo", "n", "n0", "nf", "go", "ok", "ref", "lim", "refc", "limc",
                  "reff", "limf", "bad", "shift", "te_v", "rc_v", "rd_v", "dc", "begin", "tstop",
                  "tstep", "c1", "c2", "d1", "d2", "m", "mk", "mv", "ml", "mh", "vl", "vh", "hl", "hh",
                  "dev", "span", "side", "step", "reach", "slope", "sv", "fresh", "r", "w1", "w2",
                  "again", "rounds", "fl", "fh", "s", "gap", "guard")


def _references(search: Search, vdd: float, index: int, coarse: bool = True) -> list[str]:
    """CLK to Q with D settled, at the fine and the coarse step, for clock slew `index`.

    Setup takes D long before the edge, hold D that never moves.
    """
    lines = []
    steps = [(FINE_STEP, "reff", "limf")] + ([(SEARCH_STEP, "refc", "limc")] if coarse else [])
    for step, ref, lim in steps:
        if search.kind == "setup":
            trial = [f"let x = {_number(REFERENCE_LEAD)}", *_trial(search, vdd, False)]
        else:
            trial = _trial(search, vdd, False, still=True)
        lines += [f"let tstep = {_number(step)}", *trial,
                  "if ok eq 0", "let bad = bad + 1", "end",
                  f"let {ref} = tq - te_v", f"let {lim} = {ref} * {1 + PUSH_OUT:g}"]
    return lines + [f"let tstep = {_number(SEARCH_STEP)}", "let ref = refc", "let lim = limc",
                    f"echo \"ref_{index} = $&refc\"", f"echo \"reff_{index} = $&reff\""]


def _deck_head(flop: Flop, search: Search, vdd: float, start: str, title: str) -> list[str]:
    _, before, _ = _levels(search, vdd)
    lines = [f"* {flop.name} {search.kind} {search.edge}, Q from {search.start}{search.after}, {title}",
             flop.include(), *supplies(vdd),
             "VCLK CLK 0 PWL(0 0 1 0)", f"VD D 0 PWL(0 {before:g} 1 {before:g})",
             flop.instance(), f"CL Q 0 {CONSTRAINT_LOAD}p", start, ".control"]
    # vectors made before the first run belong to the constant plot and outlast every run
    lines += [f"let {prefix}_{i}_{j} = 0" for prefix in ("r", "c") for i, j in _grid_order()]
    lines += [f"let {name} = 0" for name in SEARCH_VECTORS]
    return lines


def _timed(search: Search) -> bool:
    """CLK to Q is bounded where Q switches; where it already equals the new D it has no edge."""
    return search.start != search.captured


def search_deck(flop: Flop, search: Search, vdd: float, start: str) -> str:
    """One session that searches every grid point of one constraint, each warm-started from its neighbours."""
    timed = _timed(search)
    lines = _deck_head(flop, search, vdd, start, "search")

    done = set()
    for i, j in _grid_order():
        clock_slew, data_slew = CONSTRAINT_SLEWS[j], CONSTRAINT_SLEWS[i]
        tag = f"r_{i}_{j}"
        lines += [f"* point {i} {j}",
                  f"let rc_v = {_number(ramp(clock_slew))}",
                  f"let rd_v = {_number(ramp(data_slew))}",
                  f"let tstep = {_number(SEARCH_STEP)}"]

        # CLK to Q with D settled, once for each clock slew
        if timed and i == 0:
            lines += _references(search, vdd, j)

        # the first point starts with D at the clock edge; predictions along an
        # edge of the grid are coarse, so their first step is wider
        guess = _prediction(i, j, done) or "0"
        probes = PROBES if data_slew >= PROBE_SLEW else ()
        lines += _point(search, vdd, timed, guess, WINDOW if i and j else EDGE_WINDOW, probes)
        lines += [f"let c_{i}_{j} = hi", *_confirm(search, vdd, timed)]
        lines += [f"let {tag} = hi", f"echo \"{tag} = $&{tag}\"",
                  f"echo \"c_{i}_{j} = $&c_{i}_{j}\"", f"echo \"n_{i}_{j} = $&n\"",
                  f"echo \"nf_{i}_{j} = $&nf\""]
        done.add((i, j))
    lines += ["echo \"bad = $&bad\"", ".endc"]
    return "\n".join(lines) + "\n"


def judge_deck(flop: Flop, search: Search, vdd: float, start: str, table: list[list[float]]) -> str:
    """One session that runs one trial at FINE_STEP at each entry of a constraint table, in ns.

    ok_I_J is 1 where the entry passes.
    """
    timed = _timed(search)
    lines = _deck_head(flop, search, vdd, start, "judged")
    for i, j in _grid_order():
        lines += [f"* point {i} {j}",
                  f"let rc_v = {_number(ramp(CONSTRAINT_SLEWS[j]))}",
                  f"let rd_v = {_number(ramp(CONSTRAINT_SLEWS[i]))}"]
        if timed and i == 0:
            lines += _references(search, vdd, j, coarse=False)
        lines += [f"let tstep = {_number(FINE_STEP)}", "let ref = reff", "let lim = limf",
                  f"let x = {_number(table[i][j] * 1e-9)}", *_trial(search, vdd, timed),
                  f"echo \"ok_{i}_{j} = $&ok\""]
    lines += ["echo \"bad = $&bad\"", ".endc"]
    return "\n".join(lines) + "\n"


def _search_values(flop: Flop, corner: str, name: str, deck: str) -> dict:
    values = spice.run(deck, folder=_folder(flop, corner, name), corner=corner, may_fail=("tq", "tb", "qx"))
    if "bad" not in values:
        raise CharacteriseError(f"{flop.name} {corner} {name}: the session did not finish")
    if values["bad"] != 0:
        raise CharacteriseError(f"{flop.name} {corner} {name}: {values['bad']:g} "
                                "searches did not close inside their range or tries")
    return values


def _table(values: dict, prefix: str, flop: Flop, corner: str, name: str, scale: float = 1.0) -> list:
    table = [[0.0] * len(CONSTRAINT_SLEWS) for _ in CONSTRAINT_SLEWS]
    for i, j in _grid_order():
        key = f"{prefix}_{i}_{j}"
        if key not in values:
            raise CharacteriseError(f"{flop.name} {corner} {name}: no result for point {i} {j}")
        table[i][j] = values[key] * scale
    return table


def run_search(flop: Flop, corner: str, search: Search, start: str | None = None) -> dict:
    vdd = spice.corner(corner).vdd
    name = search.name
    if start is None:
        start = run_starts(flop, corner, {"search": search_start(search, vdd)})["search"]
    values = _search_values(flop, corner, name, search_deck(flop, search, vdd, start))
    return {"table": _table(values, "r", flop, corner, name, 1e9),
            "coarse": _table(values, "c", flop, corner, name, 1e9),
            "trials": _table(values, "n", flop, corner, name),
            "fine_trials": _table(values, "nf", flop, corner, name)}


def run_judge(flop: Flop, corner: str, search: Search, table: list[list[float]],
              start: str | None = None) -> list[list[bool]]:
    """Whether each entry of `table` (ns) passes its criteria in one trial at FINE_STEP."""
    vdd = spice.corner(corner).vdd
    name = f"judge_{search.name}"
    if start is None:
        start = run_starts(flop, corner, {"search": search_start(search, vdd)})["search"]
    values = _search_values(flop, corner, name, judge_deck(flop, search, vdd, start, table))
    return [[value > 0.5 for value in row] for row in _table(values, "ok", flop, corner, name)]


def run_delay(flop: Flop, corner: str, slew: float, start: str | None = None) -> dict:
    vdd = spice.corner(corner).vdd
    if start is None:
        start = run_starts(flop, corner, {"delay": delay_start(vdd)})["delay"]
    deck = delay_deck(flop, vdd, slew, LOADS, start, PACE[corner])
    values = spice.run(deck, folder=_folder(flop, corner, f"delay_{slew}"), corner=corner)
    return read_delays(values, vdd, slew, LOADS)


def _folder(flop: Flop, corner: str, name: str) -> Path:
    root = ROOT / "build" / "char" / flop.name / corner
    root.mkdir(parents=True, exist_ok=True)
    return root / name


# minimum pulse width

MPW_RANGE = 3.0e-9
# first upper end tried above the floor, doubled until it passes
MPW_START = 0.3e-9
# quiet time between the D change and the measured pulse
MPW_QUIET = QUIET
# Pulses at this clock slew and above take the large step: their floor of bare
# ramps is several times the narrowest pulse, so the step cannot turn a pass.
MPW_SLOW = 0.5


def mpw_start(vdd: float, high: bool, captured: int) -> Start:
    """Q at the other value, D at `captured`, CLK low before a high pulse or high before a low one."""
    if high:
        clock = _init_pulse(vdd)
    else:
        clock = ((0.0, 0.0), (INIT_RISE, 0.0), (INIT_RISE + INIT_EDGE, vdd))
    start, end = (1 - captured) * vdd, captured * vdd
    data = ((0.0, start), (INIT_END, start), (INIT_END + INIT_EDGE, end))
    return Start(clock, data, INIT_END + MPW_QUIET - LEAD, STEP)


def mpw_deck(flop: Flop, vdd: float, high: bool, captured: int, start: str) -> str:
    """Narrowest CLK pulse, high or low, after which a rising edge still captures D over the other Q."""
    band = RAIL_BAND * vdd
    levels = (0, vdd, vdd, 0) if high else (vdd, 0, 0, vdd)
    end = captured * vdd
    sense, extreme = ("rise", "min") if captured else ("fall", "max")
    settled = vdd - band if captured else band
    held = f"qx ge {vdd - band:g}" if captured else f"qx le {band:g}"
    lines = [f"* {flop.name} minimum pulse width, {'high' if high else 'low'}, D = {captured}", flop.include(),
             *supplies(vdd), f"VCLK CLK 0 PWL(0 {levels[0]:g} 1 {levels[0]:g})", f"VD D 0 {end:g}",
             flop.instance(), f"CL Q 0 {CONSTRAINT_LOAD}p", start, ".control"]
    lines += [f"let {name} = 0" for name in ("lo", "hi", "x", "n", "ok", "bad", "floor", "tstop",
                                             "c1", "c2", "c3", "c4", "step")]
    for j, slew in enumerate(CONSTRAINT_SLEWS):
        rc = ramp(slew)
        edge = LEAD + rc
        step = STEP_LARGE if slew >= MPW_SLOW else STEP
        trial = [f"let c1 = {_number(edge - rc / 2)}", f"let c2 = {_number(edge + rc / 2)}",
                 f"let c3 = {_number(edge - rc / 2)} + x", f"let c4 = {_number(edge + rc / 2)} + x",
                 f"alter @vclk[pwl] = [ 0 {levels[0]:g} $&c1 {levels[0]:g} $&c2 {levels[1]:g} "
                 f"$&c3 {levels[2]:g} $&c4 {levels[3]:g} ]",
                 f"let tstop = {_number(edge)} + x + {_number(rc + SETTLE)}",
                 f"tran {_number(step)} $&tstop 0 {_number(step)}",
                 "let tb = 1", f"let qx = {vdd - end:g}",
                 f"meas tran tb when v(q)={settled:g} {sense}=1 from={_number(edge - rc / 2)}",
                 "let tb = tb + 1p", "if tb lt tstop",
                 f"meas tran qx {extreme} v(q) from=$&tb to=$&tstop", "end",
                 f"let ok = {held}"]
        # the floor is a pulse of bare ramps; a pass there is the answer
        lines += [f"* slew {slew}", f"let floor = {_number(rc + RESOLUTION)}",
                  "let lo = floor", "let x = lo", *trial,
                  "if ok", "let hi = lo", "else",
                  f"let step = {_number(MPW_START)}",
                  "while ok eq 0",
                  "let hi = lo + step",
                  f"if hi gt {_number(MPW_RANGE)}", f"let hi = {_number(MPW_RANGE)}", "end",
                  "let x = hi", *trial,
                  "if ok eq 0",
                  f"if hi ge {_number(MPW_RANGE)}", "let bad = bad + 1", "let ok = 1", "end",
                  "let lo = hi", "let step = 2 * step", "end",
                  "end",
                  "let n = 0",
                  f"while (hi - lo gt {_number(RESOLUTION)}) and (n lt {SEARCH_TRIES})",
                  "let x = (lo + hi) / 2", *trial,
                  "if ok", "let hi = x", "else", "let lo = x", "end",
                  "let n = n + 1", "end",
                  f"if hi - lo gt {_number(RESOLUTION)}", "let bad = bad + 1", "end",
                  "end",
                  f"echo \"w_{j} = $&hi\""]
    lines += ["echo \"bad = $&bad\"", ".endc"]
    return "\n".join(lines) + "\n"


def run_mpw(flop: Flop, corner: str, high: bool, captured: int, start: str | None = None) -> dict:
    vdd = spice.corner(corner).vdd
    name = f"mpw_{'high' if high else 'low'}_d{captured}"
    if start is None:
        start = run_starts(flop, corner, {"mpw": mpw_start(vdd, high, captured)})["mpw"]
    values = spice.run(mpw_deck(flop, vdd, high, captured, start), folder=_folder(flop, corner, name),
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

# Floating stack and replica nodes drift for tens of microseconds after an edge
# (states held for 10 us were up to 10% off), so each state is held for 1 ms and
# its supply current averaged over the last 0.2 ms; that agreed with 5 ms holds
# within 0.1% on both drawn cells.
LEAK_PHASE = 1e-3
LEAK_AVERAGE = 0.2e-3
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
            if kind == "setup" and flop.histories:
                found += [Search(kind, edge, 1 - captured, history) for history in flop.histories]
            else:
                found.append(Search(kind, edge, 1 - captured))
            # Where Q already holds the captured value, D differs from Q in the
            # low phase before the edge, so the data branch empties the stack
            # whatever the edges before.
            if flop.both_states:
                found.append(Search(kind, edge, captured))
    return found


def starts_for(flop: Flop, corner: str) -> dict:
    """Every starting state the runs of one cell and corner need, by task kind and argument."""
    vdd = spice.corner(corner).vdd
    found = {("delay", None): delay_start(vdd)}
    found.update({("search", search): search_start(search, vdd) for search in searches(flop)})
    found.update({("mpw", (high, captured)): mpw_start(vdd, high, captured)
                  for high in (True, False) for captured in (0, 1)})
    return found


def _task(task, states):
    kind, flop, corner, arg = task
    if kind == "delay":
        return task, run_delay(flop, corner, arg, states[("delay", None)])
    if kind == "search":
        return task, run_search(flop, corner, arg, states[("search", arg)])
    if kind == "mpw":
        return task, run_mpw(flop, corner, *arg, states[("mpw", arg)])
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

    # each constraint is the worst over the earlier Q states and clock histories searched
    for search in searches(flop):
        key = f"{search.kind}_{search.edge}"
        table = results[("search", search)]["table"]
        figure.setdefault("states", {})[search.name] = table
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
    done = {}
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        # the starting states of a cell and corner come first, then its runs
        cells = {flop.name: flop for flop in flops}
        wanted = {(flop.name, corner): (flop, corner, starts_for(flop, corner))
                  for flop in flops for corner in corners}
        running = []
        for (name, corner), states in start_all(pool, wanted):
            running += [pool.submit(_task, task, states) for task in tasks(cells[name], corner)]
        for future in running:
            (kind, flop, corner, arg), result = future.result()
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
    parser.add_argument("--histories", nargs="*", default=[],
                        help=HISTORIES_HELP)
    parser.add_argument("--tie", action="append", default=[], metavar="CELL:PORT=SUPPLY",
                        help="tie an input other than CLK and D to VDD or VSS, "
                             "for instance sg13g2_dfrbp_1:RESET_B=VDD")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "char")
    args = parser.parse_args(argv)

    flops = []
    try:
        ties: dict[str, dict[str, str]] = {}
        for text in args.tie:
            name, _, tie = text.partition(":")
            port, _, supply = tie.partition("=")
            if not (name and port and supply):
                raise NetlistError(f"--tie {text}: expected CELL:PORT=VDD or CELL:PORT=VSS")
            if name not in args.cells:
                raise NetlistError(f"--tie {text}: {name} is not one of the cells to characterise")
            if port.upper() in ties.setdefault(name, {}):
                raise NetlistError(f"--tie {text}: {port} of {name} is tied twice")
            ties[name][port.upper()] = supply
        for name in args.cells:
            path = args.extracted / f"{name}.spice"
            check_netlist(path, name, ties.get(name))
            flops.append(Flop(name, path, name in args.both_states, ties.get(name, {}),
                              HISTORIES if name in args.histories else ()))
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
