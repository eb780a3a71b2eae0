"""Pixel floorplan."""

from .. import netlist
from ..placer import Floorplan
from ..primitives import main

# thick devices by island, bottom row first
# The cathode's switches face each other across the first channel: MG in the lower ring, and MR,
# the sense gate and the keeper's drain at the left of the upper ring, past the long XPD2 below.
THICK_ROWS = [
    [["XPD2"], ["XMG", "XSN", "XD1N", "XRN", "XD2N", "XPD3", "XTL", "XDRN", "XLS_XM3", "XLS_XM4"]],
    [["XKEEP", "XMR", "XSP", "XRP", "XPD1", "XDRP", "XLS_XM5", "XLS_XM6"], ["XD1P", "XD2P"]],
    [["XHF1", "XHF2"]],
    [["XOPD"]],
]
ROW_WIDTH = 40.0


def thin_rows(subckt, placed, width=ROW_WIDTH):
    """Return rows of thin nMOS strips under thin pMOS strips, each gate's pair in one column."""
    rest = [d for d in subckt.devices if d.name not in placed and not d.is_thick]
    nmos = [d for d in rest if not d.is_pmos]
    pmos = [d for d in rest if d.is_pmos]

    # pair nMOS and pMOS of one gate by the stem of their names
    pairs = []
    for n in nmos:
        stem = n.name[:-1] if n.name.endswith("N") else None
        p = next((p for p in pmos if stem and p.name == stem + "P"), None)
        if p is not None:
            pmos.remove(p)
        pairs.append((n, p))
    pairs += [(None, p) for p in pmos]

    # fill rows to about width, counting 1.4 um a device
    rows = []
    chunk = max(1, int(width / 1.4))
    for start in range(0, len(pairs), chunk):
        group = pairs[start:start + chunk]
        lower = [n.name for n, _ in group if n]
        upper = [p.name for _, p in group if p]
        rows += [[lower]] if lower else []
        rows += [[upper]] if upper else []
    return rows


def floorplan(subckt):
    placed = {name for row in THICK_ROWS for island in row for name in island}
    return THICK_ROWS + thin_rows(subckt, placed)


def build(schematic, gds):
    """Place the flattened pixel of schematic into gds."""
    subckt = netlist.read(schematic, "pixel", flat=True)
    plan = Floorplan(subckt, floorplan(subckt), labels=["MG_GATE", "MR_GATE"])
    plan.build(gds)
    print(f"pixel: {plan.area_um2:.1f} um2")
    return plan


if __name__ == "__main__":
    main(build, "pixel")
