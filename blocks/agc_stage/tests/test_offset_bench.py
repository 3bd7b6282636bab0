import math
import os
import re
import shutil
import subprocess
import statistics
from pathlib import Path

import pytest

BENCHES = Path(__file__).parents[1] / "benches"
CASES = Path(__file__).parent / "cases" / "offset"
COMBINED = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"

# the kit's Pelgrom coefficient for nfet_01v8_lvt (sw_mm_vth0 in models_global.spice), V um
A_VT = 5.456e-3
PAIRS = 30


def header(seed):
    """The models with mismatch on, as sign-off writes them for a sample at tt, 27 C."""
    lines = [".param MC_MM_SWITCH=1", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    continuous = ["parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom", "models_global", "models_fet",
                  "models_bjt", "models_diodes", "models_resistors", "models_capacitors"]
    lines += [f".include {COMBINED / 'continuous' / name}.spice" for name in continuous]
    lines += [f".include {COMBINED / 'corners' / 'tt.spice'}",
              f".include {COMBINED / 'corners' / 'tt' / 'specialized_cells.spice'}",
              f".include {COMBINED / 'rescap' / 'res_typical__cap_typical.spice'}",
              f".include {COMBINED / 'rescap' / 'res_typical__cap_typical__lin.spice'}",
              f".option seed={seed}", ".temp 27"]
    return "\n".join(lines) + "\n"


def run(folder, deck):
    assert shutil.which("ngspice"), "ngspice not on PATH"
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    return result.stdout + result.stderr


def printed(output, name):
    match = re.search(rf"^{name} = ([-+0-9.eE]+)", output, re.M)
    assert match, output
    return float(match.group(1))


def bench(extra=""):
    """The offset bench with the stand-in stage, and lines after its .op."""
    deck = (BENCHES / "offset.sp").read_text()
    title, _, body = deck.partition("\n")
    body = body.replace("\nop\n", "\nop\n" + extra)
    includes = "".join(f".include {CASES / name}\n" for name in ("pair_stage.spice", "couple_standin.spice"))
    return f"{title}\n{header(7)}{includes}{body}"


def test_one_sample_against_the_pair_vt_difference(tmp_path):
    # M1 (gate INP, drain OUTN) with the higher V_T pulls OUTN less, so V(OUTP) - V(OUTN) goes
    # negative, and the input-referred figure reads V_T2 - V_T1 with ideal tails and loads
    probe = ("let dvt = @m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[vth] - @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[vth]\n"
             "print dvt\n")
    output = run(tmp_path, bench(probe))
    offset_in = printed(output, "offset_in_mv") * 1e-3
    dvt = printed(output, "dvt")

    sigma = math.sqrt(2) * A_VT / math.sqrt(100 * 0.5)
    assert abs(dvt) > 0.1 * sigma, "the sample has too little mismatch to compare"
    assert offset_in * dvt > 0
    assert 1 / 1.5 < offset_in / dvt < 1.5


def test_output_offset_is_gain_times_input_offset(tmp_path):
    output = run(tmp_path, bench())

    offset = printed(output, "offset_mv")
    assert printed(output, "offset_in_mv") * printed(output, "gain_dc") == pytest.approx(offset, rel=1e-6)


def test_pair_spread_against_pelgrom(tmp_path):
    lines = [header(3), "VDD VDD 0 1.2", "VG G 0 0.7"]
    for index in range(PAIRS):
        for side in "ab":
            lines.append(f"XM{index}{side} VDD G S{index}{side} 0 sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 mult=1")
            lines.append(f"I{index}{side} S{index}{side} 0 345u")
    lines += [".control", "set num_threads=1", "op"]
    for index in range(PAIRS):
        lines.append(f"let d{index} = @m.xm{index}b.msky130_fd_pr__nfet_01v8_lvt[vth]"
                     f" - @m.xm{index}a.msky130_fd_pr__nfet_01v8_lvt[vth]")
        lines.append(f"print d{index}")
    lines += [".endc", ".end"]
    output = run(tmp_path, "* thirty 100/0.5 pairs under mismatch\n" + "\n".join(lines) + "\n")
    differences = [printed(output, f"d{index}") for index in range(PAIRS)]

    # sigma of the difference of two 100/0.5 devices, sqrt(2) A_VT / sqrt(W L) = 1.09 mV
    expected = math.sqrt(2) * A_VT / math.sqrt(100 * 0.5)
    assert 1 / 1.5 < statistics.stdev(differences) / expected < 1.5


def test_without_mismatch_the_offset_is_nil(tmp_path):
    deck = bench().replace(".param MC_MM_SWITCH=1", ".param MC_MM_SWITCH=0")
    output = run(tmp_path, deck)

    assert abs(printed(output, "offset_mv")) < 1e-3
