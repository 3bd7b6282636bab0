"""Placement of primitive cells in a block's layout, and the met3 and met4 routes that join them."""

import argparse
from pathlib import Path

import klayout.db as db

from agc_primitives import tech, tiler
from agc_primitives.netlister import ports
from agc_primitives.units import Shapes

ROOT = Path(__file__).resolve().parents[1]

# wire width in nm of a net that the block's table leaves out
NARROW = 400

# spacings in nm
SPACE = 500
RING_GAP = 800
CELL_GAP = 1500
ROW_GAP = 2000
ENCLOSURE = 100
BUS_MIN = 1200


def width(net, widths):
    return widths.get(net, NARROW)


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
    def __init__(self, record, widths):
        self.record = record
        self.widths = widths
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
            centres[net] = x + width(net, self.widths) // 2
            x += width(net, self.widths) + SPACE
        return centres, x

    def channel_span(self):
        centres, end = self.channel()
        return min(centres[net] - width(net, self.widths) // 2 for net in self.nets), end

    @property
    def right(self):
        return max(self.channel()[1], self.box.right + self.dx)

    def tracks(self, net):
        return [(y + self.dy, left + self.dx, right + self.dx) for y, left, right in self.geometry.tracks[net]]


def route(column, left, right, upper, slots, pins, widths):
    """Shapes of the routes, in nm, with the buses starting at y = 0.

    The column's nets come out to trunks at the x of slots, (net, side) -> x. The other cells'
    nets run on their channels to one met4 bus for each net, and the upper row is moved above
    the buses."""
    outside = left + right + upper
    bused = sorted({net for cell in outside for net in cell.nets})

    # buses, one per net, bottom up
    bus_y, y = {}, 0
    for net in bused:
        bus_y[net] = y + width(net, widths) // 2
        y += width(net, widths) + SPACE
    height = y - SPACE
    for cell in upper:
        cell.move(cell.left, height + ROW_GAP)

    shapes = Shapes()
    reach = {}

    def reaches(net, x):
        half = width(net, widths) // 2
        low, high = reach.get(net, (x - half, x + half))
        reach[net] = (min(low, x - half), max(high, x + half))

    def vertical(net, x, ys, label):
        half = width(net, widths) // 2
        ends = list(ys)
        if net in bus_y:
            bus = (bus_y[net] - width(net, widths) // 2, bus_y[net] + width(net, widths) // 2)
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
        half = width(net, widths) // 2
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
        box = db.Box(low - short, bus_y[net] - width(net, widths) // 2, high + short, bus_y[net] + width(net, widths) // 2)
        shapes.add("met4", box.left, box.bottom, box.right, box.top)
        if net in pins:
            centre = box.center()
            tiler.pin_label(shapes, "met4", net, centre.x, centre.y)
    return shapes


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


def main(argv, name, draw):
    """Writes the layout that draw() returns into build/NAME/NAME.gds, or --out."""
    parser = argparse.ArgumentParser(prog=f"python3 blocks/{name}/floorplan.py")
    parser.add_argument("--out", default=str(ROOT / "build" / name / f"{name}.gds"))
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    draw().write(str(out))
    print(f"{name}: {out}")
    return 0
