import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from agc_stage.measure import gain

SCRIPT = Path(__file__).parents[1] / "measure" / "gain.py"
CASES = Path(__file__).parent / "cases" / "gain"
NAMES = ["gain_max_db", "gain_range_db", "linearity_db", "cm_shift_mv", "idd_ma", "bw_mhz"]
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*\S+")


def place(folder, sweep, bandwidth):
    for case, name in ((sweep, "gain_sweep.txt"), (bandwidth, "gain_bw.txt")):
        if case:
            shutil.copy(CASES / case, folder / name)


def parse(output):
    lines = output.splitlines()
    assert [FIGURE.match(line).group(1) for line in lines] == NAMES
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


def figures(folder, capsys, sweep, steps, bandwidth="pole_40mhz.txt"):
    place(folder, sweep, bandwidth)
    assert gain.main(["--steps", str(steps), "--iref-steps", str(steps), "--folder", str(folder)]) == 0
    return parse(capsys.readouterr().out)


def law_gain(v, excess):
    return 30 - 20 * math.log10(1 + excess / (1 + math.exp(-v / 0.029)))


def test_ideal_law_in_10_mv_steps(tmp_path, capsys):
    excess = 10 ** (24 / 20) - 1
    read = figures(tmp_path, capsys, "law_24db.txt", 61)

    assert read["linearity_db"] == pytest.approx(1.30, abs=0.02)
    assert read["gain_max_db"] == pytest.approx(law_gain(-0.3, excess), abs=0.001)
    assert read["gain_range_db"] == pytest.approx(law_gain(-0.3, excess) - law_gain(0.3, excess), abs=0.001)


def test_ideal_law_with_excess_30(tmp_path, capsys):
    assert figures(tmp_path, capsys, "law_excess_30.txt", 61)["linearity_db"] == pytest.approx(0.63, abs=0.03)


def test_straight_line_and_bump(tmp_path, capsys):
    straight = figures(tmp_path, capsys, "straight_vocm_first_idd_middle.txt", 11)

    # one sample 0.5 dB high at the centre of the band
    bump = figures(tmp_path, capsys, "bump.txt", 101)

    assert straight["linearity_db"] == pytest.approx(0, abs=0.01)
    assert bump["linearity_db"] == pytest.approx(0.5, abs=0.02)


def test_cm_shift_and_supply_current(tmp_path, capsys):
    middle = figures(tmp_path, capsys, "straight_vocm_first_idd_middle.txt", 11)
    start = figures(tmp_path, capsys, "straight_vocm_last_idd_start.txt", 11)
    end = figures(tmp_path, capsys, "straight_idd_end.txt", 11)

    assert middle["cm_shift_mv"] == start["cm_shift_mv"] == pytest.approx(15.0)
    assert middle["idd_ma"] == start["idd_ma"] == end["idd_ma"] == pytest.approx(1.10)


def test_bandwidth_of_one_pole(tmp_path, capsys):
    assert figures(tmp_path, capsys, "law_24db.txt", 61)["bw_mhz"] == pytest.approx(40, rel=0.01)


def test_range_just_above_20_db(tmp_path, capsys):
    assert figures(tmp_path, capsys, "range_20.1db.txt", 11)["gain_range_db"] == pytest.approx(20.1)


def test_runs_alone_in_signoff_dir(tmp_path):
    place(tmp_path, "law_24db.txt", "pole_40mhz.txt")
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path)}
    result = subprocess.run([sys.executable, str(SCRIPT), "--steps", "61", "--iref-steps", "61"], cwd="/", env=environment,
                            capture_output=True, text=True)

    assert result.returncode == 0, result.stderr
    assert parse(result.stdout)["linearity_db"] == pytest.approx(1.30, abs=0.02)


@pytest.mark.parametrize("sweep, bandwidth, steps, says", [
    ("range_19.9db.txt", "pole_40mhz.txt", 11, "gain range of 19.900 dB is below 20 dB"),
    ("straight_idd_end.txt", "pole_40mhz.txt", 12, "gain_sweep.txt has 11 rows for 12 steps"),
    ("rising.txt", "pole_40mhz.txt", 11, "the high end (V_AGC = 0.1 V) reads 25.000 dB"),
    ("vagc_repeated.txt", "pole_40mhz.txt", 11, "V_AGC is not strictly rising"),
    ("straight_idd_end.txt", "pole_beyond_sweep.txt", 11, "never falls 3 dB below its first point"),
    ("straight_idd_end.txt", "pole_from_10mhz.txt", 11, "gain_bw.txt starts at 10 MHz, above 1 MHz"),
    (None, "pole_40mhz.txt", 11, "gain_sweep.txt is missing"),
    ("straight_idd_end.txt", None, 11, "gain_bw.txt is missing"),
    ("empty.txt", "pole_40mhz.txt", 5, "gain_sweep.txt is empty"),
    ("bad_header.txt", "pole_40mhz.txt", 5, "line 1 has the columns 'vagc vagc gain_db vocm idd'"),
    ("straight_idd_end.txt", "bad_bw_header.txt", 11, "gain_bw.txt line 1 has the columns"),
    ("bad_number.txt", "pole_40mhz.txt", 5, "line 4 does not parse"),
    ("bad_nan.txt", "pole_40mhz.txt", 5, "line 4 holds nan or inf"),
    ("bad_columns.txt", "pole_40mhz.txt", 5, "line 4 has 3 values, expected 4"),
])
def test_refused(tmp_path, sweep, bandwidth, steps, says):
    place(tmp_path, sweep, bandwidth)
    result = subprocess.run([sys.executable, str(SCRIPT), "--steps", str(steps), "--iref-steps", str(steps),
                             "--folder", str(tmp_path)],
                            capture_output=True, text=True)

    assert result.returncode == 1
    assert not any(FIGURE.match(line) for line in result.stdout.splitlines())
    assert result.stderr.startswith("gain.py: ") and result.stderr.count("\n") == 1
    assert says in result.stderr


def test_steps_are_required(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "--folder", str(tmp_path)], capture_output=True)

    assert result.returncode == 2


# conditions at the ends of IREF's band and of the AGC common mode

def place_condition(folder, sweep, label):
    shutil.copy(CASES / sweep, folder / f"gain_sweep_{label}.txt")
    shutil.copy(CASES / "pole_40mhz.txt", folder / f"gain_bw_{label}.txt")


def test_ends_name_each_condition(tmp_path):
    place_condition(tmp_path, "straight_vocm_first_idd_middle.txt", "iref18")
    place_condition(tmp_path, "straight_idd_end.txt", "iref22")
    place_condition(tmp_path, "law_24db.txt", "cm230")
    place_condition(tmp_path, "law_excess_30.txt", "cm270")
    read = gain.figures(tmp_path, 61, 11, {"SIGNOFF_IREF_ENDS": "1.0", "SIGNOFF_CM_ENDS": "1"})

    assert list(read) == [f"{name.rpartition('_')[0]}_{label}_{name.rpartition('_')[2]}"
                          for label in ("iref18", "iref22", "cm230", "cm270") for name in NAMES]
    assert read["cm_shift_iref18_mv"] == pytest.approx(15.0)
    assert read["idd_iref22_ma"] == pytest.approx(1.10)
    assert read["linearity_cm230_db"] == pytest.approx(1.30, abs=0.02)
    assert read["linearity_cm270_db"] == pytest.approx(0.63, abs=0.03)


def test_iref_ends_alone(tmp_path):
    place_condition(tmp_path, "straight_vocm_first_idd_middle.txt", "iref18")
    place_condition(tmp_path, "straight_idd_end.txt", "iref22")

    read = gain.figures(tmp_path, 61, 11, {"SIGNOFF_IREF_ENDS": "1", "SIGNOFF_CM_ENDS": "0"})
    assert {name.split("_")[-2] for name in read} == {"iref18", "iref22"}


def test_own_condition_without_flags(tmp_path):
    place(tmp_path, "straight_idd_end.txt", "pole_40mhz.txt")
    place_condition(tmp_path, "straight_idd_end.txt", "iref18")

    assert list(gain.figures(tmp_path, 11, 11, {})) == NAMES


@pytest.mark.parametrize("environ, steps, iref_steps, says", [
    ({"SIGNOFF_CM_ENDS": "1"}, 61, 11, "gain_sweep_cm270.txt is missing"),
    ({"SIGNOFF_IREF_ENDS": "1"}, 61, 61, "gain_sweep_iref18.txt has 11 rows for 61 steps"),
    ({"SIGNOFF_IREF_ENDS": "yes"}, 61, 11, "SIGNOFF_IREF_ENDS is 'yes', not 0 or 1"),
    ({"SIGNOFF_CM_ENDS": "2"}, 61, 11, "SIGNOFF_CM_ENDS is '2', not 0 or 1"),
])
def test_ends_refused(tmp_path, environ, steps, iref_steps, says):
    place_condition(tmp_path, "straight_vocm_first_idd_middle.txt", "iref18")
    place_condition(tmp_path, "straight_idd_end.txt", "iref22")
    place_condition(tmp_path, "law_24db.txt", "cm230")

    with pytest.raises(gain.MeasureError, match=re.escape(says)):
        gain.figures(tmp_path, steps, iref_steps, environ)
