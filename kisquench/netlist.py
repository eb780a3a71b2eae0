"""Devices and sizes from a SPICE subcircuit."""

import re
from dataclasses import dataclass, field
from pathlib import Path

MOS_MODELS = (
    "sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__pfet_01v8",
    "sky130_fd_pr__nfet_g5v0d10v5",
    "sky130_fd_pr__pfet_g5v0d10v5",
)


class NetlistError(ValueError):
    pass


@dataclass
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    w: float
    l: float
    nf: int = 1

    @property
    def kind(self):
        return self.model.replace("sky130_fd_pr__", "")

    @property
    def is_pmos(self):
        return self.kind.startswith("pfet")

    @property
    def is_thick(self):
        return "g5v0d10v5" in self.kind

    @property
    def finger_w(self):
        return self.w / self.nf


@dataclass
class Subcircuit:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    instances: list = field(default_factory=list)

    def device(self, name):
        for device in self.devices:
            if device.name.lower() == name.lower():
                return device
        raise NetlistError(f"{self.name}: no device {name}")


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _number(text, where):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise NetlistError(f"{where}: cannot read number {text!r}")
    value = float(match.group(1))
    return value * scale[match.group(2)] if match.group(2) else value


def _device(line, subckt):
    words = line.split()
    params = {}
    positional = []
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            params[key.lower()] = value.strip("'\"")
        else:
            positional.append(word)
    if not positional or positional[-1] not in MOS_MODELS:
        return None
    if len(positional) != 5:
        raise NetlistError(f"{subckt}: {words[0]} needs four nets and a model: {line!r}")
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{subckt}: {words[0]} has no {key.upper()}: {line!r}")
    nf = _number(params.get("nf", "1"), f"{subckt} {words[0]} nf")
    if nf < 1 or nf != int(nf):
        raise NetlistError(f"{subckt}: {words[0]} has a bad finger count {nf}")
    drain, gate, source, body, model = positional
    return Device(words[0], model, drain, gate, source, body,
                  _number(params["w"], f"{subckt} {words[0]} W"),
                  _number(params["l"], f"{subckt} {words[0]} L"), int(nf))


def parse(text, name=None):
    """Return the subcircuit called name (the first one if None)."""
    found = {}
    current = None
    for line in _logical_lines(text):
        lower = line.lower()
        if lower.startswith(".subckt"):
            words = line.split()
            if len(words) < 2:
                raise NetlistError(f"subcircuit line with no name: {line!r}")
            current = Subcircuit(words[1], [w for w in words[2:] if "=" not in w])
            found[current.name] = current
        elif lower.startswith(".ends"):
            current = None
        elif current is None or lower.startswith("."):
            continue
        elif lower[0] == "x":
            device = _device(line, current.name)
            if device:
                current.devices.append(device)
            else:
                words = line.split()
                if len(words) < 2:
                    raise NetlistError(f"{current.name}: instance with no nets: {line!r}")
                current.instances.append(words)
        else:
            raise NetlistError(f"{current.name}: unexpected element {line.split()[0]!r}")
    if not found:
        raise NetlistError("no .subckt found")
    if name is None:
        return next(iter(found.values()))
    if name not in found:
        raise NetlistError(f"no subcircuit {name}")
    return found[name]


def read(path, name=None):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist {path} not found")
    return parse(path.read_text(), name or path.stem)
