import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from agc_stage.sizing import spice_number

DECK = Path(__file__).parents[1] / "benches" / "noise.sp"
STANDIN = Path(__file__).parent / "cases" / "noise" / "agc_stage_standin.spice"
COUPLE = Path(__file__).parent / "cases" / "noise" / "agc_couple_standin.spice"

# what signoff reads as a figure, and what voids a run for it
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
VOIDS = re.compile(r"^\s*(Error|Fatal|Warning from checkvalid)|error:|aborted", re.IGNORECASE)

BOLTZMANN = 1.380649e-23
KELVIN = 300.15  # ngspice's default 27 C
RIN = 50.0
ROUT = 1000.0
TOP_DB = 20.0
COUPLING = 10e-12
CIN = 2e-12


def deck_parameters():
    line = next(line for line in DECK.read_text().splitlines() if line.startswith(".param"))
    return {name: spice_number(value) for name, value in (field.split("=") for field in line.split()[1:])}


def run(folder, range_db, top_db=TOP_DB, parameters=""):
    """The bench's deck on the stand-in stage, whose gain falls range_db over the whole V_AGC span.

    parameters, a .param line, is set after the deck's own, as sign-off sets a row's."""
    assert shutil.which("ngspice"), "ngspice not on PATH"
    body = DECK.read_text().split("\n", 1)[1]
    if parameters:
        body = body.rstrip().removesuffix(".end") + parameters + "\n.end\n"
    lines = [
        "* noise bench on the stand-in stage",
        f".param standin_rin={RIN:g} standin_rout={ROUT:g} standin_top_db={top_db:g} standin_range_db={range_db:g}",
        f".param standin_coupling={COUPLING:g} standin_cin={CIN:g}",
        f".include {STANDIN}",
        f".include {COUPLE}",
        body,
    ]
    (folder / "noise.sp").write_text("\n".join(lines))
    result = subprocess.run(["ngspice", "-b", "noise.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout[-2000:]
    voids = [line for line in (result.stdout + result.stderr).splitlines() if VOIDS.search(line)]
    assert not voids, voids

    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, result.stdout


def density(gain_db):
    """Input-referred density of the stand-in, V/rtHz: both input resistors, and both output ones through the gain."""
    return math.sqrt(2 * 4 * BOLTZMANN * KELVIN * (RIN + ROUT / 10 ** (gain_db / 10)))


def test_steps_put_v_agc_within_a_millivolt():
    parameters = deck_parameters()

    assert parameters["reduction"] == 12
    assert 2 * parameters["agc_span"] / 2 ** parameters["steps"] < 1e-3


@pytest.mark.parametrize("range_db", [12.1, 30, 60])
def test_bisection_finds_the_reduction(tmp_path, range_db):
    figures, _ = run(tmp_path, range_db)
    expected = -0.5 + 12 / range_db

    assert figures["vagc_reduced"] == pytest.approx(expected, abs=1e-3)
    assert figures["reduction_db"] == pytest.approx(12, abs=range_db * 1e-3)


def output_pole_db():
    """The output resistor against the next stage's input through the network, at 10 MHz."""
    load = COUPLING * CIN / (COUPLING + CIN)
    return 10 * math.log10(1 + (2 * math.pi * 10e6 * ROUT * load) ** 2)


def test_figures_of_the_stand_in(tmp_path):
    figures, _ = run(tmp_path, 30)

    # the output pole takes 0.047 dB at 10 MHz, the same at every gain, from signal and noise alike
    assert figures["gain_max_db"] == pytest.approx(TOP_DB - output_pole_db(), abs=0.01)
    assert figures["vn_in_nv"] == pytest.approx(density(TOP_DB) * 1e9, rel=1e-3)
    rise = 20 * math.log10(density(TOP_DB - figures["reduction_db"]) / density(TOP_DB))
    assert rise == pytest.approx(5.41, abs=0.05)
    assert figures["noise_rise_db"] == pytest.approx(rise, abs=0.01)


@pytest.mark.parametrize("range_db", [11.9, 6, -30])
def test_no_rise_without_12_db_in_the_span(tmp_path, range_db):
    # a range just short, a small one, and a gain that rises with V_AGC
    figures, output = run(tmp_path, range_db)

    assert "noise_rise_db" not in figures
    assert "vagc_reduced" not in figures
    assert "the gain falls less than 12 dB over V_AGC -0.5 to 0.5 V" in output
    assert figures["vn_in_nv"] == pytest.approx(density(TOP_DB) * 1e9, rel=1e-3)


def test_deck_leaves_models_temperature_and_supply_to_signoff():
    text = DECK.read_text()

    assert not re.search(r"(?im)^\s*\.(lib|temp|include)\b", text)
    assert not re.search(r"(?im)\btemp\s*=", text)
    assert re.search(r"(?m)^VDD VDD 0 \{vdd\}$", text)
    assert "set num_threads=1" in text


def test_noise_referred_to_the_pins_not_the_source(tmp_path):
    # the network divides the source by 1.58 dB before the pins; referred to the source the
    # density would read that much higher
    figures, _ = run(tmp_path, 30)
    divider_db = 20 * math.log10((COUPLING + CIN) / COUPLING)

    assert divider_db == pytest.approx(1.58, abs=0.01)
    assert figures["vn_in_nv"] == pytest.approx(density(TOP_DB) * 1e9, rel=1e-3)
    assert 20 * math.log10(figures["vn_in_nv"] / (density(TOP_DB) * 1e9)) < divider_db / 10


def test_iref_ends_print_each_end_and_not_the_own_condition(tmp_path):
    figures, _ = run(tmp_path, 30, parameters=".param iref_ends=1.0")

    for end in ("iref18", "iref22"):
        assert figures[f"vn_in_{end}_nv"] == pytest.approx(density(TOP_DB) * 1e9, rel=1e-3)
        assert figures[f"noise_rise_{end}_db"] > 0
    assert "vn_in_nv" not in figures
