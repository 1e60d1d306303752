"""ngspice runs on the IHP SG13G2 models."""

from __future__ import annotations

import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
SEED = 1
MAX_STEPS = 200_000
RUN_ROOT = Path(__file__).resolve().parents[1] / "build" / "spice"


class SpiceError(RuntimeError):
    """ngspice failed, stopped early, or left output that could not be read."""

    def __init__(self, reason: str, folder: Path | None = None, log: str = "", tail: int = 30):
        self.reason = reason
        self.folder = folder
        self.log = log
        text = reason
        if folder is not None:
            text += f" (run folder {folder})"
        if log:
            lines = [line for line in log.splitlines() if line.strip()]
            text += "\n--- ngspice log, last lines ---\n" + "\n".join(lines[-tail:])
        super().__init__(text)


class MeasureError(SpiceError):
    """One or more measures failed; the values that did come back are in `results`."""

    def __init__(self, failed: list[str], results: dict[str, float], folder: Path, log: str):
        self.failed = failed
        self.results = results
        super().__init__(f"measure failed: {', '.join(failed)}", folder, log)


@dataclass(frozen=True)
class Corner:
    name: str
    lib: tuple[str, ...]
    vdd: float
    temp: float


_CONDITIONS = {"tt": (1.20, 25.0), "ss": (1.08, 125.0), "ff": (1.32, -40.0)}


def kit_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set, so the kit's models cannot be found")
    return Path(root) / KIT


def corner(name: str) -> Corner:
    if name not in _CONDITIONS:
        raise ValueError(f"unknown corner {name!r}, expected one of {', '.join(_CONDITIONS)}")
    vdd, temp = _CONDITIONS[name]
    models = kit_root() / "libs.tech" / "ngspice" / "models"
    return Corner(name, (f".lib '{models / 'cornerMOSlv.lib'}' mos_{name}",), vdd, temp)


def header(name: str, seed: int = SEED) -> str:
    """Model, temperature, supply parameter `vdd` and seed lines for a corner."""
    spec = corner(name)

    # The seed goes in the netlist: `set rndseed` in .spiceinit left agauss
    # parameters different from run to run.
    lines = [*spec.lib, f".temp {spec.temp:g}", f".param vdd={spec.vdd:g}", f".option seed={seed}"]
    return "\n".join(lines) + "\n"


def spiceinit() -> str:
    source = kit_root() / "libs.tech" / "ngspice" / ".spiceinit"
    if not source.is_file():
        raise SpiceError(f"the kit's .spiceinit is missing at {source}")
    return source.read_text() + "\nset num_threads=1\n"


def compose(deck: str, corner_name: str | None = "tt", seed: int = SEED, max_steps: int = MAX_STEPS) -> str:
    """The full input file: title, corner header, deck body and a control section.

    `deck` is a netlist body, so its first line is not taken as the title.
    """
    body = [line for line in deck.splitlines() if line.strip().lower() != ".end"]
    has_control = any(line.strip().lower().startswith(".control") for line in body)

    # The step limit is `stop after`, which counts accepted time points of one
    # run and is then forgotten, so it is armed again in front of every run.
    limit = f"stop after {max_steps}"
    if has_control:
        armed = []
        in_control = quits = False
        for line in body:
            word = line.strip().lower()
            if word.startswith(".control"):
                in_control, quits = True, False
            elif word.startswith(".endc"):
                if not quits:
                    armed.append("quit")
                in_control = False
            elif in_control and re.match(r"(run|tran)\b", word):
                armed.append(limit)
            elif in_control and word == "quit":
                quits = True
            armed.append(line)
        body = armed
    else:
        body += [".control", limit, "run", "quit", ".endc"]

    title = f"* cusp run, corner {corner_name or 'none'}"
    head = header(corner_name, seed) if corner_name else ""
    return f"{title}\n{head}" + "\n".join(body) + "\n.end\n"


_VALUE = re.compile(r"^\s*([A-Za-z_][\w.()\[\]#:]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?=\s|$)")
_FAILED_MEASURE = re.compile(r"^Error: measure\s+(\S+)")
_ERROR = re.compile(r"^\s*(error|fatal)\b", re.IGNORECASE)


def parse(log: str) -> tuple[dict[str, float], list[str], list[str]]:
    """Values, failed measure names and error lines found in an ngspice log."""
    values: dict[str, float] = {}
    failed: list[str] = []
    errors: list[str] = []
    for line in log.splitlines():
        measure = _FAILED_MEASURE.match(line)
        if measure:
            failed.append(measure.group(1))
            continue
        if _ERROR.match(line) or "timestep too small" in line.lower():
            errors.append(line.strip())
            continue
        value = _VALUE.match(line)
        if value:
            values[value.group(1).lower()] = float(value.group(2))
    return values, failed, errors


def run(
    deck: str,
    folder: str | Path | None = None,
    corner: str | None = "tt",
    seed: int = SEED,
    max_steps: int = MAX_STEPS,
    expect: tuple[str, ...] = (),
    may_fail: tuple[str, ...] = (),
) -> dict[str, float]:
    """Run a deck body in batch mode and return its measures and printed scalars.

    Names come back lower case. `corner=None` adds no model or supply lines.
    Measures named in `may_fail` may fail, as they do inside a search.
    """
    if folder is None:
        RUN_ROOT.mkdir(parents=True, exist_ok=True)
        folder = Path(tempfile.mkdtemp(prefix="run-", dir=RUN_ROOT))
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # run folder
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "deck.cir").write_text(compose(deck, corner, seed, max_steps))
    executable = shutil.which("ngspice")
    if executable is None:
        raise SpiceError("ngspice is not on PATH")

    # The kit's .spiceinit loads its OSDI models from $PDK_ROOT/$PDK, and this
    # machine exports another kit's PDK, so the child gets its own.
    env = dict(os.environ, PDK=KIT)
    done = subprocess.run(
        [executable, "-b", "deck.cir"],
        cwd=folder,
        env=env,
        stdin=subprocess.DEVNULL,
        stdout=subprocess.PIPE,
        stderr=subprocess.STDOUT,
        text=True,
        errors="replace",
    )
    log = done.stdout
    (folder / "ngspice.log").write_text(log)

    # checks
    if "condition met: stop" in log:
        raise SpiceError(f"stopped at the step limit of {max_steps} time points", folder, log)
    values, failed, errors = parse(log)
    if errors:
        raise SpiceError(f"ngspice reported: {errors[0]}", folder, log)
    if done.returncode != 0:
        raise SpiceError(f"ngspice exited with status {done.returncode}", folder, log)
    failed = [name for name in failed if name.lower() not in {n.lower() for n in may_fail}]
    if failed:
        raise MeasureError(sorted(set(failed)), values, folder, log)
    missing = [name for name in expect if name.lower() not in values]
    if missing:
        raise SpiceError(f"no value in the output for {', '.join(missing)}", folder, log)
    if not values:
        raise SpiceError("no measure or printed value in the output", folder, log)
    return values
