"""Summing output layout."""

from .. import netlist, tiling
from ..placer import Floorplan
from ..primitives import main

UNITS = range(8)
SOURCES = [f"XU{k}_XMSRC" for k in UNITS]
FLANKS = ("XU0_XMSP", "XU0_XMSN")
LEFT, RIGHT = tiling.dummy_names(FLANKS)
DUMMIES = LEFT + RIGHT

# The unit sources and the VBP diode take their sources straight to the VDD track, and VDD is fed at
# the middle of its track. Tied to the tap strip instead, the units' 0.8 mA ran along the strip to its
# one pin, and the far units lost up to 9 mV of source-gate voltage against the diode. The dummies
# are strapped too, so that their slots are drawn exactly as the units' are.
STRAPPED = ["XMDP", *SOURCES, *DUMMIES]
WIDTHS = {"VDD": 8.0, "OUTP": 3.0, "OUTN": 3.0, "VBP": 1.0, "VSS": 2.0, "VDDH": 1.0}


def unit_rows():
    """Driver strips and the source row of the eight unit cells, each source between its switches."""
    driver_n = [f"XU{k}_{name}" for k in UNITS for name in ("XMA1N", "XMA2N", "XMTGN", "XMB1N")]
    driver_p = [f"XU{k}_{name}" for k in UNITS for name in ("XMA1P", "XMA2P", "XMTGP", "XMB1P")]
    sources = ["XMRS", "XMDP", *LEFT]
    sources += [f"XU{k}_{name}" for k in UNITS for name in ("XMSP", "XMSRC", "XMSN")]
    return [[driver_n], [driver_p], [sources + RIGHT]]


def reference_rows(subckt):
    """Thick islands of the reference, then its resistor strings in chain order and its bipolars."""
    ref = lambda *names: [f"XREF_{name}" for name in names]
    parts = {part.name for part in subckt.parts}
    chain = lambda string: [name for k in range(len(parts))
                            if (name := f"XREF_{string}_{k}") in parts]
    thick_n = [ref("XMSK", "XMTW", "XMCL1", "XMCL2"), ref("XMCAS"), ref("XMD", "XMLA", "XMLB", "XMK", "XMS2")]
    bank = ref("XMP0", "XMC0", "XMPA", "XMCA", "XMPB", "XMCB")
    bank += [f"XREF_XM{kind}O{k}" for k in range(5) for kind in "PC"]
    thick_p = [bank + ref("XMT", "XMS1", "XMCT"), ref("XMIA", "XMIB", "XMS3", "XMCV", "XMCY", "XMCC")]
    resistors = chain("XR1A") + chain("XR1B") + chain("XR2") + chain("XRC")
    bipolars = ref("XQ1") + [f"XREF_XQ2{letter}" for letter in "abcdefgh"]
    return [thick_n, thick_p, [resistors, bipolars]]


def build(schematic, gds):
    """Lay out the flattened summing output of schematic into gds."""
    subckt = netlist.read(schematic, "summing", flat=True)
    subckt, _ = tiling.with_dummies(subckt, SOURCES, "VDD", flanks=FLANKS)
    plan = Floorplan(subckt, unit_rows() + reference_rows(subckt), aligned=[(0, 1)], labels=["VBP"],
                     widths=WIDTHS, centred=["VDD"], strapped=STRAPPED)
    plan.build(gds)

    # check that the unit sources and their dummies sit at one pitch
    placed = {item.device.name: item for item in plan.placed}
    pitch = tiling.check([placed[name] for name in ["XDUMMYL", *SOURCES, "XDUMMYR"]], len(SOURCES))
    print(f"summing: {plan.area_um2:.1f} um2, unit pitch {pitch / 1000:.3f} um")
    return plan


if __name__ == "__main__":
    main(build, "summing")
