"""Drawn summing output, read from its netlist."""

import re
from dataclasses import dataclass

from .. import netlist
from .ngspice import ROOT, SizingError, drawn_mos

NETLIST = ROOT / "build" / "netlist" / "summing.spice"
PREFIX = netlist.PREFIX
UNITS = 8
RESISTOR = "res_high_po"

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


def read_drawn(path=NETLIST):
    """Subcircuits of the drawn summing output by name."""
    try:
        text = path.read_text()
    except OSError as error:
        raise SizingError(f"cannot read the summing netlist {path} ({error}), "
                          "run make build/netlist/summing.spice") from None
    try:
        cells = netlist.parse_all(text)
    except netlist.NetlistError as error:
        raise SizingError(f"cannot read the summing netlist {path}: {error}") from None
    for name in ("summing", "summing_reference", "summing_unit"):
        if name not in cells:
            raise SizingError(f"the summing netlist {path} has no subcircuit {name}")
    return cells


def drawn_devices(cells, path=NETLIST):
    return {name: drawn_mos(cells[cell], name, model, nets, path)
            for name, (cell, model, *nets) in EXPECTED.items()}


def chain_units(cell, prefix, top, bottom):
    """Units of a resistor string, walked from top to bottom, as (count, W, L)."""
    units = {part.name: part for part in cell.parts if re.fullmatch(rf"X{prefix}_\d+", part.name, re.IGNORECASE)}
    if not units:
        raise SizingError(f"{cell.name} has no resistor string {prefix}")
    for name, part in units.items():
        if part.kind != RESISTOR:
            raise SizingError(f"{name} of the string {prefix} is a {part.kind}, not a {RESISTOR}")
    sizes = {(part.w, part.l) for part in units.values()}
    if len(sizes) != 1:
        raise SizingError(f"the units of {prefix} differ in size: {sorted(sizes)}")

    # walk the string from its top net
    net = top
    left = set(units)
    for _ in range(len(units)):
        if net == bottom:
            break
        touching = [name for name in left if net in units[name].nets[:2]]
        if len(touching) != 1:
            raise SizingError(f"the string {prefix} branches or breaks at {net}")
        name = touching[0]
        left.discard(name)
        first, second = units[name].nets[:2]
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
    cells = read_drawn(path)
    ports = cells["summing"].ports
    if sorted(ports) != sorted(PORTS):
        raise SizingError(f"summing in {path} has ports {' '.join(ports)}, expected {' '.join(PORTS)}")
    references = [instance.name for instance in cells["summing"].instances
                  if instance.subcircuit == "summing_reference"]
    if len(references) != 1:
        raise SizingError(f"summing in {path} has {len(references)} instances of summing_reference, expected one")
    devices = drawn_devices(cells, path)

    # the prediction takes the VBP diode and its replica switch to be the unit's own source and switch
    for diode, unit in (("XMDP", "XMSRC"), ("XMRS", "XMSP")):
        if devices[diode] != devices[unit]:
            raise SizingError(f"{diode} {devices[diode].label} nf={devices[diode].nf} differs from the unit's "
                              f"{unit} {devices[unit].label} nf={devices[unit].nf}")
    chains = {name: chain_units(cells["summing_reference"], name, *ends) for name, ends in CHAINS.items()}
    return Drawn(devices, chains, ports, references[0].lower())
