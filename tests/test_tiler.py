from pathlib import Path

import klayout.db as db
import pytest

from agc_primitives import tech, tiler
from agc_primitives.netlister import ports
from agc_primitives.placement import load_cells, load_record
from agc_primitives.check import check_gds
from agc_primitives.units import HEAD_CONTACT

CELLS = load_cells(Path(__file__).parent.parent / "cells")
RECORDS = Path(__file__).parent / "cases" / "records"
CUTS = {"licon": tech.LICON, "mcon": tech.MCON, "via1": tech.VIA1, "via2": tech.VIA2}
RESISTOR_CONTACT = HEAD_CONTACT


def region(layout, name):
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*tech.LAYERS[name])))


@pytest.mark.parametrize("record", CELLS, ids=[record.name for record in CELLS])
def test_every_vertex_on_grid(record):
    layout = tiler.draw(record)
    for index in layout.layer_indices():
        for shape in layout.top_cell().shapes(index).each():
            if shape.is_text():
                continue
            for point in shape.polygon.each_point_hull():
                assert point.x % tech.GRID == 0 and point.y % tech.GRID == 0


@pytest.mark.parametrize("record", CELLS, ids=[record.name for record in CELLS])
def test_one_top_cell_with_every_port_labelled(record):
    layout = tiler.draw(record)
    assert [cell.name for cell in layout.top_cells()] == [record.name]
    texts = set()
    for name in ("met1_label", "met2_label", "met3_label"):
        for shape in layout.top_cell().shapes(layout.layer(*tech.LAYERS[name])).each():
            texts.add(shape.text.string)
    assert texts == set(ports(record))


@pytest.mark.parametrize("record", CELLS, ids=[record.name for record in CELLS])
def test_cuts_stay_square(record):
    layout = tiler.draw(record)
    for name, size in CUTS.items():
        for polygon in region(layout, name).each():
            box = polygon.bbox()
            assert polygon.is_box(), name
            if name == "licon" and record.is_resistor and (box.width(), box.height()) == RESISTOR_CONTACT:
                continue
            assert box.width() == size and box.height() == size, name


def test_one_gate_per_unit_with_the_record_size():
    record = load_record(RECORDS / "good_pair_n_2x6.toml")
    layout = tiler.draw(record)
    gates = (region(layout, "poly") & region(layout, "diff")).merged()
    assert gates.count() == sum(len(row) for row in record.rows)
    for gate in gates.each():
        assert gate.bbox().width() == round(record.unit.l * 1000)
        assert gate.bbox().height() == round(record.unit.w * 1000)


@pytest.mark.parametrize("record", [record for record in CELLS if record.is_resistor], ids=lambda record: record.name)
def test_one_resistor_body_per_unit_with_the_record_size(record):
    # lvs does not compare resistor bodies, so their size is held here
    layout = tiler.draw(record)
    bodies = (region(layout, "poly") & region(layout, "poly_res")).merged()
    assert bodies.count() == sum(len(row) for row in record.rows)
    for body in bodies.each():
        assert body.is_box()
        assert body.bbox().width() == round(record.unit.w * 1000)
        assert body.bbox().height() == round(record.unit.l * 1000)


def test_rows_of_different_devices_sit_at_one_pitch(tmp_path):
    # the middle row holds only B, so its channels carry fewer nets than the outer rows'
    record = load_record(RECORDS / "good_pair_n_mixed_rows.toml")
    assert record.rows == ["DABAD", "DBBBD", "DABAD"]
    layout = tiler.draw(record)
    gates = (region(layout, "poly") & region(layout, "diff")).merged()
    rows = sorted({gate.bbox().bottom for gate in gates.each()})
    assert len(rows) == 3
    assert rows[1] - rows[0] == rows[2] - rows[1]

    path = tmp_path / f"{record.name}.gds"
    tiler.write_gds(record, path)
    result = check_gds(path)
    assert result.passed, result.problems
    assert (result.worst.dx, result.worst.dy) == (0, 0)
