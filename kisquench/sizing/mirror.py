"""Cascode mirror of the VDDH reference."""

from dataclasses import dataclass
from functools import lru_cache

from .ngspice import (ALL_CORNERS, CORNERS, Mos, SizingError, control, header, model_library, run_all, tag,
                      thick_pfet)

# bias reference mirror
MIRROR_CURRENT = 20e-6
MIRROR_LENGTH = 1.0
MIRROR_VDSAT = 0.25
MIRROR_OUTPUTS = (0.5, 0.75, 1.0, 1.25)
MIRROR_NOMINAL_OUTPUT = 1.0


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
