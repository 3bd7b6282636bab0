import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from agc_stage.measure import startup

SCRIPT = Path(__file__).parents[1] / "measure" / "startup.py"
RC_DECK = Path(__file__).parent / "cases" / "startup" / "rc.sp"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*\S+")

RAMP_END = 1e-6
STOP = 20e-6
VOCM = 0.31
VICM = 0.72
IDD = 1.1e-3


def grid():
    return np.arange(0, 2001) * 10e-9


def start(time, size=0.2, tau=0.5e-6):
    """Supply ramp, then an exponential approach to VOCM from size above."""
    after = np.maximum(time - RAMP_END, 0)
    return np.where(time < RAMP_END, VOCM * time / RAMP_END, VOCM + size * np.exp(-after / tau))


def settled_in(settle_us, size=0.2):
    """The time constant that brings size within 10 mV settle_us after the ramp."""
    return settle_us * 1e-6 / math.log(size / 10e-3)


def write_table(path, columns, rows):
    lines = [" " + "  ".join(f"{name:<16}" for name in columns)]
    lines += [" " + "  ".join(f"{value: .10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write(folder, index, vagc, vocm=None, time=None, working=None):
    time = grid() if time is None else time
    ramp = np.minimum(time / RAMP_END, 1)
    vocm = start(time) if vocm is None else vocm
    working = (vagc, VOCM, VICM, IDD) if working is None else working
    write_table(folder / startup.RECORD.format(index=index), startup.RECORD_COLUMNS,
                zip(time, vocm, VICM * ramp, IDD * ramp))
    write_table(folder / startup.OPERATING_POINT.format(index=index), startup.OPERATING_POINT_COLUMNS, [working])


def measured(folder, capsys, count):
    assert startup.main(["--count", str(count), "--ramp-end", "1e-6", "--folder", str(folder)]) == 0
    lines = capsys.readouterr().out.splitlines()
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


def refusal(folder, count=1):
    result = subprocess.run([sys.executable, str(SCRIPT), "--count", str(count), "--ramp-end", "1e-6",
                             "--folder", str(folder)], capture_output=True, text=True)

    assert result.returncode == 1
    assert not any(FIGURE.match(line) for line in result.stdout.splitlines())
    assert result.stderr.startswith("startup.py: ") and result.stderr.count("\n") == 1
    return result.stderr


# Figures

@pytest.mark.parametrize("settle_us", [4.99, 5.01])
def test_settle_just_inside_and_past_limit(tmp_path, capsys, settle_us):
    write(tmp_path, 1, -0.1, vocm=start(grid(), tau=settled_in(settle_us)))

    read = measured(tmp_path, capsys, 1)

    assert read["settle_us"] == pytest.approx(settle_us, abs=2e-3)
    assert read["settle_m100_us"] == read["settle_us"]
    assert (read["settle_us"] > 5) == (settle_us > 5)


@pytest.mark.parametrize("slow", [1, 2])
def test_worst_run_in_either_order(tmp_path, capsys, slow):
    for index, vagc in ((1, -0.125), (2, 0.3)):
        write(tmp_path, index, vagc, vocm=start(grid(), tau=settled_in(6 if index == slow else 3)))

    read = measured(tmp_path, capsys, 2)

    # the slow one is still 25 uV above VOCM in the final window, which reads 5 ns early
    assert read["settle_us"] == pytest.approx(6, abs=0.01)
    assert read["settle_m125_us" if slow == 1 else "settle_p300_us"] == pytest.approx(6, abs=0.01)
    assert read["settle_p300_us" if slow == 1 else "settle_m125_us"] == pytest.approx(3, abs=2e-3)


def test_settle_from_below(tmp_path, capsys):
    write(tmp_path, 1, 0.0, vocm=start(grid(), size=-0.2, tau=settled_in(2)))

    assert measured(tmp_path, capsys, 1)["settle_p000_us"] == pytest.approx(2, abs=2e-3)


@pytest.mark.parametrize("vagc, label", [(-0.4, "m400"), (-0.05, "m050"), (0.0, "p000"), (0.1, "p100"),
                                         (-0.125, "m125")])
def test_labels(vagc, label):
    assert startup.label(vagc) == label


@pytest.mark.parametrize("drift, accepted", [(0.9e-3, True), (1.1e-3, False)])
def test_final_window_just_still_and_moving(tmp_path, capsys, drift, accepted):
    # a slow slope that moves the last microsecond by drift either side of its mean
    time = grid()
    slope = 2 * drift / 1e-6 * np.maximum(time - (STOP - 1e-6), 0)
    write(tmp_path, 1, -0.15, vocm=start(time) + slope)

    if accepted:
        # the final value is the window's mean, drift above VOCM
        expected = 0.5 * math.log(0.2 / (10e-3 + drift))
        assert measured(tmp_path, capsys, 1)["settle_us"] == pytest.approx(expected, abs=2e-3)
    else:
        assert "still moves by 1.1 mV in the last 1 us of the record" in refusal(tmp_path)


# A second method: an ngspice RC behind the ramped source

def test_ngspice_rc_against_closed_form(tmp_path, capsys):
    (tmp_path / RC_DECK.name).write_text(RC_DECK.read_text())
    run = subprocess.run(["ngspice", "-b", RC_DECK.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr

    read = measured(tmp_path, capsys, 1)

    # a 0.3 V/us ramp through tau = 0.5 us lags by 0.3 * 0.5 * (1 - exp(-2)) V at its end, then decays
    tau = 0.5e-6
    lag = 0.3e6 * tau * (1 - math.exp(-RAMP_END / tau))
    assert read["settle_m125_us"] == pytest.approx(tau * math.log(lag / 10e-3) * 1e6, rel=0.01)


# Refusals

def test_dead_start(tmp_path):
    # the record settles 20 mV away from the operating point
    write(tmp_path, 1, 0.0, vocm=start(grid()) + 20e-3)

    assert "the stage did not start as .op finds it" in refusal(tmp_path)


def test_same_vagc_twice(tmp_path):
    write(tmp_path, 1, -0.1)
    write(tmp_path, 2, -0.1)

    assert "V_AGC m100 appears in more than one run" in refusal(tmp_path, 2)


def test_fewer_runs_than_count(tmp_path):
    write(tmp_path, 1, -0.1)

    assert "startup_2_tran.txt is missing from" in refusal(tmp_path, 2)


def test_record_too_short(tmp_path):
    time = grid()[:1500]
    write(tmp_path, 1, -0.1, vocm=start(time), time=time)

    assert "less than 15 us after the ramp's end" in refusal(tmp_path)


def test_record_starts_after_ramp(tmp_path):
    time = grid()[200:]
    write(tmp_path, 1, -0.1, vocm=start(time), time=time)

    assert "after the ramp's end" in refusal(tmp_path)


def test_time_falling(tmp_path):
    time = grid().copy()
    time[500] = time[499]
    write(tmp_path, 1, -0.1, time=time, vocm=start(grid()))

    assert "does not rise" in refusal(tmp_path)


@pytest.mark.parametrize("working, says", [
    ((1.5, VOCM, VICM, IDD), "outside the control range"),
    ((0.1, VOCM, VICM, 0.0), "not above zero"),
])
def test_bad_operating_point(tmp_path, working, says):
    write(tmp_path, 1, 0.1, working=working)

    assert says in refusal(tmp_path)


@pytest.mark.parametrize("text, says", [
    ("", "startup_1_tran.txt is empty"),
    (" time vocm vicm\n 0 0 0\n", "has the columns 'time vocm vicm'"),
    (" time vocm vicm idd\n 0 0 0 0x\n", "does not parse"),
    (" time vocm vicm idd\n 0 0 nan 0\n", "holds nan or inf"),
])
def test_garbled_record(tmp_path, text, says):
    write(tmp_path, 1, 0.1)
    (tmp_path / startup.RECORD.format(index=1)).write_text(text)

    assert says in refusal(tmp_path)


@pytest.mark.parametrize("arguments", [["--count", "0", "--ramp-end", "1e-6"], ["--count", "1", "--ramp-end", "-1"],
                                       ["--ramp-end", "1e-6"], ["--count", "1"]])
def test_bad_arguments(tmp_path, arguments):
    result = subprocess.run([sys.executable, str(SCRIPT), *arguments, "--folder", str(tmp_path)], capture_output=True)

    assert result.returncode == 2
