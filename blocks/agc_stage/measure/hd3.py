"""Third harmonic and input amplitude of the hd3 bench, from the record that its deck writes in the run's folder."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[3]
sys.path[:0] = [str(ROOT), str(ROOT / "blocks")]

from agc_primitives.records import MeasureError, by_condition, read_table, report, table_name  # noqa: E402

RECORD = "hd3_record.txt"
RECORD_COLUMNS = ("time", "vdiff", "vin")

# the deck's end flag and the conditions that it adds in place of the bench's own
CONDITIONS = {"iref_ends": ["iref18", "iref22"]}

# Parts of one step and of one period. On the bench's 16 periods, a record that misses
# a whole number by 1e-4 of a period leaks -107 dBc of the fundamental into the third
# harmonic's bin.
STEP_TOLERANCE = 1e-4
PERIOD_TOLERANCE = 1e-4

# part of --amplitude
AMPLITUDE_TOLERANCE = 0.01


def whole_periods(time, numbers, frequency, record=RECORD):
    """Periods in the record, which must sit on a uniform grid and span a whole number of them.

    Each sample stands for one step, so n samples span n steps (ngspice's interp saves
    tstart + tstep to tstop, exactly that)."""
    count = len(time)
    if count < 2:
        raise MeasureError(f"{record} has one row, too few for a time step")

    step = (time[-1] - time[0]) / (count - 1)
    if step <= 0:
        raise MeasureError(f"{record} line {numbers[-1]} ends at {time[-1]:.10g} s, "
                           f"not after the start at {time[0]:.10g} s")
    deviation = np.abs(np.diff(time) - step) / step
    worst = int(np.argmax(deviation))
    if deviation[worst] > STEP_TOLERANCE:
        raise MeasureError(f"{record} line {numbers[worst + 1]}: the time step is not uniform, "
                           f"{time[worst + 1] - time[worst]:.6g} s against a mean of {step:.6g} s")

    cycles = count * step * frequency
    periods = round(cycles)
    if periods < 1:
        raise MeasureError(f"{record} spans {cycles:.6f} periods of {frequency:.6g} Hz, less than one")
    if abs(cycles - periods) > PERIOD_TOLERANCE:
        raise MeasureError(f"{record} spans {cycles:.6f} periods of {frequency:.6g} Hz "
                           f"({count} samples of {step:.6g} s), not a whole number")
    if 3 * periods >= count / 2:
        raise MeasureError(f"{record} has {count / periods:.6g} samples per period, "
                           f"too few for the third harmonic (more than 6 are needed)")
    return periods


def spectrum_of(signal, periods, frequency, where):
    """Magnitudes of a rectangular-window FFT of whole periods, whose largest bin above DC is the fundamental."""
    spectrum = np.abs(np.fft.rfft(signal))
    above_dc = spectrum[1:]
    largest = int(np.argmax(above_dc)) + 1
    if largest != periods or np.count_nonzero(above_dc == above_dc.max()) > 1:
        raise MeasureError(f"the fundamental ({frequency:.6g} Hz, bin {periods}) is not the largest bin "
                           f"of {where}: bin {largest} ({largest * frequency / periods:.6g} Hz) is at least "
                           f"as large")
    return spectrum


def hd3_dbc(signal, periods, frequency, record=RECORD):
    """Third harmonic against the fundamental."""
    spectrum = spectrum_of(signal, periods, frequency, record)
    if spectrum[3 * periods] == 0:
        raise MeasureError(f"the third harmonic's bin in {record} is exactly zero and has no level in dB")
    return 20 * np.log10(spectrum[3 * periods] / spectrum[periods])


def input_peak(drive, periods, frequency, amplitude, record=RECORD):
    """Peak of the input's fundamental in V, which must be the row's amplitude within 1%."""
    spectrum = spectrum_of(drive, periods, frequency, f"vin in {record}")
    peak = 2 * spectrum[periods] / len(drive)
    if abs(peak - amplitude) > AMPLITUDE_TOLERANCE * amplitude:
        raise MeasureError(f"the input in {record} is {1e3 * peak:.3f} mV peak at the fundamental, "
                           f"more than {AMPLITUDE_TOLERANCE:.0%} from the {1e3 * amplitude:.3f} mV of --amplitude")
    return peak


def condition_figures(folder, frequency, amplitude, label=""):
    record = table_name(RECORD, label)
    (time, signal, drive), numbers = read_table(folder / record, RECORD_COLUMNS)
    periods = whole_periods(time, numbers, frequency, record)
    return {"hd3_dbc": hd3_dbc(signal, periods, frequency, record),
            "input_mv": 1e3 * input_peak(drive, periods, frequency, amplitude, record)}


def figures(folder, frequency, amplitude, environ=None):
    """Figures of every condition that the run holds, each named for its condition."""
    return by_condition(CONDITIONS, lambda label: condition_figures(folder, frequency, amplitude, label), environ)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hd3.py", description=__doc__)
    parser.add_argument("--frequency", type=float, required=True, help="the deck's sine frequency in Hz")
    parser.add_argument("--amplitude", type=float, required=True,
                        help="the row's input amplitude at the stage's pins, in V peak differential")
    parser.add_argument("--folder", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR") or "."),
                        help="the run's folder (default $SIGNOFF_DIR, else the current folder)")
    arguments = parser.parse_args(argv)
    if not np.isfinite(arguments.frequency) or arguments.frequency <= 0:
        parser.error("--frequency must be a positive number of Hz")
    if not np.isfinite(arguments.amplitude) or arguments.amplitude <= 0:
        parser.error("--amplitude must be a positive number of V")

    return report("hd3.py", lambda: figures(arguments.folder, arguments.frequency, arguments.amplitude))


if __name__ == "__main__":
    sys.exit(main())
