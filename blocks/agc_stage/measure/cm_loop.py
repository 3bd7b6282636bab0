"""Common-mode loop gain and phase margin of the stage, and the state of its compensation capacitor.

The loop is broken at the gate of the error amplifier's sense device, the only gate on CMS, and
read by Middlebrook's double injection, which keeps the loading on both sides of the break."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

CELL = "agc_stage"
SENSE = "CMS"
BREAK = "LOOPIN"
COMPENSATION = "CC"
ENDS = ("max", "min")
DECK = Path(__file__).resolve().parent.parent / "benches" / "cm_loop.sp"

VOLTAGE_COLUMNS = ("frequency", "v(cmsd)", "v(cmsd)", "v(loopin)", "v(loopin)")
CURRENT_COLUMNS = ("frequency", "i(vz)", "i(vz)")


class MeasureError(Exception):
    pass


# netlist

def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def is_mos(fields):
    return len(fields) >= 6 and fields[0][0] in "XxMm" and re.search(r"[np]fet", fields[5], re.I) is not None


def broken_netlist(text, cell=CELL):
    """The netlist with a copy of the cell as agc_stage_loop, which has two more ports: the gate
    side of the break and CMS. The cell itself stays, for the load stage.

    Also writes a copy of the compensation devices as the subcircuit compensation (G VSS),
    so that the deck can read their capacitance at the loop's operating point."""
    lines = logical_lines(text)
    start = [index for index, line in enumerate(lines) if re.match(rf"\.subckt\s+{cell}\s", line, re.I)]
    if len(start) != 1:
        raise MeasureError(f"the netlist holds {len(start)} subcircuits named {cell}, expected 1")
    end = next((index for index in range(start[0], len(lines)) if re.match(r"\.ends\b", lines[index], re.I)), None)
    if end is None:
        raise MeasureError(f"the subcircuit {cell} has no .ends")

    ports = lines[start[0]].split()[2:]
    if SENSE in ports or BREAK in ports:
        raise MeasureError(f"{SENSE} or {BREAK} is already a port of {cell}")
    body, gates, copies = [], 0, []
    for line in lines[start[0] + 1:end]:
        fields = line.split()
        # Magic writes inner nets in lower case
        if is_mos(fields) and fields[2].upper() == SENSE:
            fields[2] = BREAK
            gates += 1
            line = " ".join(fields)
        if is_mos(fields) and fields[2].upper() == COMPENSATION:
            others = {fields[1].upper(), fields[3].upper(), fields[4].upper()}
            if others != {"VSS"}:
                raise MeasureError(f"{fields[0]} has its gate on {COMPENSATION} and its other terminals on "
                                   f"{' '.join(sorted(others))}, expected VSS")
            copies.append(" ".join([fields[0], "VSS", "G", "VSS", "VSS", *fields[5:]]))
        body.append(line)
    if gates == 0:
        raise MeasureError(f"no device of {cell} has its gate on {SENSE}, so the loop can't be broken there")
    if not copies:
        raise MeasureError(f"no device of {cell} has its gate on {COMPENSATION}")

    result = lines + [f".subckt {cell}_loop {' '.join(ports)} {BREAK} {SENSE}", *body, ".ends"]
    result += [".subckt compensation G VSS", *copies, ".ends"]
    return "\n".join(result) + "\n"


# records

def read_complex(path, columns):
    """Frequency and the complex columns of an ngspice wrdata file (real and imaginary in turn)."""
    if not path.is_file():
        raise MeasureError(f"{path.name} is missing from {path.parent}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path.name} is empty")
    if tuple(lines[0]) != columns:
        raise MeasureError(f"{path.name} has the columns '{' '.join(lines[0])}', expected '{' '.join(columns)}'")
    if len(lines) < 3:
        raise MeasureError(f"{path.name} has fewer than two rows")
    try:
        table = np.array([[float(value) for value in fields] for fields in lines[1:]])
    except ValueError:
        raise MeasureError(f"{path.name} holds a value that does not parse") from None
    if table.shape[1] != len(columns):
        raise MeasureError(f"{path.name} has rows of {table.shape[1]} values, expected {len(columns)}")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path.name} holds nan or inf")
    frequency = table[:, 0]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError(f"{path.name} does not rise in frequency from above zero")
    return frequency, [table[:, index] + 1j * table[:, index + 1] for index in range(1, len(columns), 2)]


def loop_gain(folder, end):
    """T(f) from the voltage-injection and current-injection runs of one end.

    With VZ in series (v(loopin) - v(cmsd) = VZ), T_v = -v(cmsd) / v(loopin). With IZ into
    loopin and VZ at zero, the driver's current into the node is -i(vz), so T_i = -i_d / (1 + i_d).
    Middlebrook: T = (T_v T_i - 1) / (T_v + T_i + 2)."""
    frequency, (driver, gate) = read_complex(folder / f"voltage_{end}", VOLTAGE_COLUMNS)
    current_frequency, (source,) = read_complex(folder / f"current_{end}", CURRENT_COLUMNS)
    if len(current_frequency) != len(frequency) or not np.allclose(current_frequency, frequency, rtol=1e-9):
        raise MeasureError(f"the two runs at the {end} end have different frequencies")
    if np.any(gate == 0) or np.any(source == -1):
        raise MeasureError(f"a probe reads zero at the {end} end")
    voltage_ratio = -driver / gate
    driven = -source
    current_ratio = -driven / (1 + driven)
    gain = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
    if not np.all(np.isfinite(gain)):
        raise MeasureError(f"the loop gain at the {end} end is not finite at every frequency")
    return frequency, gain


def margins(frequency, gain):
    """DC loop gain (dB), phase margin (degrees) and unity-gain frequency (Hz) of T(f)."""
    magnitude = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 90:
        raise MeasureError(f"the loop is positive feedback at {frequency[0]:g} Hz (phase {phase[0]:.0f} degrees)")
    if magnitude[0] <= 0:
        raise MeasureError(f"the loop gain is {magnitude[0]:.1f} dB at {frequency[0]:g} Hz, below unity")
    below = np.nonzero(magnitude < 0)[0]
    if not len(below):
        raise MeasureError(f"the loop gain stays above unity up to {frequency[-1]:g} Hz")
    index = below[0]
    fraction = magnitude[index - 1] / (magnitude[index - 1] - magnitude[index])
    logs = np.log10(frequency[index - 1:index + 1])
    unity = 10 ** (logs[0] + fraction * (logs[1] - logs[0]))
    crossing = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    return magnitude[0], 180 + crossing, unity


def read_capacitance(folder):
    """{end: (gate voltage, capacitance at it, capacitance with the gate at the supply)} from the deck's log."""
    path = folder / "compensation.txt"
    if not path.is_file():
        raise MeasureError(f"{path.name} is missing from {folder}")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 4 or fields[0] not in ENDS:
            raise MeasureError(f"{path.name} line {number} does not parse: '{line}'")
        try:
            values = tuple(float(value) for value in fields[1:])
        except ValueError:
            raise MeasureError(f"{path.name} line {number} does not parse: '{line}'") from None
        if not all(math.isfinite(value) for value in values) or min(values[1:]) <= 0:
            raise MeasureError(f"{path.name} line {number} holds a value that is not a positive number: '{line}'")
        found[fields[0]] = values
    if set(found) != set(ENDS):
        raise MeasureError(f"{path.name} lacks the {' and '.join(sorted(set(ENDS) - set(found)))} end")
    return found


def figures(folder):
    results = {}
    for end in ENDS:
        results[end] = margins(*loop_gain(folder, end))
    capacitance = read_capacitance(folder)
    return {
        "loop_gain_db": min(results[end][0] for end in ENDS),
        "phase_margin_deg": min(results[end][1] for end in ENDS),
        "unity_mhz": max(results[end][2] for end in ENDS) / 1e6,
        "compensation_pf": min(capacitance[end][1] for end in ENDS) * 1e12,
        "compensation_pct": min(capacitance[end][1] / capacitance[end][2] for end in ENDS) * 100,
    }, results, capacitance


# run

def run(folder, stage, header, couple):
    """Runs the deck in the folder on the broken stage's netlist text, the header's text and the
    interstage network's netlist text."""
    (folder / "loop_stage.spice").write_text(stage)
    (folder / "loop_header.spice").write_text(header)
    (folder / "loop_couple.spice").write_text(couple)
    deck = folder / "cm_loop.sp"
    deck.write_text(DECK.read_text())
    for name in ("compensation.txt", *(f"{kind}_{end}" for kind in ("voltage", "current") for end in ENDS)):
        (folder / name).unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / "cm_loop.log").write_text(result.stdout + result.stderr)
    errors = [line for line in result.stdout.splitlines() if re.match(r"\s*(error|fatal)\b", line, re.I)]
    if result.returncode or errors:
        raise MeasureError(f"ngspice failed ({errors[0] if errors else f'exit {result.returncode}'}); see {folder / 'cm_loop.log'}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--couple", help="the interstage network's netlist, for the drive and the load")
    parser.add_argument("--read-only", action="store_true", help="read the records already in the folder")
    args = parser.parse_args(argv)
    try:
        if args.folder is None:
            raise MeasureError("no run folder: give --folder or set SIGNOFF_DIR")
        if not args.read_only:
            if not args.netlist or not args.header:
                raise MeasureError("no netlist or header: give --netlist and --header, or run under signoff")
            if not args.couple:
                raise MeasureError("no interstage network: give --couple")
            for path in (args.netlist, args.header, args.couple):
                if not Path(path).is_file():
                    raise MeasureError(f"{path} is missing")
            run(args.folder, broken_netlist(Path(args.netlist).read_text()), Path(args.header).read_text(),
                Path(args.couple).read_text())
        values, results, capacitance = figures(args.folder)
    except MeasureError as error:
        print(f"cm_loop: {error}", file=sys.stderr)
        return 1

    for end in ENDS:
        gain, margin, unity = results[end]
        voltage, at_point, at_supply = capacitance[end]
        print(f"* {end} gain end: T(0) {gain:.1f} dB, phase margin {margin:.1f} degrees at {unity / 1e6:.2f} MHz, "
              f"{COMPENSATION} at {voltage:.3f} V with {at_point * 1e12:.2f} pF ({at_supply * 1e12:.2f} pF at the supply)")
    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
