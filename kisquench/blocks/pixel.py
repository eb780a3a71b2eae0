"""Pixel layout."""

from .. import netlist
from ..placer import Floorplan
from ..primitives import main

# logic gates in signal order, each nMOS under its pMOS partner: hold, reset latch, timer, dead latch,
# MG driver, reset request and the shifter's input inverter
LOGIC_N = ["XMHCAP", "XMHQ", "XMHD", "XMHS", "XMR1N", "XMR2N", "XMR3N", "XMQ1N", "XMQ2N", "XMENN",
           "XMTCAP", "XMTN", "XMXN", "XMB3N", "XMB2N", "XMB1N", "XMPON", "XMA4N", "XMA3N", "XMA2N", "XMA1N",
           "XMG4N", "XMG3N", "XMG2N", "XMG1N", "XMMGDN", "XMO1N", "XMO2N", "XMO3N", "XLS_XM2"]
LOGIC_P = ["XMHP", "XMR1P", "XMR2P", "XMR3P", "XMQ1P", "XMQ2P", "XMENP",
           "XMTS", "XMXP", "XMB3P", "XMB2P", "XMB1P", "XMPOP", "XMA4P", "XMA3P", "XMA2P", "XMA1P",
           "XMG4P", "XMG3P", "XMG2P", "XMG1P", "XMMGDP", "XMO1P", "XMO2P", "XMO3P", "XLS_XM1"]

# The cathode's switches face each other across the channel between the two thick rows.
THICK_N_ROW = [["XMHF", "XMRN", "XMD2N", "XMCHN", "XMSN", "XMG", "XMDRN", "XLS_XM3", "XLS_XM4", "XMOPD"]]
THICK_P_ROW = [["XMTL", "XMTF", "XMD2P", "XMCHP"],
               ["XMKEEP", "XMRP", "XMSP", "XMR", "XMDRP", "XLS_XM5", "XLS_XM6", "XMOPU"]]


def floorplan():
    """Return the pixel's rows, bottom first, and the pairs of rows to align."""
    return [[LOGIC_N], [LOGIC_P], THICK_N_ROW, THICK_P_ROW], [(0, 1)]


def build(schematic, gds):
    """Lay out the flattened pixel of schematic into gds."""
    subckt = netlist.read(schematic, "pixel", flat=True)
    rows, aligned = floorplan()
    plan = Floorplan(subckt, rows, labels=["MG_GATE", "MR_GATE"], aligned=aligned)
    plan.build(gds)
    print(f"pixel: {plan.area_um2:.1f} um2")
    return plan


if __name__ == "__main__":
    main(build, "pixel")
