import os
import re
import subprocess
from pathlib import Path

import pytest

from agc_couple import schematic as couple

SCHEMATIC = Path(couple.__file__).with_name("agc_couple.sch")
XSCHEMRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "xschem" / "xschemrc"


@pytest.fixture(scope="module")
def couple_netlist(tmp_path_factory):
    folder = tmp_path_factory.mktemp("couple_netlist")
    (Path.home() / ".xschem").mkdir(parents=True, exist_ok=True)
    subprocess.run(
        ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEMRC), "--tcl", "set top_is_subckt 1",
         "-o", str(folder), "-N", "agc_couple.spice", str(SCHEMATIC)],
        check=True, capture_output=True, timeout=120,
    )
    return re.sub(r"\n\+", " ", (folder / "agc_couple.spice").read_text())


def test_committed_network_schematic_is_current():
    assert SCHEMATIC.read_text() == couple.text()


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
