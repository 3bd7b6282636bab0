"""Noise of the interstage network's bias resistors at the next stage's pins, from the per-generator noise that the interstage bench writes in the run's folder."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path[:0] = [str(ROOT), str(ROOT / "blocks")]

from agc_primitives.records import MeasureError, report  # noqa: E402

RECORD = "interstage_noise.txt"
NETWORK = "xnet"
TOTAL = "onoise_spectrum"

# ngspice names each generator's share onoise_r.INSTANCE.PATH for a resistor and
# onoise.m.INSTANCE.PATH for a MOS device, and adds its parts under suffixes
RESISTOR = re.compile(rf"onoise_r\.{NETWORK}\.\S+")
MOS = re.compile(rf"onoise\.m\.{NETWORK}\.[^.\s]+\.[^.\s]+")
PART = re.compile(r"(_1overf|_thermal)$")


def read_record(path):
    """{column name: value} of the record's one row, at one frequency."""
    if not path.is_file():
        raise MeasureError(f"{path.name} is missing from {path.parent}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path.name} is empty")
    header = lines[0]
    if header[0] != "frequency":
        raise MeasureError(f"{path.name} line 1 starts with '{header[0]}', expected 'frequency'")
    if len(lines) != 2:
        raise MeasureError(f"{path.name} has {len(lines) - 1} rows, expected one (a single frequency)")
    if len(lines[1]) != len(header):
        raise MeasureError(f"{path.name} line 2 has {len(lines[1])} values for {len(header)} columns")
    try:
        values = [float(value) for value in lines[1]]
    except ValueError:
        raise MeasureError(f"{path.name} line 2 does not parse") from None
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{path.name} line 2 holds nan or inf")
    return dict(zip(header, values))


def shares(record, pattern):
    return {name: value for name, value in record.items() if pattern.fullmatch(name) and not PART.search(name)}


def figures(folder):
    record = read_record(folder / RECORD)
    if TOTAL not in record:
        raise MeasureError(f"{RECORD} has no {TOTAL} column")
    resistors = shares(record, RESISTOR)
    if not resistors:
        raise MeasureError(f"{RECORD} has no resistor of {NETWORK}, so the bias noise can't be read")
    devices = {**resistors, **shares(record, MOS)}
    bias = math.sqrt(sum(value**2 for value in resistors.values()))
    network = math.sqrt(sum(value**2 for value in devices.values()))
    total = record[TOTAL]

    # the parts can't exceed the whole, beyond rounding
    if network > total * (1 + 1e-6):
        raise MeasureError(f"the network's generators give {network * 1e9:.4g} nV/rtHz, more than the "
                           f"{total * 1e9:.4g} nV/rtHz of {TOTAL}")
    return {
        "bias_noise_nv": bias * 1e9,
        "network_noise_nv": network * 1e9,
        "next_input_noise_nv": total * 1e9,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="interstage.py", description=__doc__)
    parser.add_argument("--folder", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR") or "."),
                        help="the run's folder (default $SIGNOFF_DIR, else the current folder)")
    arguments = parser.parse_args(argv)
    return report("interstage.py", lambda: figures(arguments.folder), decimals=4)


if __name__ == "__main__":
    sys.exit(main())
