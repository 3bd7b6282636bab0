"""Writes the forward-AGC stage's layout from the primitive records: placement and routes."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from agc_primitives import tech, tiler  # noqa: E402
from agc_primitives.netlister import ports  # noqa: E402
from agc_primitives.placement import load_record  # noqa: E402
from agc_primitives.units import Shapes  # noqa: E402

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
NARROW = 400
SPACE = 500
RING_GAP = 800
CELL_GAP = 1500
ROW_GAP = 2000
ENCLOSURE = 100
BUS_MIN = 1200


def width(net):
    return WIDTH.get(net, NARROW)


def cuts(layer, box, size, space, shapes):
    """As many square cuts as fit in box with ENCLOSURE all round."""
    inner = box.enlarged(-ENCLOSURE, -ENCLOSURE)
    pitch = size + space
    columns = max(1, (inner.width() - size) // pitch + 1)
    rows = max(1, (inner.height() - size) // pitch + 1)
    left = inner.left + (inner.width() - (columns - 1) * pitch - size) // 2
    bottom = inner.bottom + (inner.height() - (rows - 1) * pitch - size) // 2
    left, bottom = left - left % tech.GRID, bottom - bottom % tech.GRID
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            shapes.add(layer, x, y, x + size, y + size)


class Placed:
    def __init__(self, record):
        self.record = record
        self.drawn, self.geometry = tiler.draw_with_geometry(record)
        self.box = self.drawn.top_cell().bbox()
        self.nets = list(ports(record))
        self.move(0, 0)

    def move(self, x, y):
        # x is the left of the drawn box, y its bottom
        self.dx, self.dy = x - self.box.left, y - self.box.bottom

    @property
    def left(self):
        return self.box.left + self.dx

    def channel(self):
        """x centre of each net's vertical, right of the ring."""
        x = self.geometry.outer[2] + self.dx + RING_GAP
        centres = {}
        for net in self.nets:
            centres[net] = x + width(net) // 2
            x += width(net) + SPACE
        return centres, x

    def channel_span(self):
        centres, end = self.channel()
        return min(centres[net] - width(net) // 2 for net in self.nets), end

    @property
    def right(self):
        return max(self.channel()[1], self.box.right + self.dx)

    def tracks(self, net):
        return [(y + self.dy, left + self.dx, right + self.dx) for y, left, right in self.geometry.tracks[net]]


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
    column = [Placed(records[name]) for name in COLUMN]
    left = [Placed(records[name]) for name in LEFT]
    right = [Placed(records[name]) for name in RIGHT]
    upper = [Placed(records[name]) for name in UPPER]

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


def route(column, left, right, upper, slots, pins=PINS):
    """Shapes of the routes, in nm, with the buses starting at y = 0."""
    outside = left + right + upper
    bused = sorted({net for cell in outside for net in cell.nets})

    # buses, one per net, bottom up
    bus_y, y = {}, 0
    for net in bused:
        bus_y[net] = y + width(net) // 2
        y += width(net) + SPACE
    height = y - SPACE
    for cell in upper:
        cell.move(cell.left, height + ROW_GAP)

    shapes = Shapes()
    reach = {}

    def reaches(net, x):
        half = width(net) // 2
        low, high = reach.get(net, (x - half, x + half))
        reach[net] = (min(low, x - half), max(high, x + half))

    def vertical(net, x, ys, label):
        half = width(net) // 2
        ends = list(ys)
        if net in bus_y:
            bus = (bus_y[net] - width(net) // 2, bus_y[net] + width(net) // 2)
            ends += list(bus)
            cuts("via3", db.Box(x - half, bus[0], x + half, bus[1]), tech.VIA3, tech.VIA3_SPACE, shapes)
            reaches(net, x)
        low = min(ends) - tiler.TRACK // 2 - ENCLOSURE
        high = max(ends) + tiler.TRACK // 2 + ENCLOSURE
        shapes.add("met3", x - half, low, x + half, high)
        if label:
            middle = (low + high) // 2
            middle -= middle % tech.GRID
            tiler.pin_label(shapes, "met3", net, x, middle)

    def tap(net, x, track_y, start):
        """Track carried out to the vertical at x, with via2 where they cross."""
        half = width(net) // 2
        far = x + half if x > start else x - half
        shapes.add("met2", min(start, far), track_y - tiler.TRACK // 2, max(start, far), track_y + tiler.TRACK // 2)
        landing = db.Box(x - half, track_y - tiler.TRACK // 2, x + half, track_y + tiler.TRACK // 2)
        cuts("via2", landing.enlarged(0, ENCLOSURE), tech.VIA2, tech.VIA2_SPACE, shapes)

    # trunks beside the column
    for (net, side), x in slots.items():
        ys = []
        for cell in column:
            if net not in cell.nets:
                continue
            for track_y, track_left, track_right in cell.tracks(net):
                tap(net, x, track_y, track_left if side == "left" else track_right)
                ys.append(track_y)
        # a net that only the column holds has its pin on the trunk, the left one where there are two
        label = net in pins and net not in bus_y and (side == "left" or (net, "left") not in slots)
        vertical(net, x, ys, label)

    # the other cells' channels, up or down to the buses
    for cell in outside:
        centres, _ = cell.channel()
        for net in cell.nets:
            if net not in bus_y:
                continue
            ys = []
            for track_y, _, track_right in cell.tracks(net):
                tap(net, centres[net], track_y, track_right)
                ys.append(track_y)
            vertical(net, centres[net], ys, False)

    for net, (low, high) in reach.items():
        # a bus that meets one vertical still needs the metal's minimum area
        short = max(0, BUS_MIN - (high - low)) // 2
        box = db.Box(low - short, bus_y[net] - width(net) // 2, high + short, bus_y[net] + width(net) // 2)
        shapes.add("met4", box.left, box.bottom, box.right, box.top)
        if net in pins:
            centre = box.center()
            tiler.pin_label(shapes, "met4", net, centre.x, centre.y)
    return shapes


def build(cells=ROOT / "cells"):
    names = COLUMN + LEFT + RIGHT + UPPER
    records = {name: load_record(Path(cells) / f"{name}.toml") for name in names}
    column, left, right, upper, slots = place(records)
    shapes = route(column, left, right, upper, slots)
    return assemble(NAME, column + left + right + upper, shapes)


def assemble(name, cells, shapes):
    """A layout whose top cell holds every placed cell and the routes."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for cell in cells:
        child = layout.create_cell(cell.record.name)
        child.copy_tree(cell.drawn.top_cell())
        top.insert(db.CellInstArray(child.cell_index(), db.Trans(cell.dx, cell.dy)))

    tiler.insert(layout, top, shapes)
    return layout


def main(argv=None, name=NAME, draw=build):
    """Writes the layout that draw() returns into build/stage/NAME.gds, or --out."""
    parser = argparse.ArgumentParser(prog=f"python3 layouts/{name}.py")
    parser.add_argument("--out", default=str(ROOT / "build" / "stage" / f"{name}.gds"))
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    draw().write(str(out))
    print(f"{name}: {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
