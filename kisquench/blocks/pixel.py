"""Pixel layout."""

from .. import netlist
from ..placer import Floorplan
from ..primitives import main

# gate groups by function, each a row of nMOS under a row of their pMOS, bottom first
ENABLE_GATES = (["XPE3", "XPE4", "XPD5", "XI3", "XI6", "XI7", "XI4"], ["XPE2"], ["XPE1", "XPD4"])
HOLD_GATES = (["XX1", "XR1", "XR2", "XR3", "XR4", "XL1", "XL2", "XL3", "XL4", "XC1", "XC2", "XC3", "XC4"],
              ["XHE", "XHQ", "XHD", "XHCAP"], ["XHP"])
QUENCH_GATES = (["XI1", "XI5", "XT1", "XT2", "XT3", "XS1", "XS2", "XH3", "XH4", "XH1", "XH2"], [], [])
DRIVE_GATES = (["XA1", "XA2", "XG1", "XG2", "XG3", "XG4", "XQ1", "XQ2", "XQ3", "XQ4", "XM1", "XM2", "XM3",
                "XT", "XY1", "XI2"], ["XHS", "XTCAP", "XLS_XM2"], ["XLS_XM1"])
OUTPUT_GATES = (["XB1", "XB2", "XB3", "XK1", "XK2", "XK3", "XK4", "XP1", "XP2", "XP3", "XP4"], [], [])

# The cathode's switches face each other across the channel over the MG ring: MG, the sense sink
# and the down shift at the right of the lower ring, under the keeper's drain, MR and the sense
# gate at the left of the upper ring. The shifter's output pull-down shares the lower ring, and
# the long devices take rows of their own.
THICK_ROWS = [
    [["XOPD", "XLS_XM3", "XLS_XM4", "XDRN", "XRN", "XD2N", "XPD3", "XTL", "XMG", "XSN", "XD1N"]],
    [["XKEEP", "XMR", "XSP", "XRP", "XDRP", "XLS_XM5", "XLS_XM6", "XPD1"], ["XD1P", "XD2P"]],
    [["XPD2", "XPD2B"]],
    [["XHF1", "XHF2"]],
    [["XOPU"]],
]


def gate_rows(subckt, group):
    """Return an nMOS strip row under a pMOS strip row of a group's gates, in the same order."""
    stems, extra_n, extra_p = group
    names = {d.name for d in subckt.devices}
    lower = [f"{stem}N" for stem in stems if f"{stem}N" in names] + list(extra_n)
    upper = [f"{stem}P" for stem in stems if f"{stem}P" in names] + list(extra_p)
    return [[lower], [upper]]


def floorplan(subckt):
    """Return the pixel's rows, bottom first, and the pairs of rows to align."""
    rows, aligned = [], []

    def add_gates(group):
        aligned.append((len(rows), len(rows) + 1))
        rows.extend(gate_rows(subckt, group))

    for group in (ENABLE_GATES, HOLD_GATES, QUENCH_GATES, DRIVE_GATES):
        add_gates(group)
    rows.extend(THICK_ROWS)
    add_gates(OUTPUT_GATES)
    return rows, aligned


def build(schematic, gds):
    """Lay out the flattened pixel of schematic into gds."""
    subckt = netlist.read(schematic, "pixel", flat=True)
    rows, aligned = floorplan(subckt)
    plan = Floorplan(subckt, rows, labels=["MG_GATE", "MR_GATE"], aligned=aligned)
    plan.build(gds)
    print(f"pixel: {plan.area_um2:.1f} um2")
    return plan


if __name__ == "__main__":
    main(build, "pixel")
