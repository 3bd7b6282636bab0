"""Start-up settling and common-mode step overshoot of the settle bench, from the records that its deck writes in the run's folder."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[3]
sys.path[:0] = [str(ROOT), str(ROOT / "blocks")]

from agc_primitives.records import MeasureError, by_condition, read_table, report, table_name  # noqa: E402

# file stem of each end of the control range, and its name in messages
ENDS = {"max_gain": "maximum gain", "min_gain": "minimum gain"}
RECORD = "settle_{end}_tran.txt"
RECORD_COLUMNS = ("time", "vocm", "vicm", "idd")
OPERATING_POINT = "settle_{end}_op.txt"
OPERATING_POINT_COLUMNS = ("vagc", "vocm", "vicm", "idd")

# the deck's end flag and the conditions that it adds in place of the bench's own
CONDITIONS = {"iref_ends": ["iref18", "iref22"]}

BAND = 10e-3  # V
FINAL_WINDOW = 1e-6  # s
# three times the row's 5 us, so that a slow start still leaves a final value to read
HOLD_AFTER_RAMP = 15e-6  # s
HOLD_AFTER_STEP = 2e-6  # s

# A record whose common mode still moves this much in its last window holds no final value.
STILL_BEFORE_STEP = 0.1e-3  # V
STILL_AFTER_STEP = 0.01  # of the first peak's deviation
SMALLEST_PEAK = 1e-6  # V

# dead start
OPERATING_POINT_VOLTAGE = 10e-3  # V
OPERATING_POINT_CURRENT = 0.10


def between(time, values, start, stop):
    """Samples from start to stop, with both ends interpolated into the record."""
    inside = (time > start) & (time < stop)
    return (np.concatenate([[start], time[inside], [stop]]),
            np.concatenate([[np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]]))


def mean(time, values, start, stop):
    """Time average from start to stop, by the trapezoidal rule on the saved points."""
    time, values = between(time, values, start, stop)
    return np.sum(np.diff(time) * (values[1:] + values[:-1]) / 2) / (stop - start)


def settle_seconds(time, vocm, ramp_end, final):
    """Time from the ramp's end until the common mode stays within the band around its final value.

    The crossing into the band is interpolated between the last sample outside and the
    next one, which the settled window before the step keeps inside."""
    time, deviation = between(time, vocm - final, ramp_end, time[-1])
    outside = np.flatnonzero(np.abs(deviation) > BAND)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    side = np.sign(deviation[last])
    fraction = (side * BAND - deviation[last]) / (deviation[last + 1] - deviation[last])
    return time[last] + fraction * (time[last + 1] - time[last]) - ramp_end


def overshoot_percent(time, vocm, step_at, name):
    """Largest excursion past the final value on the side opposite the first peak, against that peak.

    The final value is the mean over the record's last window, and the first peak is the
    largest deviation from it before that window. A stable loop's later peaks are smaller,
    and a plain step's largest deviation is its start, which gives the usual overshoot.
    Only the part after the peak and before the window counts, so the small opposite
    deviation that a common-mode step starts from (the old final value) is no overshoot."""
    end = time[-1]
    window_start = end - FINAL_WINDOW
    final = mean(time, vocm, window_start, end)

    _, deviation = between(time, vocm - final, step_at, window_start)
    first = int(np.argmax(np.abs(deviation)))
    peak = deviation[first]
    if abs(peak) < SMALLEST_PEAK:
        raise MeasureError(f"at {name} the output common mode moves by {abs(peak) * 1e6:.3g} uV after the step, "
                           f"too little to read an overshoot")

    _, tail = between(time, vocm - final, window_start, end)
    if np.max(np.abs(tail)) > STILL_AFTER_STEP * abs(peak):
        raise MeasureError(f"at {name} the output common mode still moves by {np.max(np.abs(tail)) * 1e3:.3g} mV "
                           f"in the last {FINAL_WINDOW * 1e6:.3g} us of the record, "
                           f"{np.max(np.abs(tail)) / abs(peak) * 100:.3g}% of its first peak, so the record holds "
                           f"no final value")

    beyond = -np.sign(peak) * deviation[first:]
    return max(0.0, beyond.max()) / abs(peak) * 100


def end_figures(folder, end, ramp_end, step_at, label=""):
    name = ENDS[end]
    record = table_name(RECORD.format(end=end), label)
    (time, vocm, vicm, idd), numbers = read_table(folder / record, RECORD_COLUMNS)
    operating_point = table_name(OPERATING_POINT.format(end=end), label)
    (vagc, op_vocm, op_vicm, op_idd), _ = read_table(folder / operating_point, OPERATING_POINT_COLUMNS)

    # records
    from_ramp(record, time, numbers, ramp_end)
    if time[-1] < step_at + HOLD_AFTER_STEP:
        raise MeasureError(f"{record} ends at {time[-1]:.6g} s, less than {HOLD_AFTER_STEP * 1e6:.3g} us "
                           f"after the step at {step_at:.6g} s")
    if len(vagc) != 1:
        raise MeasureError(f"{operating_point} has {len(vagc)} rows, expected 1")
    if (vagc[0] < 0) != (end == "max_gain") or vagc[0] == 0:
        raise MeasureError(f"{operating_point} holds V_AGC = {vagc[0]:.6g} V, "
                           f"not at the {'low' if end == 'max_gain' else 'high'} end for {name}")
    if op_idd[0] <= 0:
        raise MeasureError(f"{operating_point} holds a supply current of {op_idd[0]:.6g} A, not above zero")

    working = {"vocm": op_vocm[0], "vicm": op_vicm[0], "idd": op_idd[0]}
    settle, differences = started(time, vocm, vicm, idd, working, ramp_end, step_at, name, "before the step")

    # common-mode step
    overshoot = overshoot_percent(time, vocm, step_at, name)

    return settle, overshoot, differences


def from_ramp(record, time, numbers, ramp_end):
    """Refuses a record whose time does not rise, or that starts after the supply ramp's end."""
    rise = np.diff(time)
    if np.any(rise <= 0):
        row = np.flatnonzero(rise <= 0)[0] + 1
        raise MeasureError(f"{record} line {numbers[row]}: the time {time[row]:.10g} s does not rise "
                           f"from {time[row - 1]:.10g} s")
    if time[0] > ramp_end:
        raise MeasureError(f"{record} starts at {time[0]:.6g} s, after the ramp's end at {ramp_end:.6g} s")


def started(time, vocm, vicm, idd, working, ramp_end, settled_by, name, words, still=STILL_BEFORE_STEP):
    """Settle time from the ramp's end, and the settled values' differences from the operating point.

    The settled values are the means over the last window before settled_by, where the output
    common mode must already be still. A stage that settles elsewhere than .op finds it did
    not start."""
    window = (settled_by - FINAL_WINDOW, settled_by)
    settled = {label: mean(time, values, *window)
               for label, values in (("vocm", vocm), ("vicm", vicm), ("idd", idd))}
    _, before = between(time, vocm - settled["vocm"], *window)
    if np.max(np.abs(before)) > still:
        raise MeasureError(f"at {name} the output common mode still moves by {np.max(np.abs(before)) * 1e3:.3g} mV "
                           f"in the last {FINAL_WINDOW * 1e6:.3g} us {words}, more than "
                           f"{still * 1e3:.3g} mV, so the record holds no final value")
    inside = time < settled_by
    settle = settle_seconds(time[inside], vocm[inside], ramp_end, settled["vocm"])

    # dead start
    differences = {label: settled[label] - working[label] for label in ("vocm", "vicm")}
    differences["idd"] = (settled["idd"] - working["idd"]) / working["idd"]
    for label, words in (("vocm", "output common mode"), ("vicm", "VICM")):
        if abs(differences[label]) > OPERATING_POINT_VOLTAGE:
            raise MeasureError(f"at {name} the settled {words} is {settled[label]:.4f} V against "
                               f"{working[label]:.4f} V at the operating point, {abs(differences[label]) * 1e3:.1f} mV "
                               f"apart (more than {OPERATING_POINT_VOLTAGE * 1e3:.0f} mV): "
                               f"the stage did not start as .op finds it")
    if abs(differences["idd"]) > OPERATING_POINT_CURRENT:
        raise MeasureError(f"at {name} the settled supply current is {settled['idd'] * 1e3:.4g} mA against "
                           f"{working['idd'] * 1e3:.4g} mA at the operating point, {abs(differences['idd']) * 100:.1f}% "
                           f"apart (more than {OPERATING_POINT_CURRENT * 100:.0f}%): "
                           f"the stage did not start as .op finds it")
    return settle, differences


def condition_figures(folder, ramp_end, step_at, label=""):
    ends = {end: end_figures(folder, end, ramp_end, step_at, label) for end in ENDS}
    values = {
        "settle_us": max(settle for settle, _, _ in ends.values()) * 1e6,
        "overshoot_pct": max(overshoot for _, overshoot, _ in ends.values()),
    }
    for end, (settle, overshoot, _) in ends.items():
        values[f"settle_{end}_us"] = settle * 1e6
        values[f"overshoot_{end}_pct"] = overshoot
    # largest difference from the operating point over both ends
    values["op_vocm_mv"] = max(abs(differences["vocm"]) for _, _, differences in ends.values()) * 1e3
    values["op_vicm_mv"] = max(abs(differences["vicm"]) for _, _, differences in ends.values()) * 1e3
    values["op_idd_pct"] = max(abs(differences["idd"]) for _, _, differences in ends.values()) * 100
    return values


def figures(folder, ramp_end, step_at, environ=None):
    """Figures of every condition that the run holds, each named for its condition."""
    return by_condition(CONDITIONS, lambda label: condition_figures(folder, ramp_end, step_at, label), environ)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="settle.py", description=__doc__)
    parser.add_argument("--ramp-end", type=float, required=True, help="end of the deck's supply ramp in s")
    parser.add_argument("--step-at", type=float, required=True, help="time of the deck's common-mode step in s")
    parser.add_argument("--folder", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR") or "."),
                        help="the run's folder (default $SIGNOFF_DIR, else the current folder)")
    arguments = parser.parse_args(argv)
    if not np.isfinite(arguments.ramp_end) or arguments.ramp_end <= 0:
        parser.error("--ramp-end must be a positive number of seconds")
    # a part in 1e9 lets 16e-6 - 1e-6 count as 15 us
    if not np.isfinite(arguments.step_at) or arguments.step_at - arguments.ramp_end < HOLD_AFTER_RAMP * (1 - 1e-9):
        parser.error(f"--step-at must be at least {HOLD_AFTER_RAMP * 1e6:.3g} us after --ramp-end")

    return report("settle.py", lambda: figures(arguments.folder, arguments.ramp_end, arguments.step_at))


if __name__ == "__main__":
    sys.exit(main())
