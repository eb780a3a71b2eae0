"""Tests of the joined bench's netlist edit."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
import joined

RESISTORS = [
    "X1 net_a__a_1_2t0 a sub sky130_fd_pr__res_high_po_0p69 l=3.1",
    "X2 b net_a__a_3_4t1 sub sky130_fd_pr__res_high_po_0p69 l=3.1",
    "X3 c b sub sky130_fd_pr__res_high_po_0p69 l=3.1",
]
MOS = "X4 b g s s sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=0.15"
WIRING = [
    "Rw0 net_a__a_1_2t0 net_a__a_3_4t1 23.1",
    "Rw1 b__x0 b 40.0",
    "Rw2 a__x1 a 5.0",
]


def _netlist(lines):
    return "\n".join([".subckt chain a c g s sub", *lines, ".ends"]) + "\n"


@pytest.mark.parametrize("order", ["resistors first", "MOS first"])
def test_only_a_joint_between_two_units_is_unloaded(order):
    devices = RESISTORS + [MOS] if order == "resistors first" else [MOS] + RESISTORS
    text, count, changed = joined.join(_netlist(devices + WIRING))
    print(f"joined: {order}: {count} joint, {changed} resistor changed")
    values = {line.split()[0]: line.split()[3] for line in text.splitlines() if line.startswith("Rw")}
    # net_a joins X1 and X2 only; b also reaches X4's drain, and a is a string end
    assert (count, changed) == (1, 1)
    assert values == {"Rw0": "0.001", "Rw1": "40.0", "Rw2": "5.0"}


def test_netlist_without_joints_fails():
    print("joined: a netlist with one unit only")
    with pytest.raises(ValueError, match="no joint"):
        joined.join(_netlist([RESISTORS[0], "Rw0 a__x1 a 5.0"]))


def test_wiring_resistor_across_two_nets_fails():
    print("joined: a wiring resistor that leaves the joint's net")
    with pytest.raises(ValueError, match="another net"):
        joined.join(_netlist(RESISTORS + ["Rw0 net_a__a_1_2t0 b 23.1"]))


def test_nodesets_take_the_flat_names():
    body = "* title\n.nodeset v(xdut.xref.a)=0.7 v(xdut.vbp)=0.6\n.tran 10n 5u\n"
    text = joined.deck(Path("/tmp/header.spice"), body)
    print(f"joined: deck\n{text}")
    assert text.splitlines()[:3] == ["* title", ".include /tmp/header.spice", ".include cells_joined.spice"]
    assert ".nodeset v(xdut.xref_a)=0.7 v(xdut.vbp)=0.6" in text
    with pytest.raises(ValueError, match="title"):
        joined.deck(Path("/tmp/header.spice"), ".tran 10n 5u\n")


def test_missing_environment_or_netlist_fails(tmp_path):
    script = BENCHES / "joined.py"
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(script)], capture_output=True, text=True, env=environment)
    print(f"joined: without SIGNOFF_DIR: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode != 0 and "not set" in result.stderr
    environment.update(SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"))
    (tmp_path / "header.spice").write_text("* header\n")
    result = subprocess.run([sys.executable, str(script)], capture_output=True, text=True, env=environment)
    print(f"joined: without a netlist: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode != 0 and "no file" in result.stderr
    assert "unit_min_ua" not in result.stdout
