import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from agc_couple.measure import interstage

SCRIPT = Path(__file__).parents[1] / "measure" / "interstage.py"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*\S+")
FIGURES = ["bias_noise_nv", "network_noise_nv", "next_input_noise_nv"]

BOLTZMANN = 1.380649e-23
KELVIN = 300.15  # ngspice's default 27 C

# Two ideal bias resistors inside XNET, the capacitors in series from a noiseless source
# resistance, the next stage's input as a capacitor, and one noisy resistor outside XNET that
# the figure must leave out.
NETWORK_DECK = """* bias noise of a network with ideal parts
.subckt network INP INN OUTP OUTN VICM VSS
CCP INP OUTP {coupling}
CCN INN OUTN {coupling}
RBP VICM OUTP {bias}
RBN VICM OUTN {bias}
.ends
VIN IND 0 dc 0 ac 1
EDP DP 0 IND 0 0.5
EDN DN 0 IND 0 -0.5
RSP DP INP {source} noisy=0
RSN DN INN {source} noisy=0
VBIAS VICM 0 0.7
XNET INP INN NEXTP NEXTN VICM 0 network
CNP NEXTP 0 {load}
CNN NEXTN 0 {load}
ROTHER NEXTP NEXTN 1meg
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(nextp, nextn) VIN lin 1 10meg 10meg 1
wrdata interstage_noise.txt all
.endc
.end
"""


def write(folder, columns, rows=None):
    names = ["frequency", *columns]
    rows = [[1e7, *columns.values()]] if rows is None else rows
    lines = [" ".join(f"{name:<20}" for name in names)]
    lines += [" ".join(f"{value:.10e}" for value in row) for row in rows]
    (folder / interstage.RECORD).write_text("\n".join(lines) + "\n")


def record(bias_parts, others=(), total=None):
    """A record with these resistor shares in XNET, and other generators' shares elsewhere."""
    columns = {"inoise_spectrum": 1e-8}
    for index, value in enumerate(bias_parts):
        columns[f"onoise_r.xnet.x{index}.x0.rbody"] = value
        columns[f"onoise_r.xnet.x{index}.x0.rbody_thermal"] = value
        columns[f"onoise_r.xnet.x{index}.x0.rbody_1overf"] = 0.0
    for index, value in enumerate(others):
        columns[f"onoise.m.xnext.xf{index}.msky130_fd_pr__nfet_01v8_lvt"] = value
    every = list(bias_parts) + list(others)
    columns["onoise_spectrum"] = math.sqrt(sum(value**2 for value in every)) if total is None else total
    return columns


def parse(output):
    lines = output.splitlines()
    assert [FIGURE.match(line).group(1) for line in lines] == FIGURES
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


def measured(folder, capsys):
    assert interstage.main(["--folder", str(folder)]) == 0
    return parse(capsys.readouterr().out)


def refusal(folder):
    result = subprocess.run([sys.executable, str(SCRIPT), "--folder", str(folder)], capture_output=True, text=True)

    assert result.returncode == 1
    assert not any(FIGURE.match(line) for line in result.stdout.splitlines())
    assert result.stderr.startswith("interstage.py: ") and result.stderr.count("\n") == 1
    return result.stderr


# Figures

@pytest.mark.parametrize("target", [2.99, 3.01])
def test_sum_just_under_and_past_three_nanovolts(tmp_path, capsys, target):
    # two equal shares that add in power to the target
    share = target / math.sqrt(2) * 1e-9
    write(tmp_path, record([share, share], others=[5e-9]))

    read = measured(tmp_path, capsys)["bias_noise_nv"]

    assert read == pytest.approx(target, abs=1e-4)
    assert (read > 3) == (target > 3)


@pytest.mark.parametrize("parts", [(1e-9, 2e-9), (2e-9, 1e-9)])
def test_unequal_shares_in_either_order(tmp_path, capsys, parts):
    write(tmp_path, record(parts))

    assert measured(tmp_path, capsys)["bias_noise_nv"] == pytest.approx(math.sqrt(5), abs=1e-4)


def test_parts_of_a_share_are_not_counted_again(tmp_path, capsys):
    # each resistor's _thermal part equals its share, and counting it would read sqrt(2) high
    write(tmp_path, record([2e-9]))

    assert measured(tmp_path, capsys)["bias_noise_nv"] == pytest.approx(2.0, abs=1e-4)


def test_generators_outside_the_network_are_left_out(tmp_path, capsys):
    columns = record([1e-9], others=[30e-9])
    columns["onoise_r.xin.x2.x0.rbody"] = 7e-9
    columns["onoise_spectrum"] = math.sqrt(1 + 30**2 + 7**2) * 1e-9
    write(tmp_path, columns)

    read = measured(tmp_path, capsys)

    assert read["bias_noise_nv"] == pytest.approx(1.0, abs=1e-4)
    assert read["next_input_noise_nv"] == pytest.approx(math.sqrt(950), abs=1e-3)


def test_network_figure_takes_its_capacitors_too(tmp_path, capsys):
    columns = record([3e-9])
    columns["onoise.m.xnet.xf0.msky130_fd_pr__pfet_01v8_lvt"] = 4e-9
    columns["onoise.m.xnet.xf0.msky130_fd_pr__pfet_01v8_lvt.id"] = 4e-9
    columns["onoise_spectrum"] = 5e-9
    write(tmp_path, columns)

    read = measured(tmp_path, capsys)

    assert read["bias_noise_nv"] == pytest.approx(3.0, abs=1e-4)
    assert read["network_noise_nv"] == pytest.approx(5.0, abs=1e-4)


# A second method: the hand calculation on an ngspice run

def test_ngspice_network_against_hand_calculation(tmp_path, capsys):
    assert shutil.which("ngspice"), "ngspice not on PATH"
    bias, coupling, source, load, frequency = 42e3, 13e-12, 3e3, 2e-12, 1e7
    deck = NETWORK_DECK.format(bias=bias, coupling=coupling, source=source, load=load)
    (tmp_path / "network.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "network.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr

    read = measured(tmp_path, capsys)["bias_noise_nv"]

    # each resistor's current into its node: R_b, the load, and the capacitor to the source resistance
    omega = 2 * math.pi * frequency
    admittance = 1 / bias + 1j * omega * load + 1 / (source + 1 / (1j * omega * coupling))
    per_side = math.sqrt(4 * BOLTZMANN * KELVIN / bias) * abs(1 / admittance)
    assert read == pytest.approx(math.sqrt(2) * per_side * 1e9, rel=0.01)


# Refusals

def test_no_resistor_of_the_network(tmp_path):
    columns = record([], others=[5e-9])
    write(tmp_path, columns)

    assert "has no resistor of xnet, so the bias noise can't be read" in refusal(tmp_path)


def test_parts_above_the_whole(tmp_path):
    write(tmp_path, record([3e-9], total=2e-9))

    assert "more than the 2 nV/rtHz of onoise_spectrum" in refusal(tmp_path)


def test_no_total(tmp_path):
    columns = record([1e-9])
    del columns["onoise_spectrum"]
    write(tmp_path, columns)

    assert "has no onoise_spectrum column" in refusal(tmp_path)


def test_two_frequencies(tmp_path):
    columns = record([1e-9])
    write(tmp_path, columns, rows=[[1e7, *columns.values()], [2e7, *columns.values()]])

    assert "has 2 rows, expected one" in refusal(tmp_path)


@pytest.mark.parametrize("text, says", [
    (None, "interstage_noise.txt is missing from"),
    ("", "interstage_noise.txt is empty"),
    ("frequency onoise_spectrum\n", "has 0 rows, expected one"),
    ("time onoise_spectrum\n1e7 1e-9\n", "line 1 starts with 'time', expected 'frequency'"),
    ("frequency onoise_spectrum onoise_r.xnet.r1\n1e7 1e-9\n", "line 2 has 2 values for 3 columns"),
    ("frequency onoise_spectrum onoise_r.xnet.r1\n1e7 1e-9 1e-9x\n", "line 2 does not parse"),
    ("frequency onoise_spectrum onoise_r.xnet.r1\n1e7 nan 1e-9\n", "line 2 holds nan or inf"),
])
def test_garbled_record(tmp_path, text, says):
    if text is not None:
        (tmp_path / interstage.RECORD).write_text(text)

    assert says in refusal(tmp_path)

