"""Figures of the gain bench, from the tables that its deck writes in the run's folder."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

ROOT = Path(__file__).resolve().parents[3]
sys.path[:0] = [str(ROOT), str(ROOT / "blocks")]

from agc_primitives.records import MeasureError, by_condition, read_table, report, table_name  # noqa: E402

SWEEP = "gain_sweep.txt"
SWEEP_COLUMNS = ("vagc", "gain_db", "vocm", "idd")
BANDWIDTH = "gain_bw.txt"
BANDWIDTH_COLUMNS = ("frequency", "gain_db")

# the deck's end flags and the conditions that each adds in place of the bench's own
CONDITIONS = {"iref_ends": ["iref18", "iref22"], "cm_ends": ["cm230", "cm270"]}

BAND_DB = 20.0
FINE_STEP = 1e-4  # V
REFERENCE_HZ = 1e6


def linearity_db(vagc, gain):
    """Largest deviation from a straight line over the central 20 dB of gain reduction.

    The sweep's equal steps leave few points in the band and miss its edges, where
    the deviation is largest, so the band is taken on a fine interpolated curve.

    We take a monotone cubic (PCHIP) rather than a spline, so that the curve between
    two samples never leaves their range and one odd sample does not ring into its
    neighbours."""
    count = max(1, round((vagc[-1] - vagc[0]) / FINE_STEP))
    fine = np.linspace(vagc[0], vagc[-1], count + 1)
    curve = PchipInterpolator(vagc, gain)(fine)

    span = gain.max() - gain.min()
    reduction = gain.max() - curve
    inside = (reduction >= (span - BAND_DB) / 2) & (reduction <= (span + BAND_DB) / 2)

    line = np.polyfit(fine[inside], curve[inside], 1)
    return np.max(np.abs(curve[inside] - np.polyval(line, fine[inside])))


def bandwidth_mhz(frequency, gain, table=BANDWIDTH):
    """Lowest frequency 3 dB below the first point, linear in log frequency between two points."""
    target = gain[0] - 3.0
    below = np.flatnonzero(gain <= target)
    if below.size == 0:
        raise MeasureError(f"the gain in {table} never falls 3 dB below its first point: "
                           f"bandwidth beyond the sweep's {frequency[-1] / 1e6:.6g} MHz")

    after = below[0]
    before = after - 1
    fraction = (gain[before] - target) / (gain[before] - gain[after])
    low, high = np.log10(frequency[before]), np.log10(frequency[after])
    return 10 ** (low + fraction * (high - low)) / 1e6


def condition_figures(folder, steps, label=""):
    sweep, bandwidth = table_name(SWEEP, label), table_name(BANDWIDTH, label)
    vagc, gain, vocm, idd = read_table(folder / sweep, SWEEP_COLUMNS)[0]
    frequency, response = read_table(folder / bandwidth, BANDWIDTH_COLUMNS)[0]

    if len(vagc) != steps:
        raise MeasureError(f"{sweep} has {len(vagc)} rows for {steps} steps")
    rise = np.diff(vagc)
    if np.any(rise <= 0):
        row = np.flatnonzero(rise <= 0)[0] + 1
        raise MeasureError(f"V_AGC is not strictly rising in {sweep}: "
                           f"{vagc[row]:.6g} V follows {vagc[row - 1]:.6g} V at step {row + 1}")
    if gain[0] < gain[-1]:
        raise MeasureError(f"{sweep}: the gain rises with V_AGC: the high end (V_AGC = {vagc[-1]:.6g} V) "
                           f"reads {gain[-1]:.3f} dB against {gain[0]:.3f} dB at the low end "
                           f"({vagc[0]:.6g} V), and the higher-gain end must be the low end")
    span = gain.max() - gain.min()
    if span < BAND_DB:
        raise MeasureError(f"{sweep}: the gain range of {span:.3f} dB is below {BAND_DB:.0f} dB, "
                           f"so the central {BAND_DB:.0f} dB does not exist")

    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"the frequencies in {bandwidth} are not positive and strictly rising")
    if frequency[0] > REFERENCE_HZ:
        raise MeasureError(f"{bandwidth} starts at {frequency[0] / 1e6:.6g} MHz, above 1 MHz")

    return {
        "gain_max_db": gain.max(),
        "gain_range_db": span,
        "linearity_db": linearity_db(vagc, gain),
        "cm_shift_mv": (vocm.max() - vocm.min()) * 1e3,
        "idd_ma": idd.max() * 1e3,
        "bw_mhz": bandwidth_mhz(frequency, response, bandwidth),
    }


def figures(folder, steps, iref_steps, environ=None):
    """Figures of every condition that the run holds, each named for its condition."""
    return by_condition(CONDITIONS, lambda label: condition_figures(
        folder, iref_steps if label.startswith("iref") else steps, label), environ)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gain.py", description=__doc__)
    parser.add_argument("--steps", type=int, required=True, help="V_AGC steps of the sweep")
    parser.add_argument("--iref-steps", type=int, required=True,
                        help="V_AGC steps of the sweeps at the ends of IREF's band")
    parser.add_argument("--folder", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR") or "."),
                        help="the run's folder (default $SIGNOFF_DIR, else the current folder)")
    arguments = parser.parse_args(argv)
    if arguments.steps < 2 or arguments.iref_steps < 2:
        parser.error("--steps and --iref-steps must be at least 2")

    return report("gain.py", lambda: figures(arguments.folder, arguments.steps, arguments.iref_steps))


if __name__ == "__main__":
    sys.exit(main())
