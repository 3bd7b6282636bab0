import importlib.util
from dataclasses import replace
from pathlib import Path

import pytest

from agc_primitives.placement import load_record

ROOT = Path(__file__).parent.parent
SPEC = importlib.util.spec_from_file_location("primitives_doc", ROOT / "doc" / "primitives.py")
primitives_doc = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(primitives_doc)


def test_committed_table_is_current():
    assert (ROOT / "doc" / "primitives.rst").read_text() == primitives_doc.render()


def test_tap_ring_area_against_hand_calculation():
    # 4 x 3 um inside, 0.41 um of tap on each side, psdm 0.125 um beyond the tap
    side = lambda inner: inner + 2 * 0.41 + 2 * 0.125
    record = load_record(ROOT / "cells" / "tapring_p_4x3.toml")

    assert primitives_doc.area_um2(record) == pytest.approx(side(4.0) * side(3.0), abs=1e-6)
    assert primitives_doc.area_um2(record) == pytest.approx(20.635, abs=1e-3)


def test_device_sizes_add_up_units():
    record = load_record(ROOT / "cells" / "mirror_n_1x4.toml")

    assert primitives_doc.device_sizes(record) == "A: W = 2 um, B: W = 8 um"


# the records of the stage's matched groups, and the devices of the schematic that stand alone
STAGE_RECORDS = [
    "agc_pair", "agc_tails", "agc_bias", "agc_steer_bias", "agc_steer", "agc_steer_nd", "agc_steer_nq",
    "agc_direct", "agc_mq", "agc_tails_cm", "agc_error", "agc_error_load", "agc_rl", "agc_rs", "loads_n_4x22",
    "agc_mrm", "agc_mcc", "agc_re", "agc_rz", "agc_rx", "agc_ro",
]


def stage_record(name):
    return load_record(ROOT / "cells" / f"{name}.toml")


@pytest.mark.parametrize("name", STAGE_RECORDS)
def test_stage_record_matches_the_schematic(name):
    assert primitives_doc.stage_devices(stage_record(name))


def test_every_device_of_the_stage_has_a_record():
    held = set()
    for name in STAGE_RECORDS:
        held.update(primitives_doc.stage_devices(stage_record(name)).split(", "))
    transistors = {entry[0] for entry in primitives_doc.stage.TRANSISTORS}
    chains = set(primitives_doc.resistor_chains())

    assert transistors | chains == held


NETWORK_RECORDS = ["agc_couple_cp", "agc_couple_cn", "agc_couple_rb"]


def network_devices(name):
    return primitives_doc.stage_devices(stage_record(name), primitives_doc.couple.TRANSISTORS,
                                        primitives_doc.couple.RESISTORS)


def test_every_device_of_the_network_has_a_record():
    held = set()
    for name in NETWORK_RECORDS:
        held.update(network_devices(name).split(", "))
    transistors = {entry[0] for entry in primitives_doc.couple.TRANSISTORS}
    chains = set(primitives_doc.resistor_chains(primitives_doc.couple.RESISTORS))

    assert transistors | chains == held == {"CP", "CN", "RBP", "RBN"}


def test_network_records_are_not_stage_devices():
    for name in NETWORK_RECORDS:
        assert primitives_doc.stage_devices(stage_record(name)) == ""
        assert primitives_doc.schematic_devices(stage_record(name)) == network_devices(name)


def test_stage_devices_in_record_order():
    assert primitives_doc.stage_devices(stage_record("agc_tails")) == "MB0, MT1, MT2, MB1, MBS"
    assert primitives_doc.stage_devices(stage_record("agc_rs")) == "RS1, RS2"


@pytest.mark.parametrize("step", [-0.005, 0.005])
def test_unit_width_one_grid_step_off_matches_nothing(step):
    record = stage_record("agc_pair")
    record = replace(record, unit=replace(record.unit, w=record.unit.w + step))

    assert primitives_doc.stage_devices(record) == ""


@pytest.mark.parametrize("step", [-0.005, 0.005])
def test_unit_length_one_grid_step_off_matches_nothing(step):
    record = stage_record("agc_tails_cm")
    record = replace(record, unit=replace(record.unit, l=record.unit.l + step))

    assert primitives_doc.stage_devices(record) == ""


def test_one_unit_fewer_matches_nothing():
    record = stage_record("agc_direct")
    rows = list(record.rows)
    rows[0] = rows[0].replace("B", "D", 1)

    assert primitives_doc.stage_devices(replace(record, rows=rows)) == ""


def test_swapped_drains_match_nothing():
    record = stage_record("agc_pair")
    devices = {"A": replace(record.devices["A"], d="OUTP"), "B": replace(record.devices["B"], d="OUTN")}

    assert primitives_doc.stage_devices(replace(record, devices=devices)) == ""


def test_other_polarity_matches_nothing():
    record = stage_record("agc_error")

    assert primitives_doc.stage_devices(replace(record, unit=replace(record.unit, device="nfet_01v8_lvt"))) == ""


@pytest.mark.parametrize("field, value", [("l", 20.005), ("device", "res_high_po_0p69")])
def test_resistor_chain_of_other_length_or_model_matches_nothing(field, value):
    record = stage_record("agc_rs")

    assert primitives_doc.stage_devices(replace(record, unit=replace(record.unit, **{field: value}))) == ""


def test_resistor_ends_in_either_order():
    record = stage_record("agc_rl")
    devices = {label: replace(device, p=device.n, n=device.p) for label, device in record.devices.items()}

    assert primitives_doc.stage_devices(replace(record, devices=devices)) == "RL1, RL2"


def test_parallel_chain_is_not_a_series_one():
    chains = primitives_doc.resistor_chains()

    assert chains["RE"][2] == "parallel" and chains["RE"][3] == 2
    assert chains["RL1"][2] == "series" and chains["RL1"][3] == 8
    assert chains["RZ"][2] == "series" and chains["RZ"][3] == 1


def test_empty_schematic_matches_nothing():
    assert primitives_doc.stage_devices(stage_record("agc_pair"), transistors=[], resistors=[]) == ""
    assert primitives_doc.stage_devices(stage_record("agc_rl"), transistors=[], resistors=[]) == ""
