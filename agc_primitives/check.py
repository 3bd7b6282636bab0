"""Structure check of written primitive GDS: guard ring, end dummies, common centroid."""

import argparse
import sys
from dataclasses import dataclass, field
from fractions import Fraction
from itertools import combinations
from pathlib import Path

import klayout.db as db

from agc_primitives.tech import GRID, LAYERS

CONDUCTORS = ("diff", "tap", "poly", "licon", "li", "mcon", "met1", "via1", "met2", "via2", "met3")
CONNECTIONS = (
    ("sd", "licon"),
    ("tap", "licon"),
    ("gate", "poly"),
    ("poly", "licon"),
    ("licon", "li"),
    ("li", "mcon"),
    ("mcon", "met1"),
    ("met1", "via1"),
    ("via1", "met2"),
    ("met2", "via2"),
    ("via2", "met3"),
)
LABELS = {"met1": "met1_label", "met2": "met2_label", "met3": "met3_label"}

RING_PROBLEM = "guard ring open or missing"


class CheckError(Exception):
    """Ends the check of one file; its text is one line."""


@dataclass(kw_only=True)
class Placed:
    """Where a device's channel or body lies, in nm."""

    x: Fraction
    y: Fraction
    bottom: Fraction
    top: Fraction


@dataclass
class Mos(Placed):
    gate: int
    source: int
    drain: int

    @property
    def is_dummy(self) -> bool:
        return self.gate == self.source == self.drain


@dataclass
class Segment(Placed):
    first: int
    second: int

    @property
    def is_dummy(self) -> bool:
        return self.first == self.second


@dataclass
class Group:
    name: str
    x: Fraction
    y: Fraction


@dataclass(frozen=True)
class Offset:
    first: str
    second: str
    dx: float
    dy: float

    @property
    def passed(self) -> bool:
        return abs(self.dx) <= GRID and abs(self.dy) <= GRID


@dataclass
class Result:
    """One file's verdict; offsets are first minus second, in nm."""

    path: Path
    name: str
    problems: list[str] = field(default_factory=list)
    rows: list[int] = field(default_factory=list)
    dummies: int = 0
    centroids: dict[str, tuple[float, float]] = field(default_factory=dict)
    offsets: list[Offset] = field(default_factory=list)
    worst: Offset | None = None

    @property
    def passed(self) -> bool:
        return not self.problems

    def line(self) -> str:
        if self.passed:
            return f"PASS {self.name}"
        return f"FAIL {self.name}: {'; '.join(self.problems)}"


def one_line(message) -> str:
    lines = [line.strip() for line in str(message).splitlines() if line.strip()]
    return lines[0] if lines else type(message).__name__


def format_nm(value) -> str:
    text = f"{float(value):.1f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def read_layout(path: Path) -> tuple[db.Layout, db.Cell]:
    if not path.exists():
        raise CheckError("no such file")
    if not path.is_file():
        raise CheckError("not a file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise CheckError(f"unreadable GDS ({one_line(error)})") from None

    tops = layout.top_cells()
    if not tops:
        raise CheckError("no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise CheckError(f"{len(tops)} top cells ({names}), a primitive has one")

    top = tops[0]
    layout.flatten(top.cell_index(), -1, True)
    return layout, top


def region(layout: db.Layout, top: db.Cell, name: str) -> db.Region:
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def ring_problem(layout: db.Layout, top: db.Cell) -> str | None:
    tap = region(layout, top, "tap").merged()
    if tap.is_empty():
        return f"{RING_PROBLEM} (no tap)"

    # body ties across the ring split its inside into several holes
    rings = []
    for polygon in tap.each():
        holes = db.Region()
        for index in range(polygon.holes()):
            holes.insert(db.Polygon(list(polygon.each_point_hole(index))))
        if not holes.is_empty():
            rings.append(holes)
    if not rings:
        return f"{RING_PROBLEM} (the tap encloses nothing)"

    devices = (region(layout, top, "diff") + (region(layout, top, "poly") & region(layout, top, "poly_res"))).merged()
    outside = min(devices.not_inside(holes).count() for holes in rings)
    if outside:
        return f"{RING_PROBLEM} ({outside} device shapes outside the ring)"
    return None


def extract(layout: db.Layout, top: db.Cell) -> tuple[list[Mos], dict[int, str]]:
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: l2n.make_layer(layout.layer(*LAYERS[name]), name) for name in CONDUCTORS}
    texts = {metal: l2n.make_text_layer(layout.layer(*LAYERS[text]), text) for metal, text in LABELS.items()}

    # resistor bodies, cut out of the poly that conducts
    marker = l2n.make_layer(layout.layer(*LAYERS["poly_res"]), "poly_res")
    layers["body"] = layers["poly"] & marker
    layers["poly"] = layers["poly"] - marker
    l2n.register(layers["body"], "body")
    l2n.register(layers["poly"], "poly_wire")
    resistor = db.DeviceExtractorResistor("RES", 1.0)
    l2n.extract_devices(resistor, {"R": layers["body"], "C": layers["poly"]})

    # gates and their source and drain
    layers["gate"] = layers["diff"] & layers["poly"]
    layers["sd"] = layers["diff"] - layers["gate"]
    l2n.register(layers["gate"], "gate")
    l2n.register(layers["sd"], "sd")
    extractor = db.DeviceExtractorMOS3Transistor("MOS")
    l2n.extract_devices(extractor, {"SD": layers["sd"], "G": layers["gate"], "P": layers["poly"]})

    # connectivity
    for name in CONDUCTORS + ("gate", "sd"):
        l2n.connect(layers[name])
    for lower, upper in CONNECTIONS:
        l2n.connect(layers[lower], layers[upper])
    for metal, text in texts.items():
        l2n.connect(layers[metal], text)
    l2n.extract_netlist()

    # the extractor reports a gate it ignores, the log only warns of it
    errors = [error.message for error in extractor.each_error()]
    errors += [error.message for error in resistor.each_error()]
    errors += [entry.message for entry in l2n.each_log_entry() if entry.severity == db.Severity.Error]
    errors = list(dict.fromkeys(errors))
    if errors:
        more = f" and {len(errors) - 1} more" if len(errors) > 1 else ""
        raise CheckError(f"extraction failed ({one_line(errors[0])}{more})")

    circuit = l2n.netlist().circuit_by_name(top.name)
    if circuit is None:
        return [], {}
    gates = list((region(layout, top, "diff") & region(layout, top, "poly")).merged().each())
    bodies = list((region(layout, top, "poly") & region(layout, top, "poly_res")).merged().each())
    devices = []
    for device in circuit.each_device():
        if device.device_class().name == "RES":
            devices.append(placed(device, bodies, layout.dbu, "resistor body", Segment, ("A", "B")))
        else:
            devices.append(placed(device, gates, layout.dbu, "gate", Mos, ("G", "S", "D")))
    names = {net.cluster_id: net.expanded_name() for net in circuit.each_net()}
    return devices, names


def shape_of(device: db.Device, shapes: list[db.Polygon], dbu: float, what: str) -> db.Box:
    # The extractor places each device at the centre of its shape's box, rounded to the database unit.
    where = device.trans.disp
    point = db.Point(round(where.x / dbu), round(where.y / dbu))
    boxes = [shape.bbox() for shape in shapes if shape.bbox().contains(point)]
    if len(boxes) != 1:
        raise CheckError(f"extraction failed (device {device.expanded_name()} has no single {what} shape)")
    return boxes[0]


def placed(device: db.Device, shapes: list[db.Polygon], dbu: float, what: str, kind, terminals):
    """The device as kind(*terminal nets, position in nm) from its shape in the layout."""
    box = shape_of(device, shapes, dbu, what)
    nets = [device.net_for_terminal(terminal) for terminal in terminals]
    if None in nets:
        raise CheckError(f"extraction failed ({what} of {device.expanded_name()} has an unconnected terminal)")

    nm = Fraction(repr(dbu)) * 1000
    return kind(
        *(net.cluster_id for net in nets),
        x=Fraction(box.left + box.right, 2) * nm,
        y=Fraction(box.bottom + box.top, 2) * nm,
        bottom=box.bottom * nm,
        top=box.top * nm,
    )


def rows_of(devices: list[Mos]) -> list[list[Mos]]:
    """Devices by row, bottom up, each row left to right."""
    rows = []
    for device in sorted(devices, key=lambda item: (item.y, item.x)):
        if rows and rows[-1][0].bottom <= device.y <= rows[-1][0].top:
            rows[-1].append(device)
        else:
            rows.append([device])
    return [sorted(row, key=lambda item: item.x) for row in rows]


def end_problems(rows: list[list[Mos]]) -> list[str]:
    problems = []
    for number, row in enumerate(rows, 1):
        if not row[0].is_dummy:
            problems.append(f"row {number} lacks its end dummy at the left")
        if not row[-1].is_dummy:
            problems.append(f"row {number} lacks its end dummy at the right")
    return problems


def resistor_groups(segments: list[Segment], names: dict[int, str]) -> list[Group]:
    """Segments joined through unlabelled nets form one series chain; chains with the same labelled ends are one device."""
    live = [segment for segment in segments if not segment.is_dummy]
    owner = list(range(len(live)))

    def root(index):
        while owner[index] != index:
            owner[index] = owner[owner[index]]
            index = owner[index]
        return index

    def labelled(net):
        return not names.get(net, "$").startswith("$")

    first_on = {}
    for index, segment in enumerate(live):
        for net in (segment.first, segment.second):
            if labelled(net):
                continue
            if net in first_on:
                owner[root(index)] = root(first_on[net])
            else:
                first_on[net] = index

    ends = {}
    for index, segment in enumerate(live):
        ends.setdefault(root(index), set()).update(net for net in (segment.first, segment.second) if labelled(net))
    members = {}
    for index, segment in enumerate(live):
        members.setdefault(frozenset(ends[root(index)]), []).append(segment)

    groups = []
    for nets, group in members.items():
        name = "/".join(sorted(names[net] for net in nets)) or "unlabelled chain"
        count = len(group)
        groups.append(Group(name, sum(item.x for item in group) / count, sum(item.y for item in group) / count))
    return sorted(groups, key=lambda group: group.name)


def groups_of(devices: list[Mos], names: dict[int, str]) -> list[Group]:
    members = {}
    for device in devices:
        if not device.is_dummy:
            members.setdefault((device.gate, frozenset((device.source, device.drain))), []).append(device)

    def net_name(net):
        return names.get(net, "") or f"${net}"

    # groups that share a gate (a mirror) are named by the nets they do not all share
    gate_count = {}
    for gate, _ in members:
        gate_count[gate] = gate_count.get(gate, 0) + 1
    common = frozenset.intersection(*(terminals for _, terminals in members)) if members else frozenset()

    groups = []
    for (gate, terminals), group in members.items():
        name = net_name(gate)
        if gate_count[gate] > 1:
            name = "/".join(sorted(net_name(net) for net in terminals - common)) or name
        count = len(group)
        groups.append(Group(name, sum(item.x for item in group) / count, sum(item.y for item in group) / count))
    return sorted(groups, key=lambda group: group.name)


def centroid_offsets(groups: list[Group]) -> tuple[list[Offset], Offset | None]:
    offsets = []
    worst = None
    worst_key = None
    for first, second in combinations(groups, 2):
        dx, dy = first.x - second.x, first.y - second.y
        offsets.append(Offset(first.name, second.name, float(dx), float(dy)))
        key = (max(abs(dx), abs(dy)), dx * dx + dy * dy)
        if worst_key is None or key > worst_key:
            worst, worst_key = offsets[-1], key
    return offsets, worst


def check_gds(path) -> Result:
    path = Path(path)
    result = Result(path, str(path))
    try:
        layout, top = read_layout(path)
    except CheckError as error:
        result.problems.append(str(error))
        return result
    result.name = top.name

    problem = ring_problem(layout, top)
    if problem:
        result.problems.append(problem)

    try:
        devices, names = extract(layout, top)
    except CheckError as error:
        result.problems.append(str(error))
        return result
    except Exception as error:
        result.problems.append(f"extraction failed ({one_line(error)})")
        return result

    rows = rows_of(devices)
    result.rows = [len(row) for row in rows]
    result.dummies = sum(device.is_dummy for device in devices)
    result.problems.extend(end_problems(rows))

    transistors = [device for device in devices if isinstance(device, Mos)]
    segments = [device for device in devices if isinstance(device, Segment)]
    groups = groups_of(transistors, names) + resistor_groups(segments, names)
    result.centroids = {group.name: (float(group.x), float(group.y)) for group in groups}
    result.offsets, result.worst = centroid_offsets(groups)
    if result.worst is not None and not result.worst.passed:
        worst = result.worst
        offset = f"{format_nm(worst.dx)}, {format_nm(worst.dy)}"
        result.problems.append(f"centroids of {worst.first} and {worst.second} differ by {offset} nm")
    return result


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m agc_primitives.check")
    parser.add_argument("files", nargs="+", metavar="FILE.gds")
    args = parser.parse_args(argv)

    failed = False
    for file in args.files:
        result = check_gds(file)
        print(result.line())
        failed |= not result.passed
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
