"""Summing output unit steps with the resistor joints unloaded."""

import os
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import mismatch
import waveforms

RESISTOR = "res_high_po"
DECK = Path(__file__).with_name("mismatch.sp")
NETLIST = "cells_joined.spice"
TIME_OUT_S = 900
# The joint keeps one milliohm, so that no node of the netlist is left floating.
JOINED_OHM = 1e-3


def net(node):
    """Net of an extracted node, such as xref_a for xref_a__a_357_5947t0."""
    return node.split("__")[0]


def nodes(fields):
    """Nodes of one extracted device line: a resistor's two ends, or every other terminal."""
    if any(RESISTOR in field for field in fields):
        return fields[1:3]
    terminals = [field for field in fields[1:] if "=" not in field]
    return terminals[:-1]


def joints(lines):
    """Nets that join the ends of exactly two res_high_po units and reach nothing else."""
    uses, ends = Counter(), Counter()
    for line in lines:
        fields = line.split()
        if not fields or fields[0][0] not in "Xx":
            continue
        resistor = any(RESISTOR in field for field in fields)
        for node in nodes(fields):
            uses[net(node)] += 1
            if resistor:
                ends[net(node)] += 1
    return {name for name, count in ends.items() if count == 2 and uses[name] == 2}


def join(text):
    """Return text with the wiring resistance of every joint between two units set to JOINED_OHM, and the count."""
    lines = text.splitlines()
    found = joints(lines)
    if not found:
        raise ValueError("the netlist has no joint between two res_high_po units")
    changed = 0
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 4 and fields[0][0] in "Rr" and net(fields[1]) in found:
            if net(fields[2]) != net(fields[1]):
                raise ValueError(f"wiring resistor {fields[0]} runs from {fields[1]} to another net, {fields[2]}")
            fields[3] = f"{JOINED_OHM:g}"
            lines[index] = " ".join(fields)
            changed += 1
    return "\n".join(lines) + "\n", len(found), changed


def flat(line):
    """A nodeset line with the nodes inside xdut named as in the flat extracted netlist."""
    if not line.startswith(".nodeset"):
        return line
    return re.sub(r"v\(xdut\.([^)]+)\)", lambda found: f"v(xdut.{found.group(1).replace('.', '_')})", line)


def deck(header, body):
    """The mismatch deck on the joined netlist, after the run's own header."""
    lines = body.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise ValueError(f"{DECK.name} has no title line")
    return "\n".join([lines[0], f".include {header}", f".include {NETLIST}", *map(flat, lines[1:])]) + "\n"


def main():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
    if missing:
        sys.exit(f"joined: {', '.join(missing)} not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    try:
        for path in (header, netlist):
            if not path.is_file():
                raise ValueError(f"no file at {path}")

        # unload the joints and write the deck
        text, count, changed = join(netlist.read_text(errors="replace"))
        print(f"joined: {count} joints, {changed} wiring resistors set to {JOINED_OHM:g} ohm")
        (folder / NETLIST).write_text(text)
        (folder / "joined.sp").write_text(deck(header.resolve(), DECK.read_text()))

        # run the deck and measure its steps
        result = subprocess.run(["ngspice", "-b", "joined.sp"], cwd=folder, capture_output=True, text=True,
                                errors="replace", timeout=TIME_OUT_S)
        (folder / "joined.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise ValueError(f"ngspice exited with {result.returncode}, see {folder / 'joined.log'}")
        wave = waveforms.read(folder / "mismatch.data", mismatch.COLUMNS)
        figures = mismatch.measure(wave)
    except (ValueError, OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"joined: {error}")
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")


if __name__ == "__main__":
    main()
