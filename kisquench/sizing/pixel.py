"""Pixel sizing checks."""

import math
from dataclasses import dataclass
from functools import lru_cache

from kisquench import netlist

from .ngspice import (CORNERS, ROOT, SEVEN_CORNERS, TYPICAL, Corner, SizingError, check_margin, control, drawn_mos,
                      header, model_library, netlist_key, run_all, run_ngspice, worst)
from .pixel_cathode import VBRK, CathodeCap, budget_deck, cap_deck, read_cap, rearm_level, switch_candidates
from .pixel_timer import judge_reset, read_timer, timer_deck

NETLIST = ROOT / "build" / "netlist" / "pixel.spice"

# diode and budgets
DIODE_RESISTANCE = 200.0
RECHARGE_BUDGET = 2.0e-9
QUENCH_BUDGET = 0.3e-9
# the sense must trip above the highest vbrk of the SPAD model plus 0.1 V
TRIP_FLOOR = VBRK + 0.1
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
    "XMKEEP": ("pfet_g5v0d10v5", "CATH", "VSS", "VDDH", "VDDH"),
    "XMSP": ("pfet_g5v0d10v5", "SH", "CATH", "VDDH", "VDDH"),
    "XMSN": ("nfet_g5v0d10v5", "SH", "CATH", "VSS", "VSS"),
    "XMCHP": ("pfet_g5v0d10v5", "CHI", "SH", "VDD", "VDD"),
    "XMCHN": ("nfet_g5v0d10v5", "CHI", "SH", "VSS", "VSS"),
    "XMA1N": ("nfet_01v8", "D", "CHI", "A0", "VSS"),
    "XMA1P": ("pfet_01v8", "D", "CHI", "A1", "VDD"),
    "XMHCAP": ("nfet_01v8", "VSS", "HC", "VSS", "VSS"),
    "XMHQ": ("nfet_01v8", "HC", "VQ", "HQS", "VSS"),
    "XMHD": ("nfet_01v8", "HQS", "VDD", "HSW", "VSS"),
    "XMHF": ("nfet_g5v0d10v5", "HC", "VDD", "HSW", "VSS"),
    "XMHS": ("nfet_01v8", "HSW", "MG_GATE", "VSS", "VSS"),
    "XMHP": ("pfet_01v8", "HC", "MG_GATE", "VDD", "VDD"),
    "XMR1N": ("nfet_01v8", "R", "HC", "R1", "VSS"),
    "XMR2N": ("nfet_01v8", "R1", "ENABLE", "R2", "VSS"),
    "XMR3N": ("nfet_01v8", "R2", "RB", "VSS", "VSS"),
    "XMR1P": ("pfet_01v8", "R", "HC", "VDD", "VDD"),
    "XMR2P": ("pfet_01v8", "R", "ENABLE", "VDD", "VDD"),
    "XMR3P": ("pfet_01v8", "R", "RB", "VDD", "VDD"),
    "XMTF": ("pfet_g5v0d10v5", "TM", "SH", "VDD", "VDD"),
    "XMTL": ("pfet_g5v0d10v5", "TM", "VSS", "VDD", "VDD"),
    "XMTS": ("pfet_01v8", "RT", "MROFF", "TM", "VDD"),
    "XMTN": ("nfet_01v8", "RT", "MROFF", "VSS", "VSS"),
    "XMTCAP": ("nfet_01v8", "VSS", "RT", "VSS", "VSS"),
    "XMXP": ("pfet_01v8", "RTXB", "RT", "VDD", "VDD"),
    "XMXN": ("nfet_01v8", "RTXB", "RT", "VSS", "VSS"),
    "XMQ1N": ("nfet_01v8", "RB", "R", "Q1", "VSS"),
    "XMQ2N": ("nfet_01v8", "Q1", "RTXB", "VSS", "VSS"),
    "XMQ1P": ("pfet_01v8", "RB", "R", "VDD", "VDD"),
    "XMQ2P": ("pfet_01v8", "RB", "RTXB", "VDD", "VDD"),
    "XMO1P": ("pfet_01v8", "RON", "MG_GATE", "O1", "VDD"),
    "XMO2P": ("pfet_01v8", "O1", "RB", "O2", "VDD"),
    "XMO3P": ("pfet_01v8", "O2", "ENB", "VDD", "VDD"),
    "XMO1N": ("nfet_01v8", "RON", "MG_GATE", "VSS", "VSS"),
    "XMO2N": ("nfet_01v8", "RON", "RB", "VSS", "VSS"),
    "XMO3N": ("nfet_01v8", "RON", "ENB", "VSS", "VSS"),
    "XLS_XM1": ("pfet_01v8", "XLS_INB", "RON", "VDD", "VDD"),
    "XLS_XM2": ("nfet_01v8", "XLS_INB", "RON", "VSS", "VSS"),
    "XLS_XM3": ("nfet_g5v0d10v5", "LSOB", "RON", "VSS", "VSS"),
    "XLS_XM4": ("nfet_g5v0d10v5", "LSO", "XLS_INB", "VSS", "VSS"),
    "XLS_XM5": ("pfet_g5v0d10v5", "LSOB", "LSO", "VDDH", "VDDH"),
    "XLS_XM6": ("pfet_g5v0d10v5", "LSO", "LSOB", "VDDH", "VDDH"),
    "XMOPD": ("nfet_g5v0d10v5", "LSO", "VDDH", "VSS", "VSS"),
    "XMOPU": ("pfet_g5v0d10v5", "LSOB", "VDD", "VDDH", "VDDH"),
    "XMDRP": ("pfet_g5v0d10v5", "MR_GATE", "LSO", "VDDH", "VDDH"),
    "XMDRN": ("nfet_g5v0d10v5", "MR_GATE", "LSO", "VSS", "VSS"),
    "XMRP": ("pfet_g5v0d10v5", "MRX", "MR_GATE", "VDDH", "VDDH"),
    "XMRN": ("nfet_g5v0d10v5", "MRX", "VDD", "VSS", "VSS"),
}


# drawn schematic

def drawn_devices(path=NETLIST):
    """Devices of the flattened drawn pixel by name, checked against the expected nets."""
    try:
        cell = netlist.read(path, "pixel", flat=True)
    except (netlist.NetlistError, OSError) as error:
        raise SizingError(f"cannot read the pixel netlist {path}: {error}") from None
    return {name: drawn_mos(cell, name, model, nets, path) for name, (model, *nets) in EXPECTED.items()}


# window and hold judging

def judge_trip(trip, lower, upper, rearm):
    """Margins of the trip point to its window, or an error when the pixel cannot work."""
    for value in (trip, lower, upper, rearm):
        check_margin(value, -math.inf)
    if trip < TRIP_FLOOR:
        raise SizingError(f"the sense trips at {trip:.3f} V, below vbrk + 0.1 V = {TRIP_FLOOR:.2f} V, "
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


# sense, keeper and thresholds at one corner

def reset_nand(d, key, hc, out):
    """The reset latch's NAND3 with HC on its top input and ENABLE and RB high."""
    r1, r2 = f"r1_{key}", f"r2_{key}"
    return [d["XMR1N"].instance(f"r1n_{key}", out, hc, r1, "0"),
            d["XMR2N"].instance(f"r2n_{key}", r1, "vdd", r2, "0"),
            d["XMR3N"].instance(f"r3n_{key}", r2, "vdd", "0", "0"),
            d["XMR1P"].instance(f"r1p_{key}", out, hc, "vdd", "vdd"),
            d["XMR2P"].instance(f"r2p_{key}", out, "vdd", "vdd", "vdd"),
            d["XMR3P"].instance(f"r3p_{key}", out, "vdd", "vdd", "vdd")]


def corner_deck(library, corner, devices):
    d = devices
    vdd, vddh = corner.vdd, corner.vddh
    top = rearm_level(corner)
    lines = header(f"pixel {corner.name}", library, corner) + [f"vddh vddh 0 {vddh:g}", f"vdd vdd 0 {vdd:g}"]

    # avalanche against MR, leakage against the keeper
    lines += [f"vbrk nb 0 {VBRK:g}", f"rd nw nb {DIODE_RESISTANCE:g}",
              d["XMR"].instance("mrw", "nw", "0", "vddh", "vddh"),
              f"vleak nl 0 {vddh:g}", d["XMG"].instance("mgl", "nl", "0", "0", "0"),
              d["XMKEEP"].instance("kd", "nd", "0", "vddh", "vddh"), d["XMG"].instance("mgd", "nd", "0", "0", "0")]
    op_names = ["v(nw)", "i(vleak)", "v(nd)"]
    for index, level in enumerate(KEEPER_DROOPS + (vddh - VBRK,)):
        lines += [f"vk{index} nk{index} 0 {vddh - level:g}",
                  d["XMKEEP"].instance(f"k{index}", f"nk{index}", "0", "vddh", "vddh")]
        op_names.append(f"i(vk{index})")

    # sweep the cathode on the sense inverter and down shift
    lines += ["vcs cs 0 dc 0", d["XMSP"].instance("sp", "sh", "cs", "vddh", "vddh"),
              d["XMSN"].instance("sn", "sh", "cs", "0", "0"), d["XMCHP"].instance("chp", "chi", "sh", "vdd", "vdd"),
              d["XMCHN"].instance("chn", "chi", "sh", "0", "0")]
    vth = d["XMSP"].param("sp", "vth")
    trip = [f"save all {vth}", f"dc vcs 0 {vddh:g} 0.001", f"let sense_vth = {vth}",
            f"meas dc trip when v(chi)={vdd / 2:g} cross=1",
            f"meas dc trip_vth find sense_vth when v(chi)={vdd / 2:g} cross=1", "set trip_level = $&trip"]

    # integrate the recharge by the drawn MR and the keeper up to the trip point and the re-arm level
    lines += ["vrc rc 0 dc 0", "v_mrc rc n_mrc 0", d["XMR"].instance("mrc", "n_mrc", "0", "vddh", "vddh"),
              "v_kc rc n_kc 0", d["XMKEEP"].instance("kc", "n_kc", "0", "vddh", "vddh")]
    recharge = [f"dc vrc 0 {top + 0.02:g} 0.002", "let refill = integ(1 / (-i(v_mrc) - i(v_kc)))",
                "meas dc charge_trip find refill at=$trip_level", f"meas dc charge_rearm find refill at={top:g}"]

    # find the thresholds of the reset NAND and of the RT inverter
    lines += ["vin hi 0 dc 0"] + reset_nand(d, "vm", "hi", "ho")
    lines += [d["XMXP"].instance("xpm", "xo", "hi", "vdd", "vdd"), d["XMXN"].instance("xnm", "xo", "hi", "0", "0")]
    thresholds = [f"dc vin 0 {vdd:g} 0.001", "meas dc vm when v(ho)=v(hi)", "meas dc vm_x when v(xo)=v(hi)"]

    blocks = [(["op"], op_names), (trip, ["trip", "trip_vth"]), (recharge, ["charge_trip", "charge_rearm"]),
              (thresholds, ["vm", "vm_x"])]
    names = op_names + ["trip", "trip_vth", "charge_trip", "charge_rearm", "vm", "vm_x"]
    return lines + control(*blocks), names


# hold at one corner

def hold_network(d, key, vq, mg):
    hc, hqs, hsw = f"hc_{key}", f"hqs_{key}", f"hsw_{key}"
    return [d["XMHCAP"].instance(f"hcap_{key}", "0", hc, "0", "0"),
            d["XMHQ"].instance(f"hq_{key}", hc, vq, hqs, "0"),
            d["XMHD"].instance(f"hd_{key}", hqs, "vdd", hsw, "0"),
            d["XMHF"].instance(f"hf_{key}", hc, "vdd", hsw, "0"),
            d["XMHS"].instance(f"hs_{key}", hsw, mg, "0", "0"),
            d["XMHP"].instance(f"hp_{key}", hc, mg, "vdd", "vdd")] + reset_nand(d, key, hc, f"r_{key}")


def hold_deck(library, corner, devices, threshold):
    """Hold networks at both VQ ends, armed long ago or just re-armed, ending at the NAND threshold."""
    d = devices
    vdd = corner.vdd
    lines = header(f"pixel hold {corner.name}", library, corner) + [f"vdd vdd 0 {vdd:g}"]

    # Keep these networks out of DC sweeps. With MG_GATE high, XMHF sits at V_DS = 0 and every point of a sweep
    # needs gmin stepping at ff_cold.
    start = IDLE_TIME + 0.1e-9
    lines += [f"vmg_long mg_long 0 pwl(0 0 0.2n 0 0.25n {vdd:g})",
              f"vmg_short mg_short 0 pwl(0 {vdd:g} 0.1n {vdd:g} 0.15n 0 {start:g} 0 {start + 0.05e-9:g} {vdd:g})"]
    for end, vq in (("fast", "vdd"), ("slow", "0")):
        for idle in IDLES:
            lines += hold_network(d, f"{end}_{idle}", vq, f"mg_{idle}")
    blocks, names = [], []
    for end, stop, step in (("fast", FAST_STOP, 5e-12), ("slow", SLOW_STOP, 1e-9)):
        commands = [f"tran {step / 2:g} {IDLE_TIME + stop:g} 0 {step:g}"]
        for idle in IDLES:
            key = f"{end}_{idle}"
            commands += [f"meas tran on_{key} when v(mg_{idle})={vdd / 2:g} rise=1",
                         f"meas tran end_{key} when v(hc_{key})={threshold:.6g} fall=1",
                         f"let hold_{key} = end_{key} - on_{key}"]
            names.append(f"hold_{key}")
        blocks.append((commands, names[-len(IDLES):]))
    return lines + control(*blocks), names


def read_holds(values):
    return {end: {idle: values[f"hold_{end}_{idle}"] for idle in IDLES} for end in ("fast", "slow")}


@dataclass
class CornerPoint:
    corner: Corner
    latched: float
    trip: float
    upper: float
    charge_trip: float
    charge_rearm: float
    threshold: float
    rt_threshold: float
    leak: float
    keeper: dict
    droop: float
    holds: dict = None
    lower: float = TRIP_FLOOR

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
    return CornerPoint(corner, values["v(nw)"], values["trip"], corner.vddh - abs(values["trip_vth"]),
                       values["charge_trip"], values["charge_rearm"], values["vm"], values["vm_x"],
                       -values["i(vleak)"], keeper, corner.vddh - values["v(nd)"])


def predict_hold(corner=TYPICAL, devices=None):
    """Hold times of the drawn hold network at one corner, as holds[end][idle] in seconds."""
    devices = devices or drawn_devices()
    library = str(model_library())
    print(f"sizing: pixel hold network at {corner.name}", flush=True)
    point = read_corner(corner, run_ngspice(f"pixel_corner_{corner.name}", *corner_deck(library, corner, devices)))
    lines, names = hold_deck(library, corner, devices, point.threshold)
    return read_holds(run_ngspice(f"pixel_hold_{corner.name}", lines, names))


# whole pixel

@dataclass
class PixelSizing:
    devices: dict
    switches: dict
    cap: CathodeCap
    recharge: dict
    quench: dict
    points: dict
    timers: dict
    reset_margins: dict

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
                      for name in ("XMG", "XMR", "XMKEEP", "XMSP", "XMSN"))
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

    # time the holds, the sense edge and the reset timer from the thresholds and recharge times above
    runs = []
    for name, point in points.items():
        reach = cap.total * point.charge_trip
        runs.append((f"pixel_hold_{name}",) + hold_deck(library, point.corner, devices, point.threshold))
        runs.append((f"pixel_timer_{name}",) + timer_deck(library, point.corner, devices, point.trip,
                                                          point.rt_threshold, reach, point.rearm))
    print(f"sizing: pixel holds and reset timer, {len(runs)} decks", flush=True)
    results = run_all(runs)
    timers = {}
    for name, point in points.items():
        point.holds = read_holds(results[f"pixel_hold_{name}"])
        timers[name] = read_timer(results[f"pixel_timer_{name}"], cap.total * point.charge_trip,
                                  cap.total * point.charge_rearm)
    margins = judge_reset({name: timer.mr_off for name, timer in timers.items()},
                          {name: timer.rearm for name, timer in timers.items()})
    return PixelSizing(devices, switches, cap, recharge, quench, points, timers, margins)
