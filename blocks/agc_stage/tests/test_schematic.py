import os
import re
import subprocess
from pathlib import Path

import pytest

from agc_primitives.schematic import instances
from agc_stage import schematic as stage

SCHEMATIC = Path(stage.__file__).with_name("agc_stage.sch")
XSCHEMRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "xschem" / "xschemrc"


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlist")
    (Path.home() / ".xschem").mkdir(parents=True, exist_ok=True)
    subprocess.run(
        ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEMRC), "--tcl", "set top_is_subckt 1",
         "-o", str(folder), "-N", "agc_stage.spice", str(SCHEMATIC)],
        check=True, capture_output=True, timeout=120,
    )
    text = (folder / "agc_stage.spice").read_text()
    return re.sub(r"\n\+", " ", text)


def test_committed_schematic_is_current():
    assert SCHEMATIC.read_text() == stage.text()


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

    expected = instances(stage.TRANSISTORS, stage.RESISTORS)
    assert len(found) == len(expected)
    for kind, name, device, nets, width, length in expected:
        pins, values = found[name]
        if kind == "mos":
            assert pins == [nets[pin] for pin in "dgsb"], name
            assert float(values["W"]) == pytest.approx(width) and float(values["L"]) == pytest.approx(length)
        else:
            assert sorted(pins[:2]) == sorted([nets["p"], nets["m"]]) and pins[2] == "VSS", name
            assert float(values["L"]) == pytest.approx(length)


def test_no_multiplier_other_than_one(netlist):
    assert set(re.findall(r"\bm=(\S+)", netlist)) <= {"1"}
