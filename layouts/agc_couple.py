"""Writes the interstage network's layout from its primitive records: a row of three cells and their buses."""

import importlib.util
import sys
from pathlib import Path

# the stage's floorplan module by its path, because the schematics folder has one of that name too
_SPEC = importlib.util.spec_from_file_location("agc_stage_layout", Path(__file__).resolve().parent / "agc_stage.py")
floorplan = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(floorplan)

NAME = "agc_couple"
PINS = ["INP", "INN", "OUTP", "OUTN", "VICM", "VSS"]

# the capacitors either side of the bias resistors, each with its own n-well on its input net
ROW = ["agc_couple_cp", "agc_couple_rb", "agc_couple_cn"]


def place(records):
    cells = [floorplan.Placed(records[name]) for name in ROW]
    x = 0
    for cell in cells:
        cell.move(x, 0)
        x = cell.right + floorplan.CELL_GAP
    return cells


def build(cells=floorplan.ROOT / "cells"):
    records = {name: floorplan.load_record(Path(cells) / f"{name}.toml") for name in ROW}
    placed = place(records)
    shapes = floorplan.route([], [], [], placed, {}, pins=PINS)
    return floorplan.assemble(NAME, placed, shapes)


def main(argv=None):
    return floorplan.main(argv, NAME, build)


if __name__ == "__main__":
    sys.exit(main())
