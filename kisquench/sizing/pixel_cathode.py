"""Pixel cathode capacitance and switch budgets."""

import math
from dataclasses import dataclass

from .ngspice import FINGER_MAX, TYPICAL, Mos, control, header, tag

# diode, cathode and switches
VBRK = 1.5
JUNCTION_CAP = 250e-15
WIRING_CAP = 10e-15
CAP_VOLTAGE = 2.0
REARM_FRACTION = 0.9
SWITCH_LENGTH = 0.5
# 16 and 20 um are left out, because at four fingers the kit bins them to a model with a negative pclm
MR_WIDTHS = (4, 6, 8, 10, 12, 15)
MG_WIDTHS = (1, 2, 3, 4, 5, 6, 8)
# the avalanche opens about 10 mV above vbrk, and MG takes the cathode 0.1 V below it
QUENCH_START = VBRK + 0.02
QUENCH_FLOOR = VBRK - 0.1


def rearm_level(corner):
    return VBRK + REARM_FRACTION * (corner.vddh - VBRK)


def switch(model, width):
    return Mos(model, width, SWITCH_LENGTH, math.ceil(width / FINGER_MAX))


# cathode capacitance at tt

DRAIN_PARTS = ("cdd", "cgdo", "capbd")
GATE_PARTS = ("cgg", "cgso", "cgdo")
DRAIN_KEYS = {"XMG": "mg_drawn", "XMR": "mr_drawn", "XMKEEP": "keep"}
SENSE_KEYS = {"XMSP": "sp", "XMSN": "sn"}


def cap_deck(library, devices, switches):
    """Drains of the keeper and of every switch, off, and both sense gates, each alone at the cathode voltage."""
    corner = TYPICAL
    lines = header("pixel cathode capacitance", library, corner)
    lines += [f"vddh vddh 0 {corner.vddh:g}", f"vdd vdd 0 {corner.vdd:g}"]
    drains = {"keep": (devices["XMKEEP"], "0", "vddh")}
    for key, device in switches.items():
        drains[key] = (device, "0", "0") if device.model.startswith("nfet") else (device, "vddh", "vddh")
    names = []
    for key, (device, gate, rail) in drains.items():
        lines += [f"v_{key} n_{key} 0 dc {CAP_VOLTAGE:g} ac 1", device.instance(key, f"n_{key}", gate, rail, rail)]
        names += [device.param(key, part) for part in DRAIN_PARTS]
    lines += [f"v_sense n_sense 0 dc {CAP_VOLTAGE:g} ac 1",
              devices["XMSP"].instance("sp", "sh", "n_sense", "vddh", "vddh"),
              devices["XMSN"].instance("sn", "sh", "n_sense", "0", "0"),
              devices["XMCHP"].instance("chp", "chi", "sh", "vdd", "vdd"),
              devices["XMCHN"].instance("chn", "chi", "sh", "0", "0")]
    names += [devices[name].param(key, part) for name, key in SENSE_KEYS.items() for part in GATE_PARTS]
    currents = " + ".join(f"imag(i(v_{key}))" for key in list(DRAIN_KEYS.values()) + ["sense"])
    check = ["ac lin 1 1e6 1e6", f"let c_ac = -({currents}) / (2 * pi * 1e6)"]
    return lines + control((["op"], names), (check, ["c_ac"])), names + ["c_ac"]


@dataclass
class CathodeCap:
    parts: dict
    total: float
    ac_total: float
    switches: dict

    def for_device(self, drawn, key):
        return self.total - sum(self.parts[drawn]) + self.switches[key]


def read_cap(values, devices, switches):
    def drain(key, device):
        return tuple(values[device.param(key, part)] for part in DRAIN_PARTS)

    parts = {name: drain(key, devices[name]) for name, key in DRAIN_KEYS.items()}
    for name, key in SENSE_KEYS.items():
        parts[name] = tuple(values[devices[name].param(key, part)] for part in GATE_PARTS)
    total = JUNCTION_CAP + WIRING_CAP + sum(sum(part) for part in parts.values())
    ac_total = JUNCTION_CAP + WIRING_CAP + values["c_ac"]
    return CathodeCap(parts, total, ac_total, {key: sum(drain(key, device)) for key, device in switches.items()})


# recharge and quench integrals

def budget_deck(library, corner, devices, switches):
    """Integral of dV / I over the recharge and over the quench for each switch."""
    top = rearm_level(corner)
    lines = header(f"pixel budget {corner.name}", library, corner)
    lines += [f"vddh vddh 0 {corner.vddh:g}", f"vdd vdd 0 {corner.vdd:g}", "vc cath 0 dc 0",
              "v_keep cath n_keep 0", devices["XMKEEP"].instance("keep", "n_keep", "0", "vddh", "vddh")]
    recharge, quench, names_mr, names_mg = [], [], [], []
    for key, device in switches.items():
        lines.append(f"v_{key} cath n_{key} 0")
        if device.model.startswith("pfet"):
            lines.append(device.instance(key, f"n_{key}", "0", "vddh", "vddh"))
            recharge += [f"let r_{key} = integ(1 / (-i(v_{key}) - i(v_keep)))",
                         f"meas dc s_{key} find r_{key} at={top:g}"]
            names_mr.append(f"s_{key}")
        else:
            lines.append(device.instance(key, f"n_{key}", "vdd", "0", "0"))
            quench += [f"let q_{key} = integ(1 / (i(v_{key}) + i(v_keep)))",
                       f"meas dc s_{key} find q_{key} at={QUENCH_START:g}"]
            names_mg.append(f"s_{key}")
    recharge = [f"dc vc 0 {top + 0.02:g} 0.002"] + recharge
    quench = [f"dc vc {QUENCH_FLOOR:g} {QUENCH_START + 0.03:g} 0.002"] + quench
    return lines + control((recharge, names_mr), (quench, names_mg)), names_mr + names_mg


def switch_candidates(devices):
    found = {f"mr{tag(width)}": switch("pfet_g5v0d10v5", width) for width in MR_WIDTHS}
    found |= {f"mg{tag(width)}": switch("nfet_g5v0d10v5", width) for width in MG_WIDTHS}
    found["mr_drawn"] = devices["XMR"]
    found["mg_drawn"] = devices["XMG"]
    return found
