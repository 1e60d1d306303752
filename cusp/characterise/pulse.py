"""Pulse width at the transmission gate against the latch's own capture width."""

from __future__ import annotations

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from cusp import spice

CORNERS = ("tt", "ss", "ff")
SLEWS = (0.0186e-9, 2.507e-9)
PATTERN = (1, 1, 0, 0, 1, 0)
LOAD = 20e-15
MAX_STEP = 5e-12
HOLD = 0.5e-9
DATA_EDGE = 20e-12

PORTS = ("CLK", "D", "Q", "VDD", "VSS")
INNER_NETS = ("p", "pb", "x")

CAPTURE_EDGE = 10e-12
CAPTURE_TOP = 400e-12
CAPTURE_SETUP = 0.5e-9
CAPTURE_SETTLE = 1e-9
RESOLUTION = 1e-12

_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(ValueError):
    pass


def parse_time(text: str) -> float:
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*([fpnum]?)s?\s*", text)
    if not match:
        raise argparse.ArgumentTypeError(f"not a time: {text!r}")
    return float(match.group(1)) * _SUFFIX.get(match.group(2), 1.0)


# netlist reading

def logical_lines(text: str) -> list[str]:
    lines: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def device_nodes(line: str) -> tuple[list[str], str]:
    """Node names of an element line and its model or subcircuit name."""
    tokens = line.split()
    kind = tokens[0][0].lower()
    if kind in "xm":
        end = next((i for i, token in enumerate(tokens) if "=" in token), len(tokens))
        return tokens[1:end - 1], tokens[end - 1]
    return tokens[1:3], ""


def is_element(line: str) -> bool:
    stripped = line.strip()
    return bool(stripped) and stripped[0].isalpha()


def is_mos(line: str) -> bool:
    nodes, model = device_nodes(line)
    kind = line.strip()[0].lower()
    return len(nodes) == 4 and (kind == "m" or (kind == "x" and "mos" in model.lower()))


@dataclass
class Cell:
    path: Path
    name: str
    ports: list[str]
    lines: list[str]
    start: int
    end: int

    @property
    def body(self) -> list[str]:
        return self.lines[self.start + 1:self.end]

    def nets(self) -> set[str]:
        found: set[str] = set()
        for line in self.body:
            if is_element(line):
                found.update(node.lower() for node in device_nodes(line)[0])
        return found


def read_cell(path: str | Path, name: str | None = None, inner: tuple[str, ...] = INNER_NETS,
              other_ports: bool = False) -> Cell:
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist {path} not found")
    try:
        lines = logical_lines(path.read_text())
    except UnicodeDecodeError as error:
        raise NetlistError(f"netlist {path} is not text: {error}") from None

    heads = []
    for index, line in enumerate(lines):
        match = re.match(r"\s*\.subckt\s+(\S+)\s*(.*)$", line, re.IGNORECASE)
        if match:
            ports = [token for token in match.group(2).split() if "=" not in token]
            heads.append((index, match.group(1), ports))
    if name:
        heads = [head for head in heads if head[1].lower() == name.lower()]
    else:
        heads = [head for head in heads if {p.upper() for p in head[2]} >= set(PORTS)]
    if len(heads) != 1:
        wanted = f"subcircuit {name}" if name else f"one subcircuit with ports {' '.join(PORTS)}"
        raise NetlistError(f"{path}: expected {wanted}, found {len(heads)}")

    start, cell_name, ports = heads[0]
    end = next((i for i in range(start + 1, len(lines)) if re.match(r"\s*\.ends\b", lines[i], re.IGNORECASE)), None)
    if end is None:
        raise NetlistError(f"{path}: .subckt {cell_name} has no .ends")
    cell = Cell(path.resolve(), cell_name, ports, lines, start, end)

    missing = [port for port in PORTS if port not in {p.upper() for p in ports}]
    # a caller that takes other ports checks them itself
    unknown = [] if other_ports else [port for port in ports if port.upper() not in {*PORTS, "VBN"}]
    if missing or unknown:
        raise NetlistError(f"{path}: {cell_name} ports {' '.join(ports)}; missing {missing}, unknown {unknown}")
    absent = [net for net in inner if net not in cell.nets()]
    if absent:
        raise NetlistError(f"{path}: {cell_name} has no net {', '.join(absent)}")
    return cell


def capture_copy(cell: Cell) -> tuple[str, str]:
    """Netlist text with a copy of the cell whose nets p and pb are ports.

    Every MOS device with p or pb on its drain or source counts as the
    generator's; its p and pb terminals move to nets of their own, and
    no line changes place, so device order (and mismatch) is kept.
    """
    nets = cell.nets()
    cut = {}
    for net in ("p", "pb"):
        free = f"{net}_gen"
        while free in nets:
            free += "_"
        cut[net] = free

    body = []
    moved = 0
    for line in cell.body:
        if is_element(line) and is_mos(line):
            nodes, _ = device_nodes(line)
            if nodes[0].lower() in cut or nodes[2].lower() in cut:
                tokens = line.split()
                tokens[1:5] = [cut.get(node.lower(), node) for node in nodes]
                line = " ".join(tokens)
                moved += 1
        body.append(line)
    if moved == 0:
        raise NetlistError(f"{cell.path}: no device drives p or pb")

    name = f"{cell.name}_capture"
    params = [token for token in cell.lines[cell.start].split()[2:] if "=" in token]
    head = " ".join([".subckt", name, *cell.ports, "p", "pb", *params])
    lines = cell.lines[:cell.start] + [head] + body + cell.lines[cell.end:]
    return "\n".join(lines) + "\n", name


# stream: generated pulse and function

@dataclass(frozen=True)
class Stream:
    slew: float
    pattern: tuple[int, ...] = PATTERN

    @property
    def ramp(self) -> float:
        return self.slew / 0.8

    @property
    def period(self) -> float:
        return 2 * (self.ramp + HOLD)

    def edge(self, index: int) -> float:
        return HOLD + index * self.period

    def sample(self, index: int) -> float:
        return self.edge(index + 1) - HOLD / 2 - DATA_EDGE

    @property
    def stop(self) -> float:
        return self.edge(len(self.pattern))


def pwl(points: list[tuple[float, float]]) -> str:
    # ten digits keep a 20 ps edge apart from its start at milliseconds
    return "PWL(" + " ".join(f"{t:.10g} {v:.10g}" for t, v in points) + ")"


def instance(cell: Cell, name: str, extra: tuple[str, ...] = ()) -> str:
    return " ".join(["XDUT", *(port.lower() for port in cell.ports), *extra, name])


def supplies(cell: Cell, vdd: float, vbn: float) -> list[str]:
    lines = [f"VDD vdd 0 {vdd:g}", "VSS vss 0 0"]
    if "VBN" in {port.upper() for port in cell.ports}:
        lines.append(f"VBN vbn 0 {vbn:g}")
    return lines


def stream_deck(cell: Cell, vdd: float, stream: Stream, vbn: float = 0.0) -> str:
    clock = [(0.0, 0.0)]
    data = [(0.0, stream.pattern[0] * vdd)]
    for index, bit in enumerate(stream.pattern):
        start = stream.edge(index)
        clock += [(start, 0.0), (start + stream.ramp, vdd), (start + stream.ramp + HOLD, vdd),
                  (start + 2 * stream.ramp + HOLD, 0.0)]
        if index:
            change = start - HOLD / 2 - DATA_EDGE
            data += [(change, stream.pattern[index - 1] * vdd), (change + DATA_EDGE, bit * vdd)]

    half = vdd / 2
    lines = [
        f".include '{cell.path}'",
        *supplies(cell, vdd, vbn),
        f"VCLK clk 0 {pwl(clock)}",
        f"VD d 0 {pwl(data)}",
        instance(cell, cell.name),
        f"CQ q 0 {LOAD:g}",
        f".tran 1p {stream.stop:.6g} 0 {MAX_STEP:g}",
    ]
    for index in range(len(stream.pattern)):
        start = stream.edge(index)
        lines += [
            f".meas tran pw{index} trig v(xdut.p) val={half:g} rise=1 td={start:.6g}"
            f" targ v(xdut.p) val={half:g} fall=1 td={start:.6g}",
            f".meas tran pk{index} max v(xdut.p) from={start:.6g} to={start + stream.period:.6g}",
            f".meas tran q{index} find v(q) at={stream.sample(index):.6g}",
            f".meas tran was{index} find v(q) at={start:.6g}",
        ]
    return "\n".join(lines) + "\n"


@dataclass
class PulseResult:
    corner: str
    slew: float
    widths: list[float]
    peaks: list[float]
    captured: list[bool]
    due: list[bool] | None = None

    def counted(self) -> list[int]:
        """Edges that fired or had to: a clock-gated cell skips an edge where Q already equals D."""
        due = self.due or [True] * len(self.widths)
        return [index for index, peak in enumerate(self.peaks) if due[index] or peak >= 0.5]


def read_stream(values: dict[str, float], failed: list[str], vdd: float, stream: Stream) -> tuple[list[float], list[float], list[bool], list[bool]]:
    """Per-edge pulse width (0 for a runt that never reaches VDD/2), peak as a fraction of VDD,
    capture, and whether a pulse was due (Q differed from D at the edge)."""
    widths, peaks, captured, due = [], [], [], []
    for index, bit in enumerate(stream.pattern):
        peak = values[f"pk{index}"] / vdd
        if peak < 0.5:
            width = 0.0
        elif f"pw{index}" in failed:
            raise spice.SpiceError(f"pulse at rising edge {index} has no clean VDD/2 crossing (peak {peak:.0%})")
        else:
            width = values[f"pw{index}"]
        widths.append(width)
        peaks.append(peak)
        captured.append(abs(values[f"q{index}"] - bit * vdd) < 0.1 * vdd)
        due.append(abs(values[f"was{index}"] - bit * vdd) >= 0.1 * vdd)
    return widths, peaks, captured, due


def measure_pulse(cell: Cell, corner: str, slew: float, folder: Path | None = None, vbn: float = 0.0) -> PulseResult:
    vdd = spice.corner(corner).vdd
    stream = Stream(slew)
    deck = stream_deck(cell, vdd, stream, vbn)
    try:
        values, failed = spice.run(deck, folder=folder, corner=corner), []
    except spice.MeasureError as error:
        if any(not name.startswith("pw") for name in error.failed):
            raise
        values, failed = error.results, error.failed
    widths, peaks, captured, due = read_stream(values, failed, vdd, stream)
    return PulseResult(corner, slew, widths, peaks, captured, due)


# capture width of the latch alone

def capture_deck(cell: Cell, vdd: float, vbn: float = 0.0) -> str:
    netlist, name = capture_copy(cell)
    edge, top, settle = CAPTURE_EDGE, CAPTURE_TOP, CAPTURE_SETTLE

    # prep writes 0 with a wide pulse, test a writes 1, test b writes 0
    prep = 0.2e-9
    prep_check = prep + top + settle
    test_a = prep_check + 0.1e-9 + CAPTURE_SETUP
    check_a = test_a + top + settle
    test_b = check_a + 0.1e-9 + CAPTURE_SETUP
    check_b = test_b + top + settle

    def pulse(at: float, width: str) -> str:
        return (f"{at - edge / 2:.6g} 0 {at + edge / 2:.6g} {vdd:g} "
                f"{{{at - edge / 2:.6g}+{width}}} {vdd:g} {{{at + edge / 2:.6g}+{width}}} 0")

    data = pwl([(0.0, 0.0), (test_a - CAPTURE_SETUP, 0.0), (test_a - CAPTURE_SETUP + DATA_EDGE, vdd),
                (test_b - CAPTURE_SETUP, vdd), (test_b - CAPTURE_SETUP + DATA_EDGE, 0.0)])
    width = f"max(w,{edge:g})"
    low, high = 0.1 * vdd, 0.9 * vdd

    checks = f"""meas tran q_prep find v(q) at={prep_check:.6g}
meas tran x_a find v(xdut.x) at={check_a:.6g}
meas tran q_a find v(q) at={check_a:.6g}
meas tran x_b find v(xdut.x) at={check_b:.6g}
meas tran q_b find v(q) at={check_b:.6g}
let pass = 0
if q_prep < {low:g} & x_a < {low:g} & q_a > {high:g} & x_b > {high:g} & q_b < {low:g}
  let pass = 1
end"""

    # One ngspice session bisects: alterparam and reset re-read the pulse
    # sources for each probe. Loop vectors are made before the first run so
    # that they live in the constant plot and survive `destroy all`.
    return f"""{netlist}
.param w={top:g}
{chr(10).join(supplies(cell, vdd, vbn))}
VCLK clk 0 0
VD d 0 {data}
VP p 0 PWL(0 0 {pulse(prep, f"{top:g}")} {pulse(test_a, width)} {pulse(test_b, width)})
EPB pb 0 vdd p 1
{instance(cell, name, ("p", "pb"))}
CQ q 0 {LOAD:g}
.tran 1p {check_b + 0.1e-9:.6g} 0 {MAX_STEP:g}
.control
let lo = {edge:g}
let hi = {top:g}
let mid = hi
let top_ok = 0
run
{checks}
let top_ok = pass
destroy all
if top_ok
  while hi - lo > {RESOLUTION:g}
    let mid = (lo + hi) / 2
    alterparam w = $&mid
    reset
    run
{checks}
    if pass
      let hi = mid
    else
      let lo = mid
    end
    destroy all
  end
end
print top_ok lo hi
.endc
"""


def measure_capture(cell: Cell, corner: str, folder: Path | None = None, vbn: float = 0.0) -> float:
    """Narrowest ideal pulse on p and pb that writes both a 1 and a 0."""
    vdd = spice.corner(corner).vdd
    values = spice.run(capture_deck(cell, vdd, vbn), folder=folder, corner=corner, expect=("top_ok", "lo", "hi"))
    if values["top_ok"] != 1:
        raise spice.SpiceError(f"{cell.name} at {corner}: the latch does not capture a {CAPTURE_TOP * 1e12:.0f} ps pulse")
    return values["hi"]


# report

@dataclass
class Row:
    pulse: PulseResult
    capture: float

    @property
    def width(self) -> float:
        return min((self.pulse.widths[index] for index in self.pulse.counted()), default=0.0)

    @property
    def margin(self) -> float:
        return self.width - self.capture

    @property
    def good(self) -> bool:
        return self.margin > 0 and all(self.pulse.captured)


def characterise(cell: Cell, corners=CORNERS, slews=SLEWS, jobs: int = 1, vbn: float = 0.0) -> list[Row]:
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        captures = {corner: pool.submit(measure_capture, cell, corner, None, vbn) for corner in corners}
        pulses = {(corner, slew): pool.submit(measure_pulse, cell, corner, slew, None, vbn)
                  for corner in corners for slew in slews}
        return [Row(pulses[key].result(), captures[key[0]].result()) for key in pulses]


def table(cell: Cell, rows: list[Row]) -> str:
    out = [f"{cell.name}  {cell.path}",
           f"{'corner':<7}{'slew_ns':>9}{'pulse_ps':>10}{'spread_ps':>11}{'peak_%':>8}"
           f"{'capture_ps':>12}{'margin_ps':>11}{'ratio':>7}  stream"]
    for row in rows:
        pulse = row.pulse
        counted = pulse.counted()
        widths = [pulse.widths[index] for index in counted] or [0.0]
        spread = max(widths) - min(widths)
        ratio = row.width / row.capture if row.capture else float("inf")
        stream = f"{sum(pulse.captured)}/{len(pulse.captured)}"
        out.append(f"{pulse.corner:<7}{pulse.slew * 1e9:>9.4g}{row.width * 1e12:>10.1f}{spread * 1e12:>11.1f}"
                   f"{min([pulse.peaks[index] for index in counted] or [0.0]) * 100:>8.1f}"
                   f"{row.capture * 1e12:>12.1f}{row.margin * 1e12:>11.1f}"
                   f"{ratio:>7.2f}  {stream}")
    return "\n".join(out)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m cusp.characterise.pulse", description=__doc__)
    parser.add_argument("netlist", help="cell netlist, schematic or extracted")
    parser.add_argument("--cell", help="subcircuit name, if the netlist holds several")
    parser.add_argument("--corner", nargs="+", choices=CORNERS, default=list(CORNERS))
    parser.add_argument("--slew", nargs="+", type=parse_time, default=list(SLEWS), help="CLK 10-90%% slew, e.g. 0.0186n")
    parser.add_argument("--vbn", type=float, default=0.0, help="bias of a VBN port (V)")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once, one thread each")
    args = parser.parse_args(argv)

    try:
        cell = read_cell(args.netlist, args.cell)
        rows = characterise(cell, args.corner, args.slew, args.jobs, args.vbn)
    except (NetlistError, spice.SpiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(table(cell, rows))
    return 0 if all(row.good for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
