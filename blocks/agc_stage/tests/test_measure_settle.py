import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from agc_stage.measure import settle

SCRIPT = Path(__file__).parents[1] / "measure" / "settle.py"
TANK_DECK = Path(__file__).parent / "cases" / "settle" / "rlc_tank.sp"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*\S+")
FIGURES = ["settle_us", "overshoot_pct", "settle_max_gain_us", "overshoot_max_gain_pct", "settle_min_gain_us",
           "overshoot_min_gain_pct", "op_vocm_mv", "op_vicm_mv", "op_idd_pct"]

RAMP_END = 1e-6
STEP_AT = 17e-6
STOP = 20e-6
ARGUMENTS = ["--ramp-end", "1e-6", "--step-at", "17e-6"]

VDD = 1.2
VOCM = 0.314
VICM = 0.723
IDD = 1.01e-3


def grid():
    # 10 ns to the step, then 1 ns
    return np.concatenate([np.arange(1, 1701) * 10e-9, STEP_AT + np.arange(1, 3001) * 1e-9])


def start(time, size=0.2, tau=0.5e-6):
    """Supply ramp, then an exponential approach to VOCM from size above."""
    after = np.maximum(time - RAMP_END, 0)
    return np.where(time < RAMP_END, VOCM * time / RAMP_END, VOCM + size * np.exp(-after / tau))


def second_order_step(time, zeta, size=5e-3, frequency=5e6):
    """The common mode stepping by size, as a second-order low-pass with the damping zeta."""
    after = np.maximum(time - STEP_AT, 0)
    omega = 2 * np.pi * frequency
    if zeta < 1:
        damped = omega * math.sqrt(1 - zeta**2)
        decay = np.exp(-zeta * omega * after) * (np.cos(damped * after)
                                                 + zeta / math.sqrt(1 - zeta**2) * np.sin(damped * after))
    elif zeta == 1:
        decay = (1 + omega * after) * np.exp(-omega * after)
    else:
        root = math.sqrt(zeta**2 - 1)
        fast, slow = omega * (zeta + root), omega * (zeta - root)
        decay = (fast * np.exp(-slow * after) - slow * np.exp(-fast * after)) / (fast - slow)
    return size * (1 - decay)


def loop_step(time, zeta, peak=30e-3, shift=2e-3, frequency=5e6):
    """A loop's answer to a current step: a damped swing of tens of mV that returns to a small shift.

    It starts from the old value, shift below the final one, and its successive peaks fall
    by exp(-pi zeta / sqrt(1 - zeta^2)), whatever the phase."""
    after = np.maximum(time - STEP_AT, 0)
    omega = 2 * np.pi * frequency
    damped = omega * math.sqrt(1 - zeta**2)
    swing = np.exp(-zeta * omega * after) * (peak * np.sin(damped * after) - shift * np.cos(damped * after))
    return np.where(time < STEP_AT, 0, shift + swing)


def overdamped_loop_step(time, peak=30e-3, shift=2e-3):
    after = np.maximum(time - STEP_AT, 0)
    swing = peak * np.exp(-after / 100e-9) - (peak + shift) * np.exp(-after / 20e-9)
    return np.where(time < STEP_AT, 0, shift + swing)


def overshoot(zeta):
    return 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta**2))


def damping(percent):
    """The damping ratio of a second-order step that overshoots by percent."""
    logarithm = math.log(percent / 100)
    return -logarithm / math.sqrt(math.pi**2 + logarithm**2)


def write_table(path, columns, rows):
    lines = [" " + "  ".join(f"{name:<16}" for name in columns)]
    lines += [" " + "  ".join(f"{value: .10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write(folder, end, vocm=None, vicm=None, idd=None, time=None, working=None):
    """One end's record and operating point. The defaults are a stage that starts and steps cleanly."""
    time = grid() if time is None else time
    ramp = np.minimum(time / RAMP_END, 1)
    vocm = start(time) + loop_step(time, 0.5) if vocm is None else vocm
    vicm = VICM * ramp if vicm is None else vicm
    idd = IDD * ramp if idd is None else idd
    vagc = -0.5 if end == "max_gain" else 0.5
    working = (vagc, VOCM, VICM, IDD) if working is None else working
    write_table(folder / settle.RECORD.format(end=end), settle.RECORD_COLUMNS, zip(time, vocm, vicm, idd))
    write_table(folder / settle.OPERATING_POINT.format(end=end), settle.OPERATING_POINT_COLUMNS, [working])


def write_both(folder, **record):
    for end in settle.ENDS:
        write(folder, end, **record)


def parse(output):
    lines = output.splitlines()
    assert [FIGURE.match(line).group(1) for line in lines] == FIGURES
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


def measured(folder, capsys):
    assert settle.main([*ARGUMENTS, "--folder", str(folder)]) == 0
    return parse(capsys.readouterr().out)


def refusal(folder, arguments=ARGUMENTS):
    result = subprocess.run([sys.executable, str(SCRIPT), *arguments, "--folder", str(folder)],
                            capture_output=True, text=True)

    assert result.returncode == 1
    assert not any(FIGURE.match(line) for line in result.stdout.splitlines())
    assert result.stderr.startswith("settle.py: ") and result.stderr.count("\n") == 1
    return result.stderr


# Overshoot of a second-order step around the row's 25%

@pytest.mark.parametrize("percent", [25.2, 24.8])
def test_step_just_past_and_under_limit(tmp_path, capsys, percent):
    zeta = damping(percent)
    write_both(tmp_path, vocm=start(grid()) + second_order_step(grid(), zeta))

    read = measured(tmp_path, capsys)["overshoot_pct"]

    assert overshoot(zeta) == pytest.approx(percent)
    assert read == pytest.approx(overshoot(zeta), abs=0.01)
    assert (read > 25) == (percent > 25)


@pytest.mark.parametrize("zeta", [0.2, 0.6, 0.9])
def test_step_follows_damping(tmp_path, capsys, zeta):
    write_both(tmp_path, vocm=start(grid()) + second_order_step(grid(), zeta))

    assert measured(tmp_path, capsys)["overshoot_pct"] == pytest.approx(overshoot(zeta), abs=0.01)


@pytest.mark.parametrize("zeta", [1.0, 1.5])
def test_overdamped_step_reads_zero(tmp_path, capsys, zeta):
    write_both(tmp_path, vocm=start(grid()) + second_order_step(grid(), zeta))

    assert measured(tmp_path, capsys)["overshoot_pct"] == 0


# A loop's swing against its small final shift

@pytest.mark.parametrize("zeta", [0.3, 0.5])
def test_loop_swing_read_against_first_peak(tmp_path, capsys, zeta):
    write_both(tmp_path, vocm=start(grid()) + loop_step(grid(), zeta))

    read = measured(tmp_path, capsys)["overshoot_pct"]

    # against the 2 mV shift the second swing would read several hundred percent
    assert read == pytest.approx(overshoot(zeta), abs=0.01)


def test_overdamped_loop_reads_zero(tmp_path, capsys):
    # it starts 2 mV below its final value, on the side opposite its peak, and that is no overshoot
    write_both(tmp_path, vocm=start(grid()) + overdamped_loop_step(grid()))

    assert measured(tmp_path, capsys)["overshoot_pct"] == 0


def test_falling_loop_swing(tmp_path, capsys):
    write_both(tmp_path, vocm=start(grid()) - loop_step(grid(), 0.4))

    assert measured(tmp_path, capsys)["overshoot_pct"] == pytest.approx(overshoot(0.4), abs=0.01)


# Settling after the ramp

@pytest.mark.parametrize("side", [1, -1])
def test_settle_of_exponential(tmp_path, capsys, side):
    # 0.2 V at the ramp's end, 0.5 us time constant: within 10 mV after 0.5 us * ln(20)
    time = grid()
    write_both(tmp_path, vocm=VOCM + side * (start(time) - VOCM) + loop_step(time, 0.5))

    assert measured(tmp_path, capsys)["settle_us"] == pytest.approx(0.5 * math.log(20), abs=1e-3)


@pytest.mark.parametrize("settle_us", [4.99, 5.01])
def test_settle_just_inside_and_past_limit(tmp_path, capsys, settle_us):
    # from 1 V above, so that the tail left at the step is below 1 uV
    time = grid()
    write_both(tmp_path, vocm=start(time, size=1.0, tau=settle_us * 1e-6 / math.log(100)) + loop_step(time, 0.5))

    read = measured(tmp_path, capsys)["settle_us"]

    assert read == pytest.approx(settle_us, abs=2e-3)
    assert (read > 5) == (settle_us > 5)


@pytest.mark.parametrize("height, settle_us", [(9.9e-3, 0.3 * math.log(20)), (10.1e-3, 4.0 + 0.1 * (1 - 10 / 10.1))])
def test_late_excursion_just_inside_and_past_band(tmp_path, capsys, height, settle_us):
    # a triangle 0.1 us each side of 5 us, on a record that settled at 0.899 us
    time = grid()
    excursion = height * np.maximum(1 - np.abs(time - 5e-6) / 0.1e-6, 0)
    write_both(tmp_path, vocm=start(time, tau=0.3e-6) + excursion + loop_step(time, 0.5))

    assert measured(tmp_path, capsys)["settle_us"] == pytest.approx(settle_us, abs=1e-3)


def test_inside_band_at_ramp_end(tmp_path, capsys):
    time = grid()
    write_both(tmp_path, vocm=start(time, size=9e-3) + loop_step(time, 0.5))

    assert measured(tmp_path, capsys)["settle_us"] == 0


# Worst of the two ends

@pytest.mark.parametrize("slow", ["max_gain", "min_gain"])
def test_worst_settle_in_either_order(tmp_path, capsys, slow):
    time = grid()
    for end in settle.ENDS:
        tau = 3e-6 / math.log(20) if end == slow else 2e-6 / math.log(20)
        write(tmp_path, end, vocm=start(time, tau=tau) + loop_step(time, 0.5))

    read = measured(tmp_path, capsys)

    assert read["settle_us"] == pytest.approx(3, abs=2e-3)
    assert read[f"settle_{slow}_us"] == pytest.approx(3, abs=2e-3)
    assert read[f"settle_{'min_gain' if slow == 'max_gain' else 'max_gain'}_us"] == pytest.approx(2, abs=2e-3)


@pytest.mark.parametrize("ringing", ["max_gain", "min_gain"])
def test_worst_overshoot_in_either_order(tmp_path, capsys, ringing):
    time = grid()
    for end in settle.ENDS:
        write(tmp_path, end, vocm=start(time) + loop_step(time, 0.3 if end == ringing else 0.6))

    read = measured(tmp_path, capsys)

    assert read["overshoot_pct"] == pytest.approx(overshoot(0.3), abs=0.01)
    assert read[f"overshoot_{ringing}_pct"] == pytest.approx(overshoot(0.3), abs=0.01)
    assert read[f"overshoot_{'min_gain' if ringing == 'max_gain' else 'max_gain'}_pct"] == pytest.approx(
        overshoot(0.6), abs=0.01)


# A second method: an ngspice tank whose current-step swing falls by a known ratio

def test_ngspice_tank_against_closed_form(tmp_path, capsys):
    (tmp_path / TANK_DECK.name).write_text(TANK_DECK.read_text())
    run = subprocess.run(["ngspice", "-b", TANK_DECK.name], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr

    parameters = dict(re.findall(r"(\w+)=([-+.\deE]+)(?=\s|$)", TANK_DECK.read_text()))
    inductance, capacitance = float(parameters["inductance"]), float(parameters["capacitance"])
    read = measured(tmp_path, capsys)

    # R, L and C in parallel: zeta = sqrt(L / C) / (2 R), 0.35 and 0.50 here
    for end in settle.ENDS:
        zeta = math.sqrt(inductance / capacitance) / (2 * float(parameters[f"resistance_{end}"]))
        assert read[f"overshoot_{end}_pct"] == pytest.approx(overshoot(zeta), abs=0.1)
    assert read["overshoot_pct"] == pytest.approx(30.91, abs=0.1)
    assert read["settle_us"] == 0


def test_runs_alone_in_signoff_dir(tmp_path):
    write_both(tmp_path)
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path)}
    result = subprocess.run([sys.executable, str(SCRIPT), *ARGUMENTS], cwd="/", env=environment,
                            capture_output=True, text=True)

    assert result.returncode == 0, result.stderr
    assert parse(result.stdout)["overshoot_pct"] == pytest.approx(overshoot(0.5), abs=0.01)


# Dead start

def test_dead_start(tmp_path):
    # outputs at VDD, VICM and the current at zero, all constant
    time = grid()
    write_both(tmp_path, vocm=np.full_like(time, VDD), vicm=np.zeros_like(time), idd=np.full_like(time, 1e-6))

    message = refusal(tmp_path)

    assert "at maximum gain the settled output common mode is 1.2000 V against 0.3140 V" in message
    assert "886.0 mV apart (more than 10 mV): the stage did not start as .op finds it" in message


@pytest.mark.parametrize("column, offset, says", [
    ("vocm", 10.5e-3, "settled output common mode is 0.3245 V against 0.3140 V at the operating point, 10.5 mV"),
    ("vocm", -10.5e-3, "settled output common mode is 0.3035 V against 0.3140 V at the operating point, 10.5 mV"),
    ("vicm", 10.5e-3, "settled VICM is 0.7335 V against 0.7230 V at the operating point, 10.5 mV"),
    ("vicm", -10.5e-3, "settled VICM is 0.7125 V against 0.7230 V at the operating point, 10.5 mV"),
    ("idd", 0.105 * IDD, "settled supply current is 1.116 mA against 1.01 mA at the operating point, 10.5%"),
    ("idd", -0.105 * IDD, "settled supply current is 0.904 mA against 1.01 mA at the operating point, 10.5%"),
])
def test_just_past_operating_point(tmp_path, column, offset, says):
    time = grid()
    ramp = np.minimum(time / RAMP_END, 1)
    record = {"vocm": start(time) + loop_step(time, 0.5), "vicm": VICM * ramp, "idd": IDD * ramp}
    record[column] = record[column] + offset * ramp
    write(tmp_path, "max_gain")
    write(tmp_path, "min_gain", **record)

    assert f"at minimum gain the {says}" in refusal(tmp_path)


@pytest.mark.parametrize("column, offset", [("vocm", 9.5e-3), ("vicm", -9.5e-3), ("idd", 0.095 * IDD),
                                            ("idd", -0.095 * IDD)])
def test_just_inside_operating_point(tmp_path, capsys, column, offset):
    time = grid()
    ramp = np.minimum(time / RAMP_END, 1)
    record = {"vocm": start(time) + loop_step(time, 0.5), "vicm": VICM * ramp, "idd": IDD * ramp}
    record[column] = record[column] + offset * ramp
    write(tmp_path, "max_gain", **record)
    write(tmp_path, "min_gain")

    read = measured(tmp_path, capsys)
    figure = {"vocm": "op_vocm_mv", "vicm": "op_vicm_mv", "idd": "op_idd_pct"}[column]

    assert read[figure] == pytest.approx(9.5, abs=0.01)


def test_operating_point_current_not_positive(tmp_path):
    write(tmp_path, "max_gain")
    write(tmp_path, "min_gain", working=(0.5, VOCM, VICM, 0.0))

    assert "settle_min_gain_op.txt holds a supply current of 0 A, not above zero" in refusal(tmp_path)


@pytest.mark.parametrize("end, vagc, says", [
    ("max_gain", 0.5, "settle_max_gain_op.txt holds V_AGC = 0.5 V, not at the low end for maximum gain"),
    ("min_gain", -0.5, "settle_min_gain_op.txt holds V_AGC = -0.5 V, not at the high end for minimum gain"),
    ("min_gain", 0.0, "settle_min_gain_op.txt holds V_AGC = 0 V, not at the high end for minimum gain"),
])
def test_operating_point_at_wrong_end(tmp_path, end, vagc, says):
    write_both(tmp_path)
    write(tmp_path, end, working=(vagc, VOCM, VICM, IDD))

    assert says in refusal(tmp_path)


def test_operating_point_with_two_rows(tmp_path):
    write_both(tmp_path)
    write_table(tmp_path / "settle_max_gain_op.txt", settle.OPERATING_POINT_COLUMNS,
                [(-0.5, VOCM, VICM, IDD), (0.5, VOCM, VICM, IDD)])

    assert "settle_max_gain_op.txt has 2 rows, expected 1" in refusal(tmp_path)


# Records that hold no final value

def test_not_still_before_step(tmp_path):
    time = grid()
    write_both(tmp_path, vocm=start(time, tau=4e-6) + loop_step(time, 0.5))

    says = re.compile(r"at maximum gain the output common mode still moves by \S+ mV in the last 1 us before "
                      r"the step, more than 0.1 mV, so the record holds no final value")

    assert says.search(refusal(tmp_path))


@pytest.mark.parametrize("drift, accepted", [(0.09e-3, True), (0.11e-3, False)])
def test_drift_before_step_just_inside_and_past(tmp_path, capsys, drift, accepted):
    # a straight rise over the last 1 us before the step lies drift either side of its mean
    time = grid()
    rise = 2 * drift * np.clip((time - (STEP_AT - 1e-6)) / 1e-6, 0, 1)
    write_both(tmp_path, vocm=start(time) + rise + loop_step(time, 0.5))

    if accepted:
        assert measured(tmp_path, capsys)["overshoot_pct"] == pytest.approx(overshoot(0.5), abs=0.01)
    else:
        assert "still moves by 0.11 mV in the last 1 us before the step" in refusal(tmp_path)


@pytest.mark.parametrize("fraction, accepted", [(0.009, True), (0.011, False)])
def test_drift_at_end_just_inside_and_past(tmp_path, capsys, fraction, accepted):
    # A straight rise over the record's last 1 us lies its half-height either side of the final
    # value, which it also lifts by that much above the 5 mV step's start.
    time = grid()
    size = 5e-3
    half = fraction * size / (1 - fraction)
    rise = 2 * half * np.clip((time - (STOP - 1e-6)) / 1e-6, 0, 1)
    write_both(tmp_path, vocm=start(time) + second_order_step(time, 0.6, size=size) + rise)

    if accepted:
        expected = (overshoot(0.6) / 100 * size - half) / (size + half) * 100
        assert measured(tmp_path, capsys)["overshoot_pct"] == pytest.approx(expected, abs=0.01)
    else:
        assert "in the last 1 us of the record, 1.1% of its first peak, so the record holds no final value" in (
            refusal(tmp_path))


def test_still_ringing_at_end(tmp_path):
    time = grid()
    write_both(tmp_path, vocm=start(time) + loop_step(time, 0.02))

    says = re.compile(r"at maximum gain the output common mode still moves by \S+ mV in the last 1 us of the "
                      r"record, \S+% of its first peak, so the record holds no final value")

    assert says.search(refusal(tmp_path))


@pytest.mark.parametrize("size, accepted", [(1.1e-6, True), (0.9e-6, False)])
def test_smallest_step_just_inside_and_past(tmp_path, capsys, size, accepted):
    time = grid()
    write_both(tmp_path, vocm=start(time) + second_order_step(time, 0.6, size=size))

    if accepted:
        assert measured(tmp_path, capsys)["overshoot_pct"] == pytest.approx(overshoot(0.6), abs=0.01)
    else:
        assert "the output common mode moves by 0.9 uV after the step, too little to read" in refusal(tmp_path)


def test_no_answer_to_step(tmp_path):
    write_both(tmp_path, vocm=start(grid()))

    says = re.compile(r"at maximum gain the output common mode moves by \S+ uV after the step, too little to read")

    assert says.search(refusal(tmp_path))


def test_record_ends_too_soon(tmp_path):
    time = grid()
    keep = time < STEP_AT + 1.5e-6 + 1e-12
    write_both(tmp_path, time=time[keep], vocm=(start(time) + loop_step(time, 0.5))[keep])

    assert "settle_max_gain_tran.txt ends at 1.85e-05 s, less than 2 us after the step at 1.7e-05 s" in refusal(
        tmp_path)


def test_record_just_long_enough(tmp_path, capsys):
    time = grid()
    keep = (time >= RAMP_END) & (time < STEP_AT + 2e-6 + 1e-12)
    write_both(tmp_path, time=time[keep], vocm=(start(time) + loop_step(time, 0.5))[keep])

    assert measured(tmp_path, capsys)["overshoot_pct"] == pytest.approx(overshoot(0.5), abs=0.01)


def test_record_starts_after_ramp(tmp_path):
    time = grid()
    keep = time > 1.5e-6
    write_both(tmp_path, time=time[keep], vocm=(start(time) + loop_step(time, 0.5))[keep])

    assert "settle_max_gain_tran.txt starts at 1.51e-06 s, after the ramp's end at 1e-06 s" in refusal(tmp_path)


def test_time_not_rising(tmp_path):
    time = grid()
    time[500] = time[499]
    write_both(tmp_path, time=time)

    assert "settle_max_gain_tran.txt line 502: the time 5e-06 s does not rise from 5e-06 s" in refusal(tmp_path)


# Garbled files

HEADER = " time vocm vicm idd\n"


@pytest.mark.parametrize("name, text, says", [
    ("settle_min_gain_tran.txt", None, "settle_min_gain_tran.txt is missing from"),
    ("settle_min_gain_op.txt", None, "settle_min_gain_op.txt is missing from"),
    ("settle_max_gain_tran.txt", "", "settle_max_gain_tran.txt is empty"),
    ("settle_max_gain_op.txt", "\n \n", "settle_max_gain_op.txt is empty"),
    ("settle_max_gain_tran.txt", HEADER, "settle_max_gain_tran.txt has a header and no rows"),
    ("settle_max_gain_op.txt", " vagc vocm vicm idd\n", "settle_max_gain_op.txt has a header and no rows"),
    ("settle_max_gain_tran.txt", " time v(outp) vicm idd\n 1e-9 0.1 0.2 1e-3\n",
     "settle_max_gain_tran.txt line 1 has the columns 'time v(outp) vicm idd', expected 'time vocm vicm idd'"),
    ("settle_max_gain_op.txt", " vocm vicm idd\n 0.3 0.7 1e-3\n",
     "settle_max_gain_op.txt line 1 has the columns 'vocm vicm idd', expected 'vagc vocm vicm idd'"),
    ("settle_max_gain_tran.txt", HEADER + " 1e-9 0.1 0.2 1e-3\n 2e-9 0.1 0.2\n",
     "settle_max_gain_tran.txt line 3 has 3 values, expected 4"),
    ("settle_max_gain_tran.txt", HEADER + " 1e-9 0.1 0.2 1e-3\n 2e-9 0.1x 0.2 1e-3\n",
     "settle_max_gain_tran.txt line 3 does not parse: '2e-9 0.1x 0.2 1e-3'"),
    ("settle_max_gain_tran.txt", HEADER + " 1e-9 0.1 0.2 1e-3\n\n 2e-9 nan 0.2 1e-3\n",
     "settle_max_gain_tran.txt line 4 holds nan or inf: '2e-9 nan 0.2 1e-3'"),
    ("settle_max_gain_op.txt", " vagc vocm vicm idd\n -0.5 0.3 0.7 -inf\n",
     "settle_max_gain_op.txt line 2 holds nan or inf"),
])
def test_garbled_file(tmp_path, name, text, says):
    write_both(tmp_path)
    (tmp_path / name).unlink()
    if text is not None:
        (tmp_path / name).write_text(text)

    assert says in refusal(tmp_path)


def test_nan_in_a_whole_record(tmp_path):
    time = grid()
    vocm = start(time) + loop_step(time, 0.5)
    vocm[2000] = np.nan
    write(tmp_path, "max_gain")
    write(tmp_path, "min_gain", vocm=vocm)

    assert "settle_min_gain_tran.txt line 2002 holds nan or inf" in refusal(tmp_path)


def test_empty_folder(tmp_path):
    assert "settle_max_gain_tran.txt is missing from" in refusal(tmp_path)


def test_step_just_15_us_after_ramp(tmp_path):
    write_both(tmp_path, vocm=start(grid()) + loop_step(grid() + 1e-6, 0.5))
    result = subprocess.run([sys.executable, str(SCRIPT), "--ramp-end", "1e-6", "--step-at", "16e-6",
                             "--folder", str(tmp_path)], capture_output=True, text=True)

    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("arguments", [
    ["--ramp-end", "1e-6"],
    ["--step-at", "17e-6"],
    ["--ramp-end", "0", "--step-at", "17e-6"],
    ["--ramp-end", "nan", "--step-at", "17e-6"],
    ["--ramp-end", "1e-6", "--step-at", "nan"],
    ["--ramp-end", "1e-6", "--step-at", "15.99e-6"],
    ["--ramp-end", "1e-6", "--step-at", "inf"],
    ["--ramp-end", "one", "--step-at", "17e-6"],
])
def test_bad_arguments(tmp_path, arguments):
    write_both(tmp_path)
    result = subprocess.run([sys.executable, str(SCRIPT), *arguments, "--folder", str(tmp_path)],
                            capture_output=True)

    assert result.returncode == 2


# conditions at the ends of IREF's band

def rename_for(folder, label):
    for end in settle.ENDS:
        for name in (settle.RECORD, settle.OPERATING_POINT):
            table = name.format(end=end)
            (folder / table).rename(folder / table.replace(".txt", f"_{label}.txt"))


def test_iref_ends_name_each_condition(tmp_path):
    write_both(tmp_path, vocm=start(grid()) + loop_step(grid(), damping(10)))
    rename_for(tmp_path, "iref18")
    write_both(tmp_path, vocm=start(grid()) + loop_step(grid(), damping(20)))
    rename_for(tmp_path, "iref22")

    values = settle.figures(tmp_path, RAMP_END, STEP_AT, {"SIGNOFF_IREF_ENDS": "1.0"})
    assert list(values) == [f"{name.rpartition('_')[0]}_{label}_{name.rpartition('_')[2]}"
                            for label in ("iref18", "iref22") for name in FIGURES]
    assert values["overshoot_iref18_pct"] == pytest.approx(10, abs=0.3)
    assert values["overshoot_iref22_pct"] == pytest.approx(20, abs=0.3)


def test_iref_end_missing(tmp_path):
    write_both(tmp_path)
    rename_for(tmp_path, "iref18")

    with pytest.raises(settle.MeasureError, match="settle_max_gain_tran_iref22.txt is missing"):
        settle.figures(tmp_path, RAMP_END, STEP_AT, {"SIGNOFF_IREF_ENDS": "1"})


def test_iref_ends_flag_garbled(tmp_path):
    write_both(tmp_path)

    with pytest.raises(settle.MeasureError, match="SIGNOFF_IREF_ENDS is 'on', not 0 or 1"):
        settle.figures(tmp_path, RAMP_END, STEP_AT, {"SIGNOFF_IREF_ENDS": "on"})
