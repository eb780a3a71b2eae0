"""Steps of the summing reference."""

import math
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

from .kitmodels import model_lines
from .ngspice import (BUILD, NGSPICE_TIMEOUT, NUMBER, PARALLEL_RUNS, ROOT, TYPICAL, Mos, SizingError, drawn_mos,
                      model_library, run_deck, run_ngspice, tag)
from .reference_loops import DATA as LOOP_DATA, LOOPS, LoopPoint, broken_netlist, loop_deck, read_loop
from .summing_netlist import NETLIST, drawn_reference, read_drawn

# compensation capacitor of the core loop
CAPACITOR = "XMK"
CAPACITOR_MODEL = "nfet_g5v0d10v5"
CAPACITOR_NETS = ["VSS", "OA", "VSS", "VSS"]
SMALLER = ((60, 4), (40, 2))
LENGTH = 10

# comparison
AGREEMENT = 1.5
LEAST_PREDICTION = 0.10

# loop testbench and its post script
BENCH = ROOT / "benches" / "loop.sp"
SCRIPT = ROOT / "benches" / "loop.py"
WAVEFORM = "loop.data"
FIGURES = ("unit_overshoot_pct", "overshoot_pct")
SCRIPT_TIMEOUT = 120


@dataclass
class StepPoint:
    capacitor: Mos
    drawn: bool
    loop: LoopPoint
    unit: float
    bench: float

    @property
    def predicted(self):
        return self.loop.overshoot

    @property
    def label(self):
        return f"MK {self.capacitor.label} nf={self.capacitor.nf}" + (" (drawn)" if self.drawn else "")


# comparison rule

def agrees(predicted, measured):
    """True when the measured overshoot is within AGREEMENT of the predicted one, either way."""
    for name, value in (("predicted", predicted), ("measured", measured)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise SizingError(f"the {name} overshoot {value!r} is not a fraction, so it cannot be compared")
    if predicted <= LEAST_PREDICTION:
        raise SizingError(f"a predicted overshoot of {predicted * 100:.1f} % is not above "
                          f"{LEAST_PREDICTION * 100:g} %, too small to compare")
    ratio = measured / predicted
    return 1 / AGREEMENT <= ratio <= AGREEMENT


def step_problem(point):
    """Why a smaller MK fails the comparison, or None when it passes or is the drawn one."""
    if point.drawn:
        return None
    try:
        if agrees(point.predicted, point.bench):
            return None
    except SizingError as error:
        return f"{point.label}: {error}"
    return (f"{point.label}: the testbench gives {point.bench * 100:.1f} % against a predicted "
            f"{point.predicted * 100:.1f} %, {point.bench / point.predicted:.2f} times, outside a factor of "
            f"{AGREEMENT:g}")


def step_result(point):
    if point.drawn:
        return "-"
    return "FAIL" if step_problem(point) else "PASS"


def check_steps(points):
    problems = [problem for problem in map(step_problem, points) if problem]
    if problems:
        raise SizingError("; ".join(problems))
    if not any(not point.drawn for point in points):
        raise SizingError("no smaller MK was compared")


# netlist with another MK

def resized_netlist(text, capacitor):
    """The summing netlist with MK in summing_reference redrawn at the size of capacitor."""
    lines = text.splitlines()
    inside = False
    found = []
    for number, line in enumerate(lines):
        words = line.split()
        lowered = [word.lower() for word in words]
        if lowered[:2] == [".subckt", "summing_reference"]:
            inside = True
        elif inside and lowered[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0].upper() == CAPACITOR:
            found.append(number)
    if len(found) != 1:
        raise SizingError(f"summing_reference has {len(found)} devices named {CAPACITOR}, expected one")

    number = found[0]
    words = lines[number].split()
    sizes = {"w": f"W={capacitor.w:g}", "l": f"L={capacitor.l:g}", "nf": f"nf={capacitor.nf}"}
    for index, word in enumerate(words):
        key = word.split("=")[0].lower()
        if "=" in word and key in sizes:
            words[index] = sizes.pop(key)
    if sizes:
        raise SizingError(f"{CAPACITOR} gives no {', '.join(sizes)}: {lines[number]!r}")
    lines[number] = " ".join(words)
    return "\n".join(lines) + "\n"


def capacitors(path=NETLIST):
    """The drawn MK and the smaller ones, as (device, drawn)."""
    cells = read_drawn(path)
    drawn = drawn_mos(cells["summing_reference"], CAPACITOR, CAPACITOR_MODEL, CAPACITOR_NETS, path)
    return [(drawn, True)] + [(Mos(CAPACITOR_MODEL, w, LENGTH, nf), False) for w, nf in SMALLER]


# loop testbench

def bench_deck(title, models, corner, netlist, bench=BENCH):
    """The loop testbench with the sizing's header in place of its title line."""
    try:
        body = bench.read_text().splitlines()
    except OSError as error:
        raise SizingError(f"cannot read the loop testbench {bench}: {error}") from None
    if not body or not body[0].startswith("*"):
        raise SizingError(f"the loop testbench {bench} does not begin with a title line")
    for line in body:
        if re.match(r"\s*\.(lib|include|inc|temp)\b", line, re.I):
            raise SizingError(f"the loop testbench {bench} brings its own {line.split()[0]}, which sign-off drops")
    lines = [f"* kisquench sizing {title}",
             f".param vdd={corner.vdd:g} vddh={corner.vddh:g}"] + models
    lines += [f".temp {corner.temp:g}", f'.include "{netlist}"']
    return lines + body[1:]


def run_bench(name, lines, timeout=NGSPICE_TIMEOUT):
    """Run a deck that writes its own waveform, in a folder of its own with sign-off's settings."""
    folder = BUILD / name
    waveform = folder / WAVEFORM
    started = time.monotonic()

    # remove the last run's waveform, so that a run that writes none cannot pass on it
    result, log = run_deck(name, lines, timeout, before=lambda folder: waveform.unlink(missing_ok=True))
    errors = [line for line in (result.stdout + result.stderr).splitlines() if re.match(r"\s*error\b", line, re.I)]
    if errors:
        raise SizingError(f"ngspice run {name} reports {errors[0].strip()!r}, see {log}")
    if not waveform.is_file():
        raise SizingError(f"ngspice run {name} wrote no {WAVEFORM}, see {log}")
    print(f"sizing: {name} done in {time.monotonic() - started:.1f} s", flush=True)
    return waveform


FIGURE_LINE = re.compile(rf"^(\w+) = ({NUMBER}|\S+)$")


def read_figures(text, source):
    """Figures printed by the loop testbench's post script, every line of it read."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines or not lines[0].startswith("loop: "):
        raise SizingError(f"{source} does not begin with its sample count")
    figures = {}
    for line in lines[1:]:
        match = FIGURE_LINE.match(line)
        if not match:
            raise SizingError(f"cannot read the line {line!r} of {source}")
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise SizingError(f"{name} in {source} is {word!r}, not a number") from None
        if not math.isfinite(value) or value < 0:
            raise SizingError(f"{name} in {source} is {word}, not an overshoot")
        if name in figures:
            raise SizingError(f"{source} gives {name} twice")
        figures[name] = value
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise SizingError(f"{source} gives no {', '.join(missing)}")
    return {name: figures[name] / 100 for name in FIGURES}


def bench_figures(waveform, script=SCRIPT, timeout=SCRIPT_TIMEOUT):
    """Overshoots, as fractions, that the post script reads from a waveform."""
    command = [sys.executable, str(script), "--waveform", str(waveform)]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=timeout)
    except OSError as error:
        raise SizingError(f"cannot run {script}: {error}") from None
    except subprocess.TimeoutExpired:
        raise SizingError(f"{script.name} on {waveform} timed out after {timeout} s") from None
    log = waveform.parent / "post.log"
    log.write_text(result.stdout + "\n" + result.stderr)
    if result.returncode != 0:
        last = (result.stderr.strip().splitlines() or ["no message"])[-1]
        raise SizingError(f"{script.name} on {waveform} exited with {result.returncode} ({last}), see {log}")
    return read_figures(result.stdout, f"the output of {script.name} on {waveform}")


# runs at tt

def step_name(capacitor):
    return f"reference_step_w{tag(capacitor.w)}_nf{capacitor.nf}"


def reference_steps(sizing):
    """Predicted and measured overshoot of the core loop at tt for the drawn MK and two smaller ones."""
    corner = TYPICAL
    library = model_library()
    models = model_lines(library, corner.section)
    drawn = drawn_reference()
    try:
        text = NETLIST.read_text()
    except OSError as error:
        raise SizingError(f"cannot read the summing netlist {NETLIST}: {error}") from None
    sizes = capacitors()
    device, net = LOOPS["core"]

    # write each netlist and its decks
    jobs = []
    for capacitor, _ in sizes:
        name = step_name(capacitor)
        folder = BUILD / name
        folder.mkdir(parents=True, exist_ok=True)
        netlist = folder / "summing.spice"
        resized = resized_netlist(text, capacitor)
        netlist.write_text(resized)

        # check that the copy still reads as the drawn output
        drawn_reference(netlist)
        broken = folder / "summing_loop.spice"
        broken.write_text(broken_netlist(resized, device, net))
        loop = f"{name}_core"
        jobs.append((loop, loop_deck(loop, models, corner, drawn, broken, net), bench_deck(name, models, corner,
                                                                                           netlist)))
    print(f"sizing: reference, {len(jobs)} AC runs of the core loop and {len(jobs)} loop testbench runs at "
          f"{corner.name}", flush=True)

    # run the decks, at most PARALLEL_RUNS at once
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        loops = [pool.submit(run_ngspice, loop, lines, ["sink"]) for loop, lines, _ in jobs]
        benches = [pool.submit(run_bench, step_name(capacitor), lines)
                   for (capacitor, _), (_, _, lines) in zip(sizes, jobs)]
        loop_values = [future.result() for future in loops]
        waveforms = [future.result() for future in benches]

    # read the margins and the testbench figures
    points = []
    settled = sizing.at_corner(corner).sink
    for (capacitor, is_drawn), (loop, _, _), values, waveform in zip(sizes, jobs, loop_values, waveforms):
        try:
            point = read_loop("core", corner, values, BUILD / loop / LOOP_DATA, settled)
        except SizingError as error:
            raise SizingError(f"MK {capacitor.label} nf={capacitor.nf}: {error}") from None
        figures = bench_figures(waveform)
        points.append(StepPoint(capacitor, is_drawn, point, figures["unit_overshoot_pct"], figures["overshoot_pct"]))
    return points
