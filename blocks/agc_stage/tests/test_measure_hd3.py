import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from agc_stage.measure import hd3

SCRIPT = Path(__file__).parents[1] / "measure" / "hd3.py"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*\S+")

FREQUENCY = 10e6
PERIODS = 16
POINTS = 128
STEP = 1 / (FREQUENCY * POINTS)

# A cubic into a first-order low-pass. The cube is a product because ngspice's
# v(in)^3 gives +8 for v(in) = -2.
CUBIC_DECK = """* cubic into a low-pass, coherent record
VIN IN 0 sin(0 {amplitude} 10meg)
BCUBE CUBE 0 V = v(in) - {cubic} * v(in) * v(in) * v(in)
RLP CUBE OUT {resistance}
CLP OUT 0 {capacitance}
.option interp
.tran 0.78125n 2.6u 1u 0.78125n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10
run
let vdiff = v(out)
let vin = v(in)
wrdata hd3_record.txt vdiff vin
.endc
.end
"""


def grid(periods=PERIODS, points=POINTS):
    # as ngspice's interp saves it: tstart + tstep to tstop
    step = 1 / (FREQUENCY * points)
    return 1e-6 + step * np.arange(1, periods * points + 1)


def tone(time, levels, amplitude=0.4, offset=0.02, phase=0.3):
    """A sine at FREQUENCY with harmonics at the given levels in dBc, each at its own phase."""
    signal = offset + amplitude * np.sin(2 * np.pi * FREQUENCY * time + phase)
    for harmonic, dbc in levels.items():
        signal += amplitude * 10 ** (dbc / 20) * np.sin(2 * np.pi * harmonic * FREQUENCY * time + 0.7 * harmonic)
    return signal


def drive(time, amplitude=0.1, levels=None):
    """The input at the pins, by default a clean sine at FREQUENCY."""
    return tone(time, levels or {}, amplitude=amplitude, offset=0, phase=1.1)


def write(folder, time, signal, vin=None):
    if vin is None:
        vin = drive(time)
    rows = [f" {moment:.10e}  {value:.10e}  {source:.10e} " for moment, value, source in zip(time, signal, vin)]
    header = " time              vdiff             vin              "
    (folder / hd3.RECORD).write_text("\n".join([header, *rows]) + "\n")


def read_figures(output):
    lines = output.splitlines()
    assert [FIGURE.match(line).group(1) for line in lines] == ["hd3_dbc", "input_mv"]
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def parse(output):
    return read_figures(output)["hd3_dbc"]


def run(folder, frequency="10e6", amplitude="0.1"):
    return hd3.main(["--frequency", frequency, "--amplitude", amplitude, "--folder", str(folder)])


def measured(folder, capsys, time, signal):
    write(folder, time, signal)
    assert run(folder) == 0
    return parse(capsys.readouterr().out)


def fitted_hd3_dbc(time, signal, frequency):
    """HD3 from a least-squares fit of DC and sines and cosines at f and 3f."""
    phase = 2 * np.pi * frequency * time
    basis = np.column_stack([np.ones_like(time), np.sin(phase), np.cos(phase), np.sin(3 * phase), np.cos(3 * phase)])
    weights, *_ = np.linalg.lstsq(basis, signal, rcond=None)
    return 20 * math.log10(math.hypot(*weights[3:5]) / math.hypot(*weights[1:3]))


def refusal(folder, frequency="10e6", amplitude="0.1"):
    result = subprocess.run([sys.executable, str(SCRIPT), "--frequency", frequency, "--amplitude", amplitude,
                             "--folder", str(folder)], capture_output=True, text=True)

    assert result.returncode == 1
    assert not any(FIGURE.match(line) for line in result.stdout.splitlines())
    assert result.stderr.startswith("hd3.py: ") and result.stderr.count("\n") == 1
    return result.stderr


# Levels around the row's -40 dBc

@pytest.mark.parametrize("level", [-39.9, -40.1])
def test_third_just_past_and_under_limit(tmp_path, capsys, level):
    time = grid()
    read = measured(tmp_path, capsys, time, tone(time, {2: -35, 3: level, 5: -55, 7: -70}))

    assert read == pytest.approx(level, abs=0.05)
    assert (read > -40) == (level > -40)


@pytest.mark.parametrize("third, fifth", [(-45, -35), (-35, -45)])
def test_third_not_largest_harmonic(tmp_path, capsys, third, fifth):
    time = grid()

    assert measured(tmp_path, capsys, time, tone(time, {3: third, 5: fifth})) == pytest.approx(third, abs=0.01)


def test_start_time_and_phase_do_not_matter(tmp_path, capsys):
    time = grid()
    shifted = time + 0.37 / FREQUENCY

    assert measured(tmp_path, capsys, shifted, tone(time, {3: -32.5})) == pytest.approx(-32.5, abs=0.01)


def test_fewest_points_per_period(tmp_path, capsys):
    time = grid(periods=3, points=7)

    assert measured(tmp_path, capsys, time, tone(time, {3: -30})) == pytest.approx(-30, abs=0.01)


# A second method on the same record

def test_least_squares_on_synthetic_record(tmp_path, capsys):
    time = grid()
    signal = tone(time, {2: -30, 3: -41, 4: -50, 5: -38}) + np.random.default_rng(7).normal(0, 1e-3, time.size)

    assert measured(tmp_path, capsys, time, signal) == pytest.approx(fitted_hd3_dbc(time, signal, FREQUENCY), abs=0.5)


def test_least_squares_on_ngspice_record(tmp_path, capsys):
    amplitude, cubic, resistance, capacitance = 0.1, 4.0, 1e3, 5e-12
    deck = CUBIC_DECK.format(amplitude=amplitude, cubic=cubic, resistance=resistance, capacitance=capacitance)
    (tmp_path / "cubic.sp").write_text(deck)
    simulation = subprocess.run(["ngspice", "-b", "cubic.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert simulation.returncode == 0, simulation.stdout + simulation.stderr

    (time, signal, _), _ = hd3.read_table(tmp_path / hd3.RECORD, hd3.RECORD_COLUMNS)
    assert run(tmp_path) == 0
    read = read_figures(capsys.readouterr().out)

    # (A sin)^3 = A^3 (3 sin - sin 3x) / 4, then the low-pass at f and 3f
    corner = 1 / (2 * math.pi * resistance * capacitance)
    fundamental = amplitude - 0.75 * cubic * amplitude**3
    third = 0.25 * cubic * amplitude**3
    expected = (20 * math.log10(third / fundamental)
                + 10 * math.log10((1 + (FREQUENCY / corner) ** 2) / (1 + (3 * FREQUENCY / corner) ** 2)))

    assert time.size == PERIODS * POINTS
    assert read["hd3_dbc"] == pytest.approx(fitted_hd3_dbc(time, signal, FREQUENCY), abs=0.5)
    # trapezoidal steps of T/128 read 0.04 dB above the closed form here
    assert read["hd3_dbc"] == pytest.approx(expected, abs=0.1)
    # interp draws straight lines between the internal steps, which reads the source 0.024 mV low
    assert read["input_mv"] == pytest.approx(1e3 * amplitude, abs=0.05)


def test_runs_alone_in_signoff_dir(tmp_path):
    time = grid()
    write(tmp_path, time, tone(time, {3: -42}))
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path)}
    result = subprocess.run([sys.executable, str(SCRIPT), "--frequency", "10e6", "--amplitude", "0.1"], cwd="/",
                            env=environment, capture_output=True, text=True)

    assert result.returncode == 0, result.stderr
    assert parse(result.stdout) == pytest.approx(-42, abs=0.01)


# Tolerances of the grid, just inside and just past

@pytest.mark.parametrize("miss, accepted", [(0.5e-4, True), (2e-4, False), (-0.5e-4, True), (-2e-4, False)])
def test_whole_periods_tolerance(tmp_path, capsys, miss, accepted):
    time = 1e-6 + STEP * (1 + miss / PERIODS) * np.arange(1, PERIODS * POINTS + 1)
    signal = tone(time, {3: -40})
    write(tmp_path, time, signal)

    if accepted:
        assert run(tmp_path) == 0
        assert parse(capsys.readouterr().out) == pytest.approx(-40, abs=0.05)
    else:
        assert f"spans {PERIODS + miss:.6f} periods" in refusal(tmp_path)


@pytest.mark.parametrize("error, accepted", [(0.5e-4, True), (2e-4, False), (-0.5e-4, True), (-2e-4, False)])
def test_uniform_step_tolerance(tmp_path, capsys, error, accepted):
    time = grid()
    time[700:] += error * STEP
    write(tmp_path, time, tone(grid(), {3: -40}))

    if accepted:
        assert run(tmp_path) == 0
        assert parse(capsys.readouterr().out) == pytest.approx(-40, abs=0.05)
    else:
        assert "line 702: the time step is not uniform" in refusal(tmp_path)


# Input amplitude at the pins

@pytest.mark.parametrize("millivolts, accepted", [(100.9, True), (101.1, False), (99.1, True), (98.9, False)])
def test_input_amplitude_tolerance(tmp_path, capsys, millivolts, accepted):
    time = grid()
    write(tmp_path, time, tone(time, {3: -40}), drive(time, millivolts / 1e3))

    if accepted:
        assert run(tmp_path) == 0
        assert read_figures(capsys.readouterr().out)["input_mv"] == pytest.approx(millivolts, abs=0.01)
    else:
        assert (f"the input in hd3_record.txt is {millivolts:.3f} mV peak at the fundamental, "
                f"more than 1% from the 100.000 mV of --amplitude") in refusal(tmp_path)


@pytest.mark.parametrize("amplitude, peak", [("0.1", 0.100437), ("0.1", 0.099562), ("0.25", 0.24873)])
def test_input_figure(tmp_path, capsys, amplitude, peak):
    # a DC above the fundamental, harmonics and noise around the drive
    time = grid()
    vin = drive(time, peak, {2: -40, 3: -45, 5: -50}) + 0.3 + np.random.default_rng(11).normal(0, 1e-4, time.size)
    write(tmp_path, time, tone(time, {3: -40}), vin)

    assert run(tmp_path, amplitude=amplitude) == 0
    output = capsys.readouterr().out

    assert re.search(r"^input_mv = \d+\.\d{3}$", output, re.MULTILINE)
    assert read_figures(output)["input_mv"] == pytest.approx(1e3 * peak, abs=0.01)


def test_input_figure_on_fewest_points_per_period(tmp_path, capsys):
    time = grid(periods=3, points=7)
    write(tmp_path, time, tone(time, {3: -30}), drive(time, 0.1007))

    assert run(tmp_path) == 0
    assert read_figures(capsys.readouterr().out) == pytest.approx({"hd3_dbc": -30, "input_mv": 100.7}, abs=0.01)


@pytest.mark.parametrize("levels, says", [
    ({3: 3}, "bin 48 (3e+07 Hz) is at least as large"),
    ({2: 1}, "bin 32 (2e+07 Hz) is at least as large"),
    ({5: 12}, "bin 80 (5e+07 Hz) is at least as large"),
])
def test_input_not_the_drive(tmp_path, levels, says):
    time = grid()
    write(tmp_path, time, tone(time, {3: -40}), drive(time, levels=levels))

    message = refusal(tmp_path)

    assert "the fundamental (1e+07 Hz, bin 16) is not the largest bin of vin in hd3_record.txt" in message
    assert says in message


def test_input_flat(tmp_path):
    time = grid()
    write(tmp_path, time, tone(time, {3: -40}), np.full_like(time, 0.6))

    assert "is not the largest bin of vin in hd3_record.txt" in refusal(tmp_path)


def test_output_refused_ahead_of_input(tmp_path):
    time = grid()
    write(tmp_path, time, tone(time, {3: 1}), drive(time, 0.2))

    assert "is not the largest bin of hd3_record.txt" in refusal(tmp_path)


# Refusals

def test_record_not_whole_periods(tmp_path):
    time = grid(periods=17)[:-40]
    write(tmp_path, time, tone(time, {3: -40}))

    assert "spans 16.687500 periods of 1e+07 Hz (2136 samples of 7.8125e-10 s), not a whole number" in refusal(tmp_path)


def test_record_with_both_ends(tmp_path):
    # what ngspice's linearize writes: tstart to tstop, one sample too many
    time = 1e-6 + STEP * np.arange(PERIODS * POINTS + 1)
    write(tmp_path, time, tone(time, {3: -40}))

    assert "spans 16.00781" in refusal(tmp_path)


def test_frequency_other_than_deck(tmp_path):
    time = grid()
    write(tmp_path, time, tone(time, {3: -40}))

    assert "the fundamental (2e+07 Hz, bin 32) is not the largest bin" in refusal(tmp_path, "20e6")
    assert "not a whole number" in refusal(tmp_path, "10.1e6")


def test_time_not_uniform(tmp_path):
    # tran without interp saves its own steps
    steps = STEP * np.random.default_rng(3).uniform(0.7, 1.0, PERIODS * POINTS)
    time = 1e-6 + np.cumsum(steps)
    write(tmp_path, time, tone(time, {3: -40}))

    says = re.compile(r"hd3_record\.txt line \d+: the time step is not uniform, \S+ s against a mean of")

    assert says.search(refusal(tmp_path))


def test_time_falling(tmp_path):
    time = grid()[::-1]
    write(tmp_path, time, tone(time, {3: -40}))

    assert f"line {time.size + 1} ends at" in refusal(tmp_path)


def test_time_repeated(tmp_path):
    time = np.full(256, 1e-6)
    write(tmp_path, time, tone(grid(periods=2), {3: -40}))

    assert "not after the start" in refusal(tmp_path)


@pytest.mark.parametrize("levels, says", [
    ({2: 3}, "bin 32 (2e+07 Hz) is at least as large"),
    ({3: 1}, "bin 48 (3e+07 Hz) is at least as large"),
])
def test_fundamental_not_largest(tmp_path, levels, says):
    time = grid()
    write(tmp_path, time, tone(time, levels))

    message = refusal(tmp_path)

    assert "the fundamental (1e+07 Hz, bin 16) is not the largest bin of hd3_record.txt" in message
    assert says in message


def test_large_dc_is_not_the_fundamental(tmp_path, capsys):
    time = grid()

    assert measured(tmp_path, capsys, time, tone(time, {3: -40}, offset=1.0)) == pytest.approx(-40, abs=0.01)


def test_flat_record(tmp_path):
    time = grid()
    write(tmp_path, time, np.zeros_like(time))

    assert "is not the largest bin" in refusal(tmp_path)


def test_third_harmonic_exactly_zero(tmp_path):
    # a cosine on twelve points, written so that the third harmonic's sums cancel exactly
    time = grid(periods=2, points=12)
    root = math.sqrt(3) / 2
    signal = np.tile([1, root, 0.5, 0, -0.5, -root, -1, -root, -0.5, 0, 0.5, root], 2)
    write(tmp_path, time, signal)

    assert "third harmonic's bin in hd3_record.txt is exactly zero" in refusal(tmp_path)


def test_too_few_points_per_period(tmp_path):
    time = grid(periods=4, points=6)
    write(tmp_path, time, tone(time, {}))

    assert "has 6 samples per period, too few for the third harmonic" in refusal(tmp_path)


def test_shorter_than_one_period(tmp_path):
    time = grid(periods=1)[:50]
    write(tmp_path, time, tone(time, {}))

    assert "spans 0.390625 periods of 1e+07 Hz, less than one" in refusal(tmp_path)


def test_one_row(tmp_path):
    write(tmp_path, grid()[:1], [0.1])

    assert "has one row, too few for a time step" in refusal(tmp_path)


@pytest.mark.parametrize("text, says", [
    (None, "hd3_record.txt is missing from"),
    ("", "hd3_record.txt is empty"),
    ("\n  \n", "hd3_record.txt is empty"),
    (" time vdiff vin\n", "hd3_record.txt has a header and no rows"),
    (" time vdiff\n 1e-06 0.1\n", "hd3_record.txt line 1 has the columns 'time vdiff', expected 'time vdiff vin'"),
    (" time v(outp) vin\n 1e-06 0.1 0.1\n",
     "hd3_record.txt line 1 has the columns 'time v(outp) vin', expected 'time vdiff vin'"),
    (" time vin vdiff\n 1e-06 0.1 0.1\n",
     "hd3_record.txt line 1 has the columns 'time vin vdiff', expected 'time vdiff vin'"),
    (" 1e-06 0.1 0.1\n 2e-06 0.2 0.1\n",
     "hd3_record.txt line 1 has the columns '1e-06 0.1 0.1', expected 'time vdiff vin'"),
    (" time vdiff vin\n 1e-06 0.1 0.1\n 2e-06 0.2 0.1 0.3\n", "hd3_record.txt line 3 has 4 values, expected 3"),
    (" time vdiff vin\n 1e-06 0.1 0.1\n 2e-06 0.2\n", "hd3_record.txt line 3 has 2 values, expected 3"),
    (" time vdiff vin\n 1e-06 0.1 0.1\n 2e-06\n", "hd3_record.txt line 3 has 1 values, expected 3"),
    (" time vdiff vin\n 1e-06 0.1 0.1\n 2e-06 0.2x 0.1\n", "hd3_record.txt line 3 does not parse: '2e-06 0.2x 0.1'"),
    (" time vdiff vin\n 1e-06 0.1 0.1\n 2e-06 0.2 1e-3.5\n",
     "hd3_record.txt line 3 does not parse: '2e-06 0.2 1e-3.5'"),
    (" time vdiff vin\n 1e-06 0.1 0.1\n\n 2e-06 nan 0.1\n", "hd3_record.txt line 4 holds nan or inf: '2e-06 nan 0.1'"),
    (" time vdiff vin\n 1e-06 0.1 0.1\n 2e-06 -inf 0.1\n", "hd3_record.txt line 3 holds nan or inf"),
    (" time vdiff vin\n 1e-06 0.1 0.1\n 2e-06 0.1 inf\n", "hd3_record.txt line 3 holds nan or inf"),
    (" time vdiff vin\n inf 0.1 0.1\n 2e-06 0.1 0.1\n", "hd3_record.txt line 2 holds nan or inf"),
])
def test_garbled_record(tmp_path, text, says):
    if text is not None:
        (tmp_path / hd3.RECORD).write_text(text)

    assert says in refusal(tmp_path)


def test_nan_in_a_whole_record(tmp_path):
    time = grid()
    signal = tone(time, {3: -40})
    signal[1000] = np.nan
    write(tmp_path, time, signal)

    assert "hd3_record.txt line 1002 holds nan or inf" in refusal(tmp_path)


@pytest.mark.parametrize("frequency", ["0", "-10e6", "nan", "inf", "ten"])
def test_frequency_must_be_positive(tmp_path, frequency):
    result = subprocess.run([sys.executable, str(SCRIPT), "--frequency", frequency, "--amplitude", "0.1",
                             "--folder", str(tmp_path)], capture_output=True)

    assert result.returncode == 2


def test_frequency_is_required(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "--amplitude", "0.1", "--folder", str(tmp_path)],
                            capture_output=True)

    assert result.returncode == 2


@pytest.mark.parametrize("amplitude", ["0", "-0.1", "nan", "inf", "-inf", "tenth", "100mV"])
def test_amplitude_must_be_positive(tmp_path, amplitude):
    time = grid()
    write(tmp_path, time, tone(time, {3: -40}))
    result = subprocess.run([sys.executable, str(SCRIPT), "--frequency", "10e6", f"--amplitude={amplitude}",
                             "--folder", str(tmp_path)], capture_output=True, text=True)

    assert result.returncode == 2
    assert "--amplitude" in result.stderr
    assert not result.stdout


def test_amplitude_is_required(tmp_path):
    time = grid()
    write(tmp_path, time, tone(time, {3: -40}))
    result = subprocess.run([sys.executable, str(SCRIPT), "--frequency", "10e6", "--folder", str(tmp_path)],
                            capture_output=True, text=True)

    assert result.returncode == 2
    assert "--amplitude" in result.stderr


# conditions at the ends of IREF's band

def write_for(folder, label, level):
    time = grid()
    write(folder, time, tone(time, {3: level}))
    (folder / hd3.RECORD).rename(folder / hd3.RECORD.replace(".txt", f"_{label}.txt"))


def test_iref_ends_name_each_condition(tmp_path):
    write_for(tmp_path, "iref18", -41)
    write_for(tmp_path, "iref22", -45)

    values = hd3.figures(tmp_path, FREQUENCY, 0.1, {"SIGNOFF_IREF_ENDS": "1.0"})
    assert list(values) == ["hd3_iref18_dbc", "input_iref18_mv", "hd3_iref22_dbc", "input_iref22_mv"]
    assert values["hd3_iref18_dbc"] == pytest.approx(-41, abs=0.01)
    assert values["hd3_iref22_dbc"] == pytest.approx(-45, abs=0.01)


def test_iref_end_missing(tmp_path):
    write_for(tmp_path, "iref22", -45)

    with pytest.raises(hd3.MeasureError, match="hd3_record_iref18.txt is missing"):
        hd3.figures(tmp_path, FREQUENCY, 0.1, {"SIGNOFF_IREF_ENDS": "1"})


def test_iref_ends_flag_garbled(tmp_path):
    write_for(tmp_path, "iref18", -41)

    with pytest.raises(hd3.MeasureError, match="SIGNOFF_IREF_ENDS is '0.99', not 0 or 1"):
        hd3.figures(tmp_path, FREQUENCY, 0.1, {"SIGNOFF_IREF_ENDS": "0.99"})
