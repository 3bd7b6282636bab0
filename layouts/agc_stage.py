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

NAME = "agc_stage"
PINS = ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "AGCP", "AGCN", "IREF", "VICM", "VOCM"]

# Two rows with the nets' met4 buses between them. The signal pair, RE, the loads and the tails sit
# side by side in the lower row, between the sinks and load resistors and the sense resistors.
LOWER = ["agc_mcc", "agc_rz", "agc_error_load", "agc_error", "agc_sinks", "agc_rl",
         "agc_pair", "agc_re", "loads_n_4x22", "agc_tails", "agc_rs"]
UPPER = ["agc_bias", "agc_mrm", "agc_rx", "agc_ro", "agc_direct", "agc_mq", "agc_steer",
         "agc_steer_nd", "agc_steer_nq", "agc_steer_bias"]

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
            shapes.append((layer, db.Box(x, y, x + size, y + size)))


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

    @property
    def right(self):
        return max(self.channel()[1], self.box.right + self.dx)


def place(records):
    lower = [Placed(records[name]) for name in LOWER]
    upper = [Placed(records[name]) for name in UPPER]

    # lower row hangs from the buses, upper row stands on them; bus y is fixed later
    x = 0
    for cell in lower:
        cell.move(x, -ROW_GAP - cell.box.height())
        x = cell.right + CELL_GAP

    # upper channels must not share x with lower ones, since both reach into the buses
    taken = []
    for cell in lower:
        centres, end = cell.channel()
        taken.append((min(centres[net] - width(net) // 2 for net in cell.nets) - SPACE, end))
    x = 0
    for cell in upper:
        while True:
            cell.move(x, 0)
            centres, end = cell.channel()
            start = min(centres[net] - width(net) // 2 for net in cell.nets)
            clash = [right for left, right in taken if start < right and end > left]
            if not clash:
                break
            x += max(clash) - start + SPACE
        x = cell.right + CELL_GAP
    return lower, upper


def route(lower, upper):
    """Shapes of the routes, in nm, with the buses starting at y = 0."""
    cells = lower + upper
    count = {}
    for cell in cells:
        for net in cell.nets:
            count[net] = count.get(net, 0) + 1
    routed = sorted(net for net in count if count[net] > 1 or net in PINS)

    # buses, one per net, bottom up
    bus_y, y = {}, 0
    for net in routed:
        bus_y[net] = y + width(net) // 2
        y += width(net) + SPACE
    height = y - SPACE
    for cell in upper:
        cell.move(cell.left, height + ROW_GAP)

    shapes = []
    reach = {}
    for cell in cells:
        centres, _ = cell.channel()
        for net in cell.nets:
            if net not in bus_y:
                continue
            half = width(net) // 2
            x = centres[net]
            ys = []
            for track_y, track_right in cell.geometry.tracks[net]:
                y_track = track_y + cell.dy
                ys.append(y_track)
                # track carried out past the ring to the vertical, with via2 in the overlap
                shapes.append(("met2", db.Box(track_right + cell.dx, y_track - tiler.TRACK // 2,
                                              x + half, y_track + tiler.TRACK // 2)))
                landing = db.Box(x - half, y_track - tiler.TRACK // 2, x + half, y_track + tiler.TRACK // 2)
                cuts("via2", landing.enlarged(0, ENCLOSURE), tech.VIA2, tech.VIA2_SPACE, shapes)
            bus = (bus_y[net] - half_bus(net), bus_y[net] + half_bus(net))
            low = min(ys + [bus[0]]) - tiler.TRACK // 2 - ENCLOSURE
            high = max(ys + [bus[1]]) + tiler.TRACK // 2 + ENCLOSURE
            shapes.append(("met3", db.Box(x - half, low, x + half, high)))
            cuts("via3", db.Box(x - half, bus[0], x + half, bus[1]), tech.VIA3, tech.VIA3_SPACE, shapes)
            left, right = reach.get(net, (x - half, x + half))
            reach[net] = (min(left, x - half), max(right, x + half))

    for net, (left, right) in reach.items():
        # a bus that meets one vertical still needs the metal's minimum area
        short = max(0, BUS_MIN - (right - left)) // 2
        box = db.Box(left - short, bus_y[net] - half_bus(net), right + short, bus_y[net] + half_bus(net))
        shapes.append(("met4", box))
        if net in PINS:
            centre = box.center()
            shapes.append(("met4_pin", db.Box(centre.x - 70, centre.y - 70, centre.x + 70, centre.y + 70)))
            shapes.append(("met4_label", (net, centre.x, centre.y)))
    return shapes


def half_bus(net):
    return width(net) // 2


def build(cells=ROOT / "cells"):
    names = LOWER + UPPER
    records = {name: load_record(Path(cells) / f"{name}.toml") for name in names}
    lower, upper = place(records)
    shapes = route(lower, upper)

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(NAME)
    for cell in lower + upper:
        child = layout.create_cell(cell.record.name)
        child.copy_tree(cell.drawn.top_cell())
        top.insert(db.CellInstArray(child.cell_index(), db.Trans(cell.dx, cell.dy)))

    regions = {}
    for layer, item in shapes:
        if layer.endswith("_label"):
            text, x, y = item
            top.shapes(layout.layer(*tech.LAYERS[layer])).insert(db.Text(text, db.Trans(x, y)))
        else:
            regions.setdefault(layer, db.Region()).insert(item)
    for layer, region in regions.items():
        top.shapes(layout.layer(*tech.LAYERS[layer])).insert(region.merged())
    return layout


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 layouts/agc_stage.py")
    parser.add_argument("--out", default=str(ROOT / "build" / "stage" / f"{NAME}.gds"))
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    build().write(str(out))
    print(f"{NAME}: {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
