"""Writes the interstage network's layout from its primitive records: a row of three cells and their buses."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT), str(ROOT / "blocks")]

from agc_primitives import floorplan  # noqa: E402
from agc_primitives.floorplan import CELL_GAP, Placed, assemble, route  # noqa: E402
from agc_primitives.placement import load_record  # noqa: E402

NAME = "agc_couple"
PINS = ["INP", "INN", "OUTP", "OUTN", "VICM", "VSS"]

# the capacitors either side of the bias resistors, each with its own n-well on its input net
ROW = ["agc_couple_cp", "agc_couple_rb", "agc_couple_cn"]

# wire widths in nm, as wide as the stage's wires on the same nets
WIDTH = {"VSS": 2000, "OUTP": 1000, "OUTN": 1000}


def place(records):
    cells = [Placed(records[name], WIDTH) for name in ROW]
    x = 0
    for cell in cells:
        cell.move(x, 0)
        x = cell.right + CELL_GAP
    return cells


def build(cells=ROOT / "cells"):
    records = {name: load_record(Path(cells) / f"{name}.toml") for name in ROW}
    placed = place(records)
    shapes = route([], [], [], placed, {}, PINS, WIDTH)
    return assemble(NAME, placed, shapes)


def main(argv=None):
    return floorplan.main(argv, NAME, build)


if __name__ == "__main__":
    sys.exit(main())
