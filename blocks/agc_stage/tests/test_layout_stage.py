import klayout.db as db
import pytest

from agc_primitives import tech
from agc_stage import floorplan as stage
from agc_stage import schematic

CELLS = stage.ROOT / "cells"
NAMES = stage.COLUMN + stage.LEFT + stage.RIGHT + stage.UPPER


@pytest.fixture(scope="module")
def layout():
    return stage.build()


@pytest.fixture(scope="module")
def placed():
    records = {name: stage.load_record(CELLS / f"{name}.toml") for name in NAMES}
    return stage.place(records)


def top_shapes(layout, name):
    return layout.cell(stage.NAME).shapes(layout.layer(*tech.LAYERS[name]))


def labels(layout):
    found = {}
    for metal in ("met3", "met4"):
        for shape in top_shapes(layout, f"{metal}_label").each():
            if shape.is_text():
                found[shape.text.string] = (metal, shape.text)
    return found


def wire_under(layout, metal, text):
    point = db.Point(text.x, text.y)
    return [polygon.bbox() for polygon in db.Region(top_shapes(layout, metal)).each() if polygon.bbox().contains(point)]


def test_every_record_placed_once(layout):
    top = layout.cell(stage.NAME)
    placed = sorted(layout.cell(instance.cell_index).name for instance in top.each_inst())

    assert placed == sorted(NAMES)


def test_every_pin_labelled_on_its_wire(layout):
    found = labels(layout)

    assert sorted(found) == sorted(stage.PINS)
    for net, (metal, text) in found.items():
        assert len(wire_under(layout, metal, text)) == 1, net


def test_pins_match_the_schematic():
    assert stage.PINS == schematic.PINS


def test_column_sits_on_the_axis(placed):
    column = placed[0]
    for cell in column:
        outer = cell.geometry.outer
        assert abs(outer[0] + outer[2] + 2 * cell.dx) <= 2 * tech.GRID, cell.record.name


@pytest.mark.parametrize("left, right", stage.MIRRORED)
def test_trunks_mirror_each_other(placed, left, right):
    slots = placed[4]

    assert slots[(left, "left")] == -slots[(right, "right")]


def test_outputs_are_trunks_of_equal_length(layout):
    found = labels(layout)
    boxes = {net: wire_under(layout, "met3", found[net][1])[0] for net in ("OUTP", "OUTN")}

    assert found["OUTP"][0] == found["OUTN"][0] == "met3"
    assert boxes["OUTP"].left == -boxes["OUTN"].right
    # inside each cell the OUTN track lies one pitch below the OUTP track
    assert boxes["OUTP"].height() == boxes["OUTN"].height()
    assert boxes["OUTP"].bottom - boxes["OUTN"].bottom == 500


def test_upper_channels_keep_clear_of_what_reaches_the_buses(placed):
    column, left, right, upper, slots = placed
    below = [cell.channel_span() for cell in left + right]
    below += [(x - stage.width(net) // 2, x + stage.width(net) // 2) for (net, _), x in slots.items()]

    for cell in upper:
        start, end = cell.channel_span()
        assert all(end <= low or start >= high for low, high in below), cell.record.name


@pytest.mark.parametrize("net, metal, size", [("VDD", "met4", 2000), ("VSS", "met4", 2000), ("VOCM", "met4", 400),
                                              ("OUTP", "met3", 1000), ("OUTN", "met3", 1000)])
def test_wire_width_follows_the_current(layout, net, metal, size):
    boxes = wire_under(layout, metal, labels(layout)[net][1])

    assert len(boxes) == 1
    assert min(boxes[0].width(), boxes[0].height()) == size


def test_a_column_net_without_a_trunk_side_fails(monkeypatch):
    records = {name: stage.load_record(CELLS / f"{name}.toml") for name in NAMES}
    monkeypatch.setattr(stage, "LEFT_TRUNKS", ["CMO", "CMS"])

    with pytest.raises(ValueError, match="no trunk side for GD"):
        stage.place(records)
