"""Sizing report of the summing reference."""

from functools import partial

from .kitmodels import RESISTORS
from .ngspice import REPORT, SEVEN_CORNERS, TYPICAL, verdict
from .pixel_report import run_name
from .reference import (COPY_LIMIT, LOAD, RAMP, RIPPLE_LIMIT, SETTLE_LIMIT, STOP, TEMPERATURES, UNIT_TEMPERATURES,
                        UNIT_VOLTAGE, WINDOW, copy_margin, flattest, least_margin, sections, spread, worst_copy)
from .reference_loops import (COUPLING, CRITICAL_MARGIN, INDUCTOR, LOOPS, MARGIN_LIMIT, OP_LIMIT, PER_DECADE,
                              SIGN_LIMIT, SWEEP_START, SWEEP_STOP, least_loop_margin, loop_margin)
from .reference_steps import AGREEMENT, LEAST_PREDICTION, step_result
from .report import table, volts, write_section
from .summing_netlist import RESISTOR

HEADING = "Summing reference"
KINDS = {"sink": "sink current", "unit": "unit current"}


def micro(value):
    return f"{value * 1e6:.2f}"


def percent(value, places=2):
    return f"{value * 100:+.{places}f}"


def kohm(value):
    return f"{value / 1e3:.2f}"


def flat_text(values):
    low, high, slope = flattest(values)
    return f"{low:g} to {high:g} C ({slope * 1e6:+.0f} ppm/K)"


def sweep_rows(sizing, kind):
    rows = []
    for section in sections():
        values = sizing.sweep(section, kind)
        rows.append([section] + [micro(values[temp]) for temp in TEMPERATURES]
                    + [f"{spread(values) * 100:.1f}", flat_text(values)])
    return rows


def power(value):
    return f"{value:.0e}".replace("e+0", "e").replace("e+", "e")


def loop_rows(loops):
    rows = []
    for corner in SEVEN_CORNERS:
        for loop in LOOPS:
            point = loops[(loop, corner.name)]
            rows.append([corner.name, loop, f"{point.gain_db:.1f}", f"{point.crossing / 1e6:.2f}",
                         f"{point.margin:.1f}", f"{point.overshoot * 100:.1f}", verdict(loop_margin(point))])
    return rows


def loop_lines(loops, steps):
    lines = ["Loop stability", "~~~~~~~~~~~~~~", "",
             "The reference has two loops. The core loop runs from the amplifier's output OA through MD and the "
             "pMOS bank back to the amplifier's inputs A and B. The copy loop is the servo that holds the twin's "
             "drain Y at VBP, from VC through MCAS and back into MCY.",
             "",
             "Each loop is broken at a gate in a copy of the netlist, MD's for the core loop and MCAS's for the "
             f"copy loop. A {power(INDUCTOR)} H inductor from the driving net (OA or VC) to the gate keeps the "
             f"operating point, and a {power(COUPLING)} F capacitor drives the gate from an AC source of 1 V. The "
             "loop gain is T = -v(OA) / v(gate), or the same with VC, from an AC sweep from "
             f"{SWEEP_START:g} Hz to {SWEEP_STOP / 1e9:g} GHz at {PER_DECADE} points a decade, with "
             "nominal resistors and the supplies of each corner. The operating point comes from ``op`` and must "
             f"give a sink current within {OP_LIMIT * 100:g} % of the transient above, so that it is the working "
             "state.",
             "",
             "The phase margin is 180 deg plus the phase of T, unwrapped from the lowest frequency and read "
             "where the magnitude of T first falls through 1, interpolated in log frequency. A run fails when "
             "the magnitude of T is not above 1 at the lowest frequency, when it never falls below 1, or when "
             f"the phase at the lowest frequency is more than {SIGN_LIMIT:g} deg from 0, because the loop would "
             f"then not be negative feedback. The margin must be at least {MARGIN_LIMIT:g} deg at every corner.",
             "",
             "The overshoot is that of a second-order loop with the same phase margin, from its damping ratio z "
             "with PM = atan(2z / sqrt(sqrt(1 + 4z^4) - 2z^2)) and an overshoot of exp(-pi z / sqrt(1 - z^2)). "
             f"It is zero from {CRITICAL_MARGIN:.1f} deg up, where z reaches 1. It is a prediction from the "
             "margin alone, and the subsection below compares it with steps of the whole cell at tt. The decks "
             "are under ``build/sizing/`` with names that begin with ``reference_loop_``.",
             ""]
    lines += table(["corner", "loop", "gain at 1 Hz (dB)", "crossing (MHz)", "phase margin (deg)",
                    "overshoot (%)", "result"], loop_rows(loops))
    point, _ = least_loop_margin(loops.values())
    lines += [f"The least phase margin is {point.margin:.1f} deg, for the {point.loop} loop at "
              f"{point.corner.name}, which predicts an overshoot of {point.overshoot * 100:.1f} %.", ""]
    return lines + step_lines(steps)


def ratio_text(point):
    return f"{point.bench / point.predicted:.2f}" if point.predicted > 0 else "-"


def step_rows(steps):
    rows = []
    for point in steps:
        capacitor = point.capacitor
        size = f"{capacitor.label}, nf={capacitor.nf}" + (", drawn" if point.drawn else "")
        rows.append([size, f"{point.loop.margin:.1f}", f"{point.predicted * 100:.1f}", f"{point.unit * 100:.1f}",
                     f"{point.bench * 100:.1f}", ratio_text(point), step_result(point)])
    return rows


def step_lines(steps):
    title = "Steps against the prediction"
    lines = [title, "^" * len(title), "",
             "The prediction is checked against sign-off's ``loop`` testbench, which steps the whole ``summing`` "
             "cell from outside with D0 edges and 100 mV steps of VDDH. Its overshoot is the largest ratio of a "
             "ringing lobe to the lobe before it, taken on the unit current and on VBP, and the larger of the two "
             "is compared. The script runs the testbench and the core loop's AC break at tt on copies of the "
             "netlist in which MK is drawn as designed and at two smaller sizes, which lower the margin on purpose.",
             "",
             f"For each smaller MK the predicted overshoot must be above {LEAST_PREDICTION * 100:g} %, and the "
             f"testbench's overshoot must be within a factor of {AGREEMENT:g} of it either way. The drawn MK is "
             "shown without a verdict, because a ratio of two overshoots of a few percent says little. The decks "
             "are under ``build/sizing/`` with names that begin with ``reference_step_``.",
             ""]
    lines += table(["MK W/L (um)", "phase margin (deg)", "predicted (%)", "unit current (%)", "testbench (%)",
                    "ratio", "result"], step_rows(steps))
    smaller = [point for point in steps if not point.drawn]
    drawn = [point for point in steps if point.drawn]
    ratios = " and ".join(ratio_text(point) for point in smaller)
    inside = "within" if all(step_result(point) == "PASS" for point in smaller) else "not within"
    sentence = (f"For the smaller MKs the testbench gives {ratios} times the predicted overshoot, {inside} the "
                f"factor of {AGREEMENT:g}")
    for point in drawn:
        sentence += (f", and with the drawn MK it gives {point.bench * 100:.1f} % against a predicted "
                     f"{point.predicted * 100:.1f} %")
    return lines + [sentence + ".", ""]


def reference_lines(sizing, loops, steps):
    chains = sizing.drawn.chains
    count, w, l = chains["R2"]
    lines = [
        HEADING,
        "-" * len(HEADING),
        "",
        "The summing output's VDDH reference is checked as drawn, in the netlist that "
        "``make build/netlist/summing.spice`` writes. Unlike the sections above, each figure here comes from a "
        f"transient of the whole ``summing`` cell with every D input high and OUTP and OUTN each into "
        f"{LOAD:g} ohm. The supplies and the D inputs ramp from 0 V over {RAMP * 1e6:g} us, and each value is "
        f"the average from {(STOP - WINDOW) * 1e6:g} us to {STOP * 1e6:g} us, so that the start-up circuit, "
        "and not a DC solver, brings the reference to its working state. A run fails when the sink "
        f"current or the OUTP current moves by more than {SETTLE_LIMIT * 100:g} % from the microsecond before, "
        f"when the sink current swings by more than {RIPPLE_LIMIT * 100:g} % in the last microsecond, or when "
        "VBP is outside 0 V to VDD. The loop margins at the end of the section come from AC runs instead, "
        "and their check from steps in sign-off's ``loop`` testbench. The "
        f"figures in this section come from the run on {run_name()}. The decks are under ``build/sizing/`` "
        "with names that begin with ``reference_``.",
        "",
        "Resistor unit",
        "~~~~~~~~~~~~~",
        "",
        f"The core strings are drawn in the kit's {RESISTOR}. Its body is a plain resistor whose model card "
        "carries tc1 and tc2, and ngspice applies them, so the sizing runs and sign-off see the same "
        "temperature coefficient from the same models. The script uses the kit's library unchanged apart from "
        "the resistor corner.",
        "",
        f"One drawn unit of {w:g} x {l:g} um with {UNIT_VOLTAGE:g} V across it gives the values below, at the "
        "tt models and the nominal resistor corner.",
        "",
    ]
    lines += table([f"{temp:g} C (kohm)" for temp in UNIT_TEMPERATURES],
                   [[kohm(sizing.units[("nom", temp)]) for temp in UNIT_TEMPERATURES]])

    lines += ["Core resistors", "~~~~~~~~~~~~~~", "",
              "Each string is a series of equal units, walked from its top node to its bottom node in the "
              "netlist. The values are the unit at 27 C times the count, at each resistor corner of the "
              "combined library (its ``parameters_res`` and ``rescap`` files).", ""]
    rows = []
    for name, (units, _, _) in chains.items():
        rows.append([name, units] + [kohm(sizing.resistance(name, resistor)) for resistor in RESISTORS])
    lines += table(["string", "units"] + [f"{resistor} (kohm)" for resistor in RESISTORS], rows)
    r1a, r1b, r2 = (sizing.resistance(name) for name in ("R1A", "R1B", "R2"))
    lines += [f"The ratios follow the unit counts at every corner: R1A/R1B = {r1a / r1b:.3f}, "
              f"R2/R1B = {r2 / r1b:.3f} and R2/R1A = {r2 / r1a:.3f}.", ""]

    lines += ["Reference current over temperature", "~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~", "",
              "The sink current is the drain current of MSK, and the unit current is the OUTP current over "
              "eight. Each model section runs at the supplies of its sign-off corners. The spread is the "
              "highest less the lowest current over the mean, and the flattest span is the pair of "
              "neighbouring temperatures with the least change, given as the slope over the mean.", ""]
    for kind, title in KINDS.items():
        lines += [f"{title.capitalize()}, in uA:", ""]
        lines += table(["models"] + [f"{temp:g} C" for temp in TEMPERATURES]
                       + ["spread (%)", "flattest"], sweep_rows(sizing, kind))
    lines += ["The same runs give the currents at the seven corners of the sign-off list.", ""]
    rows = [[corner.name, micro(sizing.at_corner(corner).sink), micro(sizing.at_corner(corner).unit)]
            for corner in SEVEN_CORNERS]
    lines += table(["corner", "sink (uA)", "unit (uA)"], rows)

    lines += ["Copy into VBP", "~~~~~~~~~~~~~", "",
              "The servo holds the twin MTW's drain at VBP, so the sink MSK copies the twin's current. The copy "
              f"error is the sink current over the twin current, less one, and must stay within "
              f"{COPY_LIMIT * 100:g} % at tt and the four extreme corners, at each resistor corner. The margin is "
              "the sink's V_DS - V_DSAT as ngspice reports it.", ""]
    rows = []
    for point in sizing.copy_points():
        rows.append([point.corner.name, point.resistor, micro(point.sink),
                     volts(point.twin_vds), volts(point.sink_vds), volts(point.sink_vdsat), volts(point.margin),
                     percent(point.copy_error, 3), verdict(copy_margin(point))])
    lines += table(["corner", "resistors", "sink (uA)", "twin V_DS (V)", "sink V_DS (V)",
                    "sink V_DSAT (V)", "margin (V)", "copy error (%)", "result"], rows)
    point, _ = worst_copy(sizing.copy_points())
    lines += [f"The largest copy error is {percent(point.copy_error, 3)} % at {point.corner.name} with "
              f"{point.resistor} resistors.", ""]
    point, margin = least_margin(sizing.copy_points())
    if margin < 0:
        low = sorted({p.corner.name for p in sizing.copy_points() if p.margin < 0})
        lines += [f"Note that the sink is below saturation at {', '.join(low)}, by as much as "
                  f"{-margin * 1e3:.0f} mV with {point.resistor} resistors. There "
                  "VBP is the lowest, because the diode MDP needs its largest V_SG. The copy holds because the "
                  "twin's drain follows the sink's, but the sink then loses its high output resistance.", ""]

    typical = sizing.at_corner(TYPICAL)
    lines += ["Predicted unit current", "~~~~~~~~~~~~~~~~~~~~~~", "",
              f"At tt and 27 C the sink draws {micro(typical.sink)} uA. Fed to the single-device prediction of "
              f"the unit cell with the drawn source and switch, it gives {micro(sizing.predicted)} uA per unit, "
              f"and the whole output gives {micro(typical.unit)} uA. The test "
              "``tests/test_sizing_reference.py`` runs its own transient of the drawn ``summing`` cell and "
              "needs the unit current to agree with the prediction within 10 %.", ""]
    return lines + loop_lines(loops, steps)


def write_reference_report(sizing, loops, steps, path=REPORT):
    """Replace the reference section at the end of the report with a new one."""
    write_section(path, HEADING, partial(reference_lines, loops=loops, steps=steps), sizing)


def print_reference(sizing):
    shown = ", ".join(f"{name} {units} units {kohm(sizing.resistance(name))} kohm"
                      for name, (units, _, _) in sizing.drawn.chains.items())
    r1a, r1b, r2 = (sizing.resistance(name) for name in ("R1A", "R1B", "R2"))
    print(f"sizing: reference {shown}, R1A/R1B {r1a / r1b:.3f}, R2/R1B {r2 / r1b:.3f}, R2/R1A {r2 / r1a:.3f}")
    for resistor in RESISTORS:
        unit = sizing.units[(resistor, 27)]
        print(f"sizing: reference unit resistor {resistor} {unit:.0f} ohm at 27 C, R1A "
              f"{kohm(sizing.resistance('R1A', resistor))} kohm, R1B {kohm(sizing.resistance('R1B', resistor))} "
              f"kohm, R2 {kohm(sizing.resistance('R2', resistor))} kohm")
    shown = ", ".join(f"{temp:g} C {kohm(sizing.units[('nom', temp)])}" for temp in UNIT_TEMPERATURES)
    print(f"sizing: reference unit resistor over temperature: {shown} kohm")

    # currents over temperature
    for kind, title in KINDS.items():
        for section in sections():
            values = sizing.sweep(section, kind)
            shown = ", ".join(f"{temp:g} C {micro(value)}" for temp, value in values.items())
            print(f"sizing: reference {title} {section}: {shown} uA, spread {spread(values) * 100:.1f} %, "
                  f"flattest {flat_text(values)}")
    for corner in SEVEN_CORNERS:
        point = sizing.at_corner(corner)
        print(f"sizing: reference at {corner.name}: sink {micro(point.sink)} uA unit {micro(point.unit)} uA")

    # copy into VBP
    for point in sizing.copy_points():
        print(f"sizing: reference copy {point.corner.name} resistors {point.resistor}: "
              f"V_DS twin {volts(point.twin_vds)} V sink {volts(point.sink_vds)} V, margin {volts(point.margin)} V, "
              f"copy error {percent(point.copy_error, 3)} %, {verdict(copy_margin(point))}")
    point, margin = worst_copy(sizing.copy_points())
    print(f"sizing: reference largest copy error {percent(point.copy_error, 3)} % ({point.label}), "
          f"{verdict(margin)}")
    point, margin = least_margin(sizing.copy_points())
    print(f"sizing: reference least sink margin {margin:.3f} V ({point.label})")
    typical = sizing.at_corner(TYPICAL)
    print(f"sizing: reference predicted unit current {micro(sizing.predicted)} uA at tt from the sink's "
          f"{micro(typical.sink)} uA, whole output {micro(typical.unit)} uA")


def print_loops(loops):
    for point in loops.values():
        print(f"sizing: reference {point.loop} loop at {point.corner.name}: gain {point.gain_db:.1f} dB, crossing "
              f"{point.crossing / 1e6:.2f} MHz, phase margin {point.margin:.1f} deg, predicted overshoot "
              f"{point.overshoot * 100:.1f} %, {verdict(loop_margin(point))}")
    point, margin = least_loop_margin(loops.values())
    print(f"sizing: reference least phase margin {point.margin:.1f} deg ({point.label}), {verdict(margin)}")


def print_steps(steps):
    for point in steps:
        print(f"sizing: reference step {point.label} at tt: phase margin {point.loop.margin:.1f} deg, predicted "
              f"overshoot {point.predicted * 100:.1f} %, testbench {point.bench * 100:.1f} % (unit current "
              f"{point.unit * 100:.1f} %), ratio {ratio_text(point)}, {step_result(point)}")
