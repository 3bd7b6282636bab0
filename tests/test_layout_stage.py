import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

from agc_primitives import tech

ROOT = Path(__file__).parent.parent
SPEC = importlib.util.spec_from_file_location("agc_stage_layout", ROOT / "layouts" / "agc_stage.py")
stage = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(stage)


@pytest.fixture(scope="module")
def layout():
    return stage.build()


def top_shapes(layout, name):
    top = layout.cell(stage.NAME)
    return top.shapes(layout.layer(*tech.LAYERS[name]))


def test_every_record_placed_once(layout):
    top = layout.cell(stage.NAME)
    placed = sorted(layout.cell(instance.cell_index).name for instance in top.each_inst())

    assert placed == sorted(stage.LOWER + stage.UPPER)


def test_every_pin_labelled_on_its_bus(layout):
    metal = db.Region(top_shapes(layout, "met4"))
    labels = {shape.text.string: shape.text for shape in top_shapes(layout, "met4_label").each() if shape.is_text()}

    assert sorted(labels) == sorted(stage.PINS)
    for text in labels.values():
        point = db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1)
        assert not (db.Region(point) - metal), text.string


def test_pins_match_the_schematic():
    spec = importlib.util.spec_from_file_location("agc_stage_schematic", ROOT / "schematics" / "agc_stage.py")
    schematic = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(schematic)

    assert stage.PINS == schematic.PINS


def test_rows_keep_their_channels_apart():
    records = {name: stage.load_record(ROOT / "cells" / f"{name}.toml") for name in stage.LOWER + stage.UPPER}
    lower, upper = stage.place(records)

    def spans(cells):
        result = []
        for cell in cells:
            centres, _ = cell.channel()
            result += [(centres[net] - stage.width(net) // 2, centres[net] + stage.width(net) // 2) for net in cell.nets]
        return result

    for left, right in spans(upper):
        assert all(right <= low or left >= high for low, high in spans(lower))


@pytest.mark.parametrize("net, height", [("VDD", 2000), ("VSS", 2000), ("OUTP", 1000), ("OUTN", 1000), ("VOCM", 400)])
def test_bus_width_follows_the_current(layout, net, height):
    labels = {shape.text.string: shape.text for shape in top_shapes(layout, "met4_label").each() if shape.is_text()}
    text = labels[net]
    boxes = [polygon.bbox() for polygon in db.Region(top_shapes(layout, "met4")).each()
             if polygon.bbox().contains(db.Point(text.x, text.y))]

    assert len(boxes) == 1
    assert boxes[0].height() == height
