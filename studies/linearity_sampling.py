"""Linearity error of the AGC law read from a V_AGC sweep, against the continuous curve."""

import numpy as np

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


def interpolated(v_agc, reduction, step=1e-4):
    """Cubic Hermite curve through the samples, so that the band edges fall between points."""
    fine = np.arange(v_agc[0], v_agc[-1], step)
    return fine, hermite(v_agc, reduction, fine)


def hermite(x, y, fine):
    slopes = np.gradient(y, x)
    index = np.clip(np.searchsorted(x, fine) - 1, 0, len(x) - 2)
    h = x[index + 1] - x[index]
    t = (fine - x[index]) / h
    return ((2 * t**3 - 3 * t**2 + 1) * y[index] + (t**3 - 2 * t**2 + t) * h * slopes[index]
            + (-2 * t**3 + 3 * t**2) * y[index + 1] + (t**3 - t**2) * h * slopes[index + 1])


if __name__ == "__main__":
    dense = np.linspace(-0.4, 0.4, 200001)
    count, worst = deviation(dense, reduction_db(dense))
    print(f"continuous curve: {worst:.2f} dB")
    for step in (0.030, 0.010):
        v_agc = np.arange(-0.3, 0.3 + step / 2, step)
        count, worst = deviation(v_agc, reduction_db(v_agc))
        print(f"{step * 1000:.0f} mV steps, points only: {count} points in the band, {worst:.2f} dB")
        count, worst = deviation(*interpolated(v_agc, reduction_db(v_agc)))
        print(f"{step * 1000:.0f} mV steps, interpolated to the band edges: {worst:.2f} dB")
