"""Device cells from Magic's SKY130 generator."""

import hashlib
import os
import subprocess
import tempfile
from pathlib import Path

import klayout.db as db

from . import tech

CACHE = Path("build/devices")
GENERATOR_OPTIONS = "topc 1 botc 0 viagb 100 viagt 0 viagl 0 viagr 0 full_metal 1"


class DeviceError(RuntimeError):
    pass


def cell_name(kind, w, l, nf, guard=1):
    """Return a stable cache name for one device size."""
    key = f"{kind} {w:.3f} {l:.3f} {nf} guard {guard} {GENERATOR_OPTIONS}"
    digest = hashlib.sha1(key.encode()).hexdigest()[:8]
    ring = "" if guard else "_bare"
    return f"{kind}_w{w:.2f}_l{l:.2f}_nf{nf}{ring}_{digest}".replace(".", "p")


def _magic_script(requests, folder):
    lines = []
    for name, kind, w, l, nf, guard in requests:
        lines += [
            f"set made [magic::gencell_makecell sky130::sky130_fd_pr__{kind} "
            f"w {w:.3f} l {l:.3f} nf {nf} guard {guard} {GENERATOR_OPTIONS}]",
            "load $made",
            f"cellname rename $made {name}",
            f"gds write {folder}/{name}.gds",
        ]
    lines.append("quit -noprompt")
    return "\n".join(lines) + "\n"


def generate(requests, cache=CACHE, kit=None):
    """Make each (kind, finger width, l, nf[, guard]) in the cache; return their GDS paths.

    With guard 0 the device has no tap ring of its own, and the caller draws one.
    """
    kit = kit or tech.kit()
    cache = Path(cache)
    cache.mkdir(parents=True, exist_ok=True)
    paths = {}
    missing = []
    for request in requests:
        kind, w, l, nf, guard = (tuple(request) + (1,))[:5]
        name = cell_name(kind, w, l, nf, guard)
        path = cache / f"{name}.gds"
        paths[tuple(request)] = path
        if not path.is_file() and name not in [m[0] for m in missing]:
            missing.append((name, kind, w, l, nf, guard))
    if not missing:
        return paths

    print(f"devices: generating {len(missing)} cell(s) with Magic")
    with tempfile.TemporaryDirectory(dir=cache) as work:
        script = Path(work) / "generate.tcl"
        script.write_text(_magic_script(missing, Path(work).resolve()))
        result = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc), str(script.resolve())],
            cwd=work, capture_output=True, text=True, timeout=300,
            env={**os.environ, "HOME": os.environ.get("HOME", work)})
        for name, *_ in missing:
            made = Path(work) / f"{name}.gds"
            if not made.is_file():
                raise DeviceError(f"Magic did not write {name}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
            made.replace(cache / f"{name}.gds")
    return paths


class DeviceCell:
    """One generated device and the places where its terminals can be reached."""

    def __init__(self, layout, path):
        before = {cell.cell_index() for cell in layout.each_cell()}
        layout.read(str(path))
        made = [cell for cell in layout.each_cell() if cell.cell_index() not in before]
        tops = [cell for cell in made if cell.name == Path(path).stem] or made
        if not tops:
            raise DeviceError(f"{path} holds no new cell")
        self.cell = tops[0]
        self.layout = layout

        diff = self._region(tech.DIFF)
        if diff.is_empty():
            raise DeviceError(f"{path}: no diffusion")
        self.diff = diff.bbox()
        self.bbox = self.cell.bbox()
        tap = self._region(tech.TAP)
        self.ring = None if tap.is_empty() else tap.bbox()

        # sort first metal into strips, gate pads and the body bar on the ring
        self.strips, self.gate_pads, self.body_bars = [], [], []
        for box in self._region(tech.MET1).each():
            box = box.bbox()
            if self.ring and box.bottom <= self.ring.bottom + 100:
                self.body_bars.append(box)
            elif box.bottom >= self.diff.top or box.top <= self.diff.bottom:
                self.gate_pads.append(box)
            elif box.height() >= self.diff.height() - 10:
                self.strips.append(box)
            else:
                raise DeviceError(f"{path}: unexpected first-metal shape {box}")
        self.strips.sort(key=lambda box: box.left)
        self.gate_pads.sort(key=lambda box: box.left)
        bars = 1 if self.ring else 0
        if len(self.strips) < 2 or not self.gate_pads or len(self.body_bars) != bars:
            raise DeviceError(f"{path}: strips {len(self.strips)}, gate pads {len(self.gate_pads)}, "
                              f"body bars {len(self.body_bars)}")
        self.body_bar = self.body_bars[0] if self.body_bars else None

    @property
    def top_pads(self):
        return [box for box in self.gate_pads if box.bottom >= self.diff.top]

    @property
    def bottom_pads(self):
        return [box for box in self.gate_pads if box.top <= self.diff.bottom]

    def _region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).merged()

    def layers(self):
        """Return the (layer, datatype) pairs that the cell draws."""
        found = set()
        for index in self.layout.layer_indexes():
            if not self.cell.bbox_per_layer(index).empty():
                info = self.layout.get_info(index)
                found.add((info.layer, info.datatype))
        return found
