"""Small-signal lookup in the characterised device table."""

import csv
import math
from dataclasses import dataclass
from functools import cache

import numpy as np

from agc_primitives.characterise import HEADER, NOISE_HEADER, NOISE_TABLE, TABLE

MATCH = 1e-6


@dataclass(frozen=True)
class Curve:
    """One tabulated gate sweep, per um of width."""

    vgs: np.ndarray
    id_per_um: np.ndarray
    gm_per_um: np.ndarray
    gds_per_um: np.ndarray


@dataclass(frozen=True)
class OperatingPoint:
    vgs: float
    gm_per_um: float
    gds_per_um: float
    gm_over_id: float


def _sweeps(path, header, what, names):
    """{(device, l, corner, temp, vds): [[vgs, *names], ...]} from one of the characterised tables."""
    if not path.is_file():
        raise ValueError(f"{what} {path} missing; run python3 -m agc_primitives.characterise")
    with open(path, newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    if not lines or lines[0].strip() != header:
        raise ValueError(f"{what} {path} does not start with the header {header}")

    columns = {}
    for row in csv.DictReader(lines):
        key = (row["device"], float(row["l"]), row["corner"], float(row["temp"]), float(row["vds"]))
        columns.setdefault(key, []).append([float(row[name]) for name in ("vgs", *names)])
    return columns


@cache
def _curves():
    columns = _sweeps(TABLE, HEADER, "device table", ("id_per_um", "gm_per_um", "gds_per_um"))

    curves = {}
    for key, values in columns.items():
        values = np.array(sorted(values))
        if not np.all(np.diff(values[:, 1]) > 0):
            raise ValueError(f"device table: current does not rise with vgs for {key}")
        curves[key] = Curve(*(values[:, column] for column in range(4)))
    return curves


@cache
def _noise_curves():
    """Drain noise per um along each sweep of the device table, on the same gate voltages."""
    columns = _sweeps(NOISE_TABLE, NOISE_HEADER, "noise table", ("sid_per_um",))

    curves = {}
    for key, values in columns.items():
        values = np.array(sorted(values))
        sweep = _curves().get(key)
        if sweep is None or not np.array_equal(values[:, 0], sweep.vgs):
            raise ValueError(f"noise table: the gate voltages for {key} differ from the device table's")
        if not np.all(values[:, 1] > 0):
            raise ValueError(f"noise table: a drain noise for {key} is not positive")
        curves[key] = values[:, 1]
    if curves.keys() != _curves().keys():
        raise ValueError("noise table: its sweeps differ from the device table's")
    return curves


def _tabulated(position):
    return sorted({key[position] for key in _curves()})


def _match(value, tabulated, what):
    for candidate in tabulated:
        if abs(value - candidate) < MATCH:
            return candidate
    listed = ", ".join(f"{candidate:g}" for candidate in tabulated)
    raise ValueError(f"{what} {value:g} is not in the device table ({listed})")


def _key(device, l, corner, temp):
    devices = _tabulated(0)
    if device not in devices:
        raise ValueError(f"device {device!r} is not in the device table ({', '.join(devices)})")
    corners = _tabulated(2)
    if corner not in corners:
        raise ValueError(f"corner {corner!r} is not in the device table ({', '.join(corners)})")
    length = _match(l, _tabulated(1), "l")
    temperature = _match(temp, _tabulated(3), "temp")
    return device, length, corner, temperature


def _sweep(key, drain):
    sweep = _curves().get((*key, drain))
    if sweep is None:
        device, length, corner, temperature = key
        raise ValueError(f"no sweep for {device} l={length:g} {corner} {temperature:g} C vds={drain:g} in the device table")
    return sweep


def _drain_weights(vds):
    """Tabulated drain voltages and their weights, clamped at both ends."""
    if not vds > 0:
        raise ValueError(f"vds {vds:g} V must be a positive magnitude")
    low, high = _tabulated(4)[0], _tabulated(4)[-1]
    if vds <= low:
        return ((low, 1.0),)
    if vds >= high:
        return ((high, 1.0),)
    fraction = (vds - low) / (high - low)
    return ((low, 1.0 - fraction), (high, fraction))


def curve(device, l, corner, temp, vds):
    """The tabulated sweep at a tabulated vds."""
    key = _key(device, l, corner, temp)
    return _sweep(key, _match(vds, _tabulated(4), "vds"))


def operating_point(device, l, corner, temp, vds, id_per_um):
    """Bias and small-signal values at a drain current per um of width."""
    key = _key(device, l, corner, temp)
    if not id_per_um > 0:
        raise ValueError(f"id_per_um {id_per_um:g} A/um must be a positive magnitude")
    position = math.log(id_per_um)

    vgs = gm = gds = 0.0
    for drain, weight in _drain_weights(vds):
        sweep = _sweep(key, drain)
        currents = np.log(sweep.id_per_um)
        if not currents[0] <= position <= currents[-1]:
            raise ValueError(
                f"id_per_um {id_per_um:.3g} A/um is outside the table for {device} l={l:g} {corner} {temp:g} C "
                f"vds={drain:g} ({sweep.id_per_um[0]:.3g} to {sweep.id_per_um[-1]:.3g} A/um)"
            )

        # gm and gds follow powers of the current, so they are interpolated log to log
        vgs += weight * np.interp(position, currents, sweep.vgs)
        gm += weight * math.exp(np.interp(position, currents, np.log(sweep.gm_per_um)))
        gds += weight * math.exp(np.interp(position, currents, np.log(sweep.gds_per_um)))

    return OperatingPoint(vgs=float(vgs), gm_per_um=gm, gds_per_um=gds, gm_over_id=gm / id_per_um)


def drain_noise(device, l, corner, temp, vds, id_per_um):
    """Drain noise current density per um of width at a drain current per um, A^2/Hz per um."""
    key = _key(device, l, corner, temp)
    if not id_per_um > 0:
        raise ValueError(f"id_per_um {id_per_um:g} A/um must be a positive magnitude")
    position = math.log(id_per_um)

    density = 0.0
    for drain, weight in _drain_weights(vds):
        sweep = _sweep(key, drain)
        currents = np.log(sweep.id_per_um)
        if not currents[0] <= position <= currents[-1]:
            raise ValueError(
                f"id_per_um {id_per_um:.3g} A/um is outside the table for {device} l={l:g} {corner} {temp:g} C "
                f"vds={drain:g} ({sweep.id_per_um[0]:.3g} to {sweep.id_per_um[-1]:.3g} A/um)"
            )
        density += weight * math.exp(np.interp(position, currents, np.log(_noise_curves()[(*key, drain)])))
    return density


def vgs_for(device, l, corner, temp, vds, id_per_um):
    return operating_point(device, l, corner, temp, vds, id_per_um).vgs


def gm_over_id(device, l, corner, temp, vds, id_per_um):
    return operating_point(device, l, corner, temp, vds, id_per_um).gm_over_id


def current_for(device, l, corner, temp, vds, vgs):
    """Drain current per um of width at a gate voltage, in log current along the sweep."""
    key = _key(device, l, corner, temp)

    current = 0.0
    for drain, weight in _drain_weights(vds):
        sweep = _sweep(key, drain)
        if not sweep.vgs[0] <= vgs <= sweep.vgs[-1]:
            raise ValueError(
                f"vgs {vgs:g} V is outside the table for {device} ({sweep.vgs[0]:g} to {sweep.vgs[-1]:g} V)"
            )
        current += weight * math.exp(np.interp(vgs, sweep.vgs, np.log(sweep.id_per_um)))
    return current
