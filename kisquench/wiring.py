"""Wiring capacitance per net."""

import argparse
import re
import sys
from collections import defaultdict

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?")
GROUND = "0"


class WiringError(RuntimeError):
    pass


def _value(text, where):
    match = NUMBER.fullmatch(text.lower())
    if not match:
        raise WiringError(f"{where}: cannot read capacitance {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def net_of(node):
    return node.split("__", 1)[0]


def wiring_load(text, name="netlist"):
    """Return the wiring capacitance of every net in farads and the sum of all Cw capacitors."""
    loads = defaultdict(float)
    total = 0.0
    subckt = False
    count = 0

    # sum the Cw lines per net
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.lower().startswith(".subckt"):
            subckt = True
        if not line.startswith("Cw"):
            continue
        fields = line.split()
        where = f"{name}:{number}"
        if len(fields) != 4:
            raise WiringError(f"{where}: expected 'Cw NODE NODE VALUE', found {len(fields)} fields")
        value = _value(fields[3], where)
        count += 1
        total += value
        # Count a capacitor between two pieces of one net once, as it loads that net only once.
        nets = {net_of(fields[1]), net_of(fields[2])} - {GROUND}
        for net in nets:
            loads[net] += value

    # refuse a deck the check cannot judge
    if not subckt:
        raise WiringError(f"{name}: no .subckt line, not an extracted netlist")
    if not count:
        raise WiringError(f"{name}: no Cw line, extract with capacitance")
    return dict(loads), total


def ranked(loads, exclude=()):
    kept = [(net, value) for net, value in loads.items() if net not in exclude]
    return sorted(kept, key=lambda item: (-item[1], item[0]))


def read(path):
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise WiringError(f"{path}: {error.strerror or error}") from None
    except UnicodeDecodeError:
        raise WiringError(f"{path}: not a text file") from None
    return wiring_load(text, str(path))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kisquench.wiring",
                                     description="List the nets with the most wiring capacitance.")
    parser.add_argument("netlist")
    parser.add_argument("--top", type=int, default=10, help="nets to list (default 10)")
    parser.add_argument("--exclude", action="append", default=[], metavar="NET", help="leave a net out")
    options = parser.parse_args(argv)
    if options.top < 1:
        parser.error("--top must be at least 1")

    try:
        loads, total = read(options.netlist)
    except WiringError as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1

    # print the largest nets and the total
    rows = ranked(loads, set(options.exclude))[:options.top]
    width = max([len(net) for net, _ in rows] + [len("total")])
    for net, value in rows:
        print(f"{net:<{width}}  {value * 1e15:.3f} fF")
    # Count every capacitor once in the total, because the rows count a coupling capacitor for both of its nets.
    print(f"{'total':<{width}}  {total * 1e15:.3f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
