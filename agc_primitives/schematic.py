"""Writes an xschem schematic from a block's device list."""

import math

# widest unit an instance may have; the kit's models are binned up to 100 um
UNIT_W = 100

# pin offsets of the kit's symbols
MOS_PINS = {"nfet": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
            "pfet": {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)}}
RESISTOR_PINS = {"p": (0, -30), "m": (0, 30), "b": (-20, 0)}
PITCH = (160, 140)
COLUMNS = 12

HEADER = """\
v {{xschem version=3.4.5 file_version=1.2}}
G {{}}
K {{}}
V {{}}
S {{}}
E {{}}
T {{{title}}} 0 -120 0 0 0.4 0.4 {{}}
"""


def units(width):
    """Fewest equal units of at most UNIT_W that land on the 5 nm grid."""
    count = max(1, math.ceil(width / UNIT_W - 1e-9))
    while round(width * 1000) % (5 * count):
        count += 1
    return count, round(width * 1000) // count / 1000


def format_number(value):
    return f"{value:g}"


def series(name, first, last, count, model, length):
    """A chain of count resistors from first to last, with inner nets NAMEN1, NAMEN2 and so on."""
    nodes = [first] + [f"{name}N{index}" for index in range(1, count)] + [last]
    return [(f"{name}_{index}", nodes[index], nodes[index + 1], model, length) for index in range(count)]


def instances(transistors, resistors):
    """Every transistor and resistor instance, wide devices split into equal units.

    A transistor is (name, device, drain, gate, source, body, W in um total, L in um) and a
    resistor (name, plus, minus, model, body length in um), with every body on VSS."""
    result = []
    for name, device, drain, gate, source, body, width, length in transistors:
        count, unit = units(width)
        for index in range(count):
            label = f"{name}_{index}" if count > 1 else name
            result.append(("mos", label, device, {"d": drain, "g": gate, "s": source, "b": body}, unit, length))
    for name, plus, minus, model, length in resistors:
        result.append(("res", name, model, {"p": plus, "m": minus, "b": "VSS"}, None, length))
    return result


def schematic(title, transistors, resistors, pins):
    lines = [HEADER.format(title=title)]
    label_count = 0
    for position, (kind, name, device, nets, width, length) in enumerate(instances(transistors, resistors)):
        x = (position % COLUMNS) * PITCH[0]
        y = (position // COLUMNS) * PITCH[1]
        if kind == "mos":
            symbol = f"sky130_fd_pr/{device}_01v8_lvt.sym"
            attributes = (f"name={name} W={format_number(width)} L={format_number(length)} nf=1 mult=1 "
                          f"model={device}_01v8_lvt spiceprefix=X")
            offsets = MOS_PINS[device]
        else:
            symbol = f"sky130_fd_pr/res_high_po_{device}.sym"
            attributes = f"name={name} L={format_number(length)} model=res_high_po_{device} spiceprefix=X mult=1"
            offsets = RESISTOR_PINS
        lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes}}}\n")
        for pin, (dx, dy) in offsets.items():
            label_count += 1
            flip = "1" if dx < 0 else "0"
            lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{label_count} sig_type=std_logic lab={nets[pin]}}}\n")

    # ports, in the order of the subcircuit line
    top = -240
    for index, pin in enumerate(pins):
        lines.append(f"C {{iopin.sym}} {index * 120} {top} 0 0 {{name=p{index + 1} lab={pin}}}\n")
    return "".join(lines)
