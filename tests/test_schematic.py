import importlib.util
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
SPEC = importlib.util.spec_from_file_location("agc_stage_schematic", ROOT / "schematics" / "agc_stage.py")
stage = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(stage)
XSCHEMRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "xschem" / "xschemrc"


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlist")
    (Path.home() / ".xschem").mkdir(parents=True, exist_ok=True)
    subprocess.run(
        ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEMRC), "--tcl", "set top_is_subckt 1",
         "-o", str(folder), "-N", "agc_stage.spice", str(ROOT / "schematics" / "agc_stage.sch")],
        check=True, capture_output=True, timeout=120,
    )
    text = (folder / "agc_stage.spice").read_text()
    return re.sub(r"\n\+", " ", text)


def test_committed_schematic_is_current():
    assert (ROOT / "schematics" / "agc_stage.sch").read_text() == stage.schematic()


def test_subcircuit_pins_in_order(netlist):
    line = next(line for line in netlist.splitlines() if line.startswith(".subckt"))
    assert line.split()[1:] == ["agc_stage"] + stage.PINS


def test_every_instance_with_its_nets_and_sizes(netlist):
    found = {}
    for line in netlist.splitlines():
        if line.startswith("X"):
            words = line.split()
            values = dict(word.split("=", 1) for word in words if "=" in word)
            found[words[0][1:]] = (words[1:5], values)

    expected = stage.instances()
    assert len(found) == len(expected)
    for kind, name, device, nets, width, length in expected:
        pins, values = found[name]
        if kind == "mos":
            assert pins == [nets[pin] for pin in "dgsb"], name
            assert float(values["W"]) == pytest.approx(width) and float(values["L"]) == pytest.approx(length)
        else:
            assert sorted(pins[:2]) == sorted([nets["p"], nets["m"]]) and pins[2] == "VSS", name
            assert float(values["L"]) == pytest.approx(length)


def test_wide_devices_split_into_equal_units():
    assert stage.units(1600) == (16, 100)
    assert stage.units(450) == (5, 90)
    assert stage.units(100) == (1, 100)
    assert stage.units(100.5) == (2, 50.25)

    # 250 um does not split into three units on the grid, so it takes four
    assert stage.units(250) == (4, 62.5)


def test_no_multiplier_other_than_one(netlist):
    assert set(re.findall(r"\bm=(\S+)", netlist)) <= {"1"}


# the interstage network's schematic, from the same writer

COUPLE_SPEC = importlib.util.spec_from_file_location("agc_couple_schematic", ROOT / "schematics" / "agc_couple.py")
couple = importlib.util.module_from_spec(COUPLE_SPEC)
COUPLE_SPEC.loader.exec_module(couple)


@pytest.fixture(scope="module")
def couple_netlist(tmp_path_factory):
    folder = tmp_path_factory.mktemp("couple_netlist")
    (Path.home() / ".xschem").mkdir(parents=True, exist_ok=True)
    subprocess.run(
        ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEMRC), "--tcl", "set top_is_subckt 1",
         "-o", str(folder), "-N", "agc_couple.spice", str(ROOT / "schematics" / "agc_couple.sch")],
        check=True, capture_output=True, timeout=120,
    )
    return re.sub(r"\n\+", " ", (folder / "agc_couple.spice").read_text())


def test_committed_network_schematic_is_current():
    assert (ROOT / "schematics" / "agc_couple.sch").read_text() == couple.couple_schematic()


def test_network_pins_in_order(couple_netlist):
    line = next(line for line in couple_netlist.splitlines() if line.startswith(".subckt"))
    assert line.split()[1:] == ["agc_couple"] + couple.PINS


def test_network_capacitors_and_resistors(couple_netlist):
    found = {}
    for line in couple_netlist.splitlines():
        if line.startswith("X"):
            words = line.split()
            found[words[0][1:]] = (words[1:5], dict(word.split("=", 1) for word in words if "=" in word))

    # each capacitor has its well, source and drain on its input, and its gate on its output
    for side in "PN":
        units = [name for name in found if name.startswith(f"C{side}_")]
        assert len(units) == 10
        for name in units:
            pins, values = found[name]
            assert pins == [f"IN{side}", f"OUT{side}", f"IN{side}", f"IN{side}"]
            assert float(values["W"]) == 100 and float(values["L"]) == 5
        chain = sorted(name for name in found if name.startswith(f"RB{side}_"))
        assert len(chain) == 4
        ends = [net for name in chain for net in found[name][0][:2]]
        assert ends.count("VICM") == 1 and ends.count(f"OUT{side}") == 1


def test_network_has_no_multiplier_other_than_one(couple_netlist):
    assert set(re.findall(r"\bm=(\S+)", couple_netlist)) <= {"1"}
