"""Kit model sections and the resistor TC patch."""

import re

from .ngspice import BUILD, SizingError

PATCHED = BUILD / "models" / "models_resistors_tc.spice"
PREFIX = "sky130_fd_pr__"
RESISTORS = ("nom", "low", "high")

# the combined library's files of each resistor corner, as in its ll and hh sections
RESISTOR_FILES = {
    "nom": ("parameters_res_nom", "res_typical__cap_typical"),
    "low": ("parameters_res_low", "res_low__cap_low"),
    "high": ("parameters_res_high", "res_high__cap_high"),
}


def section_lines(library, section, resistor="nom", models=None):
    """The kit's .lib section as single includes, with a resistor corner and a resistor model file swapped in."""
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
    if models is not None:
        swaps["continuous/models_resistors.spice"] = str(models)

    lines = []
    swapped = set()
    for raw in match.group(1).splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        include = re.fullmatch(r"\.include\s+\"?([^\"\s]+)\"?", line, re.I)
        if not include:
            lines.append(line)
            continue
        name = include.group(1)
        if name in swaps:
            swapped.add(name)
            name = swaps[name]
        path = library.parent / name
        if not path.is_file():
            raise SizingError(f"model file {path} of section {section} is missing")
        lines.append(f'.include "{path}"')
    missing = sorted(set(swaps) - swapped)
    if missing:
        raise SizingError(f"section {section} of {library} does not include {', '.join(missing)}")
    return lines


def patch_resistor_tc(text):
    """Model text with the tc1 and tc2 of the res_xhigh_po body card put on its behavioural body."""
    lines = text.splitlines()
    start = end = None
    for number, line in enumerate(lines):
        words = line.lower().split()
        if words[:2] == [".subckt", f"{PREFIX}res_xhigh_po"]:
            start = number
        elif start is not None and words[:2] == [".ends", f"{PREFIX}res_xhigh_po"]:
            end = number
            break
    if start is None or end is None:
        raise SizingError(f"the resistor models have no complete subcircuit {PREFIX}res_xhigh_po")

    # take the coefficients from the body's own card
    card = body = None
    for number in range(start, end):
        lower = lines[number].lower()
        if re.match(r"\.model\s+resbody\s+r\b", lower):
            card = lines[number]
        elif re.match(r"rbody\s+t1\s+t2\s+resbody\s+r\s*=\s*\{", lower):
            body = number
    if card is None:
        raise SizingError("the res_xhigh_po subcircuit has no .model resbody card")
    if body is None:
        raise SizingError("the res_xhigh_po subcircuit has no behavioural rbody line to patch")
    coefficients = {}
    for key in ("tc1", "tc2"):
        found = re.search(rf"\b{key}\s*=\s*(\{{[^}}]*\}}|\S+)", card, re.I)
        if not found:
            raise SizingError(f"the resbody card has no {key}: {card.strip()!r}")
        coefficients[key] = found.group(1)

    # the body's expression may go on over continuation lines
    last = body
    while last + 1 < end and lines[last + 1].lstrip().startswith("+"):
        last += 1
    statement = " ".join(lines[body:last + 1]).lower()
    if "tc1" in statement:
        raise SizingError("the rbody line of res_xhigh_po already has a tc1, so there is nothing to restore")
    if not lines[last].rstrip().endswith("}"):
        raise SizingError(f"the rbody expression of res_xhigh_po does not end on line {last + 1}")
    lines[last] = lines[last].rstrip() + f" tc1={coefficients['tc1']} tc2={coefficients['tc2']}"
    return "\n".join(lines) + "\n"


def patched_models(library):
    """Write a copy of the kit's resistor models with the res_xhigh_po body TC restored."""
    source = library.parent / "continuous" / "models_resistors.spice"
    try:
        text = source.read_text()
    except OSError as error:
        raise SizingError(f"cannot read the resistor models {source}: {error}") from None
    PATCHED.parent.mkdir(parents=True, exist_ok=True)
    PATCHED.write_text(patch_resistor_tc(text))
    return PATCHED


def model_lines(library, section, resistor, tc):
    return section_lines(library, section, resistor, PATCHED if tc else None)
