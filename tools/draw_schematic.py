#!/usr/bin/env python3
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path("$PDK_ROOT/ihp-sg13g2/libs.tech/xschem")

# SYMBOLS
DEVICES = {
    "nmos": "sym/lvnmos.sym",
    "pmos": "sym/lvpmos.sym",
    "rsil": "sg13g2_pr/rsil.sym",
    "rppd": "sg13g2_pr/rppd.sym",
    "cmim": "sg13g2_pr/cap_cmim.sym",
    "wire": "sg13g2_pr/cap_cpara.sym",
}
Z1, Z2, WMIN = 0.34e-6, 0.38e-6, 0.15e-6
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "": 1.0}
COLUMNS, PITCH_X, PITCH_Y = 5, 520, 300


def value(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([fpnumk]?)", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match[1]) * SCALE[match[2]]


def junctions(width, fingers):
    # Same geometry that the kit's wrapper assumes for a drawn device.
    finger = max(width / fingers, WMIN)
    if fingers % 2:
        area = finger * (Z1 + (fingers - 1) / 2 * Z2)
        perimeter = 2 * (finger * ((fingers - 1) / 2 + 1) + Z1 + (fingers - 1) / 2 * Z2)
        return area, area, perimeter, perimeter
    source = finger * (2 * Z1 + max(0, (fingers - 2) / 2) * Z2)
    drain = finger * Z2 / 2 * fingers
    source_perimeter = 2 * (finger * (2 + max(fingers - 2, 0) / 2) + 2 * Z1 + max(fingers - 2, 0) / 2 * Z2)
    drain_perimeter = (finger + Z2) * fingers
    return source, drain, source_perimeter, drain_perimeter


def symbol_pins(path):
    text = path.read_text()
    pins = []
    for match in re.finditer(r"(?m)^B 5 (\S+) (\S+) (\S+) (\S+) \{([^}]*)\}", text):
        x = (float(match[1]) + float(match[3])) / 2
        y = (float(match[2]) + float(match[4])) / 2
        name = re.search(r"name=(\S+)", match[5])[1]
        number = re.search(r"sim_pinnumber=(\d+)", match[5])
        pins.append((int(number[1]) if number else len(pins) + 1, name, x, y))
    return [(name, x, y) for _, name, x, y in sorted(pins)]


def find_symbol(reference):
    for folder in (ROOT / "xschem", Path(str(KIT).replace("$PDK_ROOT", __import__("os").environ.get("PDK_ROOT", "/opt/pdk")))):
        if (folder / reference).exists():
            return folder / reference
    raise FileNotFoundError(f"symbol {reference} not found")


def parse(path):
    cell = {"in": [], "out": [], "inout": [], "devices": []}
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line, _, reason = raw.partition(";")
        line, reason = line.strip(), reason.strip()
        if not line or line.startswith("#"):
            continue
        if re.match(r"(in|out|inout):", line):
            kind, names = line.split(":", 1)
            cell[kind] += names.split()
            continue
        words = line.split()
        nets = [word for word in words[1:] if "=" not in word]
        params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        if len(nets) < 2:
            raise ValueError(f"{path}:{number}: a device needs its nets and a kind")
        cell["devices"].append((words[0], nets[:-1], nets[-1], params, reason))
    return cell


def device_attributes(name, kind, nets, params):
    if kind in ("nmos", "pmos"):
        if len(nets) != 4:
            raise ValueError(f"{name}: a transistor has four nets")
        width, length = value(params["w"]), value(params["l"])
        fingers = int(params.get("ng", 1))
        source, drain, source_perimeter, drain_perimeter = junctions(width, fingers)
        attributes = {"name": name, "w": params["w"], "l": params["l"], "ng": fingers, "m": params.get("m", 1),
                      "as": f"{source:.4g}", "ad": f"{drain:.4g}", "ps": f"{source_perimeter:.4g}", "pd": f"{drain_perimeter:.4g}"}
        return attributes, nets
    if kind in ("rsil", "rppd"):
        if len(nets) != 3:
            raise ValueError(f"{name}: a resistor has two nets and its body")
        attributes = {"name": name, "model": kind, "w": params["w"], "l": params["l"], "b": params.get("b", 0),
                      "m": params.get("m", 1), "body": nets[2], "spiceprefix": "X"}
        return attributes, nets[:2]
    if kind == "cmim":
        attributes = {"name": name, "model": "cap_cmim", "w": params["w"], "l": params["l"], "m": params.get("m", 1), "spiceprefix": "X"}
        return attributes, nets
    if kind == "wire":
        return {"name": name, "model": "cparasitic", "C": params["C"], "spiceprefix": "X"}, nets
    attributes = {"name": name, **params}
    return attributes, nets


def attribute_text(attributes):
    return "\n".join(f"{key}={value}" for key, value in attributes.items())


def draw_symbol(name, cell):
    left = cell["in"]
    right = cell["out"] + cell["inout"]
    rows = max(len(left), len(right), 1)
    height = rows * 20 + 20
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', "V {}", "S {}", "E {}",
             f"B 4 -100 -10 100 {height - 10} {{}}", f"T {{@symname}} -95 {height} 0 0 0.25 0.25 {{}}",
             f"T {{@name}} -95 -30 0 0 0.25 0.25 {{}}"]
    number = 1
    for index, pin in enumerate(left):
        y = 10 + index * 20
        lines += [f"B 5 -122.5 {y - 2.5} -117.5 {y + 2.5} {{name={pin} dir=in sim_pinnumber={number}}}",
                  f"L 4 -120 {y} -100 {y} {{}}", f"T {{{pin}}} -95 {y - 5} 0 0 0.15 0.15 {{}}"]
        number += 1
    for index, pin in enumerate(right):
        y = 10 + index * 20
        direction = "out" if pin in cell["out"] else "inout"
        lines += [f"B 5 117.5 {y - 2.5} 122.5 {y + 2.5} {{name={pin} dir={direction} sim_pinnumber={number}}}",
                  f"L 4 100 {y} 120 {y} {{}}", f"T {{{pin}}} 95 {y - 5} 0 1 0.15 0.15 {{}}"]
        number += 1
    return "\n".join(lines) + "\n"


def draw_schematic(name, cell, source):
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"T {{{name}: drawn by tools/draw_schematic.py from xschem/src/{source.name}}} -600 -260 0 0 0.4 0.4 {{}}"]
    ports = [("in", "devices/ipin.sym"), ("out", "devices/opin.sym"), ("inout", "devices/iopin.sym")]
    y = -160
    for kind, symbol in ports:
        for pin in cell[kind]:
            lines.append(f"C {{{symbol}}} -600 {y} 0 0 {{name=p_{pin} lab={pin}}}")
            y += 30
    for index, (device, nets, kind, params, reason) in enumerate(cell["devices"]):
        x = (index % COLUMNS) * PITCH_X
        top = (index // COLUMNS) * PITCH_Y
        reference = DEVICES.get(kind, f"{kind}.sym")
        pins = symbol_pins(find_symbol(reference))
        attributes, pin_nets = device_attributes(device, kind, nets, params)
        if len(pins) != len(pin_nets):
            raise ValueError(f"{name}: {device} has {len(pin_nets)} nets for {len(pins)} pins of {reference}")
        lines.append(f"C {{{reference}}} {x} {top} 0 0 {{{attribute_text(attributes)}}}")
        for (pin, pin_x, pin_y), net in zip(pins, pin_nets):
            flip = 1 if pin_x < 0 else 0
            lines.append(f"C {{devices/lab_pin.sym}} {x + pin_x:g} {top + pin_y:g} 0 {flip} {{name=l_{device}_{pin} lab={net}}}")
        if reason:
            lines.append(f"T {{{reason}}} {x - 60} {top + 60} 0 0 0.2 0.2 {{layer=8}}")
    return "\n".join(lines) + "\n"


def main(sources):
    for source in map(Path, sources):
        name = source.stem
        cell = parse(source)
        (ROOT / "xschem" / f"{name}.sym").write_text(draw_symbol(name, cell))
        (ROOT / "xschem" / f"{name}.sch").write_text(draw_schematic(name, cell, source))


if __name__ == "__main__":
    main(sys.argv[1:])
