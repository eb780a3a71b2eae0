"""Unit cell of the summing output."""

from dataclasses import dataclass
from functools import lru_cache

from .ngspice import (ALL_CORNERS, CORNERS, Mos, SizingError, check_margin, control, corner_named, header,
                      model_library, pfet, run_all, run_ngspice, tag, verdict, worst)

# summing output
UNIT_CURRENT = 100e-6
BUDGET_CURRENT = 110e-6
OUTPUT_VOLTAGE = 0.26
SWITCH_WIDTHS = (10, 12, 14, 16, 18, 20)
SWITCH_LENGTH = 0.15
SOURCE_LENGTHS = (1, 2, 3, 4)
SOURCE_WIDTHS = tuple(range(10, 250, 10))
SOURCE_VDSAT = 0.25
MIN_MARGIN = 0.15
WELLS = ("VDD", "COM")

# Chitnis, "Single Photon Avalanche Diodes for Optical Communications", chapter 5
THESIS_SOURCE_W = 4.5
THESIS_SOURCE_L = 2.0

# sweep of the gate drive, wide enough for the thesis source at ss
SWEEP_TOP = 3.6
SWEEP_STEP = 0.002


# unit cell benches

def switch_key(width, well, current):
    return f"sw{tag(width)}_{well.lower()}_{round(current * 1e6)}u"


def switch_bank():
    """Switches with their gate at 0 V, each carrying a forced current into OUTP."""
    devices = {}
    for width in SWITCH_WIDTHS:
        device = pfet(width, SWITCH_LENGTH)
        for well in WELLS:
            for current in (BUDGET_CURRENT, UNIT_CURRENT):
                devices[switch_key(width, well, current)] = (device, well, current)
    lines = []
    for key, (device, well, current) in devices.items():
        body = f"c_{key}" if well == "COM" else "vdd"
        lines.append(f"i_{key} vdd c_{key} {current:g}")
        lines.append(device.instance(key, "out", "0", f"c_{key}", body))
    return devices, lines


def source_lines(key, device, com_node):
    """Source whose drain follows a switch's common node, gate on the swept VBP."""
    return [f"vd_{key} d_{key} 0 dc 0",
            f"e_{key} dx_{key} d_{key} {com_node} 0 1",
            device.instance(key, f"dx_{key}", "vbp", "vdd", "vdd")]


def source_measures(key, device, current):
    return [f"let {key}_vdsat_sweep = {device.param(key, 'vdsat')}",
            f"meas dc {key}_vsg when i(vd_{key})={current:g}",
            f"meas dc {key}_vdsat find {key}_vdsat_sweep when i(vd_{key})={current:g}"]


def unit_deck(title, library, corner, sources):
    """Switch bank plus sources given as (key, device, switch key, current)."""
    switches, switch_part = switch_bank()
    lines = header(title, library, corner)
    lines += [f"vdd vdd 0 {corner.vdd:g}", f"vout out 0 {OUTPUT_VOLTAGE:g}", "vsg vdd vbp dc 0"]
    lines += switch_part
    for key, device, com_key, current in sources:
        lines += source_lines(key, device, f"c_{com_key}")

    op_names = []
    for key, (device, well, current) in switches.items():
        op_names += [f"v(c_{key})", device.param(key, "vdsat"), device.param(key, "vth")]
    saves = " ".join(device.param(key, "vdsat") for key, device, _, _ in sources)
    sweep = [f"save all {saves}", f"dc vsg 0 {SWEEP_TOP:g} {SWEEP_STEP:g}"]
    sweep_names = []
    for key, device, com_key, current in sources:
        sweep += source_measures(key, device, current)
        sweep_names += [f"{key}_vsg", f"{key}_vdsat"]
    lines += control((["op"], op_names), (sweep, sweep_names))
    return lines, op_names + sweep_names


@dataclass
class SwitchPoint:
    corner: str
    width: float
    well: str
    current: float
    com: float
    vdsat: float
    vth: float

    @property
    def margin(self):
        return self.com - OUTPUT_VOLTAGE - self.vdsat


@dataclass
class SourcePoint:
    corner: str
    vdd: float
    com: float
    vsg: float
    vdsat: float

    @property
    def vsd(self):
        return self.vdd - self.com

    @property
    def vbp(self):
        return self.vdd - self.vsg

    @property
    def margin(self):
        return self.vsd - self.vdsat


def read_switches(corner, values):
    points = {}
    switches, _ = switch_bank()
    for key, (device, well, current) in switches.items():
        points[key] = SwitchPoint(corner.name, device.w, well, current, values[f"v(c_{key})"],
                                  values[device.param(key, "vdsat")], abs(values[device.param(key, "vth")]))
    return points


def read_source(corner, values, key, com):
    return SourcePoint(corner.name, corner.vdd, com, values[f"{key}_vsg"], values[f"{key}_vdsat"])


@dataclass
class UnitCell:
    source: Mos
    switch: Mos
    well: str
    margins: dict
    switch_points: dict
    source_points: dict
    candidates: dict
    thesis_points: dict
    widths: dict

    @property
    def design_margins(self):
        return self.margins[self.well]

    def as_dict(self):
        return {"source_w": self.source.w, "source_l": self.source.l, "source_nf": self.source.nf,
                "switch_w": self.switch.w, "switch_l": self.switch.l, "switch_nf": self.switch.nf,
                "well": self.well, "margins": self.margins}


def unit_cell():
    """Chosen unit cell of the summing output, from ngspice operating points."""
    return _unit_cell(str(model_library()))


@lru_cache(maxsize=None)
def _unit_cell(library):
    narrowest = switch_key(min(SWITCH_WIDTHS), "VDD", BUDGET_CURRENT)
    candidates = {}
    for length in SOURCE_LENGTHS:
        for width in SOURCE_WIDTHS:
            candidates[f"src_w{tag(width)}_l{tag(length)}"] = pfet(width, length)

    # survey the switches and screen the source candidates
    runs = []
    for corner in ALL_CORNERS:
        sources = [(key, device, narrowest, BUDGET_CURRENT) for key, device in candidates.items()]
        print(f"sizing: {corner.name} survey of {len(SWITCH_WIDTHS) * len(WELLS) * 2} switches "
              f"and {len(sources)} sources", flush=True)
        lines, names = unit_deck(f"unit survey {corner.name}", library, corner, sources)
        runs.append((f"unit_survey_{corner.name}", lines, names))
    survey = run_all(runs)

    switch_points = {}
    screened = {}
    for corner in ALL_CORNERS:
        values = survey[f"unit_survey_{corner.name}"]
        switch_points[corner.name] = read_switches(corner, values)
        com = switch_points[corner.name][narrowest].com
        for key in candidates:
            screened.setdefault(key, {})[corner.name] = read_source(corner, values, key, com)

    # pick the source of least gate area that meets the saturation voltage
    fitting = {}
    for length in SOURCE_LENGTHS:
        for key, device in candidates.items():
            if device.l != length:
                continue
            vdsat = max(screened[key][corner.name].vdsat for corner in CORNERS)
            if vdsat <= SOURCE_VDSAT:
                fitting[length] = (device, vdsat)
                break
    if not fitting:
        raise SizingError(f"no source up to {max(SOURCE_WIDTHS)} um wide keeps V_SD,sat "
                          f"within {SOURCE_VDSAT} V at every corner")
    source = min((device for device, _ in fitting.values()), key=lambda device: (device.area, device.l))
    thesis = Mos("pfet_01v8", THESIS_SOURCE_W, THESIS_SOURCE_L, 1)
    print(f"sizing: source {source.label} nf={source.nf}, checking margins", flush=True)

    # check every switch against the chosen source, and the thesis source at 100 uA
    runs = []
    switches, _ = switch_bank()
    for corner in ALL_CORNERS:
        sources = []
        for key, (device, well, current) in switches.items():
            sources.append((f"src_{key}", source, key, current))
            if current == UNIT_CURRENT:
                sources.append((f"thesis_{key}", thesis, key, current))
        lines, names = unit_deck(f"unit margins {corner.name}", library, corner, sources)
        runs.append((f"unit_margins_{corner.name}", lines, names))
    checked = run_all(runs)

    margins = {well: {} for well in WELLS}
    source_points = {}
    thesis_points = {}
    for corner in ALL_CORNERS:
        values = checked[f"unit_margins_{corner.name}"]
        points = read_switches(corner, values)
        for key, point in points.items():
            source_points[(corner.name, key)] = read_source(corner, values, f"src_{key}", point.com)
            if point.current == UNIT_CURRENT:
                thesis_points[(corner.name, key)] = read_source(corner, values, f"thesis_{key}", point.com)
        for width in SWITCH_WIDTHS:
            for well in WELLS:
                key = switch_key(width, well, BUDGET_CURRENT)
                margins[well].setdefault(width, {})[corner.name] = {
                    "source": source_points[(corner.name, key)].margin,
                    "switch": points[key].margin,
                }

    # pick the narrowest switch that keeps the margin at every corner
    widths = {}
    for well in WELLS:
        for width in SWITCH_WIDTHS:
            pairs = [((corner.name, device), margins[well][width][corner.name][device])
                     for corner in CORNERS for device in ("source", "switch")]
            widths[(well, width)] = worst(pairs)
            (corner, device), value = widths[(well, width)]
            print(f"sizing: switch {width:g}/{SWITCH_LENGTH:g} well {well} worst margin {value:.3f} V "
                  f"({device}, {corner}) {verdict(value, MIN_MARGIN)}", flush=True)
    chosen = None
    for well in WELLS:
        passing = [width for width in SWITCH_WIDTHS if check_margin(widths[(well, width)][1], MIN_MARGIN)]
        if passing:
            chosen = (well, min(passing))
            break
    if chosen is None:
        raise SizingError(f"no switch from {min(SWITCH_WIDTHS)} um to {max(SWITCH_WIDTHS)} um keeps "
                          f"{MIN_MARGIN} V of margin at every corner with either well connection")
    well, width = chosen
    switch = pfet(width, SWITCH_LENGTH)
    print(f"sizing: switch {switch.label} nf={switch.nf} with its well on {well}", flush=True)
    return UnitCell(source, switch, well, margins, switch_points, source_points,
                    {"screened": screened, "fitting": fitting}, thesis_points, widths)


def predict_unit_current(corner="tt", switch=None, source=None, reference=UNIT_CURRENT):
    """Unit current of the drawn cell (switch bodies on VDD, OUTP at 0.26 V)."""
    corner = corner_named(corner) if isinstance(corner, str) else corner
    library = model_library()
    if switch is None or source is None:
        cell = unit_cell()
        switch = switch or cell.switch
        source = source or cell.source

    # Four single devices tied by ideal sources: the replica switch under the reference source,
    # and the unit switch at OUTP under a source on the same VBP.
    lines = header(f"predicted unit current {corner.name}", library, corner)
    lines += [f"vdd vdd 0 {corner.vdd:g}", f"vout out 0 {OUTPUT_VOLTAGE:g}", "vsg vdd vbp dc 0",
              f"i_rsw vdd xr {reference:g}",
              "e_rsw vbpx 0 vbp 0 1",
              switch.instance("rsw", "vbpx", "0", "xr", "vdd"),
              f"i_usw vdd xu {reference:g}",
              switch.instance("usw", "out", "0", "xu", "vdd")]
    lines += source_lines("ref", source, "xr")
    lines += source_lines("unit", source, "xu")
    sweep = [f"dc vsg 0 {SWEEP_TOP:g} {SWEEP_STEP:g}",
             f"meas dc ref_vsg when i(vd_ref)={reference:g}",
             f"meas dc unit_current find i(vd_unit) when i(vd_ref)={reference:g}"]
    names = ["ref_vsg", "unit_current"]
    lines += control((sweep, names))
    print(f"sizing: {corner.name} predicted unit current, source {source.label}, switch {switch.label}",
          flush=True)
    values = run_ngspice(f"predict_{corner.name}", lines, names)
    return values["unit_current"]
