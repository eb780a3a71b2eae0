"""Reference of the summing output."""

import math
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from .kitmodels import PREFIX, RESISTORS, model_lines
from .ngspice import (CORNERS, SEVEN_CORNERS, TYPICAL, Corner, SizingError, check_margin, control, model_library,
                      netlist_key, run_all, run_ngspice, tag, worst)
from .summing_netlist import NETLIST, PORTS, RESISTOR, UNITS, Drawn, drawn_reference
from .unit import predict_unit_current

TEMPERATURES = (-40, 0, 27, 40, 85, 125)
COPY_LIMIT = 0.01
LOAD = 300.0

# transient from all supplies at 0 V
RAMP = 1e-6
STOP = 6.5e-6
WINDOW = 1e-6
STEP = 5e-9
SETTLE_LIMIT = 0.002
RIPPLE_LIMIT = 0.005

# one resistor unit alone, near its voltage in R1A and R1B
UNIT_VOLTAGE = 0.1
UNIT_TEMPERATURES = (-40, 27, 125)


# transient of the whole output

MEASURES = ("sink", "twin", "outp", "outn", "vbp", "y", "sink_vds", "sink_vdsat", "twin_vds", "twin_vdsat",
            "sink_early", "outp_early", "sink_ripple")


def output_lines(title, models, corner, drawn, netlist=NETLIST, ramp=None):
    """Deck lines of the whole output with every D high and both outputs into LOAD, supplies ramped or held."""
    supply = (lambda volts: f"pwl(0 0 {ramp:g} {volts:g})") if ramp else (lambda volts: f"{volts:g}")
    nodes = " ".join(PORTS[port] for port in drawn.ports)
    lines = [f"* kisquench sizing {title}"] + models
    return lines + [f".temp {corner.temp:g}",
                    f'.include "{netlist}"',
                    f"vdd vdd 0 {supply(corner.vdd)}",
                    f"vddh vddh 0 {supply(corner.vddh)}",
                    f"vd d 0 {supply(corner.vdd)}",
                    f"xsum {nodes} summing",
                    "voutp outp lp 0", f"rlp lp 0 {LOAD:g}",
                    "voutn outn ln 0", f"rln ln 0 {LOAD:g}"]


def point_deck(title, models, corner, drawn):
    lines = output_lines(title, models, corner, drawn, ramp=RAMP)
    vectors = {"sink": drawn.probe("XMSK", "id"), "twin": drawn.probe("XMTW", "id"),
               "outp": "i(voutp)", "outn": "i(voutn)", "vbp": "v(xsum.vbp)", "y": f"v(xsum.{drawn.reference}.y)",
               "sink_vds": drawn.probe("XMSK", "vds"), "sink_vdsat": drawn.probe("XMSK", "vdsat"),
               "twin_vds": drawn.probe("XMTW", "vds"), "twin_vdsat": drawn.probe("XMTW", "vdsat")}
    late = f"from={STOP - WINDOW:g} to={STOP:g}"
    early = f"from={STOP - 2 * WINDOW:g} to={STOP - WINDOW:g}"
    saves = " ".join(vector for vector in vectors.values() if vector.startswith("@"))
    commands = [f"save all {saves}", f"tran {STEP:g} {STOP:g}"]
    commands += [f"meas tran {name} avg {vector} {late}" for name, vector in vectors.items()]
    commands += [f"meas tran sink_early avg {vectors['sink']} {early}",
                 f"meas tran outp_early avg {vectors['outp']} {early}",
                 f"meas tran sink_ripple pp {vectors['sink']} {late}"]
    return lines + control((commands, list(MEASURES)))


@dataclass
class ReferencePoint:
    corner: Corner
    resistor: str
    sink: float
    twin: float
    outp: float
    outn: float
    vbp: float
    y: float
    sink_vds: float
    sink_vdsat: float
    twin_vds: float
    twin_vdsat: float
    sink_early: float
    outp_early: float
    sink_ripple: float

    @property
    def unit(self):
        return self.outp / UNITS

    @property
    def copy_error(self):
        return self.sink / self.twin - 1.0

    @property
    def margin(self):
        return self.sink_vds - self.sink_vdsat

    @property
    def label(self):
        return f"{self.corner.name} {self.corner.temp:g} C, resistors {self.resistor}"


def check_point(point):
    """Refuse an operating point that is not a settled, working state of the output."""
    for name in MEASURES:
        check_margin(getattr(point, name), -math.inf)
    for name in ("sink", "twin", "outp", "sink_early", "outp_early"):
        if getattr(point, name) <= 0:
            raise SizingError(f"{point.label}: {name} current {getattr(point, name):.3e} A is not positive")
    if not 0 < point.vbp < point.corner.vdd:
        raise SizingError(f"{point.label}: VBP at {point.vbp:.3f} V is outside 0 V to VDD")
    for late, early in (("sink", "sink_early"), ("outp", "outp_early")):
        change = getattr(point, late) / getattr(point, early) - 1
        if abs(change) > SETTLE_LIMIT:
            raise SizingError(f"{point.label}: {late} current moves by {change * 100:+.2f} % over the last "
                              f"{WINDOW * 1e6:g} us, so the output has not settled")
    if point.sink_ripple / point.sink > RIPPLE_LIMIT:
        raise SizingError(f"{point.label}: sink current swings by {point.sink_ripple / point.sink * 100:.2f} % "
                          "at the end of the run")
    return point


def read_point(corner, resistor, values):
    try:
        point = ReferencePoint(corner, resistor, *(values[name] for name in MEASURES))
    except KeyError as error:
        raise SizingError(f"{corner.name}: the run gave no {error.args[0]}") from None
    return check_point(point)


def copy_margin(point):
    return COPY_LIMIT - abs(point.copy_error)


# summaries over temperature

def checked_sweep(values):
    if len(values) < 2:
        raise SizingError(f"a sweep needs two temperatures or more, got {len(values)}")
    for temp, value in values.items():
        check_margin(temp, -math.inf)
        check_margin(value, -math.inf)
        if value <= 0:
            raise SizingError(f"current {value!r} at {temp} C is not positive")
    return sorted(values.items())


def spread(values):
    """Swing of a current over temperature, relative to its mean."""
    pairs = checked_sweep(values)
    currents = [value for _, value in pairs]
    return (max(currents) - min(currents)) / (sum(currents) / len(currents))


def flattest(values):
    """Adjacent temperatures between which a current changes least, with that slope per K over the mean."""
    pairs = checked_sweep(values)
    mean = sum(value for _, value in pairs) / len(pairs)
    slopes = [(low, high, (upper - lower) / (high - low) / mean)
              for (low, lower), (high, upper) in zip(pairs, pairs[1:])]
    return min(slopes, key=lambda slope: abs(slope[2]))


# resistor unit

def unit_deck(title, models, temp, w, l):
    lines = [f"* kisquench sizing {title}"] + models
    lines += [f".temp {temp:g}", f"vr top 0 {UNIT_VOLTAGE:g}", f"xr top 0 0 {PREFIX}{RESISTOR} W={w:g} L={l:g}"]
    return lines + control((["op", f"let r_unit = {UNIT_VOLTAGE:g} / (-i(vr))"], ["r_unit"]))


def unit_resistance(values, run):
    value = values["r_unit"]
    if not check_margin(value) or value <= 0:
        raise SizingError(f"run {run}: resistor unit of {value:g} ohm")
    return value


# runs

def sweep_corner(section, temp):
    """Corner with the supplies of the sign-off corners of a model section, at any temperature."""
    supplies = {(corner.vdd, corner.vddh) for corner in SEVEN_CORNERS if corner.section == section}
    if len(supplies) != 1:
        raise SizingError(f"the sign-off corners of section {section} have supplies {sorted(supplies)}")
    vdd, vddh = supplies.pop()
    for corner in SEVEN_CORNERS:
        if (corner.section, corner.temp) == (section, temp):
            return corner
    return Corner(f"{section}_{tag(temp)}", section, temp, vdd, vddh)


def sections():
    return tuple(dict.fromkeys(corner.section for corner in SEVEN_CORNERS))


def run_name(corner, resistor):
    return f"reference_{corner.section}_{tag(corner.temp)}_{resistor}"


def point_run(library, drawn, corner, resistor):
    name = run_name(corner, resistor)
    models = model_lines(library, corner.section, resistor)
    return name, point_deck(name, models, corner, drawn), list(MEASURES)


def reference_point(corner=TYPICAL, resistor="nom"):
    """One settled point of the drawn output, from a transient of the whole summing netlist."""
    library = model_library()
    drawn = drawn_reference()
    corner = sweep_corner(corner.section, corner.temp)
    name, lines, names = point_run(library, drawn, corner, resistor)
    return read_point(corner, resistor, run_ngspice(name, lines, names))


@dataclass
class ReferenceSizing:
    drawn: Drawn
    units: dict
    points: dict
    predicted: float

    def point(self, section, temp, resistor="nom"):
        return self.points[(section, temp, resistor)]

    def resistance(self, chain, resistor="nom"):
        return self.drawn.chains[chain][0] * self.units[(resistor, 27)]

    def sweep(self, section, kind="sink"):
        return {temp: getattr(self.point(section, temp), kind) for temp in TEMPERATURES}

    def at_corner(self, corner, resistor="nom"):
        return self.point(corner.section, corner.temp, resistor)

    def copy_points(self):
        return [self.at_corner(corner, resistor) for corner in (TYPICAL,) + CORNERS for resistor in RESISTORS]


def reference_sizing():
    """Reference current, resistors and copy of the drawn summing output."""
    return _reference_sizing(*netlist_key(NETLIST, "build/netlist/summing.spice"))


@lru_cache(maxsize=None)
def _reference_sizing(library, netlist_stamp):
    library = Path(library)
    drawn = drawn_reference()
    shown = ", ".join(f"{name} {count} x {w:g}/{l:g}" for name, (count, w, l) in drawn.chains.items())
    print(f"sizing: reference drawn {shown}", flush=True)
    for corner in SEVEN_CORNERS:
        if corner.temp not in TEMPERATURES:
            raise SizingError(f"corner {corner.name} at {corner.temp:g} C is not among the swept temperatures")

    # one resistor unit over temperature and resistor corners
    sizes = {(w, l) for _, w, l in drawn.chains.values()}
    if len(sizes) != 1:
        raise SizingError(f"the core strings use units of different sizes: {sorted(sizes)}")
    w, l = sizes.pop()
    keys = [("nom", temp) for temp in UNIT_TEMPERATURES]
    keys += [(resistor, 27) for resistor in RESISTORS if resistor != "nom"]
    runs = []
    for resistor, temp in keys:
        name = f"reference_unit_{resistor}_{tag(temp)}"
        runs.append((name, unit_deck(name, model_lines(library, "tt", resistor), temp, w, l), ["r_unit"]))
    results = run_all(runs)
    units = {key: unit_resistance(results[run[0]], run[0]) for key, run in zip(keys, runs)}

    # temperature sweeps at each model section, then the extreme corners at each resistor corner
    corners = {}
    for section in sections():
        for temp in TEMPERATURES:
            corners[(section, temp, "nom")] = sweep_corner(section, temp)
    for corner in (TYPICAL,) + CORNERS:
        for resistor in RESISTORS:
            corners[(corner.section, corner.temp, resistor)] = sweep_corner(corner.section, corner.temp)
    print(f"sizing: reference, {len(corners)} transients of the whole summing output", flush=True)
    runs = [point_run(library, drawn, corner, key[2]) for key, corner in corners.items()]
    results = run_all(runs)
    points = {key: read_point(corner, key[2], results[run[0]])
              for (key, corner), run in zip(corners.items(), runs)}

    # unit current predicted from the sink current at tt
    typical = points[(TYPICAL.section, TYPICAL.temp, "nom")]
    predicted = predict_unit_current(TYPICAL, switch=drawn.devices["XMSP"], source=drawn.devices["XMSRC"],
                                     reference=typical.sink)
    return ReferenceSizing(drawn, units, points, predicted)


def worst_copy(points):
    """Point of least copy margin, and that margin."""
    return worst([(point, copy_margin(point)) for point in points])


def least_margin(points):
    """Point of least sink saturation margin, and that margin."""
    return worst([(point, point.margin) for point in points])
