"""Pixel sizing checks."""

import math
from dataclasses import dataclass
from functools import lru_cache

from kisquench import netlist

from .ngspice import (CORNERS, FINGER_MAX, ROOT, SEVEN_CORNERS, TYPICAL, Corner, Mos, SizingError, check_margin,
                      control, drawn_mos, header, model_library, netlist_key, run_all, run_ngspice, tag, worst)

NETLIST = ROOT / "build" / "netlist" / "pixel.spice"

# diode and budgets
VBRK = 1.5
DIODE_RESISTANCE = 200.0
JUNCTION_CAP = 250e-15
WIRING_CAP = 10e-15
CAP_VOLTAGE = 2.0
REARM_FRACTION = 0.9
SWITCH_LENGTH = 0.5
# 16 and 20 um are left out, because at four fingers the kit bins them to a model with a negative pclm
MR_WIDTHS = (4, 6, 8, 10, 12, 15)
MG_WIDTHS = (1, 2, 3, 4, 5, 6, 8)
RECHARGE_BUDGET = 2.0e-9
QUENCH_BUDGET = 0.3e-9
# the avalanche opens about 10 mV above vbrk, and MG takes the cathode 0.1 V below it
QUENCH_START = VBRK + 0.02
QUENCH_FLOOR = VBRK - 0.1
TRIP_FLOOR = VBRK + 0.05
DROOP_LIMIT = 0.01
LATCH_CURRENT = 100e-6
KEEPER_DROOPS = (0.01, 0.1)

# hold checks as (label, VQ end, corner, kind, limit)
HOLD_CHECKS = (
    ("VQ = VDD, at most", "fast", "ss_hot", "max", 3e-9),
    ("VQ = 0 V, at least", "slow", "ff_cold", "min", 50e-9),
    ("VQ = 0 V, aim of at least", "slow", "ff_cold", "min", 75e-9),
    ("VQ = 0 V, below", "slow", "ss_hot", "max", 1e-6),
)
FAST_STOP = 40e-9
SLOW_STOP = 3e-6
IDLE_TIME = 40e-9
IDLES = ("short", "long")

# drawn devices as model, drain, gate, source, body
EXPECTED = {
    "XMG": ("nfet_g5v0d10v5", "CATH", "MG_GATE", "VSS", "VSS"),
    "XMR": ("pfet_g5v0d10v5", "CATH", "MR_GATE", "VDDH", "VDDH"),
    "XKEEP": ("pfet_g5v0d10v5", "CATH", "VSS", "VDDH", "VDDH"),
    "XSP": ("pfet_g5v0d10v5", "SH", "CATH", "VDDH", "VDDH"),
    "XSN": ("nfet_g5v0d10v5", "SH", "VDD", "VSS", "VSS"),
    "XD1P": ("pfet_g5v0d10v5", "CHI", "SH", "VDD", "VDD"),
    "XD1N": ("nfet_g5v0d10v5", "CHI", "SH", "VSS", "VSS"),
    "XHCAP": ("nfet_01v8", "VSS", "HC", "VSS", "VSS"),
    "XHQ": ("nfet_01v8", "HC", "VQ", "HQS", "VSS"),
    "XHD": ("nfet_01v8", "HQS", "VDD", "HSW", "VSS"),
    "XHF1": ("nfet_g5v0d10v5", "HC", "VDD", "HF1", "VSS"),
    "XHF2": ("nfet_g5v0d10v5", "HF1", "VDD", "HSW", "VSS"),
    "XHS": ("nfet_01v8", "HSW", "MG_GATE", "VSS", "VSS"),
    "XHP": ("pfet_01v8", "HC", "H", "VDD", "VDD"),
    "XHE": ("nfet_01v8", "HC", "ENB", "VSS", "VSS"),
    "XX1P": ("pfet_01v8", "HX", "HC", "VDD", "VDD"),
    "XX1N": ("nfet_01v8", "HX", "HC", "VSS", "VSS"),
}


def rearm_level(corner):
    return VBRK + REARM_FRACTION * (corner.vddh - VBRK)


def switch(model, width):
    return Mos(model, width, SWITCH_LENGTH, math.ceil(width / FINGER_MAX))


# drawn schematic

def drawn_devices(path=NETLIST):
    """Devices of the drawn pixel by name, checked against the expected nets."""
    try:
        cell = netlist.read(path, "pixel")
    except (netlist.NetlistError, OSError) as error:
        raise SizingError(f"cannot read the pixel netlist {path}: {error}") from None
    return {name: drawn_mos(cell, name, model, nets, path) for name, (model, *nets) in EXPECTED.items()}


# window and hold judging

def judge_trip(trip, lower, upper, rearm):
    """Margins of the trip point to its window, or an error when the pixel cannot work."""
    for value in (trip, lower, upper, rearm):
        check_margin(value, -math.inf)
    if trip < TRIP_FLOOR:
        raise SizingError(f"the sense trips at {trip:.3f} V, below vbrk + 0.05 V = {TRIP_FLOOR:.2f} V, "
                          "so the sense cannot see an avalanche")
    if trip > rearm:
        raise SizingError(f"the sense trips at {trip:.3f} V, above the re-arm level {rearm:.3f} V, "
                          "so the sense cannot report the re-armed cathode")
    low, high = trip - lower, upper - trip
    if not check_margin(low):
        return low, high, "below window"
    if not check_margin(high):
        return low, high, "above window"
    return low, high, "in window"


def hold_checks(holds):
    """Rows (label, corner, idle, value, limit, relative margin) from holds[corner][end][idle]."""
    rows = []
    for label, end, corner, kind, limit in HOLD_CHECKS:
        found = holds.get(corner, {}).get(end, {})
        if sorted(found) != sorted(IDLES):
            raise SizingError(f"no hold time at the VQ {end} end after each idle for {corner}")
        for value in found.values():
            check_margin(value)
        pick = min if kind == "min" else max
        idle = pick(found, key=found.get)
        value = found[idle]
        margin = value / limit - 1 if kind == "min" else 1 - value / limit
        rows.append((label, corner, idle, value, limit, margin))
    return rows


def worst_check(rows):
    key, _ = worst([((row[0], row[1]), row[5]) for row in rows])
    return next(row for row in rows if (row[0], row[1]) == key)


# cathode capacitance at tt

DRAIN_PARTS = ("cdd", "cgdo", "capbd")
GATE_PARTS = ("cgg", "cgso", "cgdo")
DRAWN_KEYS = {"XMG": "mg_drawn", "XMR": "mr_drawn", "XKEEP": "keep", "XSP": "sp"}


def cap_deck(library, devices, switches):
    """Drains of the keeper and of every switch, off, and the sense gate, each alone at the cathode voltage."""
    corner = TYPICAL
    lines = header("pixel cathode capacitance", library, corner)
    lines += [f"vddh vddh 0 {corner.vddh:g}", f"vdd vdd 0 {corner.vdd:g}"]
    drains = {"keep": (devices["XKEEP"], "0", "vddh")}
    for key, device in switches.items():
        drains[key] = (device, "0", "0") if device.model.startswith("nfet") else (device, "vddh", "vddh")
    names = []
    for key, (device, gate, rail) in drains.items():
        lines += [f"v_{key} n_{key} 0 dc {CAP_VOLTAGE:g} ac 1", device.instance(key, f"n_{key}", gate, rail, rail)]
        names += [device.param(key, part) for part in DRAIN_PARTS]
    lines += [f"v_sp n_sp 0 dc {CAP_VOLTAGE:g} ac 1",
              devices["XSP"].instance("sp", "sh", "n_sp", "vddh", "vddh"),
              devices["XSN"].instance("sn", "sh", "vdd", "0", "0"),
              devices["XD1P"].instance("d1p", "chi", "sh", "vdd", "vdd"),
              devices["XD1N"].instance("d1n", "chi", "sh", "0", "0")]
    names += [devices["XSP"].param("sp", part) for part in GATE_PARTS]
    currents = " + ".join(f"imag(i(v_{key}))" for key in DRAWN_KEYS.values())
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

    parts = {name: drain(key, devices[name]) for name, key in DRAWN_KEYS.items() if name != "XSP"}
    parts["XSP"] = tuple(values[devices["XSP"].param("sp", part)] for part in GATE_PARTS)
    total = JUNCTION_CAP + WIRING_CAP + sum(sum(part) for part in parts.values())
    ac_total = JUNCTION_CAP + WIRING_CAP + values["c_ac"]
    return CathodeCap(parts, total, ac_total, {key: sum(drain(key, device)) for key, device in switches.items()})


# recharge and quench integrals

def budget_deck(library, corner, devices, switches):
    """Integral of dV / I over the recharge and over the quench for each switch."""
    top = rearm_level(corner)
    lines = header(f"pixel budget {corner.name}", library, corner)
    lines += [f"vddh vddh 0 {corner.vddh:g}", f"vdd vdd 0 {corner.vdd:g}", "vc cath 0 dc 0",
              "v_keep cath n_keep 0", devices["XKEEP"].instance("keep", "n_keep", "0", "vddh", "vddh")]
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


# sense, keeper and hold at one corner

def hold_network(d, key, vq, h, mg):
    return [d["XHCAP"].instance(f"hcap_{key}", "0", f"hc_{key}", "0", "0"),
            d["XHQ"].instance(f"hq_{key}", f"hc_{key}", vq, f"hqs_{key}", "0"),
            d["XHD"].instance(f"hd_{key}", f"hqs_{key}", "vdd", f"hsw_{key}", "0"),
            d["XHF1"].instance(f"hf1_{key}", f"hc_{key}", "vdd", f"hf1_{key}", "0"),
            d["XHF2"].instance(f"hf2_{key}", f"hf1_{key}", "vdd", f"hsw_{key}", "0"),
            d["XHS"].instance(f"hs_{key}", f"hsw_{key}", mg, "0", "0"),
            d["XHP"].instance(f"hp_{key}", f"hc_{key}", h, "vdd", "vdd"),
            d["XHE"].instance(f"he_{key}", f"hc_{key}", "0", "0", "0"),
            d["XX1P"].instance(f"x1p_{key}", f"hx_{key}", f"hc_{key}", "vdd", "vdd"),
            d["XX1N"].instance(f"x1n_{key}", f"hx_{key}", f"hc_{key}", "0", "0")]


def corner_deck(library, corner, devices):
    d = devices
    vdd, vddh = corner.vdd, corner.vddh
    lines = header(f"pixel {corner.name}", library, corner) + [f"vddh vddh 0 {vddh:g}", f"vdd vdd 0 {vdd:g}"]

    # avalanche against MR, leakage against the keeper
    lines += [f"vbrk nb 0 {VBRK:g}", f"rd nw nb {DIODE_RESISTANCE:g}",
              d["XMR"].instance("mrw", "nw", "0", "vddh", "vddh"),
              f"vleak nl 0 {vddh:g}", d["XMG"].instance("mgl", "nl", "0", "0", "0"),
              d["XKEEP"].instance("kd", "nd", "0", "vddh", "vddh"), d["XMG"].instance("mgd", "nd", "0", "0", "0")]
    op_names = ["v(nw)", "i(vleak)", "v(nd)"]
    for index, level in enumerate(KEEPER_DROOPS + (vddh - VBRK,)):
        lines += [f"vk{index} nk{index} 0 {vddh - level:g}",
                  d["XKEEP"].instance(f"k{index}", f"nk{index}", "0", "vddh", "vddh")]
        op_names.append(f"i(vk{index})")

    # sense pair and down shift
    lines += ["vcs cs 0 dc 0", d["XSP"].instance("sp", "sh", "cs", "vddh", "vddh"),
              d["XSN"].instance("sn", "sh", "vdd", "0", "0"), d["XD1P"].instance("d1p", "chi", "sh", "vdd", "vdd"),
              d["XD1N"].instance("d1n", "chi", "sh", "0", "0")]
    vth = d["XSP"].param("sp", "vth")
    trip = [f"save all {vth}", f"dc vcs 0 {vddh:g} 0.001", f"let sense_vth = {vth}",
            f"meas dc trip when v(chi)={vdd / 2:g} cross=1",
            f"meas dc trip_vth find sense_vth when v(chi)={vdd / 2:g} cross=1"]

    # hold inverter threshold
    lines += ["vin hi 0 dc 0", d["XX1P"].instance("x1pm", "ho", "hi", "vdd", "vdd"),
              d["XX1N"].instance("x1nm", "ho", "hi", "0", "0")]
    inverter = [f"dc vin 0 {vdd:g} 0.001", "meas dc vm when v(ho)=v(hi)", "set vm_level = $&vm"]

    # hold networks at both VQ ends, armed long ago or just re-armed
    blocks = [(["op"], op_names), (trip, ["trip", "trip_vth"]), (inverter, ["vm"])]
    start = IDLE_TIME + 0.1e-9
    lines += [f"vh_long h_long 0 pwl(0 0 0.1n 0 0.15n {vdd:g})",
              f"vmg_long mg_long 0 pwl(0 0 0.2n 0 0.25n {vdd:g})",
              f"vh_short h_short 0 pwl(0 0 {start:g} 0 {start + 0.05e-9:g} {vdd:g})",
              f"vmg_short mg_short 0 pwl(0 {vdd:g} 0.1n {vdd:g} 0.15n 0 {start + 0.1e-9:g} 0 "
              f"{start + 0.15e-9:g} {vdd:g})"]
    for end, vq in (("fast", "vdd"), ("slow", "0")):
        for idle in IDLES:
            lines += hold_network(d, f"{end}_{idle}", vq, f"h_{idle}", f"mg_{idle}")
    hold_names = []
    for end, stop, step in (("fast", FAST_STOP, 5e-12), ("slow", SLOW_STOP, 1e-9)):
        commands = [f"tran {step / 2:g} {IDLE_TIME + stop:g} 0 {step:g}"]
        for idle in IDLES:
            key = f"{end}_{idle}"
            commands += [f"meas tran on_{key} when v(mg_{idle})={vdd / 2:g} rise=1",
                         f"meas tran end_{key} when v(hc_{key})=$vm_level fall=1",
                         f"let hold_{key} = end_{key} - on_{key}"]
            hold_names.append(f"hold_{key}")
        blocks.append((commands, hold_names[-len(IDLES):]))
    names = op_names + ["trip", "trip_vth", "vm"] + hold_names
    return lines + control(*blocks), names


@dataclass
class CornerPoint:
    corner: Corner
    lower: float
    trip: float
    upper: float
    threshold: float
    holds: dict
    leak: float
    keeper: dict
    droop: float

    @property
    def rearm(self):
        return rearm_level(self.corner)

    @property
    def window(self):
        return judge_trip(self.trip, self.lower, self.upper, self.rearm)

    @property
    def droop_ratio(self):
        return self.droop / (self.corner.vddh - VBRK)


def read_corner(corner, values):
    keeper = {level: values[f"i(vk{index})"] for index, level in enumerate(KEEPER_DROOPS)}
    keeper["saturated"] = values[f"i(vk{len(KEEPER_DROOPS)})"]
    holds = {end: {idle: values[f"hold_{end}_{idle}"] for idle in IDLES} for end in ("fast", "slow")}
    return CornerPoint(corner, values["v(nw)"], values["trip"], corner.vddh - abs(values["trip_vth"]),
                       values["vm"], holds, -values["i(vleak)"], keeper, corner.vddh - values["v(nd)"])


def predict_hold(corner=TYPICAL, devices=None):
    """Hold times of the drawn hold network at one corner, as holds[end][idle] in seconds."""
    devices = devices or drawn_devices()
    lines, names = corner_deck(str(model_library()), corner, devices)
    print(f"sizing: pixel hold network at {corner.name}", flush=True)
    return read_corner(corner, run_ngspice(f"pixel_corner_{corner.name}", lines, names)).holds


# whole pixel

@dataclass
class PixelSizing:
    devices: dict
    switches: dict
    cap: CathodeCap
    recharge: dict
    quench: dict
    points: dict

    def required(self, kind):
        """Narrowest candidate of MR or MG that meets its budget, or None."""
        times, budget = (self.recharge, RECHARGE_BUDGET) if kind == "mr" else (self.quench, QUENCH_BUDGET)
        passing = [key for key in times if key != f"{kind}_drawn" and max(times[key].values()) <= budget]
        return self.switches[passing[0]] if passing else None

    @property
    def holds(self):
        return {name: point.holds for name, point in self.points.items()}


def pixel_sizing():
    """Checks of the drawn pixel, from the netlist that make builds from the schematic."""
    return _pixel_sizing(*netlist_key(NETLIST, "build/netlist/pixel.spice"))


@lru_cache(maxsize=None)
def _pixel_sizing(library, netlist_stamp):
    devices = drawn_devices()
    shown = ", ".join(f"{name} {devices[name].label} nf={devices[name].nf}"
                      for name in ("XMG", "XMR", "XKEEP", "XSP"))
    print(f"sizing: pixel drawn {shown}", flush=True)
    switches = switch_candidates(devices)
    ss = [corner for corner in CORNERS if corner.section == "ss"]
    runs = [("pixel_cap_tt",) + cap_deck(library, devices, switches)]
    runs += [(f"pixel_budget_{corner.name}",) + budget_deck(library, corner, devices, switches) for corner in ss]
    runs += [(f"pixel_corner_{corner.name}",) + corner_deck(library, corner, devices) for corner in SEVEN_CORNERS]
    print(f"sizing: pixel, {len(runs)} decks over {len(SEVEN_CORNERS)} corners", flush=True)
    results = run_all(runs)

    # cathode capacitance, recharge by MR at ss 125 C and quench by MG at both ss ends
    cap = read_cap(results["pixel_cap_tt"], devices, switches)
    recharge, quench = {}, {}
    for key in switches:
        capacitance = cap.for_device("XMR" if key.startswith("mr") else "XMG", key)
        for corner in ss:
            time = capacitance * results[f"pixel_budget_{corner.name}"][f"s_{key}"]
            if key.startswith("mg"):
                quench.setdefault(key, {})[corner.name] = time
            elif corner.name == "ss_hot":
                recharge.setdefault(key, {})[corner.name] = time

    # read the seven corners and stop on a trip point the pixel cannot work with
    points = {corner.name: read_corner(corner, results[f"pixel_corner_{corner.name}"]) for corner in SEVEN_CORNERS}
    for point in points.values():
        judge_trip(point.trip, point.lower, point.upper, point.rearm)
    return PixelSizing(devices, switches, cap, recharge, quench, points)
