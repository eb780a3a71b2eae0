"""Schematic drawing helpers for the generated xschem files."""

HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

# pin offsets of the kit's symbols, as drawn in libs.tech/xschem/sky130_fd_pr
PINS = {
    "pfet": {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)},
    "nfet": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "pnp": {"c": (20, 30), "b": (-20, 0), "e": (20, -30)},
    "res": {"p": (0, -30), "m": (0, 30), "b": (-20, 0)},
}
MODELS = {"pfet_01v8": "pfet", "nfet_01v8": "nfet", "pfet_g5v0d10v5": "pfet", "nfet_g5v0d10v5": "nfet",
          "nfet_05v0_nvt": "nfet", "pnp_05v5_W3p40L3p40": "pnp", "res_xhigh_po": "res",
          "res_high_po": "res"}
SYMBOLS = {"pnp_05v5_W3p40L3p40": "pnp_05v5"}


def mos(name, model, d, g, s, b, w, l, nf=1):
    return (name, model, {"d": d, "g": g, "s": s, "b": b}, {"W": w, "L": l, "nf": nf})



def device_lines(name, model, terms, params, x, y):
    kind = MODELS[model]
    symbol = SYMBOLS.get(model, model)
    attrs = [f"name={name}"]
    if kind in ("pfet", "nfet"):
        attrs += [f"L={params['L']:g}", f"W={params['W']:g}", f"nf={params['nf']}", "mult=1"]
    elif kind == "res":
        attrs += [f"W={params['W']:g}", f"L={params['L']:g}", "mult=1"]
    else:
        attrs += ["m=1"]
    attrs += [f"model={model}", "spiceprefix=X"]
    lines = [f"C {{sky130_fd_pr/{symbol}.sym}} {x} {y} 0 0 {{" + "\n".join(attrs) + "\n}"]
    for k, (pin, net) in enumerate(terms.items()):
        dx, dy = PINS[kind][pin]
        flip = 0 if dx < 0 else 1
        lines.append(f"C {{devices/lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{name}{k} lab={net}}}")
    return lines


def ports_lines(ports):
    lines = []
    for k, (name, kind) in enumerate(ports):
        lines.append(f"C {{devices/{kind}.sym}} -300 {-400 + 30 * k} 0 0 {{name=p{k + 1} lab={name}}}")
    return lines


def schematic(title, notes, groups, ports, note, extra=()):
    lines = [HEADER.rstrip("\n"), f"T {{{title}}} 0 -700 0 0 0.4 0.4 {{}}"]
    for k, text in enumerate(notes + [note]):
        lines.append(f"T {{{text}}} 0 {-650 + 30 * k} 0 0 0.25 0.25 {{}}")
    y = 0
    for heading, devices in groups:
        lines.append(f"T {{{heading}}} 0 {y - 80} 0 0 0.3 0.3 {{}}")
        for k, device in enumerate(devices):
            lines += device_lines(*device, x=200 * (k % 10), y=y + 120 * (k // 10))
        y += 120 * ((len(devices) + 9) // 10) + 200
    lines += list(extra)
    lines += ports_lines(ports)
    return "\n".join(lines) + "\n"


def symbol(name, left, right, note):
    """Box symbol with pins on both sides, netlisted as a subcircuit."""
    rows = max(len(left), len(right))
    half = 20 * rows + 10
    lines = [HEADER.split("\n")[0], 'G {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
             "V {}", "S {}", "E {}",
             f"L 4 -60 {-half} 60 {-half} {{}}", f"L 4 60 {-half} 60 {half} {{}}",
             f"L 4 60 {half} -60 {half} {{}}", f"L 4 -60 {half} -60 {-half} {{}}"]
    for side, pins in ((-1, left), (1, right)):
        for k, (pin, direction) in enumerate(pins):
            y = -half + 30 + 40 * k
            x = 80 * side
            lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={pin} dir={direction}}}")
            lines.append(f"L 4 {x} {y} {60 * side} {y} {{}}")
            just = 0 if side < 0 else 1
            lines.append(f"T {{{pin}}} {55 * side} {y - 7} 0 {just} 0.2 0.2 {{}}")
    lines += [f"T {{@symname}} -40 {half - 15} 0 0 0.25 0.25 {{}}",
              f"T {{@name}} -55 {-half - 20} 0 0 0.25 0.25 {{}}",
              f"T {{{note}}} -60 {half + 10} 0 0 0.15 0.15 {{}}"]
    return "\n".join(lines) + "\n"


def instance_lines(symbol_name, name, x, y, pins):
    """A box symbol's instance with a label on each pin, pins as (pin, side, row, net)."""
    rows = max(sum(1 for p in pins if p[1] < 0), sum(1 for p in pins if p[1] > 0))
    half = 20 * rows + 10
    lines = [f"C {{{symbol_name}.sym}} {x} {y} 0 0 {{name={name}}}"]
    for k, (pin, side, row, net) in enumerate(pins):
        flip = 0 if side < 0 else 1
        lines.append(f"C {{devices/lab_pin.sym}} {x + 80 * side} {y - half + 30 + 40 * row} 0 {flip} "
                     f"{{name=l{name}{k} lab={net}}}")
    return lines

