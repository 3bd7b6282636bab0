import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from agc_primitives.extracted import ExtractedError, fold, main, net_capacitance, number

CASES = Path(__file__).parent / "cases" / "extracted"
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


def folded_lines():
    text, _, _ = fold((CASES / "mirror.spice").read_text())
    return text.splitlines()


def instance(lines, nets):
    found = [line for line in lines if line.split()[1:1 + len(nets)] == nets]
    assert len(found) == 1, found
    return dict(field.split("=") for field in found[0].split() if "=" in field)


def test_parallel_units_become_one_instance():
    lines = folded_lines()
    outputs = instance(lines, ["OUT", "IN", "VSS", "VSS", "sky130_fd_pr__nfet_01v8_lvt", "w=2", "l=1"])

    assert (outputs["m"], outputs["mult"]) == ("3", "3")
    assert float(outputs["as"]) == pytest.approx((0.29 + 0.58 + 1.16) / 3)
    assert float(outputs["ps"]) == pytest.approx((2.29 + 4.58 + 8.87) / 3)
    assert instance(lines, ["IN", "IN", "VSS", "VSS"])["m"] == "1"


def test_other_length_stays_apart():
    lines = folded_lines()

    assert instance(lines, ["OUT", "IN", "VSS", "VSS", "sky130_fd_pr__nfet_01v8_lvt", "w=2", "l=0.5"])["m"] == "1"


def test_shorted_dummies_are_left_out_and_the_rest_kept():
    lines = folded_lines()

    assert not [line for line in lines if line.split()[1:4] == ["VSS", "VSS", "VSS"]]
    assert "X6 IN mid VSS sky130_fd_pr__res_high_po_0p69 l=2" in lines
    assert "C1 IN OUT 2.5e-16" in lines
    assert lines[1] == ".subckt mirror IN OUT VSS" and lines[-1] == ".ends mirror"


def test_counts_before_and_after():
    _, before, after = fold((CASES / "mirror.spice").read_text())

    assert (before, after) == (9, 5)


def test_folded_netlist_simulates_like_the_units(tmp_path):
    assert shutil.which("ngspice"), "ngspice not on PATH"
    folded = fold((CASES / "mirror.spice").read_text())[0]
    (tmp_path / "folded.spice").write_text(folded)
    (tmp_path / "dropped.spice").write_text(re.sub(r" m=\d+ mult=\d+", "", folded))
    shutil.copy(CASES / "mirror.spice", tmp_path / "units.spice")
    currents = {}
    for netlist in ("units.spice", "folded.spice", "dropped.spice"):
        deck = (CASES / "op.sp").read_text().replace("LIBRARY", str(LIBRARY)).replace("NETLIST", netlist)
        (tmp_path / "op.sp").write_text(deck)
        result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
        match = re.search(r"i\(vout\) = ([-+0-9.eE]+)", result.stdout)
        assert match, result.stdout + result.stderr
        currents[netlist] = float(match.group(1))

    assert currents["folded.spice"] == pytest.approx(currents["units.spice"], rel=1e-5)
    # the same netlist with m taken away carries one output unit in place of three
    assert abs(currents["dropped.spice"]) < 0.8 * abs(currents["units.spice"])


def test_numbers_with_magnitudes():
    assert number("2.87158k") == pytest.approx(2871.58)
    assert number("1.5e-15") == pytest.approx(1.5e-15)
    assert number("3MEG") == pytest.approx(3e6)
    with pytest.raises(ExtractedError):
        number("2.8x")


@pytest.mark.parametrize("line, message", [
    ("X9 OUT IN VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=2 l=1 m=2", "already multiplied"),
    ("X9 OUT IN VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 l=1", "has no w"),
    ("X9 OUT IN VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=2 l", "is not a parameter"),
    ("X9 OUT IN VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=2u2 l=1", "is not a number"),
    ("X9 OUT IN VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=2 l=1 nrd=0.1", "nrd, which folding"),
    ("X9 OUT IN VSS nokit_cell", "unknown device"),
])
def test_garbled_instances_fail(line, message):
    text = (CASES / "mirror.spice").read_text().replace(".ends mirror", line + "\n.ends mirror")

    with pytest.raises(ExtractedError, match=message):
        fold(text)


@pytest.mark.parametrize("text", ["", "* nothing\n", ".subckt a X\n.subckt b Y\n.ends\n", "+ w=1\n"])
def test_netlists_without_one_subcircuit_fail(text):
    with pytest.raises(ExtractedError):
        fold(text)


def test_command_writes_the_folded_netlist(tmp_path, capsys):
    target = tmp_path / "out" / "mirror.spice"

    assert main([str(CASES / "mirror.spice"), str(target)]) == 0
    assert "m=3 mult=3" in target.read_text()
    assert "9 instances folded into 5" in capsys.readouterr().out


def test_command_fails_on_a_missing_netlist(tmp_path, capsys):
    assert main([str(tmp_path / "missing.spice"), str(tmp_path / "out.spice")]) == 1
    assert "error:" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


def test_net_capacitance_by_hand():
    text = (CASES / "mirror.spice").read_text()

    # C0 and the coupling C1 end on OUT, only C1 on IN
    assert net_capacitance(text, "OUT") == pytest.approx(1.75e-15)
    assert net_capacitance(text, "IN") == pytest.approx(0.25e-15)
    assert net_capacitance(text, "out") == pytest.approx(1.75e-15)


def test_net_capacitance_of_a_bare_net_fails():
    with pytest.raises(ExtractedError, match="no capacitor has an end on mid"):
        net_capacitance((CASES / "mirror.spice").read_text(), "mid")


def test_garbled_capacitor_fails():
    text = (CASES / "mirror.spice").read_text().replace("C1 IN OUT 2.5e-16", "C1 IN OUT")

    with pytest.raises(ExtractedError, match="is not a capacitor"):
        net_capacitance(text, "OUT")


def test_command_prints_net_capacitance(capsys):
    assert main([str(CASES / "mirror.spice"), "--net", "OUT", "--net", "IN"]) == 0
    assert capsys.readouterr().out.splitlines() == ["OUT: 1.8 fF", "IN: 0.2 fF"]
