"""Output common mode of the ramp bench against its static value, from the tables its deck writes."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[3]
sys.path[:0] = [str(ROOT), str(ROOT / "blocks")]

from agc_primitives.records import MeasureError, read_table, report  # noqa: E402

STATIC = "ramp_static.txt"
STATIC_COLUMNS = ("vagc", "vocm")
RECORD = "ramp_record.txt"
RECORD_COLUMNS = ("time", "vagc", "vocm")

TOLERANCE = 1e-3  # V


def first_not_rising(values, numbers):
    rise = np.diff(values)
    if np.any(rise <= 0):
        row = np.flatnonzero(rise <= 0)[0] + 1
        return row, numbers[row]
    return None


def figures(folder, up_at, down_at):
    (static_vagc, static_vocm), static_numbers = read_table(folder / STATIC, STATIC_COLUMNS)
    (time, vagc, vocm), numbers = read_table(folder / RECORD, RECORD_COLUMNS)

    # tables
    bad = first_not_rising(static_vagc, static_numbers)
    if bad:
        row, number = bad
        raise MeasureError(f"{STATIC} line {number}: V_AGC = {static_vagc[row]:.6g} V does not rise "
                           f"from {static_vagc[row - 1]:.6g} V")
    bad = first_not_rising(time, numbers)
    if bad:
        row, number = bad
        raise MeasureError(f"{RECORD} line {number}: the time {time[row]:.10g} s does not rise "
                           f"from {time[row - 1]:.10g} s")
    bottom, top = static_vagc[0], static_vagc[-1]
    outside = np.flatnonzero((vagc < bottom - TOLERANCE) | (vagc > top + TOLERANCE))
    if outside.size:
        row = outside[0]
        raise MeasureError(f"{RECORD} line {numbers[row]}: V_AGC = {vagc[row]:.6g} V is outside the static "
                           f"sweep from {bottom:.6g} V to {top:.6g} V")

    # ramp timing
    for name, at in (("--up-at", up_at), ("--down-at", down_at)):
        if not time[0] <= at <= time[-1]:
            raise MeasureError(f"{name} {at:.6g} s is outside the record, which runs from {time[0]:.6g} s "
                               f"to {time[-1]:.6g} s")
    # A swapped ramp or a wrong --down-at would otherwise read one direction's lag as the other's.
    for name, at, end, words in (("--up-at", up_at, bottom, "bottom"), ("--down-at", down_at, top, "top")):
        level = np.interp(at, time, vagc)
        if abs(level - end) > TOLERANCE:
            raise MeasureError(f"V_AGC is {level:.6g} V at {name} {at:.6g} s, not within "
                               f"{TOLERANCE * 1e3:.0f} mV of the static sweep's {words} at {end:.6g} V")
    after = time >= down_at
    if vagc[after].min() - bottom > TOLERANCE:
        raise MeasureError(f"V_AGC never comes back within {TOLERANCE * 1e3:.0f} mV of the static sweep's "
                           f"bottom at {bottom:.6g} V after --down-at {down_at:.6g} s: it falls to "
                           f"{vagc[after].min():.6g} V")

    # deviation from the static curve
    deviation = np.abs(vocm - np.interp(vagc, static_vagc, static_vocm))
    up = deviation[time <= down_at].max()
    down = deviation[after].max()
    return {
        "ramp_up_mv": up * 1e3,
        "ramp_down_mv": down * 1e3,
        "ramp_cm_mv": max(up, down) * 1e3,
        "ramp_static_mv": (static_vocm.max() - static_vocm.min()) * 1e3,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ramp.py", description=__doc__)
    parser.add_argument("--up-at", type=float, required=True, help="start of the deck's rising V_AGC ramp in s")
    parser.add_argument("--down-at", type=float, required=True, help="start of the deck's falling V_AGC ramp in s")
    parser.add_argument("--folder", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR") or "."),
                        help="the run's folder (default $SIGNOFF_DIR, else the current folder)")
    arguments = parser.parse_args(argv)
    for name, value in (("--up-at", arguments.up_at), ("--down-at", arguments.down_at)):
        if not np.isfinite(value) or value <= 0:
            parser.error(f"{name} must be a positive number of seconds")
    if arguments.down_at <= arguments.up_at:
        parser.error("--down-at must come after --up-at")

    return report("ramp.py", lambda: figures(arguments.folder, arguments.up_at, arguments.down_at))


if __name__ == "__main__":
    sys.exit(main())
