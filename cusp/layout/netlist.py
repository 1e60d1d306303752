"""Reader for the hand-written cell schematics (flat SPICE subcircuits)."""

import re
from dataclasses import dataclass
from pathlib import Path

MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
VALUE = re.compile(r"^([-+]?\d+(?:\.\d*)?(?:e[-+]?\d+)?)([munp]?)$", re.IGNORECASE)


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: int
    l: int

    @property
    def diffusion(self):
        return {self.drain, self.source}


@dataclass
class Subcircuit:
    name: str
    ports: list
    devices: dict

    def nets(self):
        found = set(self.ports)
        for device in self.devices.values():
            found |= {device.drain, device.gate, device.source, device.bulk}
        return found


def _nanometres(text, where):
    match = VALUE.match(text.strip())
    if not match:
        raise NetlistError(f"{where}: cannot read the value {text!r}")
    metres = float(match[1]) * SCALE[match[2].lower()]
    return round(metres * 1e9)


def read(path, cell):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"{path}: cannot read the schematic ({error.strerror})") from None
    except UnicodeDecodeError:
        raise NetlistError(f"{path}: the schematic is not UTF-8 text") from None

    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    found = None
    for number, line in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            found = number
            break
    if found is None:
        raise NetlistError(f"{path}: no subcircuit {cell}")

    ports = lines[found].split()[2:]
    devices = {}
    for line in lines[found + 1:]:
        words = line.split()
        if words[0].lower() == ".ends":
            return Subcircuit(cell, ports, devices)
        where = f"{path}: {words[0]}"
        if words[0][0] not in "Xx" or len(words) < 6:
            raise NetlistError(f"{where}: only MOS subcircuit instances are expected")
        model = words[5]
        if model not in MODELS:
            raise NetlistError(f"{where}: unknown device model {model}")
        params = {}
        for word in words[6:]:
            if "=" not in word:
                raise NetlistError(f"{where}: cannot read {word!r}")
            key, value = word.split("=", 1)
            params[key.lower()] = value
        for key in ("w", "l"):
            if key not in params:
                raise NetlistError(f"{where}: no {key}")
        if params.get("ng", "1") != "1" or params.get("m", "1") != "1":
            raise NetlistError(f"{where}: the layout draws single devices only")
        w, l = _nanometres(params["w"], where), _nanometres(params["l"], where)
        if w <= 0 or l <= 0:
            raise NetlistError(f"{where}: w and l must be positive")
        if words[0] in devices:
            raise NetlistError(f"{where}: device named twice")
        devices[words[0]] = Device(words[0], MODELS[model], words[1], words[2], words[3],
                                   words[4], w, l)
    raise NetlistError(f"{path}: subcircuit {cell} has no .ends")
