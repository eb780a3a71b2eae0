"""Drawn summing output, read from its netlist."""

import re
from dataclasses import dataclass

from .ngspice import ROOT, Mos, SizingError

NETLIST = ROOT / "build" / "netlist" / "summing.spice"
PREFIX = "sky130_fd_pr__"
UNITS = 8

# drawn devices as (subcircuit, model, drain, gate, source, body)
EXPECTED = {
    "XMSK": ("summing_reference", "nfet_g5v0d10v5", "VBP", "X", "VSS", "VSS"),
    "XMTW": ("summing_reference", "nfet_g5v0d10v5", "Y", "X", "VSS", "VSS"),
    "XMCAS": ("summing_reference", "nfet_05v0_nvt", "X", "VC", "Y", "VSS"),
    "XMDP": ("summing", "pfet_01v8", "RCOM", "VBP", "VDD", "VDD"),
    "XMRS": ("summing", "pfet_01v8", "VBP", "VSS", "RCOM", "VDD"),
    "XMSRC": ("summing_unit", "pfet_01v8", "COM", "VBP", "VDD", "VDD"),
    "XMSP": ("summing_unit", "pfet_01v8", "OUTP", "GP", "COM", "VDD"),
}
# resistor strings as (top, bottom)
CHAINS = {"R1A": ("A", "VSS"), "R1B": ("B", "VSS"), "R2": ("B", "E2")}
PORTS = {**{f"D{k}": "d" for k in range(UNITS)}, "OUTP": "outp", "OUTN": "outn", "VDD": "vdd", "VDDH": "vddh",
         "VSS": "0"}


# kisquench.netlist refuses the native nfet_05v0_nvt of MCAS, so the drawn output is read here
def read_drawn(path=NETLIST):
    """Elements of each subcircuit as name: (model, nets, params)."""
    try:
        text = path.read_text()
    except OSError as error:
        raise SizingError(f"cannot read the summing netlist {path} ({error}), "
                          "run make build/netlist/summing.spice") from None
    statements = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)

    cells = {}
    ports = {}
    current = None
    for line in statements:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            current = words[1]
            cells[current] = {}
            ports[current] = [word for word in words[2:] if "=" not in word]
        elif keyword == ".ends":
            current = None
        elif keyword[0] == "x" and current is not None:
            params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            positional = [word for word in words[1:] if "=" not in word]
            if len(positional) < 2:
                raise SizingError(f"{path}: cannot read {line!r}")
            cells[current][words[0].upper()] = (positional[-1], positional[:-1], params)
    for name in ("summing", "summing_reference", "summing_unit"):
        if name not in cells:
            raise SizingError(f"the summing netlist {path} has no subcircuit {name}")
    return cells, ports


def size(params, key, where):
    try:
        return float(params[key])
    except (KeyError, ValueError):
        raise SizingError(f"{where} has no readable {key.upper()}") from None


def drawn_devices(cells, path=NETLIST):
    devices = {}
    for name, (cell, model, *nets) in EXPECTED.items():
        if name not in cells[cell]:
            raise SizingError(f"{cell} in {path} has no device {name}")
        found, found_nets, params = cells[cell][name]
        if found != PREFIX + model or [net.upper() for net in found_nets] != nets:
            raise SizingError(f"{name} in {path} is {found} on {' '.join(found_nets)}, "
                              f"expected {model} on {' '.join(nets)}")
        where = f"{name} in {path}"
        devices[name] = Mos(model, size(params, "w", where), size(params, "l", where),
                            int(size(params, "nf", where)))
    return devices


def chain_units(cell, prefix, top, bottom):
    """Units of a resistor string, walked from top to bottom, as (count, W, L)."""
    units = {name: (nets, params) for name, (model, nets, params) in cell.items()
             if re.fullmatch(rf"X{prefix}_\d+", name)}
    if not units:
        raise SizingError(f"summing_reference has no resistor string {prefix}")
    for name, (nets, params) in units.items():
        if len(nets) != 3 or cell[name][0] != f"{PREFIX}res_xhigh_po":
            raise SizingError(f"{name} of the string {prefix} is not a three-terminal res_xhigh_po")
    sizes = {(size(params, "w", name), size(params, "l", name)) for name, (nets, params) in units.items()}
    if len(sizes) != 1:
        raise SizingError(f"the units of {prefix} differ in size: {sorted(sizes)}")

    net = top
    left = set(units)
    for _ in range(len(units)):
        if net == bottom:
            break
        touching = [name for name in left if net in units[name][0][:2]]
        if len(touching) != 1:
            raise SizingError(f"the string {prefix} branches or breaks at {net}")
        name = touching[0]
        left.discard(name)
        first, second = units[name][0][:2]
        net = second if first == net else first
    if net != bottom or left:
        raise SizingError(f"the string {prefix} does not run from {top} to {bottom} through all its units")
    w, l = sizes.pop()
    return len(units), w, l


@dataclass
class Drawn:
    devices: dict
    chains: dict
    ports: list
    reference: str

    def probe(self, name, key, instance="xsum"):
        model = EXPECTED[name][1]
        return f"@m.{instance}.{self.reference}.{name}.m{PREFIX}{model}[{key}]".lower()


def drawn_reference(path=NETLIST):
    """Devices, resistor strings and ports of the drawn summing output, checked against the expected nets."""
    cells, ports = read_drawn(path)
    if sorted(ports["summing"]) != sorted(PORTS):
        raise SizingError(f"summing in {path} has ports {' '.join(ports['summing'])}, "
                          f"expected {' '.join(PORTS)}")
    references = [name for name, (model, nets, params) in cells["summing"].items() if model == "summing_reference"]
    if len(references) != 1:
        raise SizingError(f"summing in {path} has {len(references)} instances of summing_reference, expected one")
    devices = drawn_devices(cells, path)

    # the prediction takes the VBP diode and its replica switch to be the unit's own source and switch
    for diode, unit in (("XMDP", "XMSRC"), ("XMRS", "XMSP")):
        if devices[diode] != devices[unit]:
            raise SizingError(f"{diode} {devices[diode].label} nf={devices[diode].nf} differs from the unit's "
                              f"{unit} {devices[unit].label} nf={devices[unit].nf}")
    chains = {name: chain_units(cells["summing_reference"], name, *ends) for name, ends in CHAINS.items()}
    return Drawn(devices, chains, ports["summing"], references[0].lower())
