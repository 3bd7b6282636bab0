"""Folds an extracted netlist's parallel MOS units into one instance each, for simulation.

Magic gives one instance per drawn unit (908 on the stage), which makes every bench about 25 times
slower than the schematic. Units that share all four nets, the model, W and L are written as one
instance with m = their count (and mult, which scales the kit's mismatch), with the mean of their
diffusion areas and perimeters, so the sum is kept. Devices with every terminal on one net (the
shorted dummies) are left out, and every other line, the capacitors included, is kept as it is."""

import argparse
import re
import sys
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
RESISTOR = re.compile(r"sky130_fd_pr__res_\w+$")
GEOMETRY = ("ad", "as", "pd", "ps")
SUFFIX = {"T": 1e12, "G": 1e9, "MEG": 1e6, "K": 1e3, "M": 1e-3, "U": 1e-6, "N": 1e-9, "P": 1e-12, "F": 1e-15}


class ExtractedError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(MEG|[TGKMUNPF])?", text, re.I)
    if not match:
        raise ExtractedError(f"{text!r} is not a number")
    return float(match.group(1)) * SUFFIX.get((match.group(2) or "").upper(), 1.0)


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise ExtractedError("the netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parameters(fields, where):
    values = {}
    for field in fields:
        key, equals, value = field.partition("=")
        if not equals or not key or not value:
            raise ExtractedError(f"{where}: {field!r} is not a parameter")
        values[key.lower()] = value
    return values


def fold(text):
    """The netlist with parallel units folded, and the count of instances before and after."""
    lines = logical_lines(text)
    starts = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise ExtractedError(f"expected one subcircuit, found {len(starts)} .subckt and {len(ends)} .ends lines")

    groups, kept, units = {}, [], 0
    for line in lines[starts[0] + 1:ends[0]]:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            kept.append(line)
            continue
        if fields[0][0] in "Xx" and len(fields) > 5 and MOS.match(fields[5]):
            units += 1
            values = parameters(fields[6:], fields[0])
            if "m" in values or "mult" in values:
                raise ExtractedError(f"{fields[0]} is already multiplied")
            missing = [key for key in ("w", "l", *GEOMETRY) if key not in values]
            if missing:
                raise ExtractedError(f"{fields[0]} has no {', '.join(missing)}")
            # a parameter that the folded line would not carry must not vanish
            others = sorted(set(values) - {"w", "l", *GEOMETRY})
            if others:
                raise ExtractedError(f"{fields[0]} has {', '.join(others)}, which folding does not keep")
            nets = tuple(fields[1:5])
            if len(set(nets)) == 1:
                continue
            key = (nets, fields[5], number(values["w"]), number(values["l"]))
            groups.setdefault(key, []).append(values)
        elif fields[0][0] in "Xx" and len(fields) > 4 and RESISTOR.match(fields[4]):
            units += 1
            if len(set(fields[1:4])) == 1:
                continue
            kept.append(line)
        elif fields[0][0] in "Xx":
            raise ExtractedError(f"{fields[0]}: unknown device in {line!r}")
        else:
            kept.append(line)

    folded = []
    for index, ((nets, model, width, length), members) in enumerate(groups.items()):
        count = len(members)
        geometry = " ".join(f"{key}={sum(number(values[key]) for values in members) / count:.6g}" for key in GEOMETRY)
        folded.append(f"XF{index} {' '.join(nets)} {model} w={width:.6g} l={length:.6g} {geometry} m={count} mult={count}")
    body = folded + kept
    result = lines[:starts[0] + 1] + body + lines[ends[0]:]
    return "\n".join(result) + "\n", units, len(folded) + sum(1 for line in kept if line[:1] in "Xx")


def net_capacitance(text, net):
    """Wiring capacitance on a net in farads: every capacitor with an end on it, coupling included."""
    wanted = net.lower()
    total, found = 0.0, False
    for line in logical_lines(text):
        fields = line.split()
        if not fields or fields[0][0] not in "Cc":
            continue
        if len(fields) < 4:
            raise ExtractedError(f"{fields[0]}: {line!r} is not a capacitor")
        ends = {fields[1].lower(), fields[2].lower()}
        if wanted in ends:
            total += number(fields[3])
            found = True
    if not found:
        raise ExtractedError(f"no capacitor has an end on {net}")
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m agc_primitives.extracted")
    parser.add_argument("source", help="Magic's extracted netlist")
    parser.add_argument("target", nargs="?", help="folded netlist to write")
    parser.add_argument("--net", action="append", default=[], help="print this net's wiring capacitance")
    args = parser.parse_args(argv)
    if not args.target and not args.net:
        parser.error("give a target or at least one --net")
    try:
        text = Path(args.source).read_text()
        for net in args.net:
            print(f"{net}: {net_capacitance(text, net) * 1e15:.1f} fF")
        if not args.target:
            return 0
        result, before, after = fold(text)
    except (OSError, ExtractedError) as error:
        print(f"error: {args.source}: {error}", file=sys.stderr)
        return 1
    Path(args.target).parent.mkdir(parents=True, exist_ok=True)
    Path(args.target).write_text(result)
    print(f"{args.target}: {before} instances folded into {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
