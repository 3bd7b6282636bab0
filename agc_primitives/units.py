"""Unit devices and tap rings, drawn as boxes in nm."""

from dataclasses import dataclass, field

import klayout.db as db

from agc_primitives import tech


def snap_up(value):
    return -(-value // tech.GRID) * tech.GRID


def snap_down(value):
    return (value // tech.GRID) * tech.GRID


@dataclass
class Shapes:
    boxes: dict = field(default_factory=dict)
    texts: list = field(default_factory=list)

    def add(self, layer, left, bottom, right, top):
        self.boxes.setdefault(layer, []).append(db.Box(left, bottom, right, top))

    def label(self, layer, text, x, y):
        self.texts.append((layer, text, x, y))

    def cut_column(self, layer, x, bottom, top, size, space):
        """Square cuts centred on x, as many as fit between bottom and top."""
        return self.cut_line(layer, x, bottom, top, size, space, vertical=True)

    def cut_row(self, layer, y, left, right, size, space):
        return self.cut_line(layer, y, left, right, size, space, vertical=False)

    def cut_line(self, layer, centre, start, end, size, space, vertical):
        pitch = size + space
        count = max(1, (end - start - size) // pitch + 1)
        span = (count - 1) * pitch + size
        first = snap_down(start + (end - start - span) // 2)
        half = size // 2
        for index in range(count):
            along = first + index * pitch
            if vertical:
                self.add(layer, centre - half, along, centre + half, along + size)
            else:
                self.add(layer, along, centre - half, along + size, centre + half)
        return first, first + span


# met1 straps enclose mcon by 60 nm on both long sides
STRAP_HALF = 145


@dataclass(frozen=True)
class MosUnit:
    """One single-finger transistor: gate vertical, source left, drain right."""

    w: int
    l: int
    polarity: str
    below = ("s",)
    above = ("g", "d")

    @property
    def contact_offset(self):
        # Keeps the drain strap one met1 space clear of the gate strap.
        return snap_up(max(2 * STRAP_HALF + tech.MET1_SPACE, self.l // 2 + tech.LICON_GATE + tech.LICON // 2 + 5))

    @property
    def diff_half(self):
        return self.contact_offset + tech.LICON // 2 + tech.DIFF_LICON

    @property
    def pitch(self):
        return 2 * self.diff_half + snap_up(tech.DIFF_SPACE + 30)

    @property
    def half_width(self):
        return self.diff_half

    @property
    def top(self):
        return self.poly_top

    @property
    def gate_contact_y(self):
        return self.w + 320

    @property
    def poly_top(self):
        return self.gate_contact_y + tech.LICON // 2 + 80

    @property
    def gate_left(self):
        return -snap_down(self.l // 2)

    def strap_x(self, terminal):
        return {"s": -self.contact_offset, "g": 0, "d": self.contact_offset}[terminal]

    def strap_end(self, terminal):
        """The y where the terminal's met1 strap leaves the device."""
        if terminal == "g":
            return self.gate_contact_y - tech.MCON // 2 - tech.MET1_MCON_END
        bottom, top = self.contact_span()
        return top + 40 if terminal == "s" else bottom - 40

    def contact_span(self):
        pitch = tech.LICON + tech.LICON_SPACE
        count = max(1, (self.w - 2 * tech.DIFF_LICON - tech.LICON) // pitch + 1)
        span = (count - 1) * pitch + tech.LICON
        start = snap_down((self.w - span) // 2)
        return start - tech.LI_LICON, start + span + tech.LI_LICON

    def draw(self, shapes, x0, y0):
        """Diffusion, gate and contacts; the met1 straps are drawn by the tiler."""
        half = self.diff_half
        shapes.add("diff", x0 - half, y0, x0 + half, y0 + self.w)

        left = x0 + self.gate_left
        shapes.add("poly", left, y0 - tech.POLY_ENDCAP, left + self.l, y0 + self.poly_top)

        yc = y0 + self.gate_contact_y
        half_cut = tech.LICON // 2
        shapes.add("licon", x0 - half_cut, yc - half_cut, x0 + half_cut, yc + half_cut)
        grow = half_cut + tech.NPC_LICON
        shapes.add("npc", x0 - grow, yc - grow, x0 + grow, yc + grow)
        shapes.add("li", x0 - half_cut, yc - half_cut - tech.LI_LICON, x0 + half_cut, yc + half_cut + tech.LI_LICON)
        shapes.add("mcon", x0 - half_cut, yc - half_cut, x0 + half_cut, yc + half_cut)

        li_bottom, li_top = self.contact_span()
        for terminal in ("s", "d"):
            xc = x0 + self.strap_x(terminal)
            shapes.cut_column("licon", xc, y0 + tech.DIFF_LICON, y0 + self.w - tech.DIFF_LICON,
                              tech.LICON, tech.LICON_SPACE)
            shapes.add("li", xc - half_cut, y0 + li_bottom, xc + half_cut, y0 + li_top)
            shapes.cut_column("mcon", xc, y0 + li_bottom, y0 + li_top, tech.MCON, tech.MCON_SPACE)


    def draw_row(self, shapes, right, y0):
        """Implant and threshold adjust over one row of units."""
        implant = "nsdm" if self.polarity == "n" else "psdm"
        grow = tech.IMPLANT_DIFF
        shapes.add(implant, -grow, y0 - grow, right + grow, y0 + self.w + grow)
        shapes.add("lvtn", -200, y0 - 200, right + 200, y0 + self.w + 200)


# resistor heads: a 0.19 x 2.0 um contact 0.08 um from the body's end
HEAD = 2080
HEAD_LI = 2160
HEAD_CONTACT = (190, 2000)
RPM_GROW = (290, 200)
PSDM_GROW = 110
NPC_GROW = 95


@dataclass(frozen=True)
class ResistorUnit:
    """One res_high_po segment: body vertical, r0 head at the bottom, r1 at the top."""

    w: int
    l: int
    below = ("r0",)
    above = ("r1",)

    @property
    def half_width(self):
        return self.w // 2

    @property
    def pitch(self):
        return self.w + 800

    @property
    def top(self):
        return 2 * HEAD + self.l

    def strap_x(self, terminal):
        return 0

    def strap_end(self, terminal):
        return HEAD_LI - 25 if terminal == "r0" else self.top - HEAD_LI + 25

    def draw(self, shapes, x0, y0):
        left, right = x0 - self.half_width, x0 - self.half_width + self.w
        shapes.add("poly", left, y0, right, y0 + self.top)
        shapes.add("poly_res", left, y0 + HEAD, right, y0 + HEAD + self.l)

        width, length = HEAD_CONTACT
        columns = max(1, (self.w - 160 - tech.MCON) // (tech.MCON + tech.MCON_SPACE) + 1)
        pitch = tech.MCON + tech.MCON_SPACE
        first = x0 - ((columns - 1) * pitch) // 2
        pad_half = max(tech.MCON // 2 + 60, self.w // 2 - 50)
        for bottom in (y0, y0 + self.top - HEAD_LI):
            cut = bottom + 80 if bottom == y0 else bottom + HEAD_LI - 80 - length
            shapes.add("licon", x0 - width // 2, cut, x0 + width // 2, cut + length)
            shapes.add("li", left, bottom, right, bottom + HEAD_LI)
            for column in range(columns):
                shapes.cut_column("mcon", first + column * pitch, bottom + 80, bottom + HEAD_LI - 80,
                                  tech.MCON, tech.MCON_SPACE)
            shapes.add("met1", x0 - pad_half, bottom + 30, x0 + pad_half, bottom + HEAD_LI - 25)

    def draw_row(self, shapes, right, y0):
        """Resistor implant, marker and nitride opening over one row."""
        body = (0, y0, right, y0 + self.top)
        for layer, (grow_x, grow_y) in (("rpm", RPM_GROW), ("psdm", (PSDM_GROW, PSDM_GROW)), ("npc", (NPC_GROW, NPC_GROW))):
            shapes.add(layer, body[0] - grow_x, body[1] - grow_y, body[2] + grow_x, body[3] + grow_y)


RING_TAP = 410
RING_METAL = 330
RING_CUT_CLEAR = RING_TAP + tech.LICON


def draw_ring(shapes, kind, left, bottom, right, top):
    """A closed tap ring whose inner edge is the given box."""
    outer = (left - RING_TAP, bottom - RING_TAP, right + RING_TAP, top + RING_TAP)
    sides = [
        (outer[0], outer[1], outer[2], bottom),
        (outer[0], top, outer[2], outer[3]),
        (outer[0], bottom, left, top),
        (right, bottom, outer[2], top),
    ]
    implant = "psdm" if kind == "ptap" else "nsdm"
    inset = (RING_TAP - RING_METAL) // 2
    for side in sides:
        shapes.add("tap", *side)
        grow = tech.IMPLANT_DIFF
        shapes.add(implant, side[0] - grow, side[1] - grow, side[2] + grow, side[3] + grow)

    metal_sides = [
        (outer[0] + inset, outer[1] + inset, outer[2] - inset, bottom - inset),
        (outer[0] + inset, top + inset, outer[2] - inset, outer[3] - inset),
        (outer[0] + inset, bottom - inset, left - inset, top + inset),
        (right + inset, bottom - inset, outer[2] - inset, top + inset),
    ]
    for side in metal_sides:
        shapes.add("li", *side)
        shapes.add("met1", *side)

    # cuts along each side, clear of the corners
    mid = RING_TAP // 2
    for y in (outer[1] + mid, outer[3] - mid):
        shapes.cut_row("licon", y, outer[0] + RING_CUT_CLEAR, outer[2] - RING_CUT_CLEAR, tech.LICON, tech.LICON_SPACE)
        shapes.cut_row("mcon", y, outer[0] + RING_CUT_CLEAR, outer[2] - RING_CUT_CLEAR, tech.MCON, tech.MCON_SPACE)
    for x in (outer[0] + mid, outer[2] - mid):
        shapes.cut_column("licon", x, outer[1] + RING_CUT_CLEAR, outer[3] - RING_CUT_CLEAR, tech.LICON, tech.LICON_SPACE)
        shapes.cut_column("mcon", x, outer[1] + RING_CUT_CLEAR, outer[3] - RING_CUT_CLEAR, tech.MCON, tech.MCON_SPACE)

    if kind == "ntap":
        grow = tech.NWELL_DIFF
        shapes.add("nwell", outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow)
    return outer


def draw_strip(shapes, kind, left, right, bottom):
    """A body tie across the ring's inner box, joined to the ring at both ends."""
    top = bottom + RING_TAP
    inset = (RING_TAP - RING_METAL) // 2
    overlap = RING_TAP // 2
    shapes.add("tap", left - overlap, bottom, right + overlap, top)
    grow = tech.IMPLANT_DIFF
    shapes.add("psdm" if kind == "ptap" else "nsdm", left - overlap, bottom - grow, right + overlap, top + grow)
    for layer in ("li", "met1"):
        shapes.add(layer, left - overlap, bottom + inset, right + overlap, top - inset)
    middle = bottom + RING_TAP // 2
    shapes.cut_row("licon", middle, left + tech.LICON, right - tech.LICON, tech.LICON, tech.LICON_SPACE)
    shapes.cut_row("mcon", middle, left + tech.LICON, right - tech.LICON, tech.MCON, tech.MCON_SPACE)
