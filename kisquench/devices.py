"""Device cells from Magic's SKY130 generator."""

import functools
import hashlib
import os
import subprocess
import tempfile
from pathlib import Path

import klayout.db as db

from . import tech

CACHE = Path("build/devices")
GENERATOR_OPTIONS = "topc 1 botc 0 viagb 100 viagt 0 viagl 0 viagr 0 full_metal 1"
MOS_KINDS = ("nfet_01v8", "pfet_01v8", "nfet_g5v0d10v5", "pfet_g5v0d10v5", "nfet_05v0_nvt")

# res_high_po has one generator per width; the island draws the tap, so the unit gets no guard ring
RESISTOR_WIDTHS = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}
RESISTOR_OPTIONS = "m 1 nx 1 snake 0 guard 0 full_metal 1"
BIPOLARS = ("pnp_05v5_W3p40L3p40",)
PART_KINDS = ("res_high_po",) + BIPOLARS

# terminals in the order of the SPICE line, as the kit's xschem symbols write it
TERMINALS = {"res_high_po": ("m", "p", "body"), "pnp_05v5_W3p40L3p40": ("c", "b", "e")}
RESISTOR_MARKER = (66, 13)
CONTACT_PAD = 170


class DeviceError(RuntimeError):
    pass


def cell_name(kind, w, l, nf, guard=1):
    """Return a stable cache name for one device size."""
    key = f"{kind} {w:.3f} {l:.3f} {nf} guard {guard} {GENERATOR_OPTIONS}"
    digest = hashlib.sha1(key.encode()).hexdigest()[:8]
    ring = "" if guard else "_bare"
    return f"{kind}_w{w:.2f}_l{l:.2f}_nf{nf}{ring}_{digest}".replace(".", "p")


def part_name(kind, w=None, l=None):
    """Return a stable cache name for one resistor unit or bipolar, or refuse a kind or size with no generator."""
    if kind in BIPOLARS:
        if w is not None or l is not None:
            raise DeviceError(f"{kind} has a fixed layout and takes no W or L")
        key, stem = f"{kind} fixed", kind
    elif kind == "res_high_po":
        if w is None or l is None:
            raise DeviceError(f"{kind} needs W and L")
        if round(w, 2) not in RESISTOR_WIDTHS:
            widths = ", ".join(f"{width:.2f}" for width in RESISTOR_WIDTHS)
            raise DeviceError(f"{kind} comes in W of {widths} um, not {w:g} um")
        key, stem = f"{kind} {w:.3f} {l:.3f} {RESISTOR_OPTIONS}", f"{kind}_w{w:.2f}_l{l:.2f}"
    else:
        raise DeviceError(f"no part generator for {kind}; parts are {', '.join(PART_KINDS)}")
    digest = hashlib.sha1(key.encode()).hexdigest()[:8]
    return f"{stem}_{digest}".replace(".", "p")


def _mos_script(name, kind, w, l, nf, guard, folder):
    return [
        f"set made [magic::gencell_makecell sky130::sky130_fd_pr__{kind} "
        f"w {w:.3f} l {l:.3f} nf {nf} guard {guard} {GENERATOR_OPTIONS}]",
        "load $made",
        f"cellname rename $made {name}",
        f"gds write {folder}/{name}.gds",
    ]


def _part_script(name, kind, w, l, folder):
    # gencell_makecell leaves a fixed layout's cell empty, so place it with gencell in a cell of our own
    if kind in BIPOLARS:
        return [f"load {name}", "box 0 0 0 0", f"magic::gencell sky130::sky130_fd_pr__{kind} Q0",
                f"gds write {folder}/{name}.gds"]
    generator = f"sky130::sky130_fd_pr__{kind}_{RESISTOR_WIDTHS[round(w, 2)]}"
    return [
        f"set made [magic::gencell_makecell {generator} w {w:.3f} l {l:.3f} {RESISTOR_OPTIONS}]",
        "load $made",
        f"cellname rename $made {name}",
        f"gds write {folder}/{name}.gds",
    ]


def _run_magic(missing, cache, kit):
    """Run Magic once over missing, a list of (name, script maker), and move each GDS into the cache."""
    print(f"devices: generating {len(missing)} cell(s) with Magic")
    with tempfile.TemporaryDirectory(dir=cache) as work:
        folder = Path(work).resolve()
        lines = [line for _, make in missing for line in make(folder)] + ["quit -noprompt"]
        script = folder / "generate.tcl"
        script.write_text("\n".join(lines) + "\n")
        result = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc), str(script)],
            cwd=work, capture_output=True, text=True, timeout=300,
            env={**os.environ, "HOME": os.environ.get("HOME", work)})
        for name, _ in missing:
            made = folder / f"{name}.gds"
            if not made.is_file():
                raise DeviceError(f"Magic did not write {name}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
            made.replace(cache / f"{name}.gds")


def _cached(requests, describe, cache, kit):
    """Make each request's cell in the cache unless it is there; return their GDS paths.

    describe(request) gives the cell's name and its Magic script maker.
    """
    kit = kit or tech.kit()
    cache = Path(cache)
    cache.mkdir(parents=True, exist_ok=True)
    paths = {}
    missing = {}
    for request in requests:
        name, make = describe(request)
        path = cache / f"{name}.gds"
        paths[tuple(request)] = path
        if not path.is_file() and name not in missing:
            missing[name] = make
    if missing:
        _run_magic(list(missing.items()), cache, kit)
    return paths


def generate(requests, cache=CACHE, kit=None):
    """Make each (kind, finger width, l, nf[, guard]) in the cache; return their GDS paths.

    With guard 0 the device has no tap ring of its own, and the caller draws one.
    """
    def describe(request):
        kind, w, l, nf, guard = (tuple(request) + (1,))[:5]
        if kind not in MOS_KINDS:
            raise DeviceError(f"no MOS generator for {kind}; MOS kinds are {', '.join(MOS_KINDS)}")
        if w is None or l is None or w <= 0 or l <= 0:
            raise DeviceError(f"{kind} needs a positive W and L, not W={w} L={l}")
        name = cell_name(kind, w, l, nf, guard)
        return name, functools.partial(_mos_script, name, kind, w, l, nf, guard)
    return _cached(requests, describe, cache, kit)


def generate_parts(requests, cache=CACHE, kit=None):
    """Make each (kind, w, l) resistor unit or (kind, None, None) bipolar in the cache; return their GDS paths."""
    def describe(request):
        kind, w, l = request
        name = part_name(kind, w, l)
        return name, functools.partial(_part_script, name, kind, w, l)
    return _cached(requests, describe, cache, kit)


def _read_top(layout, path):
    """Read the GDS at path into layout and return its new top cell."""
    before = {cell.cell_index() for cell in layout.each_cell()}
    layout.read(str(path))
    made = [cell for cell in layout.each_cell() if cell.cell_index() not in before]
    tops = [cell for cell in made if cell.name == Path(path).stem] or made
    if not tops:
        raise DeviceError(f"{path} holds no new cell")
    return tops[0]


def _region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


class DeviceCell:
    """One generated device and the places where its terminals can be reached."""

    def __init__(self, layout, path):
        self.cell = _read_top(layout, path)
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
        return _region(self.layout, self.cell, layer)

    def layers(self):
        """Return the (layer, datatype) pairs that the cell draws."""
        found = set()
        for index in self.layout.layer_indexes():
            if not self.cell.bbox_per_layer(index).empty():
                info = self.layout.get_info(index)
                found.add((info.layer, info.datatype))
        return found


class PartCell:
    """One generated resistor unit or bipolar and the pads of its terminals.

    terminals maps each terminal to its pad and the pad's level (0 local interconnect, 1 first metal).
    A resistor unit's body is the substrate under it and has no pad.
    """

    def __init__(self, layout, path, kind):
        self.cell = _read_top(layout, path)
        self.layout = layout
        self.kind = kind
        self.path = path
        self.bbox = self.cell.bbox()
        if kind == "res_high_po":
            self.terminals = self._resistor_pads()
        elif kind in BIPOLARS:
            self.terminals = self._bipolar_pads()
        else:
            raise DeviceError(f"{path}: no part kind {kind}")

    # the two first-metal end pads, one above the other across the resistor body
    def _resistor_pads(self):
        pads = sorted((polygon.bbox() for polygon in _region(self.layout, self.cell, tech.MET1).each()),
                      key=lambda box: box.bottom)
        body = _region(self.layout, self.cell, RESISTOR_MARKER)
        if len(pads) != 2 or body.is_empty():
            raise DeviceError(f"{self.path}: {len(pads)} first-metal pads and "
                              f"{'no' if body.is_empty() else 'a'} resistor body, not two pads across one body")
        bottom, top = pads
        if not bottom.top < body.bbox().center().y < top.bottom:
            raise DeviceError(f"{self.path}: the end pads do not lie either side of the resistor body")
        return {"m": (bottom, 1), "p": (top, 1)}

    # the emitter's first metal, and the left sides of the base's n+ ring and the collector's p+ ring
    def _bipolar_pads(self):
        metal = list(_region(self.layout, self.cell, tech.MET1).each())
        if len(metal) != 1:
            raise DeviceError(f"{self.path}: {len(metal)} first-metal shapes, not one emitter")
        tap = _region(self.layout, self.cell, tech.TAP)
        well = _region(self.layout, self.cell, tech.NWELL)
        local = _region(self.layout, self.cell, tech.LI)
        pads = {}
        for name, ring in (("b", tap & well), ("c", tap - well)):
            polygons = list(ring.merged().each())
            if len(polygons) != 1 or polygons[0].holes() != 1:
                raise DeviceError(f"{self.path}: the {'base' if name == 'b' else 'collector'} tap is not one ring")
            outer = polygons[0].bbox()
            hole = db.Polygon(list(polygons[0].each_point_hole(0))).bbox()
            side = (db.Region(db.Box(outer.left, hole.bottom, hole.left, hole.top)) & local).bbox()
            if side.empty() or side.width() < CONTACT_PAD or side.height() < hole.height() // 2:
                raise DeviceError(f"{self.path}: no local interconnect along the {name} ring")
            pads[name] = (side, 0)
        pads["e"] = (metal[0].bbox(), 1)
        return pads
