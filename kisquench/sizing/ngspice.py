"""Corners, devices and ngspice runs for sizing."""

import math
import re
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from kisquench import netlist, tech

ROOT = Path(__file__).resolve().parent.parent.parent
BUILD = ROOT / "build" / "sizing"
REPORT = ROOT / "doc" / "sizing.rst"
COMMAND = "python -m kisquench.sizing"

NGSPICE_TIMEOUT = 300
PARALLEL_RUNS = 4
FINGER_MAX = 5.0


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
TT_COLD = Corner("tt_cold", "tt", -40, 1.8, 3.3)
TT_HOT = Corner("tt_hot", "tt", 125, 1.8, 3.3)
SEVEN_CORNERS = (TYPICAL, TT_COLD, TT_HOT) + CORNERS


def corner_named(name):
    for corner in ALL_CORNERS:
        if corner.name == name:
            return corner
    raise SizingError(f"unknown corner {name!r}, known are {', '.join(c.name for c in ALL_CORNERS)}")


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


def drawn_mos(cell, name, model, nets, path):
    """Size of a drawn MOS of cell, checked against its expected model and nets."""
    try:
        device = cell.device(name)
    except netlist.NetlistError:
        raise SizingError(f"{cell.name} in {path} has no device {name}") from None
    found = [device.drain, device.gate, device.source, device.body]
    if device.kind != model or [net.upper() for net in found] != nets:
        raise SizingError(f"{name} in {path} is {device.kind} on {' '.join(found)}, "
                          f"expected {model} on {' '.join(nets)}")
    return Mos(device.kind, device.w, device.l, device.nf)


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
    try:
        kit = tech.kit()
    except tech.UnknownKitError as error:
        raise SizingError(str(error)) from None
    except tech.KitError as error:
        expected = tech.pdk_root() / tech.kit_name() / "libs.tech" / "combined" / "sky130.lib.spice"
        raise SizingError(f"model file {expected} is missing ({error})") from None
    if not kit.model_lib.is_file():
        raise SizingError(f"model file {kit.model_lib} is missing")
    return kit.model_lib


def netlist_key(path, target):
    """Model library and time stamp of a drawn netlist, the key of a cached sizing of that netlist."""
    if not path.is_file():
        raise SizingError(f"the netlist {path} is missing, run make {target}")
    return str(model_library()), path.stat().st_mtime_ns


# Run ngspice as sign-off does. The kit's combined library with the hsa compatibility mode moves
# the unit cell's worst margin by up to 15 % against the kit's ngspice library or no mode.
SPICEINIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa")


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


def write_spiceinit(folder):
    """Give a run folder sign-off's ngspice settings, compatibility mode included."""
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")


def run_deck(name, lines, timeout=NGSPICE_TIMEOUT, before=None):
    """Run a deck in a folder of its own with sign-off's settings, and return its output and log."""
    folder = BUILD / name
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    if before:
        before(folder)
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                                encoding="utf-8", errors="replace", timeout=timeout)
    except FileNotFoundError:
        raise SizingError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SizingError(f"ngspice run {name} timed out after {timeout} s") from None
    log = folder / "ngspice.log"
    log.write_text(result.stdout + "\n" + result.stderr)
    if result.returncode != 0:
        raise SizingError(f"ngspice run {name} exited with {result.returncode}, see {log}")
    return result, log


def run_ngspice(name, lines, names, timeout=NGSPICE_TIMEOUT):
    started = time.monotonic()
    result, log = run_deck(name, lines, timeout)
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
