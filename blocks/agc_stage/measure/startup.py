"""Start-up settling of the start-up bench at each V_AGC it runs, from the records that its deck writes in the run's folder."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[3]
sys.path[:0] = [str(ROOT), str(ROOT / "blocks")]

from agc_primitives.records import MeasureError, read_table, report  # noqa: E402
from agc_stage.measure.settle import HOLD_AFTER_RAMP, from_ramp, started  # noqa: E402

RECORD = "startup_{index}_tran.txt"
RECORD_COLUMNS = ("time", "vocm", "vicm", "idd")
OPERATING_POINT = "startup_{index}_op.txt"
OPERATING_POINT_COLUMNS = ("vagc", "vocm", "vicm", "idd")

# The load stage starts up behind the network too, and its last millivolts reach these outputs
# through the coupling capacitors, so the final window may move by a tenth of the 10 mV band. The
# settle bench holds 0.1 mV, because its step is read against that window.
STILL = 1e-3  # V


def label(vagc):
    """Figure name part for a V_AGC value, in mV: -0.125 V gives m125, 0 gives p000."""
    return f"{'m' if vagc < 0 else 'p'}{round(abs(vagc) * 1000):03d}"


def run_figures(folder, index, ramp_end):
    record = RECORD.format(index=index)
    operating_point = OPERATING_POINT.format(index=index)
    (time, vocm, vicm, idd), numbers = read_table(folder / record, RECORD_COLUMNS)
    (vagc, op_vocm, op_vicm, op_idd), _ = read_table(folder / operating_point, OPERATING_POINT_COLUMNS)

    # records
    if len(vagc) != 1:
        raise MeasureError(f"{operating_point} has {len(vagc)} rows, expected 1")
    if not -1 < vagc[0] < 1:
        raise MeasureError(f"{operating_point} holds V_AGC = {vagc[0]:.6g} V, outside the control range")
    if op_idd[0] <= 0:
        raise MeasureError(f"{operating_point} holds a supply current of {op_idd[0]:.6g} A, not above zero")
    from_ramp(record, time, numbers, ramp_end)
    if time[-1] - ramp_end < HOLD_AFTER_RAMP * (1 - 1e-9):
        raise MeasureError(f"{record} ends at {time[-1]:.6g} s, less than {HOLD_AFTER_RAMP * 1e6:.3g} us "
                           f"after the ramp's end")

    name = f"V_AGC = {vagc[0]:.6g} V"
    working = {"vocm": op_vocm[0], "vicm": op_vicm[0], "idd": op_idd[0]}
    settle, differences = started(time, vocm, vicm, idd, working, ramp_end, time[-1], name,
                                  "of the record", STILL)
    return vagc[0], settle, differences


def figures(folder, count, ramp_end):
    runs = [run_figures(folder, index, ramp_end) for index in range(1, count + 1)]
    labels = [label(vagc) for vagc, _, _ in runs]
    if len(set(labels)) != len(labels):
        repeated = sorted({name for name in labels if labels.count(name) > 1})
        raise MeasureError(f"V_AGC {', '.join(repeated)} appears in more than one run")

    values = {"settle_us": max(settle for _, settle, _ in runs) * 1e6}
    for name, (_, settle, _) in zip(labels, runs):
        values[f"settle_{name}_us"] = settle * 1e6
    # largest difference from the operating point over every run
    values["op_vocm_mv"] = max(abs(differences["vocm"]) for _, _, differences in runs) * 1e3
    values["op_vicm_mv"] = max(abs(differences["vicm"]) for _, _, differences in runs) * 1e3
    values["op_idd_pct"] = max(abs(differences["idd"]) for _, _, differences in runs) * 100
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="startup.py", description=__doc__)
    parser.add_argument("--count", type=int, required=True, help="V_AGC values that the deck runs")
    parser.add_argument("--ramp-end", type=float, required=True, help="end of the deck's supply ramp in s")
    parser.add_argument("--folder", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR") or "."),
                        help="the run's folder (default $SIGNOFF_DIR, else the current folder)")
    arguments = parser.parse_args(argv)
    if arguments.count < 1:
        parser.error("--count must be at least 1")
    if not np.isfinite(arguments.ramp_end) or arguments.ramp_end <= 0:
        parser.error("--ramp-end must be a positive number of seconds")

    return report("startup.py", lambda: figures(arguments.folder, arguments.count, arguments.ramp_end))


if __name__ == "__main__":
    sys.exit(main())
