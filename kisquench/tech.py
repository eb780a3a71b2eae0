"""SKY130 layers and drawing rules."""

import os
from pathlib import Path

KITS = ("sky130A",)


class KitError(RuntimeError):
    pass


class UnknownKitError(KitError):
    pass


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


class Kit:
    """Paths of one process kit under PDK_ROOT."""

    def __init__(self, name="sky130A"):
        if name not in KITS:
            raise UnknownKitError(f"unknown kit '{name}': kisquench supports {', '.join(KITS)}")
        self.name = name
        self.root = pdk_root() / name
        if not self.root.is_dir():
            raise KitError(f"kit '{name}' is not installed under {pdk_root()}")

    @property
    def magicrc(self):
        return self.root / "libs.tech" / "magic" / f"{self.name}.magicrc"

    @property
    def model_lib(self):
        return self.root / "libs.tech" / "combined" / "sky130.lib.spice"

    @property
    def xschemrc(self):
        return self.root / "libs.tech" / "xschem" / "xschemrc"


def kit_name():
    return os.environ.get("PDK", "sky130A")


def kit(name=None):
    return Kit(name or kit_name())


# GDS layer and datatype pairs
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
NSDM = (93, 44)
PSDM = (94, 20)
HVI = (75, 20)
HVNTM = (125, 20)

# label and pin purposes of each routing layer
LABEL = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}
PIN = {LI: (67, 16), MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}

# metal stack from the bottom as (layer, width, spacing) in um
METALS = [(LI, 0.17, 0.17), (MET1, 0.14, 0.14), (MET2, 0.14, 0.14), (MET3, 0.30, 0.30), (MET4, 0.30, 0.30)]

# cut between metal i and i+1 as (layer, size, spacing, lower enclosure, upper enclosure)
CUTS = [
    (MCON, 0.17, 0.19, 0.00, 0.06),
    (VIA1, 0.15, 0.17, 0.085, 0.085),
    (VIA2, 0.20, 0.20, 0.085, 0.065),
    (VIA3, 0.20, 0.20, 0.09, 0.065),
]

# tap strips and wells this library draws itself, in um
TAP_WIDTH = 0.41
CONTACT = 0.17
CONTACT_PITCH = 0.36
CONTACT_MARGIN = 0.12
IMPLANT_ENCLOSURE = 0.125
WELL_SPACING = 2.50
