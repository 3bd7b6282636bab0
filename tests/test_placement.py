import shutil
from pathlib import Path

import pytest

from agc_primitives.placement import Device, RecordError, Resistor, Ring, Unit, load_cells, load_record

RECORDS = Path(__file__).parent / "cases" / "records"

REFUSED = [
    ("missing", "no such record file"),
    ("bad_toml_syntax", "invalid TOML"),
    ("bad_missing_key", "missing key 'unit.l'"),
    ("bad_unknown_key", "unknown key 'unit.m'"),
    ("bad_wrong_type", "'unit.w' must be a number, not a string"),
    ("bad_unknown_kind", "unknown kind 'spiral'"),
    ("bad_empty_placement", "empty placement"),
    ("bad_empty_row", "row 2: empty row"),
    ("bad_unequal_rows", "row 2: 4 units, but row 1 has 6"),
    ("bad_unknown_character", "row 2, column 4: unknown character 'x'"),
    ("bad_undefined_label", "row 2, column 4: device C has no [device.C] table"),
    ("bad_unused_device", "[device.C] has no units in the placement"),
    ("bad_dummy_label", "D is the dummy label"),
    ("bad_net_name", "'device.A.d' = 'D A' is not a net name"),
    ("bad_no_dummy_start", "row 2, column 1: row does not start with a dummy"),
    ("bad_no_dummy_end", "row 2, column 6: row does not end with a dummy"),
    ("bad_kit_min_w", "'unit.w' = 0.4 um is below the kit minimum of 0.42 um"),
    ("bad_kit_min_l", "'unit.l' = 0.1 um is below the kit minimum of 0.15 um"),
    ("bad_kit_min_l_pfet", "'unit.l' = 0.3 um is below the kit minimum of 0.35 um for pfet_01v8_lvt"),
    ("bad_spec_min_l", "'unit.l' = 0.2 um is below the specification minimum of 0.35 um"),
    ("bad_unknown_device", "unknown device 'nokit_fet'"),
    ("bad_off_grid_w", "'unit.w' = 2.002 um is off the 5 nm manufacturing grid"),
    ("bad_off_grid_l", "'unit.l' = 0.5025 um is off the 5 nm manufacturing grid"),
    ("bad_off_grid_ring", "'ring.width' = 10.001 um is off the 5 nm manufacturing grid"),
    ("bad_ring_mismatch", "ring kind 'ntap' does not suit nfet_01v8_lvt"),
    ("bad_ring_mismatch_pfet", "ring kind 'ptap' does not suit pfet_01v8_lvt"),
    ("bad_unknown_ring_kind", "unknown ring kind 'nokit_tap'"),
    ("bad_tapring_zero_width", "'ring.width' = 0 um must be positive"),
    ("bad_tapring_negative_height", "'ring.height' = -2.0 um must be positive"),
    ("bad_tapring_placement", "unknown key 'placement'"),
    ("bad_pair_sources", "a pair has two devices with one source net (A.s = S1, B.s = S2)"),
    ("bad_pair_three", "a pair has two devices with one source net"),
    ("bad_mirror_gates", "a mirror's devices share one gate net (A.g = IN, B.g = G2)"),
    ("bad_mirror_sources", "a mirror's devices share one source net"),
    ("bad_mirror_no_reference", "a mirror has exactly one diode-connected reference with d = g (found none)"),
    ("bad_mirror_two_references", "a mirror has exactly one diode-connected reference with d = g (found A, B)"),
    ("bad_quad_nfet", "a diode-load quad is built of pfet_01v8_lvt, not nfet_01v8_lvt"),
    ("bad_quad_not_diode", "device A of a diode-load quad must be diode-connected (d = g), but d = OUTP and g = G"),
    ("bad_quad_three", "a diode-load quad has two devices, not 3"),
    ("bad_quad_well", "a diode-load quad has one source net that is also its well and ring net"),
    ("bad_loads_pfet", "a load pair is built of nfet_01v8_lvt, not pfet_01v8_lvt"),
    ("bad_loads_not_diode", "device A of a load pair must be diode-connected (d = g), but d = A and g = G"),
    ("bad_loads_drains", "a load pair shares one drain and gate net (A.d = A1, B.d = A2)"),
    ("bad_loads_sources", "a load pair has a source net for each device, apart from the ring net (A.s = OUT, B.s = OUT"),
    ("bad_loads_ring_source", "a load pair has a source net for each device, apart from the ring net (A.s = VSS, B.s = OUTN"),
    ("bad_loads_three", "a load pair has two devices, not 3"),
    ("bad_split_three", "a split pair has two devices, not 3"),
    ("bad_single_two", "a single-device record has one device, not 2"),
    ("bad_split_gates", "a split pair has a gate net and a drain net for each device (A.g = IN, B.g = IN)"),
    ("bad_split_drains", "a split pair has a gate net and a drain net for each device (A.d = OUT, B.d = OUT)"),
    ("bad_split_sources", "a split pair has a source net for each device, apart from the ring net (A.s = S, B.s = S"),
    ("bad_split_ring_source", "a split pair has a source net for each device, apart from the ring net (A.s = VSS, B.s = S2"),
    ("bad_resistor_device", "unknown resistor 'nokit_res'"),
    ("bad_resistor_min_l", "'unit.l' = 0.3 um is below the kit minimum of 0.5 um for res_high_po_0p69"),
    ("bad_resistor_connect", "'device.A.connect' = 'ladder' is neither series nor parallel"),
    ("bad_resistor_shorted", "device A has both ends on PA"),
    ("bad_resistor_ring", "ring kind 'ntap' does not suit res_high_po_0p69"),
    ("bad_resistor_inner_net", "net A_mid1 is the name of a series chain's inner node"),
]


@pytest.mark.parametrize("case, message", REFUSED, ids=[case for case, _ in REFUSED])
def test_refused(case, message):
    path = RECORDS / f"{case}.toml"
    assert path.exists() == (case != "missing")

    with pytest.raises(RecordError) as caught:
        load_record(path)

    text = str(caught.value)
    assert "\n" not in text
    assert text.startswith(f"{path}: {message}")


def test_pair_parses():
    record = load_record(RECORDS / "good_pair_n_2x6.toml")

    assert record.name == "good_pair_n_2x6"
    assert record.kind == "pair"
    assert record.rows == ["DABBAD", "DBAABD"]
    assert record.unit == Unit("nfet_01v8_lvt", 2.0, 0.5)
    assert record.unit.model == "sky130_fd_pr__nfet_01v8_lvt"
    assert record.devices == {"A": Device("DA", "GA", "S"), "B": Device("DB", "GB", "S")}
    assert record.dummy_net == "VSS"
    assert record.ring == Ring("ptap", "VSS")


def test_sites_count_from_bottom_left():
    record = load_record(RECORDS / "good_pair_n_2x6.toml")
    sites = record.sites()

    assert len(sites) == 12
    assert (sites[1].label, sites[1].row, sites[1].column) == ("A", 1, 2)
    assert (sites[7].label, sites[7].row, sites[7].column) == ("B", 2, 2)
    assert sites[0].is_dummy and not sites[1].is_dummy


def test_name_defaults_to_stem():
    record = load_record(RECORDS / "good_pair_p.toml")

    assert record.name == "good_pair_p"
    assert record.unit.polarity == "p"
    assert record.ring == Ring("ntap", "VDD")


def test_tapring_parses():
    record = load_record(RECORDS / "good_tapring.toml")

    assert record.kind == "tapring"
    assert record.ring == Ring("ptap", "VSS", 10.0, 6.5)
    assert record.rows == [] and record.unit is None and record.devices == {} and record.dummy_net is None


def test_cells_load_sorted(tmp_path):
    for case in ("good_tapring", "good_pair_p", "good_pair_n_2x6"):
        shutil.copy(RECORDS / f"{case}.toml", tmp_path)

    names = [record.name for record in load_cells(tmp_path)]

    assert names == ["good_pair_n_2x6", "good_pair_p", "good_tapring"]


def test_cells_refuse_one_bad_record(tmp_path):
    for case in ("good_pair_n_2x6", "bad_empty_row", "good_tapring"):
        shutil.copy(RECORDS / f"{case}.toml", tmp_path)

    with pytest.raises(RecordError, match="bad_empty_row.toml: row 2: empty row"):
        load_cells(tmp_path)


def test_cells_refuse_repeated_name(tmp_path):
    shutil.copy(RECORDS / "good_pair_n_2x6.toml", tmp_path / "first.toml")
    shutil.copy(RECORDS / "good_pair_n_2x6.toml", tmp_path / "second.toml")

    with pytest.raises(RecordError, match="second.toml: name 'good_pair_n_2x6' is already used"):
        load_cells(tmp_path)


def test_cells_refuse_missing_folder(tmp_path):
    with pytest.raises(RecordError, match="no such cells folder"):
        load_cells(tmp_path / "cells")


def test_resistor_array_parses():
    record = load_record(RECORDS / "good_resistors_series.toml")

    assert record.kind == "resistors" and record.is_resistor and not record.is_mos
    assert record.unit.model == "sky130_fd_pr__res_high_po_0p69"
    assert record.unit.w == 0.69 and record.unit.l == 2.0
    assert record.devices["A"] == Resistor("PA", "NA", "series")


def test_series_chain_turns_every_second_unit():
    record = load_record(RECORDS / "good_resistors_series.toml")
    nets = record.unit_nets()

    # A sits at row 1 columns 2 and 5, then row 2 columns 3 and 4
    chain = [nets[site] for site in ((1, 2), (1, 5), (2, 3), (2, 4))]
    assert chain == [
        {"r0": "PA", "r1": "A_mid1"},
        {"r0": "A_mid2", "r1": "A_mid1"},
        {"r0": "A_mid2", "r1": "A_mid3"},
        {"r0": "NA", "r1": "A_mid3"},
    ]
    assert nets[(1, 1)] == {"r0": "VSS", "r1": "VSS"}


def test_parallel_units_share_both_ends():
    record = load_record(RECORDS / "good_resistors_parallel.toml")
    ends = {tuple(nets.values()) for (row, column), nets in record.unit_nets().items() if record.rows[row - 1][column - 1] == "A"}

    assert ends == {("PA", "NA")}


def test_mirror_and_quad_parse():
    mirror = load_record(RECORDS / "good_mirror_n.toml")
    quad = load_record(RECORDS / "good_quad.toml")

    assert mirror.devices["B"] == Device("OUT", "IN", "VSS")
    assert quad.ring == Ring("ntap", "A") and quad.unit.polarity == "p"


def test_load_pair_parses():
    loads = load_record(RECORDS / "good_loads.toml")

    assert loads.kind == "loads" and loads.is_mos and loads.unit.polarity == "n"
    assert loads.devices == {"A": Device("A", "A", "OUTP"), "B": Device("A", "A", "OUTN")}
    assert loads.ring == Ring("ptap", "VSS")


def test_single_device_parses():
    single = load_record(RECORDS / "good_single.toml")

    assert single.kind == "single" and single.is_mos
    assert single.devices == {"A": Device("VICM", "VICM", "SREP")}


def test_split_pair_parses():
    split = load_record(RECORDS / "good_split.toml")

    assert split.kind == "split" and split.is_mos and split.unit.polarity == "n"
    assert split.devices == {"A": Device("OUTN", "INP", "S1"), "B": Device("OUTP", "INN", "S2")}
    assert split.ring == Ring("ptap", "VSS")
