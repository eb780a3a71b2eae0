"""Layout primitives."""

import sys

from .. import netlist, placer


def main(build, name):
    """Run a cell builder from the command line, ending a netlist or placement error in one line."""
    if len(sys.argv) != 3:
        sys.exit(f"usage: python -m kisquench.primitives.{name} NETLIST GDS")
    try:
        build(sys.argv[1], sys.argv[2])
    except (netlist.NetlistError, placer.PlaceError) as error:
        sys.exit(f"{name}: {error}")
