"""Draws a placement record into GDS with klayout.db."""

from dataclasses import dataclass

import klayout.db as db

from agc_primitives import tech
from agc_primitives.netlister import ports
from agc_primitives.units import RING_TAP, STRAP_HALF, MosUnit, ResistorUnit, Shapes, draw_ring, draw_strip, snap_up

TRACK = 300
TRACK_PITCH = 500
STRAP = 400
STRAP_PITCH = 800
RING_CLEARANCE = 400
VIA1_REACH = tech.VIA1 // 2 + tech.MET1_VIA1_END


def nm(value_um):
    return int(round(value_um * 1000))


@dataclass
class Track:
    net: str
    y: int


@dataclass
class Geometry:
    """Where a drawn array's met2 tracks are (y, left end, right end), for the level above."""

    outer: tuple
    tracks: dict


def unit_of(record):
    if record.is_resistor:
        return ResistorUnit(nm(record.unit.w), nm(record.unit.l))
    return MosUnit(nm(record.unit.w), nm(record.unit.l), record.unit.polarity)


def layout_array(record, shapes):
    unit = unit_of(record)
    unit_nets = record.unit_nets()
    columns = len(record.rows[0])
    channels = []
    placed = []
    strips = []

    # Every channel is as deep as the deepest of its side, so that rows holding different
    # devices still sit at one pitch and a symmetric placement keeps its centroids.
    row_nets = [[unit_nets[(row_index + 1, column + 1)] for column in range(columns)]
                for row_index in range(len(record.rows))]
    below_nets = [sorted({net[t] for net in nets for t in unit.below}) for nets in row_nets]
    above_nets = [sorted({net[t] for net in nets for t in unit.above}) for nets in row_nets]
    below_depth = (max(map(len, below_nets)) - 1) * TRACK_PITCH + TRACK
    above_depth = (max(map(len, above_nets)) - 1) * TRACK_PITCH + TRACK

    # rows and their channels, bottom up
    cursor = 0
    for row_index, row in enumerate(record.rows):
        # body ties between rows keep every diffusion near a tap (latch-up)
        if row_index and record.is_mos:
            strips.append(cursor)
            cursor += RING_TAP + 400
        nets, below, above = row_nets[row_index], below_nets[row_index], above_nets[row_index]

        bottom_tracks = [Track(net, cursor + TRACK // 2 + i * TRACK_PITCH) for i, net in enumerate(below)]
        cursor += below_depth + 400
        y0 = cursor + 150
        first = y0 + unit.top + 150 + TRACK // 2
        top_tracks = [Track(net, first + i * TRACK_PITCH) for i, net in enumerate(above)]
        cursor = first - TRACK // 2 + above_depth + 400
        channels.append({track.net: track for track in bottom_tracks})
        channels.append({track.net: track for track in top_tracks})

        for column, label in enumerate(row):
            x0 = unit.half_width + column * unit.pitch
            unit.draw(shapes, x0, y0)
            placed.append((x0, y0, nets[column], channels[-2], channels[-1]))

    diff_right = (columns - 1) * unit.pitch + 2 * unit.half_width
    for y0 in sorted({entry[1] for entry in placed}):
        unit.draw_row(shapes, diff_right, y0)

    # met1 straps from each terminal to its track
    for x0, y0, nets, below, above in placed:
        for terminal in unit.below + unit.above:
            x = x0 + unit.strap_x(terminal)
            channel = below if terminal in unit.below else above
            track = channel[nets[terminal]]
            end = y0 + unit.strap_end(terminal)
            if terminal in unit.below:
                shapes.add("met1", x - STRAP_HALF, track.y - VIA1_REACH, x + STRAP_HALF, end)
            else:
                shapes.add("met1", x - STRAP_HALF, end, x + STRAP_HALF, track.y + VIA1_REACH)
            half = tech.VIA1 // 2
            shapes.add("via1", x - half, track.y - half, x + half, track.y + half)

    # met3 straps join a net's tracks in different channels
    ring_net = record.ring.net
    spread = {}
    for channel in channels:
        for net, track in channel.items():
            spread.setdefault(net, []).append(track)
    strapped = sorted(net for net, tracks in spread.items() if len(tracks) > 1 and net != ring_net)
    strap_x = {net: diff_right + 700 + STRAP // 2 + i * STRAP_PITCH for i, net in enumerate(strapped)}
    if strapped:
        track_right = max(strap_x.values()) + tech.VIA2 // 2 + tech.MET2_VIA2_END + 15
    else:
        track_right = diff_right + 200
    track_left = -200

    for net in strapped:
        x = strap_x[net]
        ys = [track.y for track in spread[net]]
        reach = tech.VIA2 // 2 + tech.MET3_VIA2 + 35
        shapes.add("met3", x - STRAP // 2, min(ys) - reach, x + STRAP // 2, max(ys) + reach)
        half = tech.VIA2 // 2
        for y in ys:
            shapes.add("via2", x - half, y - half, x + half, y + half)

    # ring around all of it
    content = shapes_bbox(shapes).enlarged(RING_CLEARANCE, RING_CLEARANCE)
    content = db.Box(min(content.left, track_left - RING_CLEARANCE), content.bottom,
                     max(content.right, track_right + RING_CLEARANCE), content.top)
    content = db.Box(content.left - content.left % tech.GRID, content.bottom - content.bottom % tech.GRID,
                     snap_up(content.right), snap_up(content.top))
    outer = draw_ring(shapes, record.ring.kind, content.left, content.bottom, content.right, content.top)
    for bottom in strips:
        draw_strip(shapes, record.ring.kind, content.left, content.right, bottom)

    # tracks, the ring net's reaching across the ring
    ring_via_x = (outer[0] + 205, outer[2] - 205)
    ends = {}
    for net, tracks in spread.items():
        for track in tracks:
            if net == ring_net:
                left, right = outer[0] + 40, outer[2] - 40
                half = tech.VIA1 // 2
                for x in ring_via_x:
                    shapes.add("via1", x - half, track.y - half, x + half, track.y + half)
            else:
                left, right = track_left, track_right
            shapes.add("met2", left, track.y - TRACK // 2, right, track.y + TRACK // 2)
            ends.setdefault(net, []).append((track.y, left, right))

    # port labels
    for net in ports(record):
        if net == ring_net:
            x, y = (outer[0] + outer[2]) // 2, outer[1] + 205
            pin_label(shapes, "met1", net, x, y)
        elif net in strap_x:
            ys = [track.y for track in spread[net]]
            pin_label(shapes, "met3", net, strap_x[net], snap_up((min(ys) + max(ys)) // 2))
        else:
            track = spread[net][0]
            pin_label(shapes, "met2", net, track_right - 300, track.y)
    return Geometry(tuple(outer), ends)


def pin_label(shapes, metal, net, x, y):
    shapes.add(metal + "_pin", x - 70, y - 70, x + 70, y + 70)
    shapes.label(metal + "_label", net, x, y)


def shapes_bbox(shapes):
    box = db.Box()
    for boxes in shapes.boxes.values():
        for item in boxes:
            box += item
    return box


def layout_tapring(record, shapes):
    width, height = nm(record.ring.width), nm(record.ring.height)
    outer = draw_ring(shapes, record.ring.kind, 0, 0, width, height)
    pin_label(shapes, "met1", record.ring.net, width // 2, outer[1] + 205)


def draw(record):
    return draw_with_geometry(record)[0]


def draw_with_geometry(record):
    """The drawn layout, and where its met2 tracks end (None for a bare tap ring)."""
    shapes = Shapes()
    if record.kind == "tapring":
        layout_tapring(record, shapes)
        geometry = None
    else:
        geometry = layout_array(record, shapes)

    layout = db.Layout()
    layout.dbu = 0.001
    insert(layout, layout.create_cell(record.name), shapes)
    return layout, geometry


def insert(layout, cell, shapes):
    """The boxes of each layer merged into cell, and the texts."""
    for name, boxes in shapes.boxes.items():
        layer = layout.layer(*tech.LAYERS[name])
        region = db.Region()
        for item in boxes:
            region.insert(item)
        cell.shapes(layer).insert(region.merged())
    for name, text, x, y in shapes.texts:
        layer = layout.layer(*tech.LAYERS[name])
        cell.shapes(layer).insert(db.Text(text, db.Trans(x, y)))


def write_gds(record, path):
    layout = draw(record)
    layout.write(str(path))
    return path
