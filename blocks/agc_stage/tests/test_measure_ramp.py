import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from agc_stage.measure import ramp

SCRIPT = Path(__file__).parents[1] / "measure" / "ramp.py"
LAG_DECK = Path(__file__).parent / "cases" / "ramp" / "lag.sp"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*\S+")
FIGURES = ["ramp_up_mv", "ramp_down_mv", "ramp_cm_mv", "ramp_static_mv"]

UP_AT = 2e-6
DOWN_AT = 22e-6
ARGUMENTS = ["--up-at", "2e-6", "--down-at", "22e-6"]
VOCM = 0.3


def grid():
    return np.arange(4201) * 10e-9


def control(time, low=-0.5, high=0.5):
    """The bench's V_AGC: hold, 10 us up, hold, 10 us down, hold."""
    return np.interp(time, [0, UP_AT, 12e-6, DOWN_AT, 32e-6], [low, low, high, high, low])


def bump(time, at, height):
    """A triangle 1 us each side of at, peaking on a sample."""
    return height * np.maximum(1 - np.abs(time - at) / 1e-6, 0)


def write_table(path, columns, rows):
    lines = [" " + "  ".join(f"{name:<16}" for name in columns)]
    lines += [" " + "  ".join(f"{value: .10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write(folder, up=0.0, down=0.0, slope=0.0, time=None, vagc=None, static_vagc=None):
    """A static line of slope V per V, and a record that follows it but for a bump on each ramp."""
    static_vagc = np.linspace(-0.5, 0.5, 101) if static_vagc is None else static_vagc
    time = grid() if time is None else time
    vagc = control(time) if vagc is None else vagc
    vocm = VOCM + slope * vagc + bump(time, 7e-6, up) + bump(time, 27e-6, down)
    write_table(folder / ramp.STATIC, ramp.STATIC_COLUMNS, zip(static_vagc, VOCM + slope * static_vagc))
    write_table(folder / ramp.RECORD, ramp.RECORD_COLUMNS, zip(time, vagc, vocm))


def parse(output):
    lines = output.splitlines()
    assert [FIGURE.match(line).group(1) for line in lines] == FIGURES
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


def measured(folder, capsys, arguments=ARGUMENTS):
    assert ramp.main([*arguments, "--folder", str(folder)]) == 0
    return parse(capsys.readouterr().out)


def refusal(folder, arguments=ARGUMENTS):
    result = subprocess.run([sys.executable, str(SCRIPT), *arguments, "--folder", str(folder)],
                            capture_output=True, text=True)

    assert result.returncode == 1
    assert not any(FIGURE.match(line) for line in result.stdout.splitlines())
    assert result.stderr.startswith("ramp.py: ") and result.stderr.count("\n") == 1
    return result.stderr


# Deviation around the row's 30 mV

@pytest.mark.parametrize("millivolts", [30.5, 29.5])
def test_just_past_and_under_limit(tmp_path, capsys, millivolts):
    write(tmp_path, up=millivolts * 1e-3)

    read = measured(tmp_path, capsys)["ramp_cm_mv"]

    assert read == pytest.approx(millivolts, abs=0.01)
    assert (read > 30) == (millivolts > 30)


@pytest.mark.parametrize("up, down", [(12e-3, 7e-3), (7e-3, 12e-3)])
def test_worst_direction_in_either_order(tmp_path, capsys, up, down):
    write(tmp_path, up=up, down=down)

    read = measured(tmp_path, capsys)

    assert read["ramp_up_mv"] == pytest.approx(up * 1e3, abs=0.01)
    assert read["ramp_down_mv"] == pytest.approx(down * 1e3, abs=0.01)
    assert read["ramp_cm_mv"] == pytest.approx(12, abs=0.01)


def test_below_static_read_as_magnitude(tmp_path, capsys):
    write(tmp_path, up=-18e-3, down=-4e-3)

    read = measured(tmp_path, capsys)

    assert read["ramp_up_mv"] == pytest.approx(18, abs=0.01)
    assert read["ramp_down_mv"] == pytest.approx(4, abs=0.01)


def test_sloped_static_curve_followed_exactly(tmp_path, capsys):
    # 5 mV across V_AGC, which a constant reference would read as 2.5 mV at either end
    write(tmp_path, slope=5e-3)

    read = measured(tmp_path, capsys)

    assert read["ramp_cm_mv"] == 0
    assert read["ramp_static_mv"] == pytest.approx(5, abs=0.001)


def test_runs_alone_in_signoff_dir(tmp_path):
    write(tmp_path, down=9e-3)
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path)}
    result = subprocess.run([sys.executable, str(SCRIPT), *ARGUMENTS], cwd="/", env=environment,
                            capture_output=True, text=True)

    assert result.returncode == 0, result.stderr
    assert parse(result.stdout)["ramp_down_mv"] == pytest.approx(9, abs=0.01)


# A second method: an ngspice static line behind a first-order lag

def test_ngspice_lag_against_closed_form(tmp_path, capsys):
    (tmp_path / LAG_DECK.name).write_text(LAG_DECK.read_text())
    run = subprocess.run(["ngspice", "-b", LAG_DECK.name], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr

    parameters = {name: float(value) for name, value in re.findall(r"(\w+)=([-+.\deE]+)(?=\s|$)",
                                                                   LAG_DECK.read_text())}
    k, tau, duration = parameters["k"], parameters["tau"], parameters["ramp"]
    up_at = parameters["up_at"]
    down_at = up_at + duration + parameters["hold"]
    read = measured(tmp_path, capsys, ["--up-at", str(up_at), "--down-at", str(down_at)])

    # a ramp of slope s through a lag tau trails by k s tau (1 - exp(-T / tau)) at its end
    lag_mv = k * (1.0 / duration) * tau * (1 - math.exp(-duration / tau)) * 1e3
    assert read["ramp_up_mv"] == pytest.approx(lag_mv, rel=0.01)
    assert read["ramp_down_mv"] == pytest.approx(lag_mv, rel=0.01)
    assert read["ramp_static_mv"] == pytest.approx(k * 1e3, rel=1e-6)


# Tables that do not match the bench

def test_static_vagc_not_rising(tmp_path):
    static_vagc = np.linspace(-0.5, 0.5, 101)
    static_vagc[40] = static_vagc[39]
    write(tmp_path, static_vagc=static_vagc)

    assert "ramp_static.txt line 42: V_AGC = -0.11 V does not rise from -0.11 V" in refusal(tmp_path)


def test_time_not_rising(tmp_path):
    time = grid()
    time[500] = time[499]
    write(tmp_path, time=time)

    assert "ramp_record.txt line 502: the time 4.99e-06 s does not rise from 4.99e-06 s" in refusal(tmp_path)


@pytest.mark.parametrize("past, accepted", [(0.9e-3, True), (1.1e-3, False)])
def test_vagc_just_inside_and_past_static_span(tmp_path, capsys, past, accepted):
    write(tmp_path, vagc=control(grid(), high=0.5 + past))

    if accepted:
        assert measured(tmp_path, capsys)["ramp_cm_mv"] == 0
    else:
        assert "V_AGC = 0.5011 V is outside the static sweep from -0.5 V to 0.5 V" in refusal(tmp_path)


def test_static_sweep_short_of_record(tmp_path):
    write(tmp_path, static_vagc=np.linspace(-0.4, 0.5, 91))

    assert "ramp_record.txt line 2: V_AGC = -0.5 V is outside the static sweep from -0.4 V" in refusal(tmp_path)


@pytest.mark.parametrize("arguments, vagc, says", [
    (ARGUMENTS, control(grid(), high=0.4), "V_AGC is 0.4 V at --down-at 2.2e-05 s, not within 1 mV of the "
                                           "static sweep's top at 0.5 V"),
    (ARGUMENTS, np.where(grid() > DOWN_AT, np.maximum(control(grid()), -0.4), control(grid())),
     "V_AGC never comes back within 1 mV of the static sweep's bottom at -0.5 V after --down-at 2.2e-05 s: "
     "it falls to -0.4 V"),
    (ARGUMENTS, -control(grid()), "V_AGC is 0.5 V at --up-at 2e-06 s, not within 1 mV of the static sweep's "
                                  "bottom at -0.5 V"),
    (["--up-at", "2e-6", "--down-at", "25e-6"], control(grid()), "V_AGC is 0.2 V at --down-at 2.5e-05 s"),
    (["--up-at", "2e-6", "--down-at", "43e-6"], control(grid()), "--down-at 4.3e-05 s is outside the record, "
                                                                 "which runs from 0 s to 4.2e-05 s"),
])
def test_ramp_not_as_arguments_say(tmp_path, arguments, vagc, says):
    write(tmp_path, vagc=vagc)

    assert says in refusal(tmp_path, arguments)


def test_down_at_before_record(tmp_path):
    keep = grid() > 23e-6
    write(tmp_path, time=grid()[keep], vagc=control(grid())[keep])

    assert "is outside the record, which runs from 2.301e-05 s" in refusal(tmp_path)


# Garbled files

HEADER = " time vagc vocm\n"


@pytest.mark.parametrize("name, text, says", [
    ("ramp_static.txt", None, "ramp_static.txt is missing from"),
    ("ramp_record.txt", None, "ramp_record.txt is missing from"),
    ("ramp_record.txt", "", "ramp_record.txt is empty"),
    ("ramp_static.txt", " vagc vocm\n", "ramp_static.txt has a header and no rows"),
    ("ramp_static.txt", " v-sweep vocm\n -0.5 0.3\n",
     "ramp_static.txt line 1 has the columns 'v-sweep vocm', expected 'vagc vocm'"),
    ("ramp_record.txt", " time vocm\n 0 0.3\n", "ramp_record.txt line 1 has the columns 'time vocm'"),
    ("ramp_record.txt", HEADER + " 0 -0.5 0.3\n 1e-9 -0.5\n", "ramp_record.txt line 3 has 2 values, expected 3"),
    ("ramp_record.txt", HEADER + " 0 -0.5 0.3\n 1e-9 -0.5 0.3x\n",
     "ramp_record.txt line 3 does not parse: '1e-9 -0.5 0.3x'"),
    ("ramp_static.txt", " vagc vocm\n -0.5 0.3\n 0.5 nan\n", "ramp_static.txt line 3 holds nan or inf"),
])
def test_garbled_file(tmp_path, name, text, says):
    write(tmp_path)
    (tmp_path / name).unlink()
    if text is not None:
        (tmp_path / name).write_text(text)

    assert says in refusal(tmp_path)


@pytest.mark.parametrize("arguments", [
    ["--up-at", "2e-6"],
    ["--down-at", "22e-6"],
    ["--up-at", "0", "--down-at", "22e-6"],
    ["--up-at", "nan", "--down-at", "22e-6"],
    ["--up-at", "2e-6", "--down-at", "inf"],
    ["--up-at", "22e-6", "--down-at", "2e-6"],
    ["--up-at", "2e-6", "--down-at", "2e-6"],
])
def test_bad_arguments(tmp_path, arguments):
    write(tmp_path)
    result = subprocess.run([sys.executable, str(SCRIPT), *arguments, "--folder", str(tmp_path)],
                            capture_output=True)

    assert result.returncode == 2
