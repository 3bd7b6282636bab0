import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from agc_primitives import characterise, device_table
from agc_primitives.characterise import CORNERS, DRAIN_VOLTAGES, LENGTHS, TEMPERATURES
from agc_primitives.devices import DEVICES

NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"
BOLTZMANN_OVER_CHARGE = 8.617333e-5  # V/K
CHARGE = 1.602176634e-19  # C
CASES = Path(__file__).parent / "cases"


def every_curve():
    for device in characterise.TABLE_DEVICES:
        for length in LENGTHS:
            for corner in CORNERS:
                for temperature in TEMPERATURES:
                    for drain in DRAIN_VOLTAGES:
                        key = (device, length, corner, temperature, drain)
                        yield key, device_table.curve(*key)


def simulate_point(tmp_path, device, length, corner, temperature, vds, vgs):
    """I_D, gm, gds and drain noise of one W = 10 um device from the model's own operating point.

    The drain noise is read through a current-controlled source on the drain's supply, A^2/Hz."""
    assert shutil.which("ngspice"), "ngspice not on PATH"

    model = DEVICES[device].model
    if DEVICES[device].polarity == "n":
        supplies = [f"Vdrain drain 0 {vds}", f"Vgate gate 0 {vgs} ac 1"]
        instance = f"X1 drain gate 0 0 {model} w=10 l={length}"
    else:
        rail = characterise.RAIL
        supplies = [f"Vrail rail 0 {rail}", f"Vdrain drain 0 {rail - vds}", f"Vgate gate 0 {rail - vgs} ac 1"]
        instance = f"X1 drain gate rail rail {model} w=10 l={length}"
    inner = f"@m.x1.m{model}"
    deck = "\n".join(
        [
            "* one point",
            f".lib {characterise.kit_library()} {corner}",
            f".temp {temperature}",
            *supplies,
            instance,
            "Hsense sense 0 Vdrain 1",
            ".control",
            "set num_threads=1",
            "op",
            f"print i(Vdrain) {inner}[gm] {inner}[gds]",
            f"noise v(sense) Vgate lin 1 {characterise.NOISE_FREQUENCY:g} {characterise.NOISE_FREQUENCY:g}",
            "print onoise_spectrum",
            ".endc",
            ".end",
            "",
        ]
    )
    (tmp_path / ".spiceinit").write_text(characterise.SPICE_INIT)
    (tmp_path / "point.spice").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "point.spice"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout[-2000:]

    printed = dict(re.findall(r"^(\S+) = (\S+)$", result.stdout, re.MULTILINE))
    return (
        abs(float(printed["i(vdrain)"])),
        abs(float(printed[f"{inner.lower()}[gm]"])),
        abs(float(printed[f"{inner.lower()}[gds]"])),
        float(printed["onoise_spectrum"]) ** 2,
    )


# midway between two table points in moderate inversion, where log current bends most
@pytest.mark.parametrize(
    "device, corner, temperature, vgs",
    [(NFET, "tt", 27, 0.5375), (PFET, "ss", -20, 0.7125)],
)
def test_table_agrees_with_a_second_simulation(tmp_path, device, corner, temperature, vgs):
    length, vds = 0.7, 0.4
    current, gm, gds, noise = simulate_point(tmp_path, device, length, corner, temperature, vds, vgs)

    point = device_table.operating_point(device, length, corner, temperature, vds, current / 10)
    table_current = device_table.current_for(device, length, corner, temperature, vds, vgs) * 10

    # log current is close to a straight line over 25 mV, so its interpolation misses by under 1 %
    assert table_current == pytest.approx(current, rel=0.03)

    # gm bends more than the current between points, and the deck's gm leaves out the series resistance
    assert point.gm_per_um * 10 == pytest.approx(gm, rel=0.05)

    # gds turns from channel-length modulation to DIBL along the sweep, so log-to-log steps are coarse
    assert point.gds_per_um * 10 == pytest.approx(gds, rel=0.15)

    density = device_table.drain_noise(device, length, corner, temperature, vds, current / 10)
    assert density * 10 == pytest.approx(noise, rel=0.05)


def test_table_covers_every_point_once():
    lines = characterise.TABLE.read_text().splitlines()

    assert lines[0] == characterise.COMMENT
    assert characterise.HEADER in lines
    rows = [line for line in lines if line and not line.startswith("#")][1:]
    assert len(rows) == len(set(line.rsplit(",", 3)[0] for line in rows))
    for _, sweep in every_curve():
        assert list(sweep.vgs) == pytest.approx(characterise.GATE_VOLTAGES)
    assert len(rows) == len(list(every_curve())) * len(characterise.GATE_VOLTAGES)
    assert characterise.TABLE.stat().st_size < 500_000


def test_noise_table_covers_every_point_once():
    lines = characterise.NOISE_TABLE.read_text().splitlines()

    assert lines[0] == characterise.COMMENT
    assert characterise.NOISE_HEADER in lines
    rows = [line for line in lines if line and not line.startswith("#")][1:]
    assert len(rows) == len(set(line.rsplit(",", 1)[0] for line in rows))
    assert len(rows) == len(list(every_curve())) * len(characterise.GATE_VOLTAGES)
    assert characterise.NOISE_TABLE.stat().st_size < 500_000


def test_weak_inversion_noise_near_shot_noise():
    # the kit's nfet reads about twice 2 q I_D in weak inversion, its pfet about two thirds
    for device, low, high in ((NFET, 1.5, 2.5), (PFET, 0.4, 0.9)):
        for length in LENGTHS:
            sweep = device_table.curve(device, length, "tt", 27, 0.4)
            noise = device_table.drain_noise(device, length, "tt", 27, 0.4, sweep.id_per_um[4])
            assert low < noise / (2 * CHARGE * sweep.id_per_um[4]) < high, (device, length)


def test_noise_lookup_returns_a_tabulated_row_and_clamps_the_drain():
    sweep = device_table.curve(NFET, 0.7, "tt", 27, 0.15)
    tabulated = device_table._noise_curves()[(NFET, 0.7, "tt", 27, 0.15)][20]

    assert device_table.drain_noise(NFET, 0.7, "tt", 27, 0.15, sweep.id_per_um[20]) == pytest.approx(tabulated)
    assert device_table.drain_noise(NFET, 0.7, "tt", 27, 0.05, sweep.id_per_um[20]) == pytest.approx(tabulated)


@pytest.mark.parametrize(
    "arguments, words",
    [
        ((NFET, 0.7, "tt", 27, 0.4, 1e-3), "outside the table"),
        ((NFET, 0.7, "tt", 27, 0.4, 1e-16), "outside the table"),
        ((NFET, 0.7, "tt", 27, 0.4, 0), "positive magnitude"),
        ((NFET, 0.7, "tt", 27, -0.4, 1e-6), "positive magnitude"),
        ((NFET, 0.7, "nokit", 27, 0.4, 1e-6), "corner 'nokit'"),
    ],
)
def test_refused_noise_lookup(arguments, words):
    with pytest.raises(ValueError, match=re.escape(words)):
        device_table.drain_noise(*arguments)


@pytest.fixture
def noise_table(monkeypatch):
    """Points the lookup at another noise table; the real one is read again afterwards."""

    def use(path):
        monkeypatch.setattr(device_table, "NOISE_TABLE", path)
        device_table._noise_curves.cache_clear()

    yield use
    device_table._noise_curves.cache_clear()


@pytest.mark.parametrize(
    "case, words",
    [
        ("absent.csv", "noise table"),
        ("bad_header.csv", "does not start with the header"),
        ("gate_missing.csv", "gate voltages"),
        ("zero_noise.csv", "is not positive"),
        ("one_sweep.csv", "its sweeps differ from the device table's"),
    ],
)
def test_garbled_noise_table_refused(noise_table, case, words):
    noise_table(CASES / "noise_table" / case)

    with pytest.raises(ValueError, match=re.escape(words)):
        device_table.drain_noise(NFET, 0.7, "tt", 27, 0.4, 1e-6)


def test_noise_rows_read():
    assert characterise.read_noise(CASES / "noise_rows" / "good.txt", "tt").shape == (
        len(characterise.GATE_VOLTAGES), len(characterise.instances()))


@pytest.mark.parametrize(
    "case, words",
    [
        ("absent.txt", "wrote no absent.txt"),
        ("nan.txt", "holds nan or inf"),
        ("short.txt", "has 40 rows of 7 columns, expected 41 of 7"),
        ("frequency.txt", "is not at 1e+07 Hz"),
        ("garbled.txt", "does not parse"),
        ("missing_column.txt", "does not parse"),
    ],
)
def test_garbled_noise_rows_refused(case, words):
    with pytest.raises(characterise.CharacteriseError, match=re.escape(words)):
        characterise.read_noise(CASES / "noise_rows" / case, "tt")


def test_gm_over_id_stays_below_the_thermal_limit():
    for (device, length, corner, temperature, drain), sweep in every_curve():
        ratio = sweep.gm_per_um / sweep.id_per_um
        limit = 1 / (BOLTZMANN_OVER_CHARGE * (temperature + 273.15))
        assert ratio.max() < limit, (device, length, corner, temperature, drain)
        if temperature == 27:
            assert ratio.max() < 40

    # a halved gm would put weak inversion near 15 /V
    for device in (NFET, PFET):
        for length in (0.7, 2.0):
            sweep = device_table.curve(device, length, "tt", 27, 0.4)
            assert (sweep.gm_per_um / sweep.id_per_um).max() > 20


def test_gm_over_id_falls_as_current_rises():
    for key, sweep in every_curve():
        strong = sweep.vgs >= 0.4
        ratio = sweep.gm_per_um[strong] / sweep.id_per_um[strong]
        assert np.all(np.diff(ratio) < 0), key


def test_current_rises_with_gate_voltage():
    for key, sweep in every_curve():
        assert np.all(np.diff(sweep.id_per_um) > 0), key


def test_nfet_stronger_than_pfet_in_strong_inversion():
    # the low-threshold pfet leaks more below threshold, so only strong inversion is compared
    for length in LENGTHS:
        for temperature in TEMPERATURES:
            for drain in DRAIN_VOLTAGES:
                nfet = device_table.curve(NFET, length, "tt", temperature, drain)
                pfet = device_table.curve(PFET, length, "tt", temperature, drain)
                strong = nfet.vgs >= 0.7
                assert np.all(nfet.id_per_um[strong] > pfet.id_per_um[strong]), (length, temperature, drain)


def test_ss_weaker_than_ff():
    for device in (NFET, PFET):
        for length in LENGTHS:
            for temperature in TEMPERATURES:
                for drain in DRAIN_VOLTAGES:
                    slow = device_table.curve(device, length, "ss", temperature, drain)
                    fast = device_table.curve(device, length, "ff", temperature, drain)
                    assert np.all(slow.id_per_um < fast.id_per_um), (device, length, temperature, drain)


def test_long_device_has_smaller_gds():
    for device in (NFET, PFET):
        for current in (1e-8, 1e-7, 1e-6):
            short = device_table.operating_point(device, 0.35, "tt", 27, 0.4, current)
            long = device_table.operating_point(device, 2.0, "tt", 27, 0.4, current)
            assert long.gds_per_um < short.gds_per_um, (device, current)


def test_lookup_returns_a_tabulated_row():
    sweep = device_table.curve(NFET, 0.7, "tt", 27, 0.4)
    point = device_table.operating_point(NFET, 0.7, "tt", 27, 0.4, sweep.id_per_um[20])

    assert point.vgs == pytest.approx(sweep.vgs[20])
    assert point.gm_per_um == pytest.approx(sweep.gm_per_um[20])
    assert point.gds_per_um == pytest.approx(sweep.gds_per_um[20])
    assert point.gm_over_id == pytest.approx(sweep.gm_per_um[20] / sweep.id_per_um[20])
    assert device_table.vgs_for(NFET, 0.7, "tt", 27, 0.4, sweep.id_per_um[20]) == point.vgs
    assert device_table.gm_over_id(NFET, 0.7, "tt", 27, 0.4, sweep.id_per_um[20]) == point.gm_over_id


def test_drain_voltage_is_interpolated_and_clamped():
    def vgs(vds):
        return device_table.vgs_for(NFET, 0.35, "tt", 27, vds, 1e-6)

    assert vgs(0.05) == vgs(0.15)
    assert vgs(1.0) == vgs(0.4)
    assert vgs(0.275) == pytest.approx((vgs(0.15) + vgs(0.4)) / 2)


@pytest.mark.parametrize(
    "arguments, words",
    [
        ((NFET, 0.5, "tt", 27, 0.4, 1e-6), "l 0.5"),
        ((NFET, 0.7, "nokit", 27, 0.4, 1e-6), "corner 'nokit'"),
        ((NFET, 0.7, "tt", 50, 0.4, 1e-6), "temp 50"),
        (("nfet_01v8", 0.7, "tt", 27, 0.4, 1e-6), "device 'nfet_01v8'"),
        ((NFET, 0.7, "tt", 27, 0.4, 1e-3), "outside the table"),
        ((NFET, 0.7, "tt", 27, 0.4, 1e-16), "outside the table"),
        ((NFET, 0.7, "tt", 27, -0.4, 1e-6), "positive magnitude"),
    ],
)
def test_refused_lookup(arguments, words):
    with pytest.raises(ValueError, match=re.escape(words)) as refusal:
        device_table.operating_point(*arguments)
    assert "\n" not in str(refusal.value)


def test_failing_corner_writes_no_table(tmp_path, monkeypatch, capsys):
    out = tmp_path / "device_table.csv"
    noise_out = tmp_path / "device_noise.csv"
    monkeypatch.setattr(characterise, "CORNERS", ("nokit",))

    assert characterise.main(["--out", str(out), "--noise-out", str(noise_out)]) == 1
    assert not out.exists() and not noise_out.exists()
    message = capsys.readouterr().err
    assert message.count("\n") == 1 and "corner nokit" in message


def test_nan_in_output_is_refused(tmp_path):
    columns = len(characterise.instances())
    lines = [" v-sweep " + " ".join(f"i(Vmeter{index})" for index in range(columns))]
    for vgs in characterise.GATE_VOLTAGES:
        lines.append(" ".join([f"{vgs}"] + ["1e-6"] * columns))
    lines[10] = lines[10].replace("1e-6", "nan", 1)
    path = tmp_path / "sweep.txt"
    path.write_text("\n".join(lines) + "\n")

    with pytest.raises(characterise.CharacteriseError, match="nan"):
        characterise.read_sweep(path, "tt")


def test_generator_needs_the_kit(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)

    with pytest.raises(characterise.CharacteriseError, match="PDK_ROOT"):
        characterise.kit_library()


def test_kit_has_every_corner():
    library = characterise.kit_library().read_text()

    for corner in CORNERS:
        assert re.search(rf"^\.lib {corner}$", library, re.MULTILINE), corner
