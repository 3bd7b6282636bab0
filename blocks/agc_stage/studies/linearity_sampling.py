"""Linearity error of the AGC law read from a V_AGC sweep, against the continuous curve."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[3]
sys.path[:0] = [str(ROOT), str(ROOT / "blocks")]

from agc_stage.measure.gain import linearity_db  # noqa: E402

N_VT = 0.029  # V, slope factor times kT/q at -20 C
RANGE_DB = 24.0
BAND_DB = (2.0, 22.0)  # central 20 dB of gain reduction


def reduction_db(v_agc):
    excess = 10 ** (RANGE_DB / 20) - 1
    return 20 * np.log10(1 + excess / (1 + np.exp(-v_agc / N_VT)))


def deviation(v_agc, reduction):
    inside = (reduction >= BAND_DB[0]) & (reduction <= BAND_DB[1])
    line = np.polyfit(v_agc[inside], reduction[inside], 1)
    return inside.sum(), np.max(np.abs(reduction[inside] - np.polyval(line, v_agc[inside])))


def interpolated(v_agc, reduction):
    """The gain bench's own figure: a cubic through the samples, taken to the band edges."""
    return linearity_db(v_agc, -reduction)


if __name__ == "__main__":
    dense = np.linspace(-0.4, 0.4, 200001)
    count, worst = deviation(dense, reduction_db(dense))
    print(f"continuous curve: {worst:.2f} dB")
    for step in (0.030, 0.010):
        v_agc = np.arange(-0.3, 0.3 + step / 2, step)
        count, worst = deviation(v_agc, reduction_db(v_agc))
        print(f"{step * 1000:.0f} mV steps, points only: {count} points in the band, {worst:.2f} dB")
        worst = interpolated(v_agc, reduction_db(v_agc))
        print(f"{step * 1000:.0f} mV steps, interpolated to the band edges: {worst:.2f} dB")
