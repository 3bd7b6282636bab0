"""Writes the forward-AGC stage's layout from the primitive records: placement and routes."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT), str(ROOT / "blocks")]

from agc_primitives import floorplan, tech  # noqa: E402
from agc_primitives.floorplan import CELL_GAP, RING_GAP, ROW_GAP, SPACE, Placed, assemble, route  # noqa: E402
from agc_primitives.placement import load_record  # noqa: E402

NAME = "agc_stage"
PINS = ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "AGCP", "AGCN", "IREF", "VICM", "VOCM"]

# Every cell that holds both halves of the signal path is stacked on the stage's axis, top down.
# Each brings OUTP, S1 and INP out to met3 trunks on its left and OUTN, S2 and INN to the same
# trunks mirrored on its right. The other cells sit in wings beside the column and in a row above
# the met4 buses, one bus for each net, which run across the stage over the column.
COLUMN = ["agc_direct", "agc_rl", "agc_rs", "loads_n_4x22", "agc_pair", "agc_re", "agc_tails_cm", "agc_tails"]
LEFT = ["agc_error", "agc_error_load", "agc_rz", "agc_mcc"]
RIGHT = ["agc_bias", "agc_mrm", "agc_rx", "agc_ro", "agc_steer_bias"]
UPPER = ["agc_steer_nd", "agc_steer", "agc_mq", "agc_steer_nq"]
CENTRED = "agc_mq"

# trunk slots beside the column, from the column outwards; a pair is mirrored about the axis
MIRRORED = [("OUTP", "OUTN"), ("S1", "S2"), ("INP", "INN"), ("VSS", "VSS"), ("VDD", "VDD")]
LEFT_TRUNKS = ["GD", "CMO", "CMS"]
RIGHT_TRUNKS = ["A", "IREF", "PB", "PBS"]

# wire widths in nm; the supplies carry the stage's 1.4 mA, the outputs and A up to 0.6 mA
WIDTH = {"VDD": 2000, "VSS": 2000, "A": 1000, "OUTP": 1000, "OUTN": 1000, "S1": 1000, "S2": 1000}


def width(net):
    return floorplan.width(net, WIDTH)


def trunk_slots(column):
    """x centre of every trunk beside the column: (net, side) -> x."""
    half = max(max(-(cell.box.left + cell.dx), cell.box.right + cell.dx) for cell in column)
    slots, x = {}, half + RING_GAP
    for left, right in MIRRORED:
        slots[(left, "left")] = -(x + width(left) // 2)
        slots[(right, "right")] = x + width(right) // 2
        x += width(left) + SPACE
    for side, nets in (("left", LEFT_TRUNKS), ("right", RIGHT_TRUNKS)):
        edge = x
        for net in nets:
            centre = edge + width(net) // 2
            slots[(net, side)] = -centre if side == "left" else centre
            edge += width(net) + SPACE
    held = {net for cell in column for net in cell.nets}
    missing = held - {net for net, _ in slots}
    if missing:
        raise ValueError(f"no trunk side for {', '.join(sorted(missing))}")
    return {key: x for key, x in slots.items() if key[0] in held}


def place(records):
    column = [Placed(records[name], WIDTH) for name in COLUMN]
    left = [Placed(records[name], WIDTH) for name in LEFT]
    right = [Placed(records[name], WIDTH) for name in RIGHT]
    upper = [Placed(records[name], WIDTH) for name in UPPER]

    # column centred on the axis, hanging from the buses
    y = -ROW_GAP
    for cell in column:
        outer = cell.geometry.outer
        centre = (outer[0] + outer[2]) // 2
        cell.dx = -centre - (-centre) % tech.GRID
        cell.dy = y - cell.box.top
        y = cell.box.bottom + cell.dy - CELL_GAP
    slots = trunk_slots(column)
    trunk_left = min(slots.values()) - 2 * width("VDD")
    trunk_right = max(slots.values()) + 2 * width("VDD")

    # wings, outwards from the trunks; each cell's own channel is on its right
    x = trunk_left - CELL_GAP
    for cell in left:
        cell.move(x - (cell.right - cell.left), -ROW_GAP - cell.box.height())
        x = cell.left - CELL_GAP
    x = trunk_right + CELL_GAP
    for cell in right:
        cell.move(x, -ROW_GAP - cell.box.height())
        x = cell.right + CELL_GAP

    # upper channels must not share x with anything below that reaches into the buses
    taken = [cell.channel_span() for cell in left + right]
    taken += [(x - width(net) // 2 - SPACE, x + width(net) // 2 + SPACE) for (net, _), x in slots.items()]
    # the row starts so that MQ comes over the column
    centred = UPPER.index(CENTRED)
    x = -sum(footprint(cell) for cell in upper[:centred]) - footprint(upper[centred]) // 2
    for cell in upper:
        while True:
            cell.move(x, 0)
            start, end = cell.channel_span()
            clash = [high for low, high in taken if start < high and end > low]
            if not clash:
                break
            x += max(clash) - start + SPACE
        x = cell.right + CELL_GAP
    return column, left, right, upper, slots


def footprint(cell):
    return cell.right - cell.left + CELL_GAP


def build(cells=ROOT / "cells"):
    names = COLUMN + LEFT + RIGHT + UPPER
    records = {name: load_record(Path(cells) / f"{name}.toml") for name in names}
    column, left, right, upper, slots = place(records)
    shapes = route(column, left, right, upper, slots, PINS, WIDTH)
    return assemble(NAME, column + left + right + upper, shapes)


def main(argv=None):
    return floorplan.main(argv, NAME, build)


if __name__ == "__main__":
    sys.exit(main())
