"""Sizing of the summing output and its bias mirror."""

import datetime
import math
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from kisquench import tech

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "sizing"
REPORT = ROOT / "doc" / "sizing.rst"
COMMAND = "python -m kisquench.sizing"

NGSPICE_TIMEOUT = 300
PARALLEL_RUNS = 4


class SizingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    temp: float
    vdd: float
    vddh: float


CORNERS = (
    Corner("ss_cold", "ss", -40, 1.62, 3.0),
    Corner("ss_hot", "ss", 125, 1.62, 3.0),
    Corner("ff_cold", "ff", -40, 1.98, 3.6),
    Corner("ff_hot", "ff", 125, 1.98, 3.6),
)
TYPICAL = Corner("tt", "tt", 27, 1.8, 3.3)
ALL_CORNERS = CORNERS + (TYPICAL,)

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
DRAWN_WELL = "VDD"
FINGER_MAX = 5.0

# Chitnis, "Single Photon Avalanche Diodes for Optical Communications", chapter 5
THESIS_SOURCE_W = 4.5
THESIS_SOURCE_L = 2.0

# bias reference mirror
MIRROR_CURRENT = 20e-6
MIRROR_LENGTH = 1.0
MIRROR_VDSAT = 0.25
MIRROR_OUTPUTS = (0.5, 0.75, 1.0, 1.25)
MIRROR_NOMINAL_OUTPUT = 1.0

# sweep of the gate drive, wide enough for the thesis source at ss
SWEEP_TOP = 3.6
SWEEP_STEP = 0.002


@dataclass(frozen=True)
class Mos:
    model: str
    w: float
    l: float
    nf: int = 1

    @property
    def finger_w(self):
        return self.w / self.nf

    @property
    def area(self):
        return self.w * self.l

    @property
    def label(self):
        return f"{self.w:g}/{self.l:g}"

    def instance(self, name, drain, gate, source, body):
        return (f"x{name} {drain} {gate} {source} {body} sky130_fd_pr__{self.model} "
                f"W={self.w:g} L={self.l:g} nf={self.nf}")

    def param(self, name, key):
        return f"@m.x{name}.msky130_fd_pr__{self.model}[{key}]"


def even_fingers(width, most=FINGER_MAX):
    nf = 2
    while width / nf > most:
        nf += 2
    return nf


def pfet(width, length):
    return Mos("pfet_01v8", width, length, even_fingers(width))


def thick_pfet(width, length, nf):
    return Mos("pfet_g5v0d10v5", width, length, nf)


def tag(value):
    return f"{value:g}".replace(".", "p").replace("-", "m")


# margin verdicts

def check_margin(value, minimum=0.0):
    """True when the margin meets the minimum, False when it does not."""
    if value is None or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"margin {value!r} is not a number, so it cannot be judged")
    return value >= minimum


def verdict(value, minimum=0.0):
    return "PASS" if check_margin(value, minimum) else "FAIL"


def worst(margins):
    """Least margin and its key, from a mapping or from (key, margin) pairs."""
    pairs = list(margins.items()) if hasattr(margins, "items") else list(margins)
    if not pairs:
        raise SizingError("no margins to take the worst of")
    for key, value in pairs:
        check_margin(value)
    key, value = min(pairs, key=lambda pair: pair[1])
    return key, value


# models and ngspice

def model_library():
    expected = tech.pdk_root() / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    try:
        kit = tech.kit()
    except tech.KitError as error:
        raise SizingError(f"model file {expected} is missing ({error})") from None
    if not kit.model_lib.is_file():
        raise SizingError(f"model file {kit.model_lib} is missing")
    return kit.model_lib


def header(title, library, corner):
    return [f"* kisquench sizing {title}",
            f'.lib "{library}" {corner.section}',
            f".temp {corner.temp:g}"]


def control(*blocks):
    """Control section that prints each block of values between markers."""
    lines = [".control", "set num_threads=1"]
    for commands, names in blocks:
        lines += commands
        lines.append("echo @@begin")
        lines += [f"print {name}" for name in names]
        lines.append("echo @@end")
    return lines + [".endc", ".end"]


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RESULT_LINE = re.compile(rf"^(\S+)\s*=\s*({NUMBER})$")


def parse_results(text, names):
    """Values of names printed between the markers of an ngspice log."""
    values = {}
    inside = False
    blocks = 0
    for raw in text.splitlines():
        line = raw.strip()
        if line == "@@begin":
            if inside:
                raise SizingError("ngspice output has a result block that never ends")
            inside = True
            blocks += 1
            continue
        if line == "@@end":
            if not inside:
                raise SizingError("ngspice output ends a result block it never began")
            inside = False
            continue
        if not inside or not line:
            continue
        match = RESULT_LINE.match(line)
        if not match:
            raise SizingError(f"cannot read ngspice result line {line!r}")
        value = float(match.group(2))
        if not math.isfinite(value):
            raise SizingError(f"ngspice result {line!r} is not finite")
        values[match.group(1).lower()] = value
    if inside:
        raise SizingError("ngspice output has a result block that never ends")
    if not blocks:
        raise SizingError("ngspice output has no result block")
    missing = [name for name in names if name.lower() not in values]
    if missing:
        shown = ", ".join(missing[:4]) + (" ..." if len(missing) > 4 else "")
        raise SizingError(f"ngspice output lacks {len(missing)} value(s): {shown}")
    return {name: values[name.lower()] for name in names}


def run_ngspice(name, lines, names, timeout=NGSPICE_TIMEOUT):
    folder = BUILD / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    started = time.monotonic()
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except FileNotFoundError:
        raise SizingError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SizingError(f"ngspice run {name} timed out after {timeout} s") from None
    log = folder / "ngspice.log"
    log.write_text(result.stdout + "\n" + result.stderr)
    if result.returncode != 0:
        raise SizingError(f"ngspice run {name} exited with {result.returncode}, see {log}")
    try:
        values = parse_results(result.stdout, names)
    except SizingError as error:
        raise SizingError(f"ngspice run {name}: {error}, see {log}") from None
    print(f"sizing: {name} done in {time.monotonic() - started:.1f} s", flush=True)
    return values


def run_all(runs):
    """Run (name, lines, names) decks, at most PARALLEL_RUNS at once."""
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        futures = {name: pool.submit(run_ngspice, name, lines, names) for name, lines, names in runs}
        return {name: future.result() for name, future in futures.items()}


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


def corner_named(name):
    for corner in ALL_CORNERS:
        if corner.name == name:
            return corner
    raise SizingError(f"unknown corner {name!r}, known are {', '.join(c.name for c in ALL_CORNERS)}")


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


# bias reference mirror

def mirror_candidates():
    found = {}
    for nf in range(1, 5):
        for finger in range(1, 6):
            width = nf * finger
            if width not in found:
                found[width] = thick_pfet(width, MIRROR_LENGTH, nf)
    return dict(sorted(found.items()))


@dataclass
class MirrorPoint:
    corner: str
    vddh: float
    compliance: float
    currents: dict
    vsg: float
    vdsat: dict

    @property
    def headroom(self):
        return self.vddh - self.compliance

    def error(self, vout):
        return self.currents[vout] / MIRROR_CURRENT - 1.0


@dataclass
class CascodeMirror:
    device: Mos
    diode_points: dict
    points: dict

    def as_dict(self):
        return {name: {"w": self.device.w, "l": self.device.l, "nf": self.device.nf}
                for name in ("M1", "M2", "M3", "M4")} | {
            "compliance": {corner: point.compliance for corner, point in self.points.items()}}


def cascode_mirror():
    """Stacked-diode cascode mirror of the VDDH reference."""
    return _cascode_mirror(str(model_library()))


@lru_cache(maxsize=None)
def _cascode_mirror(library):
    candidates = mirror_candidates()

    # screen diode-connected single devices
    runs = []
    for corner in ALL_CORNERS:
        lines = header(f"mirror diodes {corner.name}", library, corner) + [f"vddh vddh 0 {corner.vddh:g}"]
        names = []
        for width, device in candidates.items():
            key = f"d{tag(width)}"
            lines += [device.instance(key, f"n_{key}", f"n_{key}", "vddh", "vddh"),
                      f"i_{key} n_{key} 0 {MIRROR_CURRENT:g}"]
            names += [f"v(n_{key})", device.param(key, "vdsat")]
        lines += control((["op"], names))
        runs.append((f"mirror_diodes_{corner.name}", lines, names))
    print(f"sizing: mirror diodes, {len(candidates)} widths at L {MIRROR_LENGTH:g} um", flush=True)
    results = run_all(runs)
    diode_points = {}
    for corner in ALL_CORNERS:
        values = results[f"mirror_diodes_{corner.name}"]
        for width, device in candidates.items():
            key = f"d{tag(width)}"
            diode_points[(corner.name, width)] = (corner.vddh - values[f"v(n_{key})"],
                                                  values[device.param(key, "vdsat")])
    fitting = [device for width, device in candidates.items()
               if max(diode_points[(corner.name, width)][1] for corner in CORNERS) <= MIRROR_VDSAT]
    if not fitting:
        raise SizingError(f"no thick pMOS up to {max(candidates)} um at L {MIRROR_LENGTH:g} um keeps "
                          f"V_SD,sat within {MIRROR_VDSAT} V")
    device = fitting[0]
    print(f"sizing: mirror devices {device.label} nf={device.nf}, sweeping the output", flush=True)

    # sweep the output of the four-device mirror
    runs = []
    for corner in ALL_CORNERS:
        lines = header(f"mirror output {corner.name}", library, corner)
        lines += [f"vddh vddh 0 {corner.vddh:g}",
                  f"iref iref 0 {MIRROR_CURRENT:g}",
                  device.instance("m1", "n1", "n1", "vddh", "vddh"),
                  device.instance("m3", "iref", "iref", "n1", "vddh"),
                  device.instance("m2", "n2", "n1", "vddh", "vddh"),
                  device.instance("m4", "out", "iref", "n2", "vddh"),
                  f"vout out 0 dc {MIRROR_NOMINAL_OUTPUT:g}"]
        op_names = ["v(n1)"] + [device.param(name, "vdsat") for name in ("m1", "m2", "m3", "m4")]
        sweep = [f"save all {device.param('m2', 'vdsat')} {device.param('m4', 'vdsat')}",
                 f"dc vout 0 {corner.vddh:g} 0.002",
                 f"let m2_margin = v(vddh) - v(n2) - {device.param('m2', 'vdsat')}",
                 f"let m4_margin = v(n2) - v(out) - {device.param('m4', 'vdsat')}",
                 "meas dc m2_limit when m2_margin=0 cross=1",
                 "meas dc m4_limit when m4_margin=0 cross=1"]
        sweep_names = ["m2_limit", "m4_limit"]
        for vout in MIRROR_OUTPUTS:
            sweep.append(f"meas dc out_{tag(vout)} find i(vout) at={vout:g}")
            sweep_names.append(f"out_{tag(vout)}")
        lines += control((["op"], op_names), (sweep, sweep_names))
        runs.append((f"mirror_output_{corner.name}", lines, op_names + sweep_names))
    results = run_all(runs)
    points = {}
    for corner in ALL_CORNERS:
        values = results[f"mirror_output_{corner.name}"]
        points[corner.name] = MirrorPoint(
            corner.name, corner.vddh, min(values["m2_limit"], values["m4_limit"]),
            {vout: abs(values[f"out_{tag(vout)}"]) for vout in MIRROR_OUTPUTS},
            corner.vddh - values["v(n1)"],
            {name: values[device.param(name.lower(), "vdsat")] for name in ("M1", "M2", "M3", "M4")})
    return CascodeMirror(device, diode_points, points)


# report

def table(headings, rows):
    cells = [list(headings)] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(headings))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(cells[0], widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in cells[1:]]
    return lines + [rule, ""]


def volts(value):
    return f"{value:.3f}"


def write_report(cell, mirror, predicted, path=REPORT):
    today = datetime.date.today().isoformat()
    source, switch = cell.source, cell.switch
    lines = [
        f".. Generated by ``{COMMAND}``. Do not edit this file by hand, run the script again.",
        "",
        "Sizing of the summing output",
        "============================",
        "",
        f"This page is generated by ``{COMMAND}``, last run on {today}. Every figure on it comes from "
        "ngspice operating points of single devices with the kit's combined models, except the mirror's "
        "compliance and ratio error, which come from a DC sweep of the four-device mirror. The decks and "
        "logs are kept under ``build/sizing/``.",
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
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines).rstrip() + "\n")


def main():
    started = time.monotonic()
    try:
        cell = unit_cell()
        mirror = cascode_mirror()
        predicted = predict_unit_current("tt")
        write_report(cell, mirror, predicted)
    except SizingError as error:
        print(f"sizing: FAIL {error}", file=sys.stderr)
        return 1
    print(f"sizing: source {cell.source.label} nf={cell.source.nf}, switch {cell.switch.label} "
          f"nf={cell.switch.nf}, well on {cell.well}")
    for corner in CORNERS:
        margin = cell.design_margins[cell.switch.w][corner.name]
        print(f"sizing: {corner.name} source margin {margin['source']:.3f} V, switch margin "
              f"{margin['switch']:.3f} V, {verdict(min(margin.values()), MIN_MARGIN)}")
    print(f"sizing: mirror {mirror.device.label} nf={mirror.device.nf}, predicted unit current "
          f"{predicted * 1e6:.2f} uA at tt")
    print(f"sizing: wrote {REPORT.relative_to(ROOT)} in {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
