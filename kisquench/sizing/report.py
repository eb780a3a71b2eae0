"""Sizing report in reStructuredText."""

import datetime

from .mirror import MIRROR_CURRENT, MIRROR_NOMINAL_OUTPUT, MIRROR_OUTPUTS, MIRROR_VDSAT
from .ngspice import ALL_CORNERS, COMMAND, CORNERS, REPORT, SEVEN_CORNERS, check_margin, verdict
from .pixel import (CAP_VOLTAGE, DIODE_RESISTANCE, DROOP_LIMIT, IDLE_TIME, JUNCTION_CAP, KEEPER_DROOPS,
                    LATCH_CURRENT, QUENCH_BUDGET, QUENCH_FLOOR, QUENCH_START, RECHARGE_BUDGET, TRIP_FLOOR, VBRK,
                    WIRING_CAP, hold_checks, worst_check)
from .unit import (BUDGET_CURRENT, MIN_MARGIN, SOURCE_LENGTHS, SOURCE_VDSAT, SOURCE_WIDTHS, SWITCH_LENGTH,
                   SWITCH_WIDTHS, THESIS_SOURCE_L, THESIS_SOURCE_W, UNIT_CURRENT, WELLS, switch_key)


def table(headings, rows):
    cells = [list(headings)] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(headings))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(cells[0], widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in cells[1:]]
    return lines + [rule, ""]


def volts(value):
    return f"{value:.3f}"


def femto(value):
    return f"{round(value * 1e15, 2) + 0.0:.2f}"


def nano(value):
    return f"{value * 1e9:.2f}"


ROLES = {
    "XMG": "quench and hold switch", "XMR": "recharge switch", "XKEEP": "keeper", "XSP": "sense",
    "XSN": "sense sink", "XD1P": "down shift", "XD1N": "down shift", "XHCAP": "hold capacitor",
    "XHQ": "hold discharge, gate on VQ", "XHD": "source degeneration", "XHF1": "fixed current",
    "XHF2": "fixed current", "XHS": "hold switch", "XHP": "hold precharge", "XHE": "hold clear",
    "XX1P": "hold end inverter", "XX1N": "hold end inverter",
}


def switch_rows(sizing, kind, times, corners, budget):
    rows = []
    drawn = "XMR" if kind == "mr" else "XMG"
    for key, values in times.items():
        device = sizing.switches[key]
        name = f"{device.label} (drawn)" if key.endswith("_drawn") else device.label
        worst_time = max(values.values())
        rows.append([name, device.nf, f"{sizing.cap.for_device(drawn, key) * 1e15:.1f}"]
                    + [nano(values[corner]) for corner in corners]
                    + [verdict(budget - worst_time)])
    return rows


def pixel_lines(sizing):
    devices, cap, points = sizing.devices, sizing.cap, sizing.points
    lines = [
        "Pixel",
        "-----",
        "",
        "The pixel's sizes are those of its schematic, read from the netlist that "
        "``make build/netlist/pixel.spice`` writes. The script checks them and never changes them, so if you "
        "redraw the pixel, run the script again. The checks use the drawn devices alone or in small groups, "
        f"with vbrk at {VBRK:g} V and R_D at {DIODE_RESISTANCE:g} ohm as in the SPAD model, at the seven "
        "corners of the sign-off list. The decks are under ``build/sizing/`` with names that begin with "
        "``pixel_``.",
        "",
    ]
    lines += table(["device", "role", "model", "W (um)", "L (um)", "nf"],
                   [[name, ROLES[name], device.model, f"{device.w:g}", f"{device.l:g}", device.nf]
                    for name, device in devices.items()])
    lines += table(["corner", "models", "temperature (C)", "VDD (V)", "VDDH (V)"],
                   [[c.name, c.section, f"{c.temp:g}", f"{c.vdd:g}", f"{c.vddh:g}"] for c in SEVEN_CORNERS])

    lines += ["Cathode capacitance", "~~~~~~~~~~~~~~~~~~~", "",
              f"The cathode is taken at {CAP_VOLTAGE:g} V at tt with MR and MG off. Each drain counts its "
              "intrinsic capacitance (cdd), its gate overlap (cgdo) and its junction (capbd) as the BSIM4 models "
              "report them, and the sense gate counts cgg and both overlaps. The schematic netlist carries no "
              "drain areas, so the junctions are the models' defaults until the layout is extracted.", ""]
    rows = [["SPAD junction C_J, off-cell", "-", "-", "-", femto(JUNCTION_CAP)]]
    for name, part in cap.parts.items():
        if name == "XSP":
            shown = [femto(part[0]), femto(part[1] + part[2]), "-"]
        else:
            shown = [femto(value) for value in part]
        rows.append([f"{name} {'gate' if name == 'XSP' else 'drain'}, {devices[name].label}"] + shown
                    + [femto(sum(part))])
    rows += [["wiring, about 20 um of second metal", "-", "-", "-", femto(WIRING_CAP)],
             ["total", "", "", "", femto(cap.total)]]
    lines += table(["part", "intrinsic (fF)", "overlap (fF)", "junction (fF)", "C (fF)"], rows)
    lines += [f"An AC check of the same devices at 1 MHz gives {femto(cap.ac_total)} fF in all. It is a little "
              "more, because it includes the Miller effect on the sense gate.", ""]

    lines += ["Recharge and quench", "~~~~~~~~~~~~~~~~~~~", "",
              "The time to move the cathode is C times the integral of dV / I(V), with I(V) from a DC sweep of "
              "each switch and the keeper, and C the total above with the drawn switch's drain replaced by the "
              "candidate's. MR recharges the cathode from 0 V to the re-arm level vbrk + 0.9 (VDDH - vbrk), "
              f"2.85 V at ss, with its gate at 0 V, and must do it within {nano(RECHARGE_BUDGET)} ns at ss "
              "125 C.", ""]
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
              + f"The drawn MG of {devices['XMG'].label} um takes {nano(max(drawn.values()))} ns."]
    lines += [""]

    lines += ["Sense window", "~~~~~~~~~~~~", "",
              "The sense must see an avalanche and the end of the recharge (the design review, finding 1). The "
              "lower edge of its window is where an avalanche during the reset settles, vbrk + I_MR R_D, from "
              f"an operating point of the drawn MR with its gate at 0 V into {DIODE_RESISTANCE:g} ohm and "
              f"{VBRK:g} V. The upper edge is VDDH - abs(V_Tp) of the sense pMOS at the trip point. The trip "
              "point is where CHI crosses VDD/2 in a DC sweep of the cathode on the drawn sense pair and down "
              "shift.", ""]
    rows = []
    for name, point in points.items():
        low, high, where = point.window
        rows.append([name, volts(point.lower), volts(point.trip), volts(point.upper), volts(point.rearm),
                     volts(low), volts(high), where])
    lines += table(["corner", "lower edge (V)", "trip (V)", "upper edge (V)", "re-arm (V)", "lower margin (V)",
                    "upper margin (V)", "trip"], rows)
    lines += ["A trip below the window means that an arrival during the reset is not seen until MR turns off. "
              "The avalanche then quenches through the quench path and the sense reports low again, so the "
              f"script marks that case and goes on. It stops with an error only when the trip is below "
              f"{TRIP_FLOOR:g} V, vbrk + 0.05 V, or above the re-arm level, because then the pixel cannot work.",
              ""]

    lines += ["Hold time", "~~~~~~~~~", "",
              "The hold network runs alone. HC is precharged to VDD through XHP, MG_GATE then turns XHS on, and "
              "the hold ends when HC falls through the switching threshold V_M of the inverter XX1, where its "
              "output equals its input in a DC sweep at the same corner. Each hold is run twice, once "
              f"{IDLE_TIME * 1e9:g} ns after the last hold or ENABLE, as in the benches, and once after a long "
              "idle from the operating point.", ""]
    rows = []
    for name, point in points.items():
        rows.append([name, volts(point.threshold)]
                    + [f"{point.holds[end][idle] * 1e9:.{places}f}" for end, places in (("fast", 2), ("slow", 1))
                       for idle in ("short", "long")])
    lines += table(["corner", "V_M (V)", "VQ = VDD short (ns)", "VQ = VDD long (ns)", "VQ = 0 V short (ns)",
                    "VQ = 0 V long (ns)"], rows)
    lines += ["After a long idle, HSW and the node between XHF1 and XHF2 have floated up to about 1 V. When XHS "
              "turns on, the models kick that node far above VDD and the kick charges HC, which lengthens the "
              "hold. The models are quasi-static and move the channel charge of the two 20 um devices onto that "
              "node at once, though a channel that long takes nanoseconds to respond. Treat the long idle as a "
              "pessimistic bound until the layout is extracted. Each check takes the worse of the two idles.", ""]
    rows = hold_checks(sizing.holds)
    lines += table(["check", "corner", "idle", "t_H (ns)", "limit (ns)", "margin (%)", "result"],
                   [[label, corner, idle, f"{value * 1e9:.2f}", f"{limit * 1e9:g}", f"{margin * 100:+.0f}",
                     verdict(margin)] for label, corner, idle, value, limit, margin in rows])
    label, corner, idle, value, limit, margin = worst_check(rows)
    lines += [f"The least margin is {margin * 100:.0f} % at {corner}, for \"{label}\" with the {idle} idle. "
              "The test ``tests/test_sizing_pixel.py`` runs the whole drawn pixel at tt with VQ at 0 V, fires "
              "it at 60 ns and needs the time MG_GATE stays high to agree with the short-idle hold at tt "
              "within 10 %.", ""]

    lines += ["Keeper", "~~~~~~", "",
              "With no arrival, MG's off-state leakage droops the cathode until the keeper supplies the same "
              "current (the design review, finding 9). The droop is the fall where the two currents meet, from "
              "an operating point of the drawn keeper and MG on one node, and the idle_droop row allows "
              f"{DROOP_LIMIT * 100:g} % of V_EX = VDDH - vbrk. The keeper's current with the cathode at vbrk "
              f"must stay far below the latching current of {LATCH_CURRENT * 1e6:g} uA, or it would hold the "
              "avalanche on.", ""]
    rows = []
    for name, point in points.items():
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


def write_report(cell, mirror, predicted, pixel, path=REPORT):
    today = datetime.date.today().isoformat()
    source, switch = cell.source, cell.switch
    lines = [
        f".. Generated by ``{COMMAND}``. Do not edit this file by hand, run the script again.",
        "",
        "Sizing of the summing output and the pixel",
        "==========================================",
        "",
        f"This page is generated by ``{COMMAND}``, last run on {today}. Every figure on it comes from "
        "ngspice operating points of single devices with the kit's combined models, except the mirror's "
        "compliance and ratio error, which come from a DC sweep of the four-device mirror, and the figures of "
        "the pixel and of the summing reference, which their own sections explain. The decks and logs are kept "
        "under ``build/sizing/``.",
        "",
        "The script runs ngspice exactly as sign-off does. Each deck loads the kit's combined library "
        "(``libs.tech/combined/sky130.lib.spice``, the section of the corner), and each run folder has a "
        "``.spiceinit`` that sets the hsa compatibility mode (``set ngbehavior=hsa``) with sign-off's other "
        "settings. Without the mode, or on the kit's ``libs.tech/ngspice`` library, the worst margin of the "
        "unit cell moves by 3 % to 15 %.",
        "",
        "Unit cell",
        "---------",
        "",
        f"Each unit cell has a pfet_01v8 current source of {source.label} um and a pfet_01v8 switch pair "
        f"of {switch.label} um with the switch n-well on {cell.well}. The switch that is on has its gate "
        "at 0 V and cascodes the source. The budget is taken at 110 uA per unit with OUTP at 0.26 V "
        "(8 x 110 uA x 300 ohm), and every margin is V_SD - V_SD,sat as ngspice reports it.",
        "",
    ]
    lines += table(["device", "W (um)", "L (um)", "nf", "finger (um)", "body"], [
        ["source", f"{source.w:g}", f"{source.l:g}", source.nf, f"{source.finger_w:g}", "VDD"],
        ["switch, each", f"{switch.w:g}", f"{switch.l:g}", switch.nf, f"{switch.finger_w:g}", cell.well],
    ])
    lines += ["The corners are those of the sign-off list. The margin must be at least "
              f"{MIN_MARGIN} V at ss and ff at both temperatures, and tt is shown for reference.", ""]
    lines += table(["corner", "models", "temperature (C)", "VDD (V)", "VDDH (V)"],
                   [[c.name, c.section, f"{c.temp:g}", f"{c.vdd:g}", f"{c.vddh:g}"] for c in ALL_CORNERS])

    lines += ["Margins of the chosen cell", "~~~~~~~~~~~~~~~~~~~~~~~~~~", "",
              f"The table gives both well connections of the {switch.w:g} um switch. The design takes "
              f"the well on {cell.well}.", ""]
    rows = []
    for corner in ALL_CORNERS:
        for well in WELLS:
            key = switch_key(switch.w, well, BUDGET_CURRENT)
            point = cell.source_points[(corner.name, key)]
            margin = cell.margins[well][switch.w][corner.name]
            judged = corner in CORNERS
            rows.append([corner.name, well, volts(point.com), volts(point.vsd), volts(point.vdsat),
                         volts(margin["source"]), volts(margin["switch"]),
                         verdict(min(margin.values()), MIN_MARGIN) if judged else "-"])
    lines += table(["corner", "well", "COM (V)", "source V_SD (V)", "source V_SD,sat (V)",
                    "source margin (V)", "switch margin (V)", "result"], rows)

    lines += ["Switch width", "~~~~~~~~~~~~", "",
              "Each width is judged by its least margin over the source and the switch at the four "
              f"checked corners. The narrowest width with at least {MIN_MARGIN} V is taken, and the well "
              f"on VDD is preferred because the demonstration cell ``current_switch`` has its bodies there "
              "and every unit can then share one n-well.", ""]
    rows = []
    for width in SWITCH_WIDTHS:
        row = [f"{width:g}/{SWITCH_LENGTH:g}"]
        for well in WELLS:
            (corner, device), value = cell.widths[(well, width)]
            row += [volts(value), f"{device}, {corner}", verdict(value, MIN_MARGIN)]
        rows.append(row)
    lines += table(["switch (um)", "VDD well margin (V)", "where", "result",
                    "COM well margin (V)", "where", "result"], rows)
    vdd_passing = [w for w in SWITCH_WIDTHS if check_margin(cell.widths[("VDD", w)][1], MIN_MARGIN)]
    if cell.well == "COM":
        lines += ["With the well on VDD no width keeps the margin, but with the well on COM it does, so "
                  "the design takes the well on COM and ``current_switch`` must be redrawn with its bodies "
                  "on COM.", ""]
    elif vdd_passing:
        lines += [f"With the well on VDD the widths from {min(vdd_passing):g} um pass.", ""]

    lines += ["Common node", "~~~~~~~~~~~", "",
              "The common node of a switch carrying 110 uA with its gate at 0 V sets the source's V_SD. "
              "abs(V_T) includes the body effect, and at ss -40 C it is near 1 V.", ""]
    rows = []
    for width in SWITCH_WIDTHS:
        row = [f"{width:g}/{SWITCH_LENGTH:g}"]
        for corner in ALL_CORNERS:
            for well in WELLS:
                point = cell.switch_points[corner.name][switch_key(width, well, BUDGET_CURRENT)]
                row.append(f"{point.com:.3f} ({point.vth:.2f})")
        rows.append(row)
    lines += table(["switch (um)"] + [f"{c.name} {w}" for c in ALL_CORNERS for w in WELLS], rows)
    lines += ["Each entry is the common node in volts, with abs(V_T) in volts in parentheses.", ""]

    lines += ["Source length", "~~~~~~~~~~~~~", "",
              f"For each length the narrowest source that keeps V_SD,sat within {SOURCE_VDSAT} V at "
              f"110 uA at every checked corner is listed, with its drain on the common node of the "
              f"{min(SWITCH_WIDTHS)} um switch with the well on VDD. The cell takes the one of least gate area.",
              ""]
    rows = []
    for length in SOURCE_LENGTHS:
        if length in cell.candidates["fitting"]:
            device, vdsat = cell.candidates["fitting"][length]
            rows.append([f"{length:g}", f"{device.w:g}", device.nf, volts(vdsat), f"{device.area:g}"])
        else:
            rows.append([f"{length:g}", f"none up to {max(SOURCE_WIDTHS)}", "-", "-", "-"])
    lines += table(["L (um)", "W (um)", "nf", "worst V_SD,sat (V)", "gate area (um2)"], rows)

    lines += ["Thesis source", "~~~~~~~~~~~~~", "",
              "The thesis (Chitnis, \"Single Photon Avalanche Diodes for Optical Communications\", "
              f"chapter 5) uses a {THESIS_SOURCE_W:g}/{THESIS_SOURCE_L:g} um source. Recomputed for this "
              f"kit at 100 uA per cell over the {switch.w:g} um switch with its well on {cell.well}, it is "
              f"shown beside the chosen source at the same current, for comparison only. A negative VBP "
              "means that the gate would have to go below VSS.", ""]
    rows = []
    for corner in ALL_CORNERS:
        key = switch_key(switch.w, cell.well, UNIT_CURRENT)
        for name, point in (("thesis", cell.thesis_points[(corner.name, key)]),
                            ("chosen", cell.source_points[(corner.name, key)])):
            rows.append([corner.name, name, volts(point.vsg), volts(point.vbp), volts(point.vsd),
                         volts(point.vdsat), volts(point.margin),
                         verdict(point.margin, MIN_MARGIN) if corner in CORNERS else "-"])
    lines += table(["corner", "source", "V_SG (V)", "VBP (V)", "V_SD (V)", "V_SD,sat (V)",
                    "margin (V)", "result"], rows)
    key = switch_key(switch.w, cell.well, UNIT_CURRENT)
    lowest = min(CORNERS, key=lambda c: cell.source_points[(c.name, key)].vbp)
    lines += [f"Note that the chosen source puts VBP as low as "
              f"{cell.source_points[(lowest.name, key)].vbp:.3f} V at {lowest.name}, and the thick nMOS "
              "sink that feeds the reference diode must stay saturated there.", ""]

    lines += ["Predicted unit current", "~~~~~~~~~~~~~~~~~~~~~~", "",
              f"At tt and 27 C, with the reference at 100 uA over a replica switch and OUTP at 0.26 V, the "
              f"predicted unit current is {predicted * 1e6:.2f} uA. The test ``tests/test_sizing.py`` "
              "compares this prediction with an ngspice operating point of the drawn ``current_switch`` "
              "netlist and needs agreement within 10 %.", ""]

    device = mirror.device
    lines += ["Bias reference mirror", "---------------------", "",
              f"The VDDH reference uses the stacked-diode cascode mirror in pfet_g5v0d10v5 at "
              f"{MIRROR_CURRENT * 1e6:g} uA. M1 is the reference source diode and M3 the reference "
              "cascode diode above the IREF node, M2 is the output source and M4 the output cascode. "
              "All four devices are equal and have their bodies on VDDH. The width is the narrowest "
              f"whose diode V_SD,sat stays within {MIRROR_VDSAT} V at every checked corner, with fingers "
              "of 1 um to 5 um and at most four of them.", ""]
    lines += table(["device", "W (um)", "L (um)", "nf", "finger (um)"],
                   [[name, f"{device.w:g}", f"{device.l:g}", device.nf, f"{device.finger_w:g}"]
                    for name in ("M1", "M3", "M2", "M4")])
    lines += ["The compliance is the highest output voltage at which M2 and M4 are both saturated, and "
              "the headroom is VDDH minus the compliance. The ratio error is the output current over "
              f"the reference current, less one, at {MIRROR_NOMINAL_OUTPUT:g} V and at its worst over "
              f"{', '.join(f'{v:g}' for v in MIRROR_OUTPUTS)} V on the output.", ""]
    rows = []
    for corner in ALL_CORNERS:
        point = mirror.points[corner.name]
        worst_vout = max(MIRROR_OUTPUTS, key=lambda vout: abs(point.error(vout)))
        rows.append([corner.name, f"{point.vddh:g}", volts(point.vsg), volts(point.vdsat["M4"]),
                     volts(point.compliance), volts(point.headroom),
                     f"{point.error(MIRROR_NOMINAL_OUTPUT) * 100:+.2f}",
                     f"{point.error(worst_vout) * 100:+.2f} at {worst_vout:g} V"])
    lines += table(["corner", "VDDH (V)", "V_SG (V)", "M4 V_SD,sat (V)", "compliance (V)",
                    "headroom (V)", "ratio error (%)", "worst ratio error (%)"], rows)
    above = [c.name for c in ALL_CORNERS if max(MIRROR_OUTPUTS) > mirror.points[c.name].compliance]
    if above:
        lines += [f"Note that at {', '.join(above)} the highest listed output voltage is above the "
                  "compliance, so the worst ratio error there includes a point where M4 is not saturated.",
                  ""]
    lines += pixel_lines(pixel)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines).rstrip() + "\n")
