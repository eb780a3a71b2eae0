"""Pixel layout."""

from .. import netlist
from ..placer import Floorplan
from ..primitives import main

# logic gates in signal order, each nMOS under its pMOS partner: the shifter's input inverter, reset
# request, MG driver, dead latch, PULSE, reset latch, reset timer and the hold switch
GATES = [("XLS_XM2", "XLS_XM1"), ("XMO1N", "XMO1P"), ("XMO2N", "XMO2P"), ("XMO3N", "XMO3P"),
         ("XMMGDN", "XMMGDP"), ("XMG1N", "XMG1P"), ("XMG2N", "XMG2P"), ("XMG3N", "XMG3P"), ("XMG4N", "XMG4P"),
         ("XMA1N", "XMA1P"), ("XMA2N", "XMA2P"), ("XMA3N", "XMA3P"), ("XMA4N", "XMA4P"), ("XMPON", "XMPOP"),
         ("XMB1N", "XMB1P"), ("XMB2N", "XMB2P"), ("XMB3N", "XMB3P"), ("XMQ1N", "XMQ1P"), ("XMQ2N", "XMQ2P"),
         ("XMR3N", "XMR3P"), ("XMR2N", "XMR2P"), ("XMR1N", "XMR1P"), ("XMENN", "XMENP"),
         ("XMXN", "XMXP"), ("XMTN", "XMTS"), ("XMHS", "XMHP")]
LOGIC_N = [[n for n, _ in GATES] + ["XMTCAP"]]
LOGIC_P = [[p for _, p in GATES]]

# The cathode's switches face each other across the channel between the two thick rows, and the
# hold capacitor with its VQ branch sits beside the p+ ring, above the hold switch.
THICK_N = [["XLS_XM3", "XLS_XM4", "XMOPD", "XMDRN", "XMG", "XMSN", "XMCHN", "XMD2N", "XMRN", "XMHF"],
           ["XMHD", "XMHQ", "XMHCAP"]]
THICK_P = [["XMOPU", "XLS_XM5", "XLS_XM6", "XMDRP", "XMRP", "XMSP", "XMR", "XMKEEP"],
           ["XMD2P", "XMCHP", "XMTF", "XMTL"]]
ROWS = [LOGIC_N, LOGIC_P, THICK_N, THICK_P]


def build(schematic, gds):
    """Lay out the flattened pixel of schematic into gds."""
    subckt = netlist.read(schematic, "pixel", flat=True)
    plan = Floorplan(subckt, ROWS, labels=["MG_GATE", "MR_GATE"], aligned=[(0, 1)])
    plan.build(gds)
    print(f"pixel: {plan.area_um2:.1f} um2")
    return plan


if __name__ == "__main__":
    main(build, "pixel")
