"""Layout library tests."""

import ast
import subprocess
import sys
from pathlib import Path

import pytest

from kisquench import devices, netlist, placer, tech

ROOT = Path(__file__).resolve().parent.parent
PACKAGE = ROOT / "kisquench"
CASES = Path(__file__).parent / "cases"
LOWEST = ("tech", "netlist", "devices", "route", "guard_ring", "tiling", "rings")
CELLS = {"current_switch": "current_switch", "level_shifter": "level_shifter", "mirror": "cascode_mirror",
         "ring_island": "ring_island", "tiler_demo": "tiler_demo", "nvt_island": "nvt_island",
         "res_string": "res_string", "pnp_pair": "pnp_pair"}


def test_netlist_sizes():
    print("library: reading the pair case")
    pair = netlist.read(CASES / "pair.spice")
    assert pair.ports == ["OUTP", "OUTN", "INP", "INN", "COM", "VDD"]
    first, second, third = pair.devices
    assert (first.kind, first.w, first.l, first.nf, first.finger_w) == ("pfet_01v8", 16.0, 0.15, 4, 4.0)
    assert (second.drain, second.gate, second.source, second.body) == ("OUTN", "INN", "COM", "VDD")
    assert (second.w, second.nf) == (12.0, 2)
    assert third.is_thick and third.is_pmos and third.w == 4.5


@pytest.mark.parametrize("line, message", [
    ("XM9 A B C D sky130_fd_pr__pfet_01v8 L=0.15 W=1o nf=1", "cannot read number"),
    ("XM9 A B C sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1", "four nets"),
    ("XM9 A B C D sky130_fd_pr__pfet_01v8 L=0.15 nf=1", "no W"),
    ("R1 A B 1k", "unexpected element"),
])
def test_netlist_garbled_line(line, message):
    print(f"library: garbled line {line!r}")
    text = (CASES / "pair.spice").read_text().replace(".ends", line + "\n.ends")
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.parse(text, "pair")


def test_netlist_missing_subcircuit(tmp_path):
    with pytest.raises(netlist.NetlistError, match="not found"):
        netlist.read(tmp_path / "absent.spice")
    with pytest.raises(netlist.NetlistError, match="no subcircuit"):
        netlist.read(CASES / "pair.spice", "other")


def test_unknown_kit():
    print("library: kit nokit")
    with pytest.raises(tech.KitError, match="unknown kit 'nokit'"):
        tech.Kit("nokit")


def test_kit_not_installed(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(tech.KitError, match="not installed"):
        tech.Kit("sky130A")


def test_device_cache(tmp_path, monkeypatch):
    request = ("pfet_01v8", 1.0, 0.15, 1)
    print("library: generating one device")
    first = devices.generate([request], cache=tmp_path)[request]
    assert first.is_file()
    stamp = first.stat().st_mtime_ns

    # fail any second call of Magic
    def no_magic(*args, **kwargs):
        raise AssertionError("Magic was called for a cached device")
    monkeypatch.setattr(subprocess, "run", no_magic)
    print("library: asking for it again")
    second = devices.generate([request], cache=tmp_path)[request]
    assert second == first and second.stat().st_mtime_ns == stamp


def test_short_finger_refused():
    text = (CASES / "pair.spice").read_text().replace("W=4.5 nf=1", "W=1.2 nf=2")
    subckt = netlist.parse(text, "pair")
    with pytest.raises(placer.PlaceError, match="too short"):
        placer.Floorplan(subckt, [[[d.name] for d in subckt.devices]])


# layering of the package

def _module(path):
    parts = path.relative_to(ROOT).with_suffix("").parts
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def _imports(path, known):
    """Return the modules of the package that the file at path imports anywhere in its body."""
    name = _module(path)
    package = name if path.stem == "__init__" else name.rpartition(".")[0]
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            found.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom):
            base = node.module or ""
            if node.level:
                parents = package.split(".")[:len(package.split(".")) - node.level + 1]
                base = ".".join(parents + ([node.module] if node.module else []))
            found.add(base)
            found.update(f"{base}.{alias.name}" for alias in node.names)
    return {module for module in found & known if module != name}


@pytest.fixture(scope="module")
def imports():
    paths = sorted(PACKAGE.rglob("*.py"))
    known = {_module(path) for path in paths}
    return {_module(path): _imports(path, known) for path in paths}


def test_lowest_floor_imports_only_the_lowest_floor(imports):
    lowest = {f"kisquench.{name}" for name in LOWEST}
    missing = lowest - set(imports)
    assert not missing, f"no such modules {sorted(missing)}"
    for module in sorted(lowest):
        above = imports[module] - lowest - {"kisquench"}
        print(f"library: {module} imports {sorted(imports[module]) or 'nothing of the package'}")
        assert not above, f"{module} imports {sorted(above)} from above the lowest floor"


@pytest.mark.parametrize("module", ["kisquench.placer", "kisquench.islands", "kisquench.part_islands",
                                    "kisquench.tracks"])
def test_placer_imports_no_cell(imports, module):
    print(f"library: {module} imports {sorted(imports[module])}")
    cells = [name for name in imports[module] if name.startswith(("kisquench.primitives", "kisquench.blocks"))]
    assert not cells, f"{module} imports {cells}"


@pytest.mark.parametrize("builder, cell", CELLS.items())
def test_builder_loads_each_module_once(builder, cell, tmp_path):
    schematic = ROOT / "build" / "netlist" / f"{cell}.spice"
    print(f"library: python -X importtime -m kisquench.primitives.{builder} on {cell}")
    result = subprocess.run([sys.executable, "-X", "importtime", "-m", f"kisquench.primitives.{builder}",
                             str(schematic), str(tmp_path / "out.gds")],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, f"exit {result.returncode}:\n{result.stdout}{result.stderr[-2000:]}"
    loaded = [line.split("|")[-1].strip() for line in result.stderr.splitlines() if line.startswith("import time:")]
    ours = [module for module in loaded if module.startswith("kisquench")]
    print(f"library: loaded {', '.join(ours)}")
    assert "kisquench.placer" in ours
    assert f"kisquench.primitives.{builder}" not in ours, "the builder ran once as __main__ and again as a module"
