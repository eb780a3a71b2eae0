"""Sizing report of the pixel."""

import subprocess

from .ngspice import REPORT, ROOT, SEVEN_CORNERS, SizingError, check_margin, verdict
from .pixel import (DIODE_RESISTANCE, DROOP_LIMIT, IDLE_TIME, KEEPER_DROOPS, LATCH_CURRENT, QUENCH_BUDGET,
                    RECHARGE_BUDGET, TRIP_FLOOR, VBRK, hold_checks, worst_check)
from .pixel_cathode import CAP_VOLTAGE, JUNCTION_CAP, QUENCH_FLOOR, QUENCH_START, WIRING_CAP
from .pixel_timer import RAMP_TIME, SENSE_WIRING_CAP
from .report import femto, nano, table, volts, write_section

HEADING = "Pixel"
SENSE_GATES = ("XMSP", "XMSN")
# folders whose local changes the run's name reports
SOURCES = ("xschem", "kisquench/sizing")

ROLES = {
    "XMG": "quench and hold switch", "XMR": "recharge switch", "XMKEEP": "keeper", "XMSP": "sense",
    "XMSN": "sense", "XMCHP": "down shift", "XMCHN": "down shift", "XMA1N": "dead latch input, CHI",
    "XMA1P": "dead latch input, CHI", "XMHCAP": "hold capacitor", "XMHQ": "hold discharge, gate on VQ",
    "XMHD": "source degeneration", "XMHF": "fixed hold current", "XMHS": "hold switch", "XMHP": "hold precharge",
    "XMTF": "timer fast path, gate on SH", "XMTL": "timer slow path", "XMTS": "timer switch, gate on MROFF",
    "XMTN": "timer clear", "XMTCAP": "timer capacitor", "XMXP": "timer inverter, RTXB", "XMXN": "timer inverter, RTXB",
    "XMOPD": "LSO pull-down from VDDH", "XMOPU": "LSOB pull-up from VDD", "XMDRP": "MR driver",
    "XMDRN": "MR driver", "XMRP": "MR read-back", "XMRN": "MR read-back",
}
GROUPS = {"XMR": "reset NAND, R", "XMQ": "reset NAND, RB", "XMO": "MR request NOR, RON", "XLS_": "level shifter"}


def role(name):
    if name in ROLES:
        return ROLES[name]
    return next(text for prefix, text in GROUPS.items() if name.startswith(prefix))


def listed(names):
    names = list(names)
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def run_name():
    """The commit of this run, and whether the schematic or the script differ from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                                check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", *SOURCES], cwd=ROOT, capture_output=True,
                                 text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise SizingError(f"cannot name the run from git: {error}") from None
    if not commit:
        raise SizingError("git gives no commit to name the run")
    return f"commit {commit}" + (" with local changes to the schematic or the script" if changed else "")


def switch_rows(sizing, kind, times, corners, budget):
    rows = []
    drawn = "XMR" if kind == "mr" else "XMG"
    for key, values in times.items():
        device = sizing.switches[key]
        name = f"{device.label} (drawn)" if key.endswith("_drawn") else device.label
        rows.append([name, device.nf, f"{sizing.cap.for_device(drawn, key) * 1e15:.1f}"]
                    + [nano(values[corner]) for corner in corners] + [verdict(budget - max(values.values()))])
    return rows


def cathode_lines(sizing):
    devices, cap = sizing.devices, sizing.cap
    lines = ["Cathode capacitance", "~~~~~~~~~~~~~~~~~~~", "",
             f"The cathode is taken at {CAP_VOLTAGE:g} V at tt with MR and MG off. Each drain counts its intrinsic "
             "capacitance (cdd), its gate overlap (cgdo) and its junction (capbd) as the BSIM4 models report them, "
             "and each sense gate counts cgg and both overlaps. The schematic netlist carries no drain areas, so the "
             "junctions are the models' defaults until the layout is extracted.", ""]
    rows = [["SPAD junction C_J, off-cell", "-", "-", "-", femto(JUNCTION_CAP)]]
    for name, part in cap.parts.items():
        gate = name in SENSE_GATES
        shown = [femto(part[0]), femto(part[1] + part[2]), "-"] if gate else [femto(value) for value in part]
        rows.append([f"{name} {'gate' if gate else 'drain'}, {devices[name].label}"] + shown + [femto(sum(part))])
    rows += [["wiring, about 20 um of second metal", "-", "-", "-", femto(WIRING_CAP)],
             ["total", "", "", "", femto(cap.total)]]
    lines += table(["part", "intrinsic (fF)", "overlap (fF)", "junction (fF)", "C (fF)"], rows)
    lines += [f"An AC check of the same devices at 1 MHz gives {femto(cap.ac_total)} fF in all. It is more, because "
              f"it includes the Miller effect on the sense gates, which are near the trip point at {CAP_VOLTAGE:g} V.",
              ""]

    lines += ["Recharge and quench", "~~~~~~~~~~~~~~~~~~~", "",
              "The time to move the cathode is C times the integral of dV / I(V), with I(V) from a DC sweep of "
              "each switch and the keeper, and C the total above with the drawn switch's drain replaced by the "
              "candidate's. MR recharges the cathode from 0 V to the re-arm level vbrk + 0.9 (VDDH - vbrk), "
              f"2.85 V at ss, with its gate at 0 V, and must do it within {nano(RECHARGE_BUDGET)} ns at ss 125 C.",
              ""]
    lines += table(["MR (um)", "nf", "C (fF)", "ss_hot (ns)", "result"],
                   switch_rows(sizing, "mr", sizing.recharge, ["ss_hot"], RECHARGE_BUDGET))
    needed = sizing.required("mr")
    drawn = sizing.recharge["mr_drawn"]["ss_hot"]
    lines += [(f"The narrowest MR that meets the budget is {needed.label} um. " if needed else
               "No MR candidate meets the budget. ")
              + f"The drawn MR of {devices['XMR'].label} um takes {nano(drawn)} ns, "
              f"{(1 - drawn / RECHARGE_BUDGET) * 100:.0f} % inside the budget.", ""]
    lines += [f"MG pulls the cathode with its gate at VDD from {(QUENCH_START - VBRK) * 1e3:.0f} mV above vbrk, "
              f"where the avalanche leaves it, to {(VBRK - QUENCH_FLOOR) * 1e3:.0f} mV below vbrk. The budget of "
              f"{QUENCH_BUDGET * 1e9:g} ns is the one that the architecture gives for MG's gate rise and the "
              "cathode below vbrk, applied here at ss at both temperatures to the discharge alone. The rest of "
              "the fall to VSS happens during the hold and sets no time.", ""]
    lines += table(["MG (um)", "nf", "C (fF)", "ss_cold (ns)", "ss_hot (ns)", "result"],
                   switch_rows(sizing, "mg", sizing.quench, ["ss_cold", "ss_hot"], QUENCH_BUDGET))
    needed = sizing.required("mg")
    drawn = sizing.quench["mg_drawn"]
    lines += [(f"The narrowest MG that meets the budget is {needed.label} um. " if needed else
               "No MG candidate meets the budget. ")
              + f"The drawn MG of {devices['XMG'].label} um takes {nano(max(drawn.values()))} ns.", ""]
    return lines


def sense_lines(sizing):
    points, timers = sizing.points, sizing.timers
    lines = ["Sense window", "~~~~~~~~~~~~", "",
             "The sense is a skewed thick inverter on the cathode, a wide XMSP from VDDH over a narrow XMSN, so SH "
             "is at VDDH while the cathode is low. The down shift XMCHP and XMCHN turns SH into CHI on VDD, which is "
             "high while the cathode is high. The trip point is where CHI crosses VDD/2 in a DC sweep of the "
             "cathode on the drawn sense and down shift.", "",
             "The sense must see an avalanche and the end of the recharge (the design review, finding 1). The lower "
             f"edge of its window is {TRIP_FLOOR:g} V, the highest vbrk of the SPAD model plus 0.1 V. The upper "
             "edge is VDDH - abs(V_Tp) of XMSP at the trip point. The latched level is where an avalanche during "
             "the reset settles, vbrk + I_MR R_D, from an operating point of the drawn MR with its gate at 0 V into "
             f"{DIODE_RESISTANCE:g} ohm and {VBRK:g} V.", ""]
    rows = []
    for name, point in points.items():
        low, high, where = point.window
        rows.append([name, volts(point.latched), volts(point.lower), volts(point.trip), volts(point.upper),
                     volts(point.rearm), volts(low), volts(high), where])
    lines += table(["corner", "latched (V)", "lower edge (V)", "trip (V)", "upper edge (V)", "re-arm (V)",
                    "lower margin (V)", "upper margin (V)", "trip"], rows)
    lines += [f"The script stops with an error when the trip is below {TRIP_FLOOR:g} V or above the re-arm level, "
              "because then the pixel cannot work. A trip above the window is marked and the script goes on.", ""]
    lines += ["Where the latched level is below the trip point, the sense never reports an avalanche that MR holds "
              "during the reset, and the timeout of the reset timer ends that reset."]
    above = [name for name, point in points.items() if point.latched > point.trip]
    if above:
        lines[-1] += (f" Note that at {listed(above)} the latched level is above the trip point, so the sense can "
                      "report such an avalanche as a high cathode.")
    lines += [""]

    lines += ["Sense edge", "~~~~~~~~~~", "",
              f"The cathode rises as a ramp from 0 V to the re-arm level in {RAMP_TIME * 1e9:g} ns, about as fast as "
              "the drawn MR recharges it. SH is loaded by the drawn down shift, the gate of XMTF in the reset timer "
              f"and {SENSE_WIRING_CAP * 1e15:g} fF of wiring, and CHI by the gates of XMA1N and XMA1P. The delay "
              "runs from the cathode crossing the trip point to CHI rising through VDD/2, and the fall is SH's own, "
              "from 90 % to 10 % of VDDH.", ""]
    lines += table(["corner", "trip (V)", "delay to CHI (ns)", "SH fall (ns)"],
                   [[name, volts(points[name].trip), nano(timer.delay), nano(timer.fall)]
                    for name, timer in timers.items()])
    return lines


def timer_lines(sizing):
    points, timers, margins = sizing.points, sizing.timers, sizing.reset_margins
    lines = ["Reset timer", "~~~~~~~~~~~", "",
             "The reset timer runs in the same transient as the sense edge. MROFF falls as a step at the start of "
             "the reset, taken as the moment MR turns on, and the ramp is placed so the cathode crosses the trip "
             "point when the drawn MR would bring it there. That time is the total C above times the integral of "
             "dV / I(V) from 0 V to the trip point, for the drawn MR and keeper at the corner. One copy of the timer "
             "has SH held at VDDH, so RT charges through XMTL alone, and gives the timeout. The other copy takes "
             "SH from the sense. Each ends when RT reaches V_M of XMX, where its output equals its input in a DC "
             "sweep. The fast remainder runs from SH falling through VDDH/2 to the end of the second copy, which "
             "ends the reset phase. Times are from the start of the reset.", ""]
    rows = []
    for name, timer in timers.items():
        rows.append([name, volts(points[name].rt_threshold), nano(timer.timeout), nano(timer.sense),
                     nano(timer.reach + timer.delay), nano(timer.remainder), nano(timer.reset)])
    lines += table(["corner", "V_M (V)", "timeout (ns)", "SH falls (ns)", "CHI rises (ns)", "fast remainder (ns)",
                    "reset phase (ns)"], rows)
    late = [name for name, timer in timers.items() if timer.reset > timer.timeout]
    if late:
        lines += [f"At {listed(late)} SH falls too late to speed RT up, and its edge, coupled through the gate of "
                  "XMTF, delays RT a little, so the reset phase ends after the timeout.", ""]

    lines += ["MR keeps recharging the cathode after the reset phase ends, until the turn-off path has taken its "
              "gate up. The same transient drives the drawn RB gate, the NOR that gives RON, the level shifter and "
              "MR's driver from RTXB, with MR and its read-back on MR_GATE, and MR is taken as off when its "
              "source-gate voltage falls to abs(V_Tp). The recharge columns are C times the integral of dV / I(V) "
              "of the drawn MR and keeper, from the trip point and from 0 V to the re-arm level.", ""]
    rows = []
    for name, timer in timers.items():
        rows.append([name, nano(timer.reach), nano(timer.recharge), nano(timer.rearm), nano(timer.reset),
                     nano(timer.mr_off), f"{(timer.reset - timer.rearm) * 1e9:+.2f}",
                     f"{margins[name] * 1e9:+.2f}", verdict(margins[name])])
    lines += table(["corner", "to trip (ns)", "trip to re-arm (ns)", "re-arm (ns)", "reset phase (ns)",
                    "MR off (ns)", "reset margin (ns)", "MR off margin (ns)", "result"], rows)
    slow = timers["ss_hot"]
    short = [name for name, timer in timers.items() if timer.reset < timer.rearm]
    text = (f"At ss_hot, the slowest corner, the reset phase ends {abs(slow.reset - slow.rearm) * 1e9:.2f} ns "
            f"{'after' if slow.reset >= slow.rearm else 'before'} the cathode reaches the re-arm level, and MR turns "
            f"off {margins['ss_hot'] * 1e9:.2f} ns after the re-arm. The script stops with an error when MR turns off "
            "before the re-arm level at any corner, because the pixel would then re-arm with part of its excess bias.")
    if short:
        text += (f" Note that at {listed(short)} the reset phase ends before the re-arm level, and only MR's "
                 "turn-off delay carries the recharge through.")
    return lines + [text, ""]


def hold_lines(sizing):
    points = sizing.points
    lines = ["Hold time", "~~~~~~~~~", "",
             "The hold network runs alone. HC is precharged to VDD through XMHP while MG_GATE is low. MG_GATE then "
             "turns XMHS on and XMHP off, and the hold ends when HC falls through the switching threshold V_M of "
             "the reset NAND (XMR1N and XMR1P, with ENABLE and RB high), where its output equals HC in a DC sweep "
             f"at the same corner. Each hold is run twice, once {IDLE_TIME * 1e9:g} ns after the last hold, as in "
             "the benches, and once after a long idle from the operating point.", ""]
    rows = []
    for name, point in points.items():
        rows.append([name, volts(point.threshold)]
                    + [f"{point.holds[end][idle] * 1e9:.{places}f}" for end, places in (("fast", 2), ("slow", 1))
                       for idle in ("short", "long")])
    lines += table(["corner", "V_M (V)", "VQ = VDD short (ns)", "VQ = VDD long (ns)", "VQ = 0 V short (ns)",
                    "VQ = 0 V long (ns)"], rows)
    longest = max(point.holds[end]["long"] / point.holds[end]["short"] - 1
                  for point in points.values() for end in ("fast", "slow"))
    lines += [f"The long idle gives holds up to {longest * 100:.1f} % longer than the short one. Each check takes the "
              "worse of the two idles.", ""]
    rows = hold_checks(sizing.holds)
    lines += table(["check", "corner", "idle", "t_H (ns)", "limit (ns)", "margin (%)", "result"],
                   [[label, corner, idle, f"{value * 1e9:.2f}", f"{limit * 1e9:g}", f"{margin * 100:+.0f}",
                     verdict(margin)] for label, corner, idle, value, limit, margin in rows])
    label, corner, idle, value, limit, margin = worst_check(rows)
    lines += [f"The least margin is {margin * 100:.0f} % at {corner}, for \"{label}\" with the {idle} idle. "
              "The test ``tests/test_sizing_pixel.py`` runs the whole drawn pixel at tt with VQ at 0 V, fires "
              "it at 60 ns and needs the time MG_GATE stays high to agree with the short-idle hold at tt "
              "within 10 %.", ""]
    return lines


def keeper_lines(sizing):
    lines = ["Keeper", "~~~~~~", "",
             "With no arrival, MG's off-state leakage droops the cathode until the keeper supplies the same "
             "current (the design review, finding 9). The droop is the fall where the two currents meet, from "
             "an operating point of the drawn keeper and MG on one node, and the idle_droop row allows "
             f"{DROOP_LIMIT * 100:g} % of V_EX = VDDH - vbrk. The keeper's current with the cathode at vbrk "
             f"must stay far below the latching current of {LATCH_CURRENT * 1e6:g} uA, or it would hold the "
             "avalanche on.", ""]
    rows = []
    for name, point in sizing.points.items():
        keeper = point.keeper
        passed = (check_margin(DROOP_LIMIT - point.droop_ratio)
                  and check_margin(LATCH_CURRENT - keeper["saturated"]))
        rows.append([name, f"{point.leak * 1e9:.3f}"] + [f"{keeper[step] * 1e9:.1f}" for step in KEEPER_DROOPS]
                    + [f"{keeper['saturated'] * 1e6:.2f}", f"{keeper['saturated'] / LATCH_CURRENT * 100:.1f}",
                       f"{point.droop * 1e3:.3f}", f"{point.droop_ratio * 100:.3f}", "PASS" if passed else "FAIL"])
    lines += table(["corner", "MG leak (nA)"] + [f"keeper {step * 1e3:g} mV (nA)" for step in KEEPER_DROOPS]
                   + ["keeper at vbrk (uA)", "of I_LATCH (%)", "droop (mV)", "droop (% V_EX)", "result"], rows)
    lines += ["At the cold corners MG's leakage is at the level of ngspice's gmin of 1e-12 S, so read it as a "
              "few pA at most.", ""]
    return lines


def pixel_lines(sizing):
    devices = sizing.devices
    lines = [
        HEADING,
        "-" * len(HEADING),
        "",
        "The pixel's sizes are those of its schematic, read from the netlist that "
        "``make build/netlist/pixel.spice`` writes. The script checks them and never changes them, so if you "
        "redraw the pixel, run the script again. The checks use the drawn devices alone or in small groups, "
        f"with vbrk at {VBRK:g} V and R_D at {DIODE_RESISTANCE:g} ohm as in the SPAD model, at the seven "
        f"corners of the sign-off list. The figures in this section come from the run on {run_name()}. The decks "
        "are under ``build/sizing/`` with names that begin with ``pixel_``.",
        "",
    ]
    lines += table(["device", "role", "model", "W (um)", "L (um)", "nf"],
                   [[name, role(name), device.model, f"{device.w:g}", f"{device.l:g}", device.nf]
                    for name, device in devices.items()])
    lines += table(["corner", "models", "temperature (C)", "VDD (V)", "VDDH (V)"],
                   [[c.name, c.section, f"{c.temp:g}", f"{c.vdd:g}", f"{c.vddh:g}"] for c in SEVEN_CORNERS])
    return (lines + cathode_lines(sizing) + sense_lines(sizing) + timer_lines(sizing) + hold_lines(sizing)
            + keeper_lines(sizing))


def write_pixel_report(sizing, path=REPORT):
    """Replace the pixel section and everything after it with a new pixel section."""
    write_section(path, HEADING, pixel_lines, sizing)
