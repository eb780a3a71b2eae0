"""Devices and sizes from a SPICE subcircuit."""

import re
from dataclasses import dataclass, field
from pathlib import Path

PREFIX = "sky130_fd_pr__"

# least L and W in um, W per finger for a MOS
# MOS: the smallest lmin and wmin over the model's bins in
# $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice, the same as the lmin and wmin
# of its generator defaults in libs.tech/magic/sky130A.tcl
# res_high_po and res_xhigh_po: their models have no bins, so lmin and wmin of the narrowest width's
# generator, sky130_fd_pr__res_high_po_0p35_defaults and sky130_fd_pr__res_xhigh_po_0p35_defaults in
# libs.tech/magic/sky130A.tcl
MINIMUM = {
    "nfet_01v8": (0.15, 0.42),
    "pfet_01v8": (0.15, 0.42),
    "nfet_g5v0d10v5": (0.50, 0.42),
    "pfet_g5v0d10v5": (0.50, 0.42),
    "nfet_05v0_nvt": (0.90, 0.42),
    "res_high_po": (0.50, 0.35),
    "res_xhigh_po": (0.50, 0.35),
}
MOS_MODELS = tuple(PREFIX + kind for kind in ("nfet_01v8", "pfet_01v8", "nfet_g5v0d10v5", "pfet_g5v0d10v5",
                                              "nfet_05v0_nvt"))

# devices with three nets that the placer draws as parts, not as MOS
# the bipolar's size is in its model name, and it takes no W or L
PART_MODELS = tuple(PREFIX + kind for kind in ("pnp_05v5_W0p68L0p68", "pnp_05v5_W3p40L3p40", "res_high_po",
                                               "res_xhigh_po"))

KINDS = ", ".join(model.replace(PREFIX, "") for model in MOS_MODELS + PART_MODELS)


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
        return self.model.replace(PREFIX, "")

    @property
    def is_pmos(self):
        return self.kind.startswith("pfet")

    @property
    def is_thick(self):
        return "g5v0d10v5" in self.kind or "05v0" in self.kind

    @property
    def finger_w(self):
        return self.w / self.nf


@dataclass
class Part:
    """A project device that is not a MOS: the bipolar or the poly resistor."""

    name: str
    model: str
    nets: list
    w: float = None
    l: float = None

    @property
    def kind(self):
        return self.model.replace(PREFIX, "")


@dataclass
class Instance:
    name: str
    nets: list
    subcircuit: str


@dataclass
class Subcircuit:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    parts: list = field(default_factory=list)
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


def _split(line):
    params = {}
    positional = []
    for word in line.split()[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            params[key.lower()] = value.strip("'\"")
        else:
            positional.append(word)
    return positional, params


def _check_single(params, where):
    # the team repeats an instance rather than multiply it
    for key in ("m", "mult"):
        if key in params and _number(params[key], f"{where} {key}") != 1:
            raise NetlistError(f"{where} has {key}={params[key]}; only 1 is taken, repeat the instance instead")


def _sizes(params, subckt, name, line):
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{subckt}: {name} has no {key.upper()}: {line!r}")
    return _number(params["w"], f"{subckt} {name} W"), _number(params["l"], f"{subckt} {name} L")


def _check_size(kind, l, w, where, label="W"):
    least_l, least_w = MINIMUM[kind]
    # allow for the rounding of W/nf
    slack = 1e-9
    if l < least_l - slack:
        raise NetlistError(f"{where} has L={l:g} um, under the {least_l:.2f} um minimum of {kind}")
    if w < least_w - slack:
        raise NetlistError(f"{where} has {label}={w:g} um, under the {least_w:.2f} um minimum of {kind}")


def _device(name, positional, params, line, subckt):
    where = f"{subckt}: {name}"
    if len(positional) != 5:
        raise NetlistError(f"{where} needs four nets and a model: {line!r}")
    w, l = _sizes(params, subckt, name, line)
    nf = _number(params.get("nf", "1"), f"{subckt} {name} nf")
    if nf < 1 or nf != int(nf):
        raise NetlistError(f"{where} has a bad finger count {nf}")
    _check_single(params, where)
    drain, gate, source, body, model = positional
    device = Device(name, model, drain, gate, source, body, w, l, int(nf))
    _check_size(device.kind, l, device.finger_w, where, "W/nf" if nf > 1 else "W")
    return device


def _part(name, positional, params, line, subckt):
    where = f"{subckt}: {name}"
    if len(positional) != 4:
        raise NetlistError(f"{where} needs three nets and a model: {line!r}")
    part = Part(name, positional[3], positional[:3])
    if part.kind in MINIMUM:
        part.w, part.l = _sizes(params, subckt, name, line)
        _check_size(part.kind, part.l, part.w, where)
    elif "w" in params or "l" in params:
        raise NetlistError(f"{where} is a {part.kind}, whose size is in its model name, and takes no W or L")
    _check_single(params, where)
    return part


def _element(line, subckt):
    """Return the device, part or subcircuit instance of an X line."""
    name = line.split()[0]
    positional, params = _split(line)
    if not positional:
        raise NetlistError(f"{subckt}: instance {name} has no nets: {line!r}")
    model = positional[-1]
    if model in MOS_MODELS:
        return _device(name, positional, params, line, subckt)
    if model in PART_MODELS:
        return _part(name, positional, params, line, subckt)
    if model.startswith(PREFIX):
        raise NetlistError(f"{subckt}: {name} is a {model.replace(PREFIX, '')}, "
                           f"not one of the project's devices ({KINDS})")
    _check_single(params, f"{subckt}: {name}")
    return Instance(name, positional[:-1], model)


def parse_all(text):
    """Return every subcircuit of a netlist text by name, in order."""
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
        elif lower.startswith("."):
            continue
        elif current is None:
            raise NetlistError(f"line outside any subcircuit: {line!r}")
        elif lower[0] == "x":
            element = _element(line, current.name)
            if isinstance(element, Device):
                current.devices.append(element)
            elif isinstance(element, Part):
                current.parts.append(element)
            else:
                current.instances.append(element)
        else:
            raise NetlistError(f"{current.name}: unexpected element {line.split()[0]!r}")
    if not found:
        raise NetlistError("no .subckt found")

    # refuse an instance of a model that is neither ours nor in this netlist
    for subckt in found.values():
        for instance in subckt.instances:
            if instance.subcircuit not in found:
                raise NetlistError(f"{subckt.name}: {instance.name} is a {instance.subcircuit}, neither a subcircuit "
                                   f"of this netlist nor one of the project's devices ({KINDS})")
    return found


def parse(text, name=None):
    """Return the subcircuit called name (the first one if None)."""
    found = parse_all(text)
    if name is None:
        return next(iter(found.values()))
    if name not in found:
        raise NetlistError(f"no subcircuit {name}")
    return found[name]


def flatten(found, name, depth=0):
    """Return subcircuit name of found with every instance replaced by its devices and parts.

    An instance's own devices and inner nets take its name and an underscore as a prefix.
    """
    if depth > 20:
        raise NetlistError(f"{name}: subcircuits nest more than 20 deep")
    top = found[name]
    flat = Subcircuit(top.name, list(top.ports), list(top.devices), list(top.parts))
    for instance in top.instances:
        inner = flatten(found, instance.subcircuit, depth + 1)
        if len(instance.nets) != len(inner.ports):
            raise NetlistError(f"{name}: {instance.name} has {len(instance.nets)} nets, "
                               f"{instance.subcircuit} has {len(inner.ports)} ports")
        mapping = dict(zip(inner.ports, instance.nets))

        def net(inner_net):
            return mapping.get(inner_net, f"{instance.name}_{inner_net}")
        for device in inner.devices:
            flat.devices.append(Device(f"{instance.name}_{device.name}", device.model, net(device.drain),
                                       net(device.gate), net(device.source), net(device.body),
                                       device.w, device.l, device.nf))
        for part in inner.parts:
            flat.parts.append(Part(f"{instance.name}_{part.name}", part.model, [net(n) for n in part.nets],
                                   part.w, part.l))
    return flat


def read(path, name=None, flat=False):
    """Return the subcircuit called name (the file's stem if None) from the netlist at path.

    With flat the subcircuit's instances are expanded into their devices.
    """
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist {path} not found")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"netlist {path} cannot be read: {error}") from None
    if not text.strip():
        raise NetlistError(f"netlist {path} is empty")
    try:
        if not flat:
            return parse(text, name or path.stem)
        found = parse_all(text)
        name = name or path.stem
        if name not in found:
            raise NetlistError(f"no subcircuit {name}")
        return flatten(found, name)
    except NetlistError as error:
        raise NetlistError(f"{path}: {error}") from None
