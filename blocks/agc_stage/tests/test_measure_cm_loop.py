import cmath
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from agc_stage.measure import cm_loop

ROOT = Path(__file__).resolve().parents[3]
CASES = Path(__file__).resolve().parent / "cases"
FREQUENCIES = np.logspace(0, 10, 201)


def write_ends(folder, loops, capacitance=None):
    """Records of both ends for loops given as (G, Z_in, Z_out) functions of frequency.

    The driver is -G v_in behind Z_out, the gate side is Z_in, so T = G Z_in / (Z_in + Z_out)."""
    for end, (gain, z_in, z_out) in loops.items():
        g, zi, zo = gain(FREQUENCIES), z_in(FREQUENCIES), z_out(FREQUENCIES)
        voltage_ratio = g + zo / zi
        current_ratio = (1 + g) * zi / zo
        gate = 1 / (1 + voltage_ratio)
        driver = -voltage_ratio * gate
        source = current_ratio / (1 + current_ratio)
        with open(folder / f"voltage_{end}", "w") as file:
            file.write(" ".join(cm_loop.VOLTAGE_COLUMNS) + "\n")
            for row in zip(FREQUENCIES, driver, gate):
                file.write(f"{row[0]:.9e} {row[1].real:.9e} {row[1].imag:.9e} {row[2].real:.9e} {row[2].imag:.9e}\n")
        with open(folder / f"current_{end}", "w") as file:
            file.write(" ".join(cm_loop.CURRENT_COLUMNS) + "\n")
            for frequency, value in zip(FREQUENCIES, source):
                file.write(f"{frequency:.9e} {value.real:.9e} {value.imag:.9e}\n")
    capacitance = capacitance or {"max": (0.49, 28e-12, 33e-12), "min": (0.53, 29e-12, 33e-12)}
    (folder / "compensation.txt").write_text("".join(f"{end} {values[0]} {values[1]} {values[2]}\n"
                                                     for end, values in capacitance.items()))


def two_poles(dc, first, second):
    return lambda f: dc / ((1 + 1j * f / first) * (1 + 1j * f / second))


def flat(value):
    return lambda f: np.full(len(f), complex(value))


def two_pole_margin(dc, first, second):
    """Unity-gain frequency and phase margin of dc / ((1 + s/p1)(1 + s/p2)), by bisection on |T| = 1."""
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if dc / math.hypot(1, middle / first) / math.hypot(1, middle / second) > 1:
            low = middle
        else:
            high = middle
    return low, 180 - math.degrees(math.atan(low / first) + math.atan(low / second))


# arithmetic against hand calculations

def test_loading_is_removed_from_the_reading(tmp_path):
    # equal Z_in and Z_out halve the loop gain: T_v alone would read G + 1, here 101 against 50
    write_ends(tmp_path, {end: (flat(100), flat(1e4), flat(1e4)) for end in cm_loop.ENDS})
    frequency, gain = cm_loop.loop_gain(tmp_path, "max")
    assert np.allclose(gain, 50, rtol=1e-6)


def test_two_pole_loop_against_its_hand_calculation(tmp_path):
    dc, first, second = 1000, 1e3, 5e6
    write_ends(tmp_path, {end: (two_poles(2 * dc, first, second), flat(1e5), flat(1e5)) for end in cm_loop.ENDS})
    gain_db, margin, unity = cm_loop.margins(*cm_loop.loop_gain(tmp_path, "max"))
    expected_unity, expected_margin = two_pole_margin(dc, first, second)
    assert gain_db == pytest.approx(60, abs=0.01)
    assert margin == pytest.approx(expected_margin, abs=0.5)
    assert unity == pytest.approx(expected_unity, rel=0.03)


@pytest.mark.parametrize("margin_wanted", [44.0, 46.0])
def test_phase_margin_either_side_of_45_degrees(tmp_path, margin_wanted):
    # second pole placed so that the margin is the one wanted, with the first far below
    dc, first = 1000, 1e3
    ratio = math.tan(math.radians(90 - margin_wanted))
    second = dc * first / math.sqrt(1 + ratio**2) / ratio
    write_ends(tmp_path, {end: (two_poles(dc, first, second), flat(1e9), flat(1e-3)) for end in cm_loop.ENDS})
    _, expected = two_pole_margin(dc, first, second)
    _, margin, _ = cm_loop.margins(*cm_loop.loop_gain(tmp_path, "min"))
    assert margin == pytest.approx(expected, abs=0.5)
    assert (margin < 45) == (margin_wanted < 45)


@pytest.mark.parametrize("dc", [31.0, 29.0])
def test_dc_loop_gain_either_side_of_30_db(tmp_path, dc):
    write_ends(tmp_path, {end: (two_poles(10 ** (dc / 20), 1e4, 1e8), flat(1e9), flat(1e-3)) for end in cm_loop.ENDS})
    values, _, _ = cm_loop.figures(tmp_path)
    assert values["loop_gain_db"] == pytest.approx(dc, abs=0.01)


@pytest.mark.parametrize("worse", cm_loop.ENDS)
def test_worst_end_in_either_order(tmp_path, worse):
    loops = {end: (two_poles(3000, 1e3, 1e9), flat(1e9), flat(1e-3)) for end in cm_loop.ENDS}
    loops[worse] = (two_poles(100, 1e3, 1e5), flat(1e9), flat(1e-3))
    capacitance = {end: (0.5, 30e-12, 33e-12) for end in cm_loop.ENDS}
    capacitance[worse] = (0.4, 20e-12, 33e-12)
    write_ends(tmp_path, loops, capacitance)
    values, results, _ = cm_loop.figures(tmp_path)
    assert values["loop_gain_db"] == pytest.approx(40, abs=0.01)
    assert values["phase_margin_deg"] == pytest.approx(results[worse][1])
    assert values["phase_margin_deg"] < results[next(end for end in cm_loop.ENDS if end != worse)][1]
    assert values["compensation_pf"] == pytest.approx(20)
    assert values["compensation_pct"] == pytest.approx(2000 / 33)


# refusals

def test_positive_feedback_refused(tmp_path):
    write_ends(tmp_path, {end: (two_poles(-100, 1e3, 1e7), flat(1e9), flat(1e-3)) for end in cm_loop.ENDS})
    with pytest.raises(cm_loop.MeasureError, match="positive feedback"):
        cm_loop.figures(tmp_path)


def test_loop_below_unity_refused(tmp_path):
    write_ends(tmp_path, {end: (two_poles(0.5, 1e3, 1e7), flat(1e9), flat(1e-3)) for end in cm_loop.ENDS})
    with pytest.raises(cm_loop.MeasureError, match="below unity"):
        cm_loop.figures(tmp_path)


def test_loop_that_never_crosses_unity_refused(tmp_path):
    write_ends(tmp_path, {end: (two_poles(1e4, 1e7, 1e12), flat(1e9), flat(1)) for end in cm_loop.ENDS})
    with pytest.raises(cm_loop.MeasureError, match="stays above unity"):
        cm_loop.figures(tmp_path)


@pytest.mark.parametrize("name", ["voltage_max", "current_min", "compensation.txt"])
def test_missing_record_fails(tmp_path, name):
    write_ends(tmp_path, {end: (two_poles(1000, 1e3, 1e7), flat(1e9), flat(1e-3)) for end in cm_loop.ENDS})
    (tmp_path / name).unlink()
    assert cm_loop.main(["--folder", str(tmp_path), "--read-only"]) == 1


@pytest.mark.parametrize("damage", ["empty", "header", "garbled", "nan", "short_row", "frequency"])
def test_damaged_record_fails(tmp_path, damage):
    write_ends(tmp_path, {end: (two_poles(1000, 1e3, 1e7), flat(1e9), flat(1e-3)) for end in cm_loop.ENDS})
    path = tmp_path / "voltage_min"
    lines = path.read_text().splitlines()
    if damage == "empty":
        lines = []
    elif damage == "header":
        lines[0] = "frequency v(cmsd) v(cmsd) v(loopin)"
    elif damage == "garbled":
        lines[5] = lines[5].replace("e", "x", 1)
    elif damage == "nan":
        lines[5] = " ".join(["nan"] * 5)
    elif damage == "short_row":
        lines[5] = " ".join(lines[5].split()[:4])
    else:
        lines[5], lines[6] = lines[6], lines[5]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(cm_loop.MeasureError):
        cm_loop.figures(tmp_path)
    assert cm_loop.main(["--folder", str(tmp_path), "--read-only"]) == 1


@pytest.mark.parametrize("line", ["max 0.5 2.8e-11", "max 0.5 nan 3.3e-11", "max 0.5 -2.8e-11 3.3e-11",
                                  "middle 0.5 2.8e-11 3.3e-11", "max 0.5 2.8e-11 pF"])
def test_damaged_capacitance_fails(tmp_path, line):
    write_ends(tmp_path, {end: (two_poles(1000, 1e3, 1e7), flat(1e9), flat(1e-3)) for end in cm_loop.ENDS})
    (tmp_path / "compensation.txt").write_text(f"{line}\nmin 0.53 2.9e-11 3.3e-11\n")
    with pytest.raises(cm_loop.MeasureError):
        cm_loop.read_capacitance(tmp_path)


def test_capacitance_needs_both_ends(tmp_path):
    (tmp_path / "compensation.txt").write_text("max 0.49 2.8e-11 3.3e-11\n")
    with pytest.raises(cm_loop.MeasureError, match="lacks the min end"):
        cm_loop.read_capacitance(tmp_path)


# the netlist's break

STAGE = """\
* stage
.subckt agc_stage VDD VSS OUTP OUTN
XMEa EA CMS ET VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=100 nf=1
+ mult=1 m=1
XMEb CMO VOCM ET VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=100 nf=1
XMCC_0 VSS CC VSS VSS sky130_fd_pr__nfet_01v8_lvt L=20 W=55 nf=1
XRS1 OUTP CMS VSS sky130_fd_pr__res_high_po_0p35 L=20 mult=1 m=1
.ends
"""


def test_break_moves_only_the_sense_gate():
    text = cm_loop.broken_netlist(STAGE)
    assert ".subckt agc_stage_loop VDD VSS OUTP OUTN LOOPIN CMS" in text
    assert "XMEa EA LOOPIN ET VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=100 nf=1 mult=1 m=1" in text
    assert "XRS1 OUTP CMS VSS" in text
    assert "XMEb CMO VOCM ET VDD" in text
    assert ".subckt compensation G VSS\nXMCC_0 VSS G VSS VSS sky130_fd_pr__nfet_01v8_lvt L=20 W=55 nf=1\n.ends" in text


def test_break_keeps_the_cell_for_the_load_stage():
    text = cm_loop.broken_netlist(STAGE)

    assert text.count(".subckt agc_stage VDD VSS OUTP OUTN\n") == 1
    assert text.count("XMEa EA CMS ET VDD") == 1 and text.count("XMEa EA LOOPIN ET VDD") == 1


@pytest.mark.parametrize("missing", ["--couple", "file"])
def test_run_without_the_network_fails(tmp_path, capsys, missing):
    (tmp_path / "stage.spice").write_text(STAGE)
    (tmp_path / "header.spice").write_text(".param vdd=1.2\n")
    arguments = ["--folder", str(tmp_path), "--netlist", str(tmp_path / "stage.spice"),
                 "--header", str(tmp_path / "header.spice")]
    if missing == "file":
        arguments += ["--couple", str(tmp_path / "nokit_couple.spice")]

    assert cm_loop.main(arguments) == 1
    says = capsys.readouterr().err
    assert ("no interstage network" if missing == "--couple" else "nokit_couple.spice is missing") in says


def test_break_reads_the_lower_case_nets_of_an_extracted_netlist():
    # Magic writes inner nets in lower case, and ngspice reads names in any case
    extracted = STAGE.replace("EA CMS ET", "ea cms et").replace("VSS CC VSS", "VSS cc VSS")
    text = cm_loop.broken_netlist(extracted)

    assert "XMEa ea LOOPIN et VDD" in text
    assert ".subckt compensation G VSS\nXMCC_0 VSS G VSS VSS" in text


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("EA CMS ET", "EA CMX ET"), "no device"),
    (lambda text: text.replace("VSS CC VSS VSS", "VSS CX VSS VSS"), "no device"),
    (lambda text: text.replace("XMCC_0 VSS CC VSS", "XMCC_0 VDD CC VSS"), "expected VSS"),
    (lambda text: text.replace(".ends", ""), "no .ends"),
    (lambda text: text.replace("agc_stage", "nokit_stage"), "0 subcircuits"),
])
def test_break_refuses_a_stage_it_cannot_break(edit, message):
    with pytest.raises(cm_loop.MeasureError, match=message):
        cm_loop.broken_netlist(edit(STAGE))


# the bench's own deck on a loop with a known gain

def test_bench_deck_reads_a_known_loop(tmp_path):
    assert shutil.which("ngspice"), "ngspice not on PATH"
    # tests/cases/known_loop.spice: G = 200 with a pole at 10 kHz behind 10 kohm, 10 kohm on the gate
    # side, so T = 100 / (1 + j f / 10 kHz), and a 10 pF capacitor in place of the compensation devices
    stage = (CASES / "known_loop.spice").read_text()
    cm_loop.run(tmp_path, stage, ".param vdd=1.2\n", (CASES / "known_couple.spice").read_text())
    values, results, capacitance = cm_loop.figures(tmp_path)
    frequency, gain = cm_loop.loop_gain(tmp_path, "max")
    expected = 100 / (1 + 1j * frequency / 1e4)
    low = frequency < 1e8
    assert np.allclose(gain[low], expected[low], rtol=0.01)
    assert values["loop_gain_db"] == pytest.approx(40, abs=0.05)
    assert values["unity_mhz"] == pytest.approx(math.sqrt(100**2 - 1) * 1e4 / 1e6, rel=0.02)
    assert values["phase_margin_deg"] == pytest.approx(180 - math.degrees(math.atan(math.sqrt(100**2 - 1))), abs=0.5)
    assert values["compensation_pf"] == pytest.approx(10, rel=1e-3)
    assert capacitance["max"][0] == pytest.approx(0.6, abs=1e-6)


@pytest.mark.parametrize("fraction", [0.899, 0.901])
def test_compensation_either_side_of_90_percent(tmp_path, fraction):
    capacitance = {end: (0.5, fraction * 33e-12, 33e-12) for end in cm_loop.ENDS}
    write_ends(tmp_path, {end: (two_poles(1000, 1e3, 1e7), flat(1e9), flat(1e-3)) for end in cm_loop.ENDS},
               capacitance)
    values, _, _ = cm_loop.figures(tmp_path)
    assert values["compensation_pct"] == pytest.approx(fraction * 100, abs=1e-9)
    assert (values["compensation_pct"] >= 90) == (fraction > 0.9)


@pytest.mark.parametrize("faster", cm_loop.ENDS)
def test_fastest_unity_gain_in_either_order(tmp_path, faster):
    loops = {end: (two_poles(1000, 1e3, 1e9), flat(1e9), flat(1e-3)) for end in cm_loop.ENDS}
    loops[faster] = (two_poles(1000, 4e3, 1e9), flat(1e9), flat(1e-3))
    write_ends(tmp_path, loops)
    values, results, _ = cm_loop.figures(tmp_path)
    assert values["unity_mhz"] == pytest.approx(results[faster][2] / 1e6)
    assert values["unity_mhz"] == pytest.approx(4.0, rel=0.02)


# the stage itself against a second method

LC_BREAK = """\
* CM loop of the stage by an L-C break at the sense gate, maximum-gain end
.include loop_header.spice
.include loop_stage.spice
.include loop_couple.spice
VDD VDD 0 {vdd}
VDDL VDDL 0 {vdd}
IREF VDD IREF 20u
IREFL VDDL IREFL 20u
VAP AGCP 0 0
VAN AGCN 0 0.5
ESRC SRC 0 VOCM 0 1
XIN SRC SRC INP INN VICM 0 agc_couple
XDUT VDD 0 INP INN OUTP OUTN AGCP AGCN IREF VICM VOCM LOOPIN CMSD agc_stage_loop
XNEXT OUTP OUTN LOADP LOADN VICML 0 agc_couple
XLOAD VDDL 0 LOADP LOADN LOUTP LOUTN AGCP AGCN IREFL VICML VOCML agc_stage
* closed at DC, open and driven from VINJ for AC
LBREAK CMSD LOOPIN 1e9
CINJ LOOPIN INJ 1
VINJ INJ 0 dc 0 ac 1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1 1g
wrdata lc_break v(cmsd) v(loopin)
.endc
.end
"""


@pytest.fixture(scope="module")
def stage_folder(tmp_path_factory):
    from agc_stage import sizing
    from agc_primitives.characterise import SPICE_INIT, kit_library

    couple = ROOT / "build" / "netlist" / "agc_couple.spice"
    if not sizing.NETLIST.is_file() or not couple.is_file():
        subprocess.run(["make", "netlists"], cwd=ROOT, check=True, capture_output=True)
    folder = tmp_path_factory.mktemp("cm_loop_stage")
    (folder / ".spiceinit").write_text(SPICE_INIT)
    header = f".lib {kit_library()} tt\n.temp 27\n.param vdd=1.2\n"
    cm_loop.run(folder, cm_loop.broken_netlist(sizing.NETLIST.read_text()), header, couple.read_text())
    return folder


def test_stage_loop_against_an_lc_break(stage_folder):
    # The L-C break takes MEa's gate capacitance off CMS, which sits behind 100 kohm of sense
    # strings. DC is the same, and the unloaded loop crosses unity higher (5.98 against
    # 4.72 MHz at tt, 27 C, 1.2 V).
    gain_db, _, unity = cm_loop.margins(*cm_loop.loop_gain(stage_folder, "max"))
    (stage_folder / "lc.sp").write_text(LC_BREAK)
    subprocess.run(["ngspice", "-b", "lc.sp"], cwd=stage_folder, capture_output=True, check=True)
    frequency, (driver, gate) = cm_loop.read_complex(stage_folder / "lc_break", cm_loop.VOLTAGE_COLUMNS)
    lc_db, _, lc_unity = cm_loop.margins(frequency, -driver / gate)
    assert 30 < gain_db < 70
    assert gain_db == pytest.approx(lc_db, abs=0.5)
    assert unity < lc_unity < 1.3 * unity
