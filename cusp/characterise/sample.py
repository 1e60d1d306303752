"""One mismatch sample of a pulsed flip-flop at tt: the paper's stream, its pulse and capture probes in one session."""

from __future__ import annotations

import argparse
import os
import resource
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from cusp import spice
from cusp.characterise.pulse import NetlistError, capture_copy, is_element, is_mos, pwl, read_cell

CORNER = "tt"
ROOT = Path(__file__).resolve().parents[2]

# the paper's bench: 500 MHz through a clock buffer with 3 fF after it, D through a data buffer, 20 fF on Q
PERIOD = 2e-9
EDGE = 20e-12
CLOCK_LOAD = 3e-15
LOAD = 20e-15
# 0% (zeros, ones), 12.5%, 25%, 50% and 100%, as in the Verilog stream test
STREAM = (0,) * 4 + (1,) * 4 + (0,) * 7 + (1,) + (0, 0, 0, 1) + (0, 0, 1, 1) + (0, 1, 0, 1)
STREAM_STEP = 20e-12
SHORT_STEP = 5e-12
# capture probes: ideal pulses of these shares of the measured pulse width
PROBES = (1.0, 0.7, 0.5)
PROBE_SETUP = 0.5e-9
PROBE_SETTLE = 1.0e-9
BAND = 0.10
# the latch device whose mismatch is printed from both circuits
WITNESS = "p"


@dataclass
class Sample:
    seed: int
    captured: int
    pulse: float
    probes: list[tuple[float, bool]]
    witness: tuple[float, float, float]
    cpu: float


def kit_cells() -> Path:
    return spice.kit_root() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


def header(seed: int) -> list[str]:
    models = spice.kit_root() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    vdd, temp = spice.corner(CORNER).vdd, spice.corner(CORNER).temp
    return [f".lib '{models}' mos_{CORNER}_mismatch", f".temp {temp:g}", f".param vdd={vdd:g}",
            f".option seed={seed}"]


def _witness(cell) -> str:
    """The first MOS device of the cell with its gate on the pulse net, as an ngspice instance path."""
    for line in cell.body:
        tokens = line.split()
        if tokens and tokens[0][0].lower() == "x" and len(tokens) > 5 and "mos" in tokens[5].lower():
            if tokens[2].lower() == WITNESS:
                kind = "nmos" if "nmos" in tokens[5].lower() else "pmos"
                return f"{tokens[0].lower()}.nsg13_lv_{kind}"
    raise NetlistError(f"{cell.path}: no MOS device has its gate on {WITNESS}")


def stream_circuit(cell, seed: int) -> str:
    vdd = spice.corner(CORNER).vdd
    clock, data = [(0.0, 0.0)], [(0.0, STREAM[0] * vdd)]
    for index, bit in enumerate(STREAM):
        rise = PERIOD / 2 + index * PERIOD
        clock += [(rise, 0.0), (rise + EDGE, vdd), (rise + PERIOD / 2, vdd), (rise + PERIOD / 2 + EDGE, 0.0)]
        if index:
            change = rise - PERIOD / 2
            data += [(change, STREAM[index - 1] * vdd), (change + EDGE, bit * vdd)]
    nets = {"CLK": "clk_b", "D": "d_b", "Q": "q", "VDD": "vdd", "VSS": "vss"}
    # the cell comes first, so its devices take the first mismatch draws as in the capture copy
    return "\n".join([
        f"* {cell.name} mismatch sample {seed}", *header(seed),
        f".include '{kit_cells()}'", f".include '{cell.path}'",
        " ".join(["XDUT", *(nets[port.upper()] for port in cell.ports), cell.name]),
        "XCLK clk_b clk vdd vss sg13g2_buf_1", "XD d_b d vdd vss sg13g2_buf_1",
        f"CCLK clk_b 0 {CLOCK_LOAD:g}", f"CQ q 0 {LOAD:g}",
        f"VDD vdd 0 {vdd:g}", "VSS vss 0 0",
        f"VCLK clk 0 {pwl(clock)}", f"VD d 0 {pwl(data)}", ""])


def capture_circuit(cell, seed: int) -> str:
    netlist, name = capture_copy(cell)
    vdd = spice.corner(CORNER).vdd
    # write 1 then 0 with an ideal pulse of width w on p and its complement on pb
    first = PROBE_SETUP
    second = first + PROBE_SETTLE + PROBE_SETUP
    edge = 10e-12

    def pulse(at: float) -> str:
        return f"{at:.6g} 0 {at + edge:.6g} {vdd:g} {{{at:.6g}+w}} {vdd:g} {{{at + edge:.6g}+w}} 0"

    data = pwl([(0.0, 0.0), (first - PROBE_SETUP / 2, 0.0), (first - PROBE_SETUP / 2 + EDGE, vdd),
                (second - PROBE_SETUP / 2, vdd), (second - PROBE_SETUP / 2 + EDGE, 0.0)])
    ports = {"CLK": "0", "D": "d", "Q": "q", "VDD": "vdd", "VSS": "vss"}
    return "\n".join([
        f"* {cell.name} capture copy, mismatch sample {seed}", *header(seed), ".param w=100p", netlist,
        " ".join(["XDUT", *(ports[port.upper()] for port in cell.ports), "p", "pb", name]),
        f"CQ q 0 {LOAD:g}", f"VDD vdd 0 {vdd:g}", "VSS vss 0 0", f"VD d 0 {data}",
        f"VP p 0 PWL(0 0 {pulse(first)} {pulse(second)})", "EPB pb 0 vdd p 1", ""])


def control(cell, seed: int) -> str:
    vdd = spice.corner(CORNER).vdd
    half, band = vdd / 2, BAND * vdd
    witness = _witness(cell)
    stream_stop = PERIOD / 2 + len(STREAM) * PERIOD
    lines = [".control", f"tran {STREAM_STEP:g} {stream_stop:.6g} 0 {STREAM_STEP:g}", "let captured = 0"]
    for index, bit in enumerate(STREAM):
        at = PERIOD / 2 + index * PERIOD + PERIOD - 0.1e-9
        lines += [f"meas tran q{index} find v(q) at={at:.6g}",
                  f"if abs(q{index} - {bit * vdd:g}) lt {band:g}", "let captured = captured + 1", "end"]
    lines += ["echo \"captured = $&captured\"",
              f"let witness_a = @n.xdut.{witness}[delvto]", "echo \"witness_a = $&witness_a\""]

    # pulse deck at the short step: an edge that sets Q to 0, then D rises and the measured edge fires
    init, change, rise = 0.2e-9, 1.0e-9, 1.5e-9
    lines += [f"alter @vclk[pwl] = [ 0 0 {init:.6g} 0 {init + EDGE:.6g} {vdd:g} {init + 0.5e-9:.6g} {vdd:g} "
              f"{init + 0.5e-9 + EDGE:.6g} 0 {rise:.6g} 0 {rise + EDGE:.6g} {vdd:g} ]",
              f"alter @vd[pwl] = [ 0 0 {change:.6g} 0 {change + EDGE:.6g} {vdd:g} ]",
              f"tran {SHORT_STEP:g} {rise + 1.0e-9:.6g} 0 {SHORT_STEP:g}",
              f"meas tran pulse trig v(xdut.p) val={half:g} rise=1 td={rise:.6g} "
              f"targ v(xdut.p) val={half:g} fall=1 td={rise:.6g}"]
    # probe widths go into shell variables, which outlive the plot of this run
    for index, share in enumerate(PROBES):
        lines += [f"let probe = pulse * {share:g}", f"set width{index} = \"$&probe\""]

    # capture probes on the copy, whose latch devices drew the same mismatch
    check_one = PROBE_SETUP + PROBE_SETTLE
    check_two = 2 * (PROBE_SETUP + PROBE_SETTLE)
    lines += ["source capture.cir", f"let witness_b = @n.xdut.{witness}[delvto]",
              "echo \"witness_b = $&witness_b\""]
    for index in range(len(PROBES)):
        lines += [f"alterparam w = $width{index}", "reset",
                  f"tran {SHORT_STEP:g} {check_two + 0.1e-9:.6g} 0 {SHORT_STEP:g}",
                  f"meas tran a{index} find v(q) at={check_one:.6g}",
                  f"meas tran b{index} find v(q) at={check_two:.6g}",
                  f"let ok{index} = (a{index} gt {vdd - band:g}) and (b{index} lt {band:g})",
                  f"echo \"width{index} = $width{index}\"", f"echo \"ok{index} = $&ok{index}\""]
    lines += [f"let witness_c = @n.xdut.{witness}[delvto]", "echo \"witness_c = $&witness_c\""]
    return "\n".join(lines + [".endc", ".end", ""])


def run(cell, seed: int, folder: Path) -> Sample:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spice.spiceinit())
    (folder / "deck.cir").write_text(stream_circuit(cell, seed) + control(cell, seed))
    (folder / "capture.cir").write_text(capture_circuit(cell, seed) + ".end\n")

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, env=dict(os.environ, PDK=spice.KIT),
                          stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True, errors="replace")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / "ngspice.log").write_text(done.stdout)
    values, failed, errors = spice.parse(done.stdout)
    if errors or failed or done.returncode != 0:
        reason = errors[0] if errors else (f"measure failed: {', '.join(failed)}" if failed else
                                           f"ngspice exited with status {done.returncode}")
        raise spice.SpiceError(reason, folder, done.stdout)
    needed = ["captured", "pulse", "witness_a", "witness_b", "witness_c"]
    needed += [f"{name}{index}" for index in range(len(PROBES)) for name in ("width", "ok")]
    missing = [name for name in needed if name not in values]
    if missing:
        raise spice.SpiceError(f"no value for {', '.join(missing)}", folder, done.stdout)
    witness = (values["witness_a"], values["witness_b"], values["witness_c"])
    if len(set(witness)) != 1:
        raise spice.SpiceError(f"the capture copy drew other mismatch: delvto {witness}", folder, done.stdout)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    probes = [(values[f"width{index}"], values[f"ok{index}"] > 0.5) for index in range(len(PROBES))]
    return Sample(seed, int(values["captured"]), values["pulse"], probes,
                  witness, cpu)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m cusp.characterise.sample", description=__doc__)
    parser.add_argument("netlist", help="extracted netlist of the cell")
    parser.add_argument("--cell", help="subcircuit name, if the netlist holds several")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "sample")
    args = parser.parse_args(argv)

    try:
        cell = read_cell(args.netlist, args.cell)
        start = time.time()
        found = run(cell, args.seed, args.out / f"{cell.name}_{args.seed}")
    except (NetlistError, spice.SpiceError) as error:
        print(f"sample: error: {error}", file=sys.stderr)
        return 2
    devices = sum(1 for line in cell.body if is_element(line) and is_mos(line))
    print(f"{cell.name} seed {found.seed} at {CORNER}: {devices} devices")
    print(f"stream: {found.captured} of {len(STREAM)} cycles captured, at a {STREAM_STEP * 1e12:g} ps step")
    print(f"pulse at p: {found.pulse * 1e12:.1f} ps, at a {SHORT_STEP * 1e12:g} ps step")
    for width, good in found.probes:
        print(f"capture probe at {width * 1e12:.1f} ps: {'captures' if good else 'fails'}")
    print(f"delvto of a device gated by p: {found.witness[0]:.6g} V in the cell, {found.witness[1]:.6g} V in the "
          f"capture copy, {found.witness[2]:.6g} V after its last probe")
    print(f"CPU time of the session: {found.cpu:.1f} s ({time.time() - start:.1f} s wall)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
