"""Linearity error of the AGC law read from a coarse V_AGC sweep against the continuous curve."""

import numpy as np

N_VT = 0.029  # V, weak-inversion slope factor times kT/q at -20 C
RANGE_DB = 24.0
BAND_DB = (2.0, 22.0)  # central 20 dB of gain reduction


def reduction_db(v_agc):
    excess = 10 ** (RANGE_DB / 20) - 1
    return 20 * np.log10(1 + excess / (1 + np.exp(-v_agc / N_VT)))


def worst_deviation(v_agc):
    reduction = reduction_db(v_agc)
    inside = (reduction >= BAND_DB[0]) & (reduction <= BAND_DB[1])
    line = np.polyfit(v_agc[inside], reduction[inside], 1)
    return inside.sum(), np.max(np.abs(reduction[inside] - np.polyval(line, v_agc[inside])))


if __name__ == "__main__":
    count, deviation = worst_deviation(np.linspace(-0.4, 0.4, 200001))
    print(f"continuous curve: {deviation:.2f} dB")
    for step in (0.030, 0.010):
        count, deviation = worst_deviation(np.arange(-0.3, 0.3 + step / 2, step))
        print(f"{step * 1000:.0f} mV steps over +-0.3 V: {count} points in the band, {deviation:.2f} dB")
