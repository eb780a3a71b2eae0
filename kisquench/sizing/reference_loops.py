"""Loops of the summing reference."""

import cmath
import math
from dataclasses import dataclass

from .kitmodels import model_lines
from .ngspice import BUILD, SEVEN_CORNERS, Corner, SizingError, check_margin, control, model_library, run_all, worst
from .reference import output_lines
from .summing_netlist import NETLIST, drawn_reference

# each loop is broken at the gate of a device, between it and the net that drives it
LOOPS = {"core": ("XMD", "OA"), "copy": ("XMCAS", "VC")}
MARGIN_LIMIT = 45.0
SIGN_LIMIT = 30.0
OP_LIMIT = 0.01

# break and sweep
INDUCTOR = 1e9
COUPLING = 1e3
SWEEP_START = 1.0
SWEEP_STOP = 1e9
PER_DECADE = 50
DATA = "loop.data"


@dataclass
class LoopPoint:
    loop: str
    corner: Corner
    gain: float
    crossing: float
    margin: float
    sink: float

    @property
    def gain_db(self):
        return 20 * math.log10(self.gain)

    @property
    def overshoot(self):
        return predicted_overshoot(self.margin)

    @property
    def label(self):
        return f"{self.loop} loop at {self.corner.name}"


# second-order loop

# damping ratio 1, above which a second-order loop does not overshoot
CRITICAL_MARGIN = math.degrees(math.atan(2 / math.sqrt(math.sqrt(5) - 2)))


def damping_ratio(margin):
    """Damping of the second-order loop with this phase margin in degrees."""
    check_margin(margin, -math.inf)
    if margin <= 0:
        raise SizingError(f"a phase margin of {margin:.1f} deg is an unstable loop, which has no damping ratio")
    if margin >= 90:
        return math.inf

    # PM = atan(2z / sqrt(sqrt(1 + 4z^4) - 2z^2)) solved for z
    angle = math.radians(margin)
    return math.tan(angle) * math.sqrt(math.cos(angle)) / 2


def predicted_overshoot(margin):
    """Step overshoot, as a fraction, of the second-order loop with this phase margin in degrees."""
    ratio = damping_ratio(margin)
    if ratio >= 1:
        return 0.0
    return math.exp(-math.pi * ratio / math.sqrt(1 - ratio ** 2))


# phase margin of a sampled loop gain

def unwrapped_phase(gains):
    phases = []
    for gain in gains:
        phase = math.degrees(cmath.phase(gain))
        if phases:
            phase += 360 * round((phases[-1] - phase) / 360)
        phases.append(phase)
    return phases


def phase_margin(frequencies, gains):
    """Unity-gain frequency and phase margin in degrees of a loop gain sampled from its lowest frequency up."""
    if len(frequencies) != len(gains) or len(gains) < 2:
        raise SizingError(f"a loop gain needs two points or more with a frequency each, got {len(gains)} "
                          f"gains at {len(frequencies)} frequencies")
    for frequency, gain in zip(frequencies, gains):
        if not (math.isfinite(frequency) and cmath.isfinite(gain)) or frequency <= 0:
            raise SizingError(f"loop gain {gain!r} at {frequency!r} Hz is not a number")
    if any(high <= low for low, high in zip(frequencies, frequencies[1:])):
        raise SizingError("the loop gain's frequencies do not rise")
    magnitudes = [abs(gain) for gain in gains]
    if not magnitudes[0] > 1:
        raise SizingError(f"the loop gain is {magnitudes[0]:.3g} at {frequencies[0]:g} Hz, not above 1")
    phases = unwrapped_phase(gains)
    if abs(phases[0]) > SIGN_LIMIT:
        raise SizingError(f"the loop gain's phase is {phases[0]:.1f} deg at {frequencies[0]:g} Hz, so the "
                          "loop is not negative feedback")

    # first fall through 1, interpolated in log frequency
    for k in range(1, len(gains)):
        if magnitudes[k] < 1:
            above, below = math.log(magnitudes[k - 1]), math.log(magnitudes[k])
            part = above / (above - below)
            low, high = math.log(frequencies[k - 1]), math.log(frequencies[k])
            crossing = math.exp(low + part * (high - low))
            phase = phases[k - 1] + part * (phases[k] - phases[k - 1])
            return crossing, 180 + phase
    raise SizingError(f"the loop gain is still {magnitudes[-1]:.3g} at {frequencies[-1]:g} Hz, it never falls "
                      "below 1")


def sweep_points():
    decades = math.log10(SWEEP_STOP / SWEEP_START)
    return round(decades * PER_DECADE) + 1


def read_loop_data(path, points=None):
    """Frequencies and complex loop gains from an ngspice wrdata file of one complex vector."""
    try:
        text = path.read_text()
    except OSError as error:
        raise SizingError(f"cannot read the loop gain {path}: {error}") from None
    rows = text.splitlines()
    if not rows or rows[0].split()[:1] != ["frequency"]:
        raise SizingError(f"the loop gain {path} does not begin with its column names")
    frequencies, gains = [], []
    for row in rows[1:]:
        words = row.split()
        try:
            frequency, real, imaginary = (float(word) for word in words)
        except ValueError:
            raise SizingError(f"cannot read the loop gain line {row!r} of {path}") from None
        frequencies.append(frequency)
        gains.append(complex(real, imaginary))
    expected = sweep_points() if points is None else points
    if len(gains) != expected:
        raise SizingError(f"the loop gain {path} has {len(gains)} points, expected {expected}")
    return frequencies, gains


# decks

def broken_netlist(text, device, net):
    """The summing netlist with the gate of device in summing_reference moved off net and driven through a break."""
    lines = text.splitlines()
    begin = end = None
    for number, line in enumerate(lines):
        words = line.lower().split()
        if words[:2] == [".subckt", "summing_reference"]:
            begin = number
        elif begin is not None and words[:1] == [".ends"]:
            end = number
            break
    if begin is None or end is None:
        raise SizingError("the summing netlist has no complete subcircuit summing_reference")

    broken = f"{net}_LOOP"
    found = []
    for number in range(begin + 1, end):
        words = lines[number].split()
        if broken.lower() in (word.lower() for word in words):
            raise SizingError(f"summing_reference already has a net {broken}")
        if words and words[0].upper() == device:
            found.append(number)
    if len(found) != 1:
        raise SizingError(f"summing_reference has {len(found)} devices named {device}, expected one")
    number = found[0]
    words = lines[number].split()
    if len(words) < 6 or words[2].upper() != net:
        raise SizingError(f"the gate of {device} is not on {net}: {lines[number]!r}")

    # the inductor keeps the DC point and the capacitor drives the gate at AC
    words[2] = broken
    lines[number] = " ".join(words)
    lines[number + 1:number + 1] = [f"LLOOP {net} {broken} {INDUCTOR:g}",
                                    f"CLOOP {broken} LOOP_AC {COUPLING:g}",
                                    "VLOOP LOOP_AC VSS dc 0 ac 1"]
    return "\n".join(lines) + "\n"


def loop_name(loop, corner):
    return f"reference_loop_{loop}_{corner.name}"


def loop_deck(title, models, corner, drawn, netlist, net):
    lines = output_lines(title, models, corner, drawn, netlist)
    inside = f"xsum.{drawn.reference}"
    point = ["op", f"let sink = {drawn.probe('XMSK', 'id')}"]
    sweep = [f"ac dec {PER_DECADE} {SWEEP_START:g} {SWEEP_STOP:g}",
             f"let loop_gain = -v({inside}.{net.lower()}) / v({inside}.{net.lower()}_loop)",
             "set wr_singlescale", "set wr_vecnames", f"wrdata {DATA} loop_gain"]
    return lines + control((point, ["sink"]), (sweep, []))


def loop_run(library, drawn, text, loop, corner):
    name = loop_name(loop, corner)
    device, net = LOOPS[loop]
    folder = BUILD / name
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "summing_loop.spice"
    netlist.write_text(broken_netlist(text, device, net))
    lines = loop_deck(name, model_lines(library, corner.section), corner, drawn, netlist, net)
    return name, lines, ["sink"]


def read_loop(loop, corner, values, path, settled):
    """Loop point from a run, refused when its operating point is not the transient's."""
    sink = values["sink"]
    if abs(sink / settled - 1) > OP_LIMIT:
        raise SizingError(f"{loop} loop at {corner.name}: the operating point has a sink current of "
                          f"{sink * 1e6:.2f} uA against {settled * 1e6:.2f} uA in the transient, so it is "
                          "another DC solution")
    try:
        frequencies, gains = read_loop_data(path)
        crossing, margin = phase_margin(frequencies, gains)
    except SizingError as error:
        raise SizingError(f"{loop} loop at {corner.name}: {error}") from None
    return LoopPoint(loop, corner, abs(gains[0]), crossing, margin, sink)


def reference_loops(sizing):
    """Loop gain, unity-gain frequency and phase margin of each loop of the drawn reference at seven corners."""
    library = model_library()
    drawn = drawn_reference()
    try:
        text = NETLIST.read_text()
    except OSError as error:
        raise SizingError(f"cannot read the summing netlist {NETLIST}: {error}") from None
    keys = [(loop, corner) for corner in SEVEN_CORNERS for loop in LOOPS]
    print(f"sizing: reference, {len(keys)} AC runs of its broken loops", flush=True)
    runs = [loop_run(library, drawn, text, loop, corner) for loop, corner in keys]
    results = run_all(runs)
    points = {}
    for (loop, corner), (name, _, _) in zip(keys, runs):
        settled = sizing.at_corner(corner).sink
        points[(loop, corner.name)] = read_loop(loop, corner, results[name], BUILD / name / DATA, settled)
    return points


# checks

def loop_margin(point):
    return point.margin - MARGIN_LIMIT


def least_loop_margin(points):
    """Loop point of least phase margin, and its margin over the limit."""
    return worst([(point, loop_margin(point)) for point in points])
