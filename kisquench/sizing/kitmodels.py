"""Kit model sections."""

import re

from .ngspice import SizingError

PREFIX = "sky130_fd_pr__"
RESISTORS = ("nom", "low", "high")
RESISTOR_MODELS = "continuous/models_resistors.spice"

# the combined library's files of each resistor corner, as in its ll and hh sections
RESISTOR_FILES = {
    "nom": ("parameters_res_nom", "res_typical__cap_typical"),
    "low": ("parameters_res_low", "res_low__cap_low"),
    "high": ("parameters_res_high", "res_high__cap_high"),
}


def model_lines(library, section, resistor="nom"):
    """The kit's .lib section as single includes, with a resistor corner swapped in."""
    try:
        text = library.read_text()
    except OSError as error:
        raise SizingError(f"cannot read the model library {library}: {error}") from None
    match = re.search(rf"^\.lib\s+{section}\s*$(.*?)^\.endl\s+{section}\s*$", text, re.M | re.S | re.I)
    if not match:
        raise SizingError(f"the model library {library} has no section {section}")
    if resistor not in RESISTOR_FILES:
        raise SizingError(f"unknown resistor corner {resistor!r}, known are {', '.join(RESISTOR_FILES)}")
    params, rescap = RESISTOR_FILES[resistor]
    swaps = {"continuous/parameters_res_nom.spice": f"continuous/{params}.spice",
             "rescap/res_typical__cap_typical.spice": f"rescap/{rescap}.spice",
             "rescap/res_typical__cap_typical__lin.spice": f"rescap/{rescap}__lin.spice"}

    lines = []
    included = set()
    for raw in match.group(1).splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        include = re.fullmatch(r"\.include\s+\"?([^\"\s]+)\"?", line, re.I)
        if not include:
            lines.append(line)
            continue
        name = include.group(1)
        included.add(name)
        name = swaps.get(name, name)
        path = library.parent / name
        if not path.is_file():
            raise SizingError(f"model file {path} of section {section} is missing")
        lines.append(f'.include "{path}"')
    missing = sorted((set(swaps) | {RESISTOR_MODELS}) - included)
    if missing:
        raise SizingError(f"section {section} of {library} does not include {', '.join(missing)}")
    return lines
