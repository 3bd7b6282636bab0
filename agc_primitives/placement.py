"""Placement records: one TOML file per primitive."""

import math
import re
import string
import tomllib
from dataclasses import dataclass
from pathlib import Path
from typing import NoReturn

from agc_primitives import tech
from agc_primitives.devices import (
    CONNECTIONS,
    DEVICES,
    RESISTORS,
    RING_FOR_POLARITY,
    RING_KINDS,
    SPEC_MIN_L,
    SPEC_MIN_W,
)

KINDS = ("pair", "split", "mirror", "quad", "loads", "single", "resistors", "tapring")
MOS_KINDS = ("pair", "split", "mirror", "quad", "loads", "single")
DUMMY = "D"

NAME_PATTERN = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
NET_PATTERN = re.compile(r"[A-Za-z0-9_]+")

TOML_TYPES = {
    str: "a string",
    int: "an integer",
    float: "a float",
    bool: "a boolean",
    dict: "a table",
    list: "an array",
}


class RecordError(Exception):
    """A record that cannot be compiled; its text is one line."""


@dataclass(frozen=True)
class Device:
    d: str
    g: str
    s: str


@dataclass(frozen=True)
class Resistor:
    p: str
    n: str
    connect: str


@dataclass(frozen=True)
class ResistorUnit:
    device: str
    l: float

    @property
    def model(self) -> str:
        return RESISTORS[self.device].model

    @property
    def w(self) -> float:
        return RESISTORS[self.device].w


@dataclass(frozen=True)
class Unit:
    device: str
    w: float
    l: float

    @property
    def model(self) -> str:
        return DEVICES[self.device].model

    @property
    def polarity(self) -> str:
        return DEVICES[self.device].polarity


@dataclass(frozen=True)
class Ring:
    kind: str
    net: str
    width: float | None = None
    height: float | None = None


@dataclass(frozen=True)
class Site:
    label: str
    row: int
    column: int

    @property
    def is_dummy(self) -> bool:
        return self.label == DUMMY


@dataclass(frozen=True)
class Record:
    name: str
    kind: str
    path: Path
    rows: list[str]
    unit: Unit | ResistorUnit | None
    devices: dict[str, Device | Resistor]
    dummy_net: str | None
    ring: Ring

    @property
    def is_mos(self) -> bool:
        return self.kind in MOS_KINDS

    @property
    def is_resistor(self) -> bool:
        return self.kind == "resistors"

    def unit_nets(self) -> dict[tuple[int, int], dict[str, str]]:
        """Net of every terminal of every unit, keyed by (row, column) from 1.

        MOS units have terminals d, g and s. Resistor units have r0 at the
        bottom and r1 at the top; a series chain runs through its units in
        site order and turns each second unit over, so that two neighbours in
        a row meet in the same channel.
        """
        nets = {}
        for site in self.sites():
            key = (site.row, site.column)
            if site.is_dummy:
                terminals = ("r0", "r1") if self.is_resistor else ("d", "g", "s")
                nets[key] = {terminal: self.dummy_net for terminal in terminals}
            elif self.is_mos:
                device = self.devices[site.label]
                nets[key] = {"d": device.d, "g": device.g, "s": device.s}

        for label, device in self.devices.items():
            if not self.is_resistor:
                continue
            chain = [site for site in self.sites() if site.label == label]
            for index, site in enumerate(chain):
                if device.connect == "parallel":
                    low, high = device.p, device.n
                else:
                    low = device.p if index == 0 else internal_net(label, index)
                    high = device.n if index == len(chain) - 1 else internal_net(label, index + 1)
                    if index % 2:
                        low, high = high, low
                nets[(site.row, site.column)] = {"r0": low, "r1": high}
        return nets

    def sites(self) -> list[Site]:
        return [
            Site(label, row, column)
            for row, text in enumerate(self.rows, 1)
            for column, label in enumerate(text, 1)
        ]


def internal_net(label: str, index: int) -> str:
    return f"{label}_mid{index}"


class _Reader:
    def __init__(self, path: Path):
        self.path = path

    def refuse(self, message: str, row: int | None = None, column: int | None = None) -> NoReturn:
        parts = [str(self.path)]
        if row is not None:
            parts.append(f"row {row}" if column is None else f"row {row}, column {column}")
        parts.append(" ".join(message.split()))
        raise RecordError(": ".join(parts))

    def parse(self) -> dict:
        try:
            text = self.path.read_text(encoding="utf-8")
        except FileNotFoundError:
            self.refuse("no such record file")
        except UnicodeDecodeError:
            self.refuse("record file is not UTF-8 text")
        except OSError as error:
            self.refuse(f"cannot read record file ({error.strerror})")
        try:
            return tomllib.loads(text)
        except tomllib.TOMLDecodeError as error:
            self.refuse(f"invalid TOML: {error}")

    def keys(self, table: dict, where: str, required: tuple, optional: tuple = ()) -> None:
        for key in table:
            if key not in required and key not in optional:
                self.refuse(f"unknown key '{_dotted(where, key)}'")
        for key in required:
            if key not in table:
                self.refuse(f"missing key '{_dotted(where, key)}'")

    def expect(self, value, key: str, kinds: tuple, wanted: str) -> None:
        if (isinstance(value, bool) and bool not in kinds) or not isinstance(value, kinds):
            found = TOML_TYPES.get(type(value), f"a {type(value).__name__}")
            self.refuse(f"'{key}' must be {wanted}, not {found}")

    def table(self, value, key: str) -> dict:
        self.expect(value, key, (dict,), "a table")
        return value

    def text(self, value, key: str) -> str:
        self.expect(value, key, (str,), "a string")
        return value

    def net(self, value, key: str) -> str:
        net = self.text(value, key)
        if not NET_PATTERN.fullmatch(net):
            self.refuse(f"'{key}' = {net!r} is not a net name (letters, digits and _)")
        return net

    def length(self, value, key: str) -> float:
        self.expect(value, key, (int, float), "a number")
        if not math.isfinite(value):
            self.refuse(f"'{key}' = {value} is not a finite number")
        if abs(value * 1000 / tech.GRID - round(value * 1000 / tech.GRID)) > 1e-6:
            self.refuse(f"'{key}' = {value} um is off the {tech.GRID} nm manufacturing grid")
        return float(value)


def _dotted(where: str, key: str) -> str:
    return f"{where}.{key}" if where else key


def _nanometers(value: float) -> int:
    return round(value * 1000)


def load_record(path) -> Record:
    path = Path(path)
    reader = _Reader(path)
    data = reader.parse()

    # kind first, it decides the keys
    if "kind" not in data:
        reader.refuse("missing key 'kind'")
    kind = reader.text(data["kind"], "kind")
    if kind not in KINDS:
        reader.refuse(f"unknown kind {kind!r} (known: {', '.join(KINDS)})")
    if kind == "tapring":
        reader.keys(data, "", ("kind", "ring"), ("name",))
    else:
        reader.keys(data, "", ("kind", "placement", "unit", "device", "dummy", "ring"), ("name",))

    name = reader.text(data.get("name", path.stem), "name")
    if not NAME_PATTERN.fullmatch(name):
        reader.refuse(f"name {name!r} is not a cell name (letters, digits and _, not starting with a digit)")

    if kind in MOS_KINDS:
        return _load_mos(reader, data, name, kind)
    if kind == "resistors":
        return _load_resistors(reader, data, name, kind)
    return _load_tapring(reader, data, name, kind)


def _load_mos(reader: _Reader, data: dict, name: str, kind: str) -> Record:
    rows = _read_rows(reader, reader.text(data["placement"], "placement"))
    unit = _read_unit(reader, reader.table(data["unit"], "unit"))
    devices = _read_devices(reader, reader.table(data["device"], "device"), rows)

    dummy = reader.table(data["dummy"], "dummy")
    reader.keys(dummy, "dummy", ("net",))
    dummy_net = reader.net(dummy["net"], "dummy.net")

    ring = reader.table(data["ring"], "ring")
    reader.keys(ring, "ring", ("kind", "net"))
    ring_kind = _read_ring_kind(reader, ring)
    needed = RING_FOR_POLARITY[unit.polarity]
    if ring_kind != needed:
        reader.refuse(f"ring kind {ring_kind!r} does not suit {unit.device} (it needs {needed!r})")
    ring_net = reader.net(ring["net"], "ring.net")

    TOPOLOGY[kind](reader, devices, unit, ring_net)
    return Record(name, kind, reader.path, rows, unit, devices, dummy_net, Ring(ring_kind, ring_net))


def _check_pair(reader: _Reader, devices: dict, unit: Unit, ring_net: str) -> None:
    sources = {device.s for device in devices.values()}
    if len(devices) != 2 or len(sources) != 1:
        reader.refuse(f"a pair has two devices with one source net ({_listing(devices, 's')})")


def _check_split(reader: _Reader, devices: dict, unit: Unit, ring_net: str) -> None:
    if len(devices) != 2:
        reader.refuse(f"a split pair has two devices, not {len(devices)}")
    for pin in ("g", "d"):
        if len({getattr(device, pin) for device in devices.values()}) != 2:
            reader.refuse(f"a split pair has a gate net and a drain net for each device ({_listing(devices, pin)})")
    sources = {device.s for device in devices.values()}
    if len(sources) != 2 or ring_net in sources:
        reader.refuse(f"a split pair has a source net for each device, apart from the ring net ({_listing(devices, 's')}, ring {ring_net})")


def _check_mirror(reader: _Reader, devices: dict, unit: Unit, ring_net: str) -> None:
    if len({device.g for device in devices.values()}) != 1:
        reader.refuse(f"a mirror's devices share one gate net ({_listing(devices, 'g')})")
    if len({device.s for device in devices.values()}) != 1:
        reader.refuse(f"a mirror's devices share one source net ({_listing(devices, 's')})")
    references = [label for label, device in sorted(devices.items()) if device.d == device.g]
    if len(references) != 1:
        found = ", ".join(references) or "none"
        reader.refuse(f"a mirror has exactly one diode-connected reference with d = g (found {found})")
    if len(devices) < 2:
        reader.refuse("a mirror has a reference and at least one output")


def _check_quad(reader: _Reader, devices: dict, unit: Unit, ring_net: str) -> None:
    if unit.polarity != "p":
        reader.refuse(f"a diode-load quad is built of pfet_01v8_lvt, not {unit.device}")
    if len(devices) != 2:
        reader.refuse(f"a diode-load quad has two devices, not {len(devices)}")
    for label, device in sorted(devices.items()):
        if device.d != device.g:
            reader.refuse(f"device {label} of a diode-load quad must be diode-connected (d = g), but d = {device.d} and g = {device.g}")
    sources = {device.s for device in devices.values()}
    if len(sources) != 1 or ring_net not in sources:
        reader.refuse(f"a diode-load quad has one source net that is also its well and ring net ({_listing(devices, 's')}, ring {ring_net})")


def _check_loads(reader: _Reader, devices: dict, unit: Unit, ring_net: str) -> None:
    if unit.polarity != "n":
        reader.refuse(f"a load pair is built of nfet_01v8_lvt, not {unit.device}")
    if len(devices) != 2:
        reader.refuse(f"a load pair has two devices, not {len(devices)}")
    for label, device in sorted(devices.items()):
        if device.d != device.g:
            reader.refuse(f"device {label} of a load pair must be diode-connected (d = g), but d = {device.d} and g = {device.g}")
    if len({device.d for device in devices.values()}) != 1:
        reader.refuse(f"a load pair shares one drain and gate net ({_listing(devices, 'd')})")
    sources = {device.s for device in devices.values()}
    if len(sources) != 2 or ring_net in sources:
        reader.refuse(f"a load pair has a source net for each device, apart from the ring net ({_listing(devices, 's')}, ring {ring_net})")


def _check_single(reader: _Reader, devices: dict, unit: Unit, ring_net: str) -> None:
    if len(devices) != 1:
        reader.refuse(f"a single-device record has one device, not {len(devices)}")


TOPOLOGY = {"pair": _check_pair, "split": _check_split, "mirror": _check_mirror, "quad": _check_quad, "loads": _check_loads, "single": _check_single}


def _listing(devices: dict, pin: str) -> str:
    return ", ".join(f"{label}.{pin} = {getattr(device, pin)}" for label, device in sorted(devices.items()))


def _load_resistors(reader: _Reader, data: dict, name: str, kind: str) -> Record:
    rows = _read_rows(reader, reader.text(data["placement"], "placement"))

    unit = reader.table(data["unit"], "unit")
    reader.keys(unit, "unit", ("device", "l"))
    device = reader.text(unit["device"], "unit.device")
    if device not in RESISTORS:
        reader.refuse(f"unknown resistor {device!r} (known: {', '.join(RESISTORS)})")
    l = reader.length(unit["l"], "unit.l")
    minimum = RESISTORS[device].kit_min_l
    if _nanometers(l) < _nanometers(minimum):
        reader.refuse(f"'unit.l' = {unit['l']} um is below the kit minimum of {minimum} um for {device}")

    devices = {}
    table = reader.table(data["device"], "device")
    for label, entry in table.items():
        where = f"device.{label}"
        _read_label(reader, label)
        entry = reader.table(entry, where)
        reader.keys(entry, where, ("p", "n", "connect"))
        connect = reader.text(entry["connect"], f"{where}.connect")
        if connect not in CONNECTIONS:
            reader.refuse(f"'{where}.connect' = {connect!r} is neither {' nor '.join(CONNECTIONS)}")
        p, n = (reader.net(entry[pin], f"{where}.{pin}") for pin in ("p", "n"))
        if p == n:
            reader.refuse(f"device {label} has both ends on {p}")
        devices[label] = Resistor(p, n, connect)
    _match_labels(reader, devices, rows)

    dummy = reader.table(data["dummy"], "dummy")
    reader.keys(dummy, "dummy", ("net",))
    dummy_net = reader.net(dummy["net"], "dummy.net")

    ring = reader.table(data["ring"], "ring")
    reader.keys(ring, "ring", ("kind", "net"))
    ring_kind = _read_ring_kind(reader, ring)
    if ring_kind != "ptap":
        reader.refuse(f"ring kind {ring_kind!r} does not suit {device} (it sits on the substrate and needs 'ptap')")
    ring_net = reader.net(ring["net"], "ring.net")

    record = Record(name, kind, reader.path, rows, ResistorUnit(device, l), devices, dummy_net, Ring(ring_kind, ring_net))
    named = {dummy_net, ring_net} | {net for device in devices.values() for net in (device.p, device.n)}
    inner = {internal_net(label, index) for label in devices for index in range(1, len(record.sites()) + 1)}
    clash = sorted(named & inner)
    if clash:
        reader.refuse(f"net {clash[0]} is the name of a series chain's inner node")
    return record


def _load_tapring(reader: _Reader, data: dict, name: str, kind: str) -> Record:
    ring = reader.table(data["ring"], "ring")
    reader.keys(ring, "ring", ("kind", "net", "width", "height"))
    ring_kind = _read_ring_kind(reader, ring)
    ring_net = reader.net(ring["net"], "ring.net")

    box = {}
    for key in ("width", "height"):
        value = ring[key]
        reader.expect(value, f"ring.{key}", (int, float), "a number")
        if not value > 0:
            reader.refuse(f"'ring.{key}' = {value} um must be positive")
        box[key] = reader.length(value, f"ring.{key}")

    return Record(name, kind, reader.path, [], None, {}, None, Ring(ring_kind, ring_net, **box))


def _read_ring_kind(reader: _Reader, ring: dict) -> str:
    ring_kind = reader.text(ring["kind"], "ring.kind")
    if ring_kind not in RING_KINDS:
        reader.refuse(f"unknown ring kind {ring_kind!r} (known: {', '.join(RING_KINDS)})")
    return ring_kind


def _read_rows(reader: _Reader, placement: str) -> list[str]:
    if not placement:
        reader.refuse("empty placement")
    rows = placement.split("/")

    for row, text in enumerate(rows, 1):
        if not text:
            reader.refuse("empty row", row)
        for column, character in enumerate(text, 1):
            if character not in string.ascii_uppercase:
                reader.refuse(
                    f"unknown character {character!r} (devices are capital letters, D is a dummy)",
                    row,
                    column,
                )
        if len(text) != len(rows[0]):
            reader.refuse(f"{len(text)} units, but row 1 has {len(rows[0])} (rows must be of equal length)", row)
        if text[0] != DUMMY:
            reader.refuse("row does not start with a dummy (D)", row, 1)
        if text[-1] != DUMMY:
            reader.refuse("row does not end with a dummy (D)", row, len(text))

    return rows


def _read_unit(reader: _Reader, unit: dict) -> Unit:
    reader.keys(unit, "unit", ("device", "w", "l"))
    device = reader.text(unit["device"], "unit.device")
    if device not in DEVICES:
        reader.refuse(f"unknown device {device!r} (known: {', '.join(DEVICES)})")
    w = reader.length(unit["w"], "unit.w")
    l = reader.length(unit["l"], "unit.l")

    # minimums
    kit = DEVICES[device]
    for key, value, kit_minimum, spec_minimum in (
        ("w", unit["w"], kit.kit_min_w, SPEC_MIN_W),
        ("l", unit["l"], kit.kit_min_l, SPEC_MIN_L),
    ):
        if _nanometers(value) < _nanometers(kit_minimum):
            reader.refuse(f"'unit.{key}' = {value} um is below the kit minimum of {kit_minimum} um for {device}")
        if _nanometers(value) < _nanometers(spec_minimum):
            reader.refuse(f"'unit.{key}' = {value} um is below the specification minimum of {spec_minimum} um")

    return Unit(device, w, l)


def _read_devices(reader: _Reader, table: dict, rows: list[str]) -> dict[str, Device]:
    devices = {}
    for label, entry in table.items():
        _read_label(reader, label)
        where = f"device.{label}"
        entry = reader.table(entry, where)
        reader.keys(entry, where, ("d", "g", "s"))
        devices[label] = Device(*(reader.net(entry[pin], f"{where}.{pin}") for pin in ("d", "g", "s")))
    _match_labels(reader, devices, rows)
    return devices


def _read_label(reader: _Reader, label: str) -> None:
    if label == DUMMY:
        reader.refuse("D is the dummy label and takes no [device.D] table")
    if len(label) != 1 or label not in string.ascii_uppercase:
        reader.refuse(f"device label {label!r} is not one capital letter")


def _match_labels(reader: _Reader, devices: dict, rows: list[str]) -> None:
    used = set()
    for row, text in enumerate(rows, 1):
        for column, label in enumerate(text, 1):
            if label == DUMMY or label in used:
                continue
            if label not in devices:
                reader.refuse(f"device {label} has no [device.{label}] table", row, column)
            used.add(label)
    for label in devices:
        if label not in used:
            reader.refuse(f"[device.{label}] has no units in the placement")
    if not used:
        reader.refuse("placement has only dummies")


def load_cells(folder) -> list[Record]:
    folder = Path(folder)
    if not folder.is_dir():
        raise RecordError(f"{folder}: no such cells folder")

    records = []
    owners = {}
    for path in sorted(folder.glob("*.toml")):
        record = load_record(path)
        if record.name in owners:
            raise RecordError(f"{path}: name {record.name!r} is already used by {owners[record.name]}")
        owners[record.name] = path
        records.append(record)
    return records
