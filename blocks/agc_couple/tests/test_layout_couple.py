import klayout.db as db
import pytest

from agc_couple import floorplan as couple
from agc_couple import schematic
from agc_primitives import tech
from agc_primitives.placement import load_record


@pytest.fixture(scope="module")
def layout():
    return couple.build()


def labels(layout):
    found = {}
    for metal in ("met1", "met2", "met3", "met4"):
        shapes = layout.cell(couple.NAME).shapes(layout.layer(*tech.LAYERS[f"{metal}_label"]))
        for shape in shapes.each():
            if shape.is_text():
                found.setdefault(shape.text.string, []).append((metal, shape.text))
    return found


def test_every_record_placed_once(layout):
    top = layout.cell(couple.NAME)
    placed = sorted(layout.cell(instance.cell_index).name for instance in top.each_inst())

    assert placed == sorted(couple.ROW)


def test_every_pin_labelled_once_on_its_bus(layout):
    found = labels(layout)

    assert sorted(found) == sorted(couple.PINS)
    for net, places in found.items():
        assert len(places) == 1, net
        metal, text = places[0]
        wires = db.Region(layout.cell(couple.NAME).shapes(layout.layer(*tech.LAYERS[metal])))
        assert metal == "met4", net
        assert sum(1 for polygon in wires.each() if polygon.bbox().contains(db.Point(text.x, text.y))) == 1, net


def test_pins_match_the_schematic():
    assert couple.PINS == schematic.PINS


def test_capacitors_either_side_of_the_resistors():
    records = {name: load_record(couple.ROOT / "cells" / f"{name}.toml") for name in couple.ROW}
    cells = couple.place(records)
    lefts = [cell.left for cell in cells]

    assert lefts == sorted(lefts)
    assert [cell.record.name for cell in cells] == ["agc_couple_cp", "agc_couple_rb", "agc_couple_cn"]
    # each capacitor's well sits on the side it couples
    assert cells[0].record.ring.net == "INP" and cells[2].record.ring.net == "INN"
