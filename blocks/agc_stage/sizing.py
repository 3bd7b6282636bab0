"""Sizing relations of the forward-AGC stage, recomputed for MOS from the device table."""

import argparse
import math
import re
import subprocess
import sys
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from functools import cache
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT), str(ROOT / "blocks")]

from agc_primitives import device_table  # noqa: E402
from agc_primitives.characterise import (DRAIN_VOLTAGES, LENGTHS, SPICE_INIT, TEMPERATURES,  # noqa: E402
                                         CharacteriseError, kit_library)
from agc_primitives.devices import DEVICES, RESISTORS  # noqa: E402
from agc_primitives.schematic import instances  # noqa: E402
from agc_stage import schematic  # noqa: E402

NETLIST = ROOT / "build" / "netlist" / "agc_stage.spice"
BENCH = Path(__file__).resolve().parent / "benches" / "gain.sp"
LIMITS = ROOT / "signoff" / "agc_stage.limits.toml"

BOLTZMANN = 1.380649e-23  # J/K
ZERO_CELSIUS = 273.15  # K
DB_PER_NEPER = 20 / math.log(10)

# drain voltage for devices in saturation whose V_DS the relations do not track
SATURATED = max(DRAIN_VOLTAGES)

# voltage across each resistor of the kit when its value is read
RESISTOR_PROBE = 0.1  # V

QUARTER = 0.25

# M1 against MT1 and MTC1 together at maximum gain; a larger gap means a deck that reads the
# wrong devices, or another path at S1 that the law does not know
BALANCE = 0.01

# gain reduction of the noise bench's second point, and the bisection that finds it in the law
REDUCTION_DB = 12.0
REDUCTION_STEPS = 30


class SizingError(Exception):
    pass


def spice_number(text):
    """A SPICE value such as 20u or 1.2."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise SizingError(f"'{text}' is not a SPICE number")
    scale = {None: 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    return float(match.group(1)) * scale[match.group(2)]


@dataclass(frozen=True)
class Bench:
    iref: float
    agc_common: float
    agc_span: float


@cache
def bench():
    """IREF (the nominal of its band), the AGC common mode and the V_AGC span of the gain bench."""
    parameters = {}
    for line in BENCH.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".param":
            parameters.update(field.split("=", 1) for field in fields[1:] if "=" in field)
    if not {"iref", "agc_cm", "agc_span"} <= parameters.keys():
        raise SizingError(f"{BENCH} lacks iref, agc_cm or agc_span")
    return Bench(*(spice_number(parameters[name]) for name in ("iref", "agc_cm", "agc_span")))


@cache
def limits():
    return tomllib.loads(LIMITS.read_text())


def processes():
    return tuple(corner["process"] for corner in limits()["corner"])


@dataclass(frozen=True)
class Point:
    corner: str
    temp: float
    vdd: float

    def __post_init__(self):
        if self.corner not in processes():
            raise ValueError(f"corner {self.corner!r} is not a process of the specification ({', '.join(processes())})")
        if self.temp not in TEMPERATURES:
            listed = ", ".join(f"{temperature:g}" for temperature in TEMPERATURES)
            raise ValueError(f"temperature {self.temp:g} C is not in the device table ({listed})")
        if not self.vdd > 0:
            raise ValueError(f"supply {self.vdd:g} V must be positive")

    def __str__(self):
        return f"{self.corner} {self.temp:g} C {self.vdd:g} V"


@dataclass(frozen=True)
class Specification:
    nominal: Point
    points: tuple
    range_min: float


@cache
def specification():
    """The nominal point, the binding points of the gain_range row and its limit."""
    rows = {row["name"]: row for row in limits()["spec"]}
    row = rows["gain_range"]
    typical = next(corner for corner in limits()["corner"] if corner["process"] == "tt")
    points = tuple(Point(process, temperature, supply) for process in processes()
                   for temperature in row["at"]["temp"] for supply in row["at"]["vdd"])
    return Specification(Point("tt", typical["temp"], typical["vdd"]), points, row["min"])


@dataclass(frozen=True)
class Device:
    name: str
    table: str
    width: float
    length: float


@cache
def devices():
    return {name: Device(name, f"{device}_01v8_lvt", width, length)
            for name, device, _, _, _, _, width, length in schematic.TRANSISTORS}


def width(name):
    return devices()[name].width


def diode_ratio():
    """Load current per side for each unit of I_ctl; MQ feeds both loads."""
    return width("MQ") / width("MPDQ") * width("MNQO") / width("MNQ") / 2


def table_length(length):
    """The tabulated L nearest to a device's L.

    The stage's L = 0.5 um and 1 um devices are read at 0.35 um and 0.7 um. This is an
    approximation, worst for gds, which falls steeply with L."""
    return min(LENGTHS, key=lambda tabulated: abs(tabulated - length))


@dataclass(frozen=True)
class DevicePoint:
    vgs: float
    gm: float
    gds: float
    gm_over_id: float


def table_density(device, point, current, total_width):
    """The current per um at which the table is read, and the share of it that the device carries.

    Below the table's lowest current the device is read there and scaled down by the share."""
    length = table_length(device.length)
    density = current / total_width
    lowest = max(device_table.curve(device.table, length, point.corner, point.temp, drain).id_per_um[0]
                 for drain in DRAIN_VOLTAGES)
    if density < lowest:
        return length, lowest, density / lowest
    return length, density, 1.0


def device_point(name, point, current, vds, scale=1.0):
    """V_GS, gm and gds of a whole device of the list at its drain current.

    scale multiplies the device's W. Below the table's lowest current the device is taken
    in weak inversion, with gm and gds in proportion to the current; V_GS is then the
    table's lowest."""
    device = devices()[name]
    total_width = device.width * scale
    length, density, share = table_density(device, point, current, total_width)
    values = device_table.operating_point(device.table, length, point.corner, point.temp, vds, density)
    return DevicePoint(values.vgs, values.gm_per_um * total_width * share, values.gds_per_um * total_width * share,
                       values.gm_over_id)


def drain_noise(name, point, current, vds, scale=1.0):
    """Drain noise current density of a whole device of the list at its drain current, A^2/Hz.

    It comes from the kit's noise model through the noise table, so it holds the excess noise
    of short channels and of a drain near saturation. Below the table's lowest current it
    falls in proportion to the current, as shot noise does."""
    device = devices()[name]
    total_width = device.width * scale
    length, density, share = table_density(device, point, current, total_width)
    return device_table.drain_noise(device.table, length, point.corner, point.temp, vds, density) * total_width * share


def resistor_groups():
    """Resistors of the list by name before the underscore, each with its model and length."""
    groups = {}
    for name, plus, minus, model, length in schematic.RESISTORS:
        groups.setdefault(name.split("_")[0], []).append(((plus, minus), (model, length)))
    return groups


def resistor_kinds():
    return sorted({kind for group in resistor_groups().values() for _, kind in group})


def group_resistance(group, values):
    """A group between one pair of nets is in parallel, any other group a series chain."""
    members = resistor_groups()[group]
    if len({nets for nets, _ in members}) == 1:
        return 1 / sum(1 / values[kind] for _, kind in members)
    return sum(values[kind] for _, kind in members)


@dataclass(frozen=True)
class Bias:
    """Operating-point inputs of the relations, from an ngspice .op of the stage at one point.

    At the maximum-gain end of V_AGC: i_q (M1's drain current), v_tail (V(S1)), the
    currents of MP1 (i_direct), MD1 (i_residual, which leakage keeps from zero at fs,
    85 C), the fixed tail MT1 (i_tail) and the loop's tail MTC1 (i_cm_tail, which must
    make up i_q with i_tail), and eta_pair (gmb/gm of M1). At the minimum-gain end: i_load
    (I_D,max, MD1's current), i_leak (MP1's current), v_out (the output common mode) and
    eta_load (gmb/gm of MD1). Both eta come from the .op, since the table holds no body
    effect. At either: v_ocm (the VOCM pin, the loop's target). From the kit's resistor models
    at the point's temperature: r_e (half of the degeneration between the sources), r_load and
    r_sense (one side each). Everything else comes from the device and noise tables at these
    currents, from the sizes and mirror ratios of the device list, and from the gain bench's
    IREF and V_AGC span."""

    i_q: float
    v_tail: float
    i_direct: float
    i_residual: float
    i_tail: float
    i_cm_tail: float
    eta_pair: float
    i_load: float
    i_leak: float
    v_out: float
    v_ocm: float
    eta_load: float
    r_e: float
    r_load: float
    r_sense: float


def stage_instances():
    return instances(schematic.TRANSISTORS, schematic.RESISTORS)


def unit_labels(name):
    return [label for kind, label, *_ in stage_instances() if kind == "mos" and label.split("_")[0] == name]


def vector(label, quantity):
    model = DEVICES[devices()[label.split("_")[0]].table].model
    return f"@m.xdut.x{label.lower()}.m{model}[{quantity}]"


def total(name, quantity):
    return " + ".join(vector(label, quantity) for label in unit_labels(name))


MAXIMUM_FIELDS = ("iq", "vtail", "idirect", "iresidual", "itail", "icmtail", "etapair")
MINIMUM_FIELDS = ("iload", "ileak", "vout", "vocm", "eta")


def bias_deck(corner, points, netlist, library):
    settings = bench()
    low = settings.agc_common - settings.agc_span / 2
    high = settings.agc_common + settings.agc_span / 2
    load = unit_labels("MD1")[0]
    pair = unit_labels("M1")[0]
    lines = [
        f"* sizing bias, corner {corner}",
        f".lib {library} {corner}",
        f".include {netlist}",
        f"VDD VDD 0 {points[0].vdd:g}",
        f"IREF VDD IREF {settings.iref:g}",
        f"VAP AGCP 0 {settings.agc_common:g}",
        f"VAN AGCN 0 {settings.agc_common:g}",
        "EIP INP 0 VICM 0 1",
        "EIN INN 0 VICM 0 1",
        "XDUT VDD 0 INP INN OUTP OUTN AGCP AGCN IREF VICM VOCM agc_stage",
    ]
    for index, (model, length) in enumerate(resistor_kinds()):
        lines.append(f"VR{index} R{index} 0 {RESISTOR_PROBE:g}")
        lines.append(f"XR{index} R{index} 0 0 {RESISTORS['res_high_po_' + model].model} L={length:g}")

    lines += [".control", "set num_threads=1"]
    resistors = " ".join(f"$&r{index}" for index in range(len(resistor_kinds())))
    for number, point in enumerate(points):
        lines += [
            f"option temp={point.temp:g}",
            f"alter VDD dc={point.vdd:g}",
            f"alter VAP dc={low:g}",
            f"alter VAN dc={high:g}",
            "op",
            f"let iq = {total('M1', 'id')}",
            "let vtail = v(xdut.s1)",
            f"let idirect = {total('MP1', 'id')}",
            f"let iresidual = {total('MD1', 'id')}",
            f"let itail = {total('MT1', 'id')}",
            f"let icmtail = {total('MTC1', 'id')}",
            f"let etapair = {vector(pair, 'gmbs')} / {vector(pair, 'gm')}",
            f"echo \"maximum {number} $&iq $&vtail $&idirect $&iresidual $&itail $&icmtail $&etapair\"",
            f"alter VAP dc={high:g}",
            f"alter VAN dc={low:g}",
            "op",
            f"let iload = {total('MD1', 'id')}",
            f"let ileak = {total('MP1', 'id')}",
            "let vout = (v(outp) + v(outn)) / 2",
            "let vocm = v(vocm)",
            f"let eta = {vector(load, 'gmbs')} / {vector(load, 'gm')}",
            *(f"let r{index} = {RESISTOR_PROBE:g} / abs(i(VR{index}))" for index in range(len(resistor_kinds()))),
            f"echo \"minimum {number} $&iload $&ileak $&vout $&vocm $&eta {resistors}\"",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def check_balance(point, i_q, i_tail, i_cm_tail):
    if not math.isclose(i_q, i_tail + i_cm_tail, rel_tol=BALANCE):
        raise SizingError(f"{point}: M1 carries {i_q * 1e6:.1f} uA but MT1 and MTC1 "
                          f"{(i_tail + i_cm_tail) * 1e6:.1f} uA together")


def read_rows(output, points, corner):
    rows = {}
    for line in output.splitlines():
        fields = line.split()
        if len(fields) > 2 and fields[0] in ("maximum", "minimum") and fields[1].isdigit():
            try:
                rows[fields[0], int(fields[1])] = [float(field) for field in fields[2:]]
            except ValueError:
                raise SizingError(f"corner {corner}: ngspice printed '{line.strip()}'") from None

    kinds = resistor_kinds()
    result = {}
    for number, point in enumerate(points):
        maximum = rows.get(("maximum", number))
        minimum = rows.get(("minimum", number))
        if maximum is None or minimum is None:
            raise SizingError(f"{point}: ngspice gave no operating point")
        if len(maximum) != len(MAXIMUM_FIELDS) or len(minimum) != len(MINIMUM_FIELDS) + len(kinds):
            raise SizingError(f"{point}: ngspice printed a row of the wrong length")
        if not all(math.isfinite(value) for value in maximum + minimum):
            raise SizingError(f"{point}: ngspice printed nan or inf")
        i_q, v_tail, i_direct, i_residual, i_tail, i_cm_tail, eta_pair = maximum
        check_balance(point, abs(i_q), abs(i_tail), abs(i_cm_tail))
        i_load, i_leak, v_out, v_ocm, eta = minimum[:len(MINIMUM_FIELDS)]
        values = dict(zip(kinds, minimum[len(MINIMUM_FIELDS):]))
        result[point] = Bias(
            i_q=abs(i_q), v_tail=v_tail, i_direct=abs(i_direct), i_residual=abs(i_residual),
            i_tail=abs(i_tail), i_cm_tail=abs(i_cm_tail), eta_pair=eta_pair,
            i_load=abs(i_load), i_leak=abs(i_leak), v_out=v_out, v_ocm=v_ocm, eta_load=eta,
            r_e=group_resistance("RE", values) / 2,
            r_load=group_resistance("RL1", values),
            r_sense=group_resistance("RS1", values),
        )
    return result


def simulate_corner(corner, points, netlist, library, folder):
    folder.mkdir()
    (folder / ".spiceinit").write_text(SPICE_INIT)
    (folder / "bias.spice").write_text(bias_deck(corner, points, netlist, library))
    try:
        result = subprocess.run(["ngspice", "-b", "bias.spice"], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise SizingError("ngspice not found on PATH") from None
    if result.returncode != 0:
        errors = [line.strip() for line in result.stdout.splitlines() if "error" in line.lower()]
        reason = f": {errors[0]}" if errors else ""
        raise SizingError(f"corner {corner}: ngspice exited with {result.returncode}{reason}")
    return read_rows(result.stdout, points, corner)


def check_netlist(netlist):
    """Refuses a netlist whose transistor units differ from the device list in W or L."""
    if not netlist.is_file():
        raise SizingError(f"netlist {netlist} missing; run make netlists")
    sizes = {}
    for line in re.sub(r"\n\+", " ", netlist.read_text()).splitlines():
        match = re.match(r"X(\S+)\s.*?\sL=(\S+)\s+W=(\S+)", line)
        if match:
            sizes[match.group(1)] = (float(match.group(2)), float(match.group(3)))
    for kind, label, _, _, unit_width, length in stage_instances():
        if kind != "mos":
            continue
        if label not in sizes:
            raise SizingError(f"netlist {netlist} lacks {label} of the device list")
        if not (math.isclose(sizes[label][0], length, rel_tol=1e-3)
                and math.isclose(sizes[label][1], unit_width, rel_tol=1e-3)):
            raise SizingError(f"netlist {netlist} has {label} at L={sizes[label][0]:g} W={sizes[label][1]:g}, "
                              f"the device list at L={length:g} W={unit_width:.4g}; run make netlists")


def simulate_bias(points, netlist=NETLIST):
    """Bias of the stage at each point, one ngspice run per corner."""
    netlist = Path(netlist)
    check_netlist(netlist)
    try:
        library = kit_library()
    except CharacteriseError as error:
        raise SizingError(str(error)) from None

    corners = {}
    for point in points:
        corners.setdefault(point.corner, []).append(point)
    with tempfile.TemporaryDirectory(prefix="sizing-") as scratch:
        with ThreadPoolExecutor(max_workers=len(corners)) as pool:
            runs = [pool.submit(simulate_corner, corner, listed, netlist.resolve(), library, Path(scratch) / corner)
                    for corner, listed in corners.items()]
            result = {}
            for run in runs:
                result.update(run.result())
    return {point: result[point] for point in points}


def steering_gm_over_id(point, bias):
    """gm/I_D of one steering device at balance, I_ctl / 2 each, which is 1 / (n V_T)."""
    i_ctl = bias.i_load / diode_ratio()
    return device_point("MSD", point, i_ctl / 2, SATURATED).gm_over_id


def parallel(first, second):
    return first * second / (first + second)


@dataclass(frozen=True)
class Stage:
    """One half of the stage at one steering state."""

    pair_gm: float
    r_out: float
    r_diode: float
    gain: float


@dataclass(frozen=True)
class Steering:
    """Currents of one side's direct path, source-follower load, pair and CM tail."""

    direct: float
    load: float
    pair: float
    cm_tail: float


def steering(bias, fraction):
    """The state with a fraction of the steered current on the load side, 0 at maximum gain.

    The mirrors are linear, so the direct path and the load move in proportion between
    their currents at the two ends. The CM loop holds the outputs, so R_L keeps its current,
    the pair carries whatever the steered current gains and MTC takes it beside the fixed
    tail."""
    if not 0 <= fraction <= 1:
        raise ValueError(f"fraction {fraction:g} is outside 0 to 1")
    direct = bias.i_direct + fraction * (bias.i_leak - bias.i_direct)
    load = bias.i_residual + fraction * (bias.i_load - bias.i_residual)
    pair = bias.i_q + direct - bias.i_direct + load - bias.i_residual
    cm_tail = pair - bias.i_tail
    if not cm_tail > 0:
        raise SizingError(f"the CM tails would have to source {-cm_tail * 1e6:.1f} uA at fraction {fraction:g}")
    return Steering(direct, load, pair, cm_tail)


def stage(point, bias, end, load_scale=1.0):
    """The gain law at the "maximum" or "minimum" gain end of V_AGC."""
    fractions = {"maximum": 0.0, "minimum": 1.0}
    if end not in fractions:
        raise ValueError(f"end {end!r} is neither maximum nor minimum")
    return steered_stage(point, bias, steering(bias, fractions[end]), load_scale)


def steered_stage(point, bias, state, load_scale=1.0):
    """The gain law at one steering state.

    G = (R_out || r_d) / (R_e + 1/gm) with R_out = R_L || r_o,MP || r_o,M (1 + gm R_e) || R_sense.
    The tails sit at the sources, so they add nothing at the outputs."""
    pair = device_point("M1", point, state.pair, bias.v_out - bias.v_tail)
    direct = device_point("MP1", point, state.direct, point.vdd - bias.v_out)
    load = device_point("MD1", point, state.load, SATURATED, load_scale)

    r_pair = (1 + pair.gm * bias.r_e) / pair.gds
    r_out = 1 / (1 / bias.r_load + direct.gds + 1 / r_pair + 1 / bias.r_sense)
    r_diode = 1 / (load.gm * (1 + bias.eta_load))
    gain = parallel(r_out, r_diode) / (bias.r_e + 1 / pair.gm)
    return Stage(pair.gm, r_out, r_diode, gain)


def maximum_gain_db(point, bias):
    return DB_PER_NEPER * math.log(stage(point, bias, "maximum").gain)


def gain_range_db(point, bias, load_scale=1.0):
    """Maximum over minimum gain, each end with its own R_out and r_d."""
    return DB_PER_NEPER * math.log(stage(point, bias, "maximum", load_scale).gain
                                   / stage(point, bias, "minimum", load_scale).gain)


def overload(bias):
    """Differential input at which one side of the pair takes both tail currents, 2 R_e I_q."""
    return 2 * bias.r_e * bias.i_q


def slope_db_per_volt(point, bias):
    """The steep-part slope -8.68 / (n V_T) of the steering pair."""
    return -DB_PER_NEPER * steering_gm_over_id(point, bias)


@dataclass(frozen=True)
class Noise:
    terms: dict
    density: float
    resistance: float


def reduced(point, bias, reduction_db=REDUCTION_DB, steps=REDUCTION_STEPS):
    """The steering state at which the gain law stands reduction_db below its maximum.

    A fixed number of bisection steps on the steered fraction; the law's gain falls as the
    fraction rises."""
    top = stage(point, bias, "maximum").gain

    def reduction(fraction):
        return DB_PER_NEPER * math.log(top / steered_stage(point, bias, steering(bias, fraction)).gain)

    if reduction(1.0) < reduction_db:
        raise SizingError(f"{point}: the law's gain falls {reduction(1.0):.2f} dB over the whole steering range, "
                          f"short of {reduction_db:g} dB")
    low, high = 0.0, 1.0
    for _ in range(steps):
        middle = (low + high) / 2
        if reduction(middle) < reduction_db:
            low = middle
        else:
            high = middle
    return steering(bias, (low + high) / 2)


def noise(point, bias, state=None):
    """Differential input-referred noise, V/rtHz, and its resistance v_n^2 / 4kT.

    At maximum gain unless a steering state is given. Each device's drain noise comes from
    the noise table at its own current. Noise currents at the outputs reach the input through
    the pair's transconductance gm / (1 + (1 + eta) gm R_e), where eta is the pair's gmb/gm:
    the sources of M1 and M2 move with the signal, and their bodies do not. For the same reason
    the degeneration and both kinds of tail reach the input through 1 + eta. The transistors'
    r_o are not thermal, so only R_L and R_sense count as resistors at the outputs."""
    if state is None:
        state = steering(bias, 0.0)
    four_kt = 4 * BOLTZMANN * (point.temp + ZERO_CELSIUS)
    pair_vds = bias.v_out - bias.v_tail
    pair = device_point("M1", point, state.pair, pair_vds)
    body = 1 + bias.eta_pair
    transconductance = pair.gm / (1 + body * pair.gm * bias.r_e)

    terms = {
        "degeneration": four_kt * 2 * bias.r_e * body**2,
        "pair": 2 * drain_noise("M1", point, state.pair, pair_vds) / pair.gm**2,
        "split tails": 2 * drain_noise("MT1", point, bias.i_tail, bias.v_tail) * (bias.r_e * body)**2,
        "CM tails": 2 * drain_noise("MTC1", point, state.cm_tail, bias.v_tail) * (bias.r_e * body)**2,
        "direct path": 2 * drain_noise("MP1", point, state.direct, point.vdd - bias.v_out) / transconductance**2,
        "source followers": 2 * drain_noise("MD1", point, state.load, SATURATED) / transconductance**2,
        "loads and sense": 2 * four_kt * (1 / bias.r_load + 1 / bias.r_sense) / transconductance**2,
    }
    power = sum(terms.values())
    return Noise(terms, math.sqrt(power), power / four_kt)


def noise_rise_db(point, bias, reduction_db=REDUCTION_DB):
    """Input-referred noise at reduction_db below maximum gain against that at maximum gain."""
    return DB_PER_NEPER * math.log(noise(point, bias, reduced(point, bias, reduction_db)).density
                                   / noise(point, bias).density)


@dataclass(frozen=True)
class Window:
    floor: float
    ceiling: float
    target: float

    @property
    def margin(self):
        return min(self.ceiling - self.target, self.target - self.floor)

    @property
    def inside(self):
        return self.margin > 0


def window(point, bias):
    """Output window: V_DS(tail) + V_DS,sat(M1) up to VDD - V_SD,sat(MQ) - V_GS(MD at I_D,max).

    V_DS,sat is taken as 2 / (gm/I_D), the overdrive in strong inversion and 2 n V_T in weak.
    The load's V_GS gains its body effect as eta V_SB, linear from the operating point, which
    reads about 5 mV low at tt."""
    pair = device_point("M1", point, bias.i_q, bias.v_out - bias.v_tail)
    load = device_point("MD1", point, bias.i_load, SATURATED)
    load_vgs = load.vgs + bias.eta_load * bias.v_out

    # a triode MQ is read at the table's lowest V_DS
    source_vds = max(point.vdd - bias.v_out - load_vgs, min(DRAIN_VOLTAGES))
    source = device_point("MQ", point, 2 * bias.i_load, source_vds)
    return Window(floor=bias.v_tail + 2 / pair.gm_over_id,
                  ceiling=point.vdd - 2 / source.gm_over_id - load_vgs,
                  target=bias.v_ocm)


def worst_window(windows):
    """The point whose target sits closest to, or furthest past, an edge of its window."""
    return min(windows, key=lambda point: windows[point].margin)


def least(values):
    """The point with the least value."""
    return min(values, key=values.get)


def least_cm_tail(results):
    """The point with the least CM tail current at either end of V_AGC, and that current."""
    currents = {point: min(figure.cm_tail) for point, figure in results.items()}
    point = least(currents)
    return point, currents[point]


def below(values, limit):
    """Points whose value falls below the limit, lowest first."""
    return sorted((point for point in values if values[point] < limit), key=lambda point: values[point])


@dataclass(frozen=True)
class Figures:
    maximum_gain_db: float
    overload: float
    noise: Noise
    noise_rise_db: float
    slope: float
    window: Window
    range_db: float
    quarter_range_db: float
    cm_tail: tuple


def figures(point, bias):
    return Figures(
        maximum_gain_db=maximum_gain_db(point, bias),
        overload=overload(bias),
        noise=noise(point, bias),
        noise_rise_db=noise_rise_db(point, bias),
        slope=slope_db_per_volt(point, bias),
        window=window(point, bias),
        range_db=gain_range_db(point, bias),
        quarter_range_db=gain_range_db(point, bias, QUARTER),
        cm_tail=(steering(bias, 0.0).cm_tail, steering(bias, 1.0).cm_tail),
    )


def report(results, nominal, range_min):
    lines = []
    typical = results[nominal]
    lines.append(f"At {nominal}:")
    lines.append(f"  maximum gain        {typical.maximum_gain_db:.2f} dB")
    lines.append(f"  overload 2 R_e I_q  {typical.overload * 1e3:.0f} mV differential")
    terms = ", ".join(f"{name} {math.sqrt(value) * 1e9:.2f}" for name, value in typical.noise.terms.items())
    lines.append(f"  noise               {typical.noise.density * 1e9:.2f} nV/rtHz, R_n {typical.noise.resistance:.0f} ohm "
                 f"({terms} nV/rtHz)")
    lines.append(f"  noise rise          {typical.noise_rise_db:.2f} dB at {REDUCTION_DB:g} dB gain reduction")
    lines.append(f"  slope               {typical.slope:.0f} dB/V")
    lines.append(f"  window              {typical.window.floor:.3f} to {typical.window.ceiling:.3f} V, "
                 f"target {typical.window.target:.3f} V")
    lines.append(f"  range               {typical.range_db:.1f} dB, {typical.quarter_range_db:.1f} dB with the load W at a quarter")
    lines.append(f"  CM tail             {typical.cm_tail[0] * 1e6:.0f} uA at maximum gain, {typical.cm_tail[1] * 1e6:.0f} uA at minimum")
    lines.append("")

    header = (f"{'point':<18}{'G_max':>7}{'overload':>9}{'v_n':>6}{'R_n':>6}{'rise':>6}{'slope':>7}"
              f"{'floor':>7}{'ceiling':>8}{'target':>7}{'inside':>7}{'range':>7}{'quarter':>8}")
    lines.append(header)
    lines.append(f"{'':<18}{'dB':>7}{'mV':>9}{'nV':>6}{'ohm':>6}{'dB':>6}{'dB/V':>7}{'V':>7}{'V':>8}{'V':>7}{'':>7}{'dB':>7}{'dB':>8}")
    for point, figure in results.items():
        if point == nominal:
            continue
        lines.append(
            f"{str(point):<18}{figure.maximum_gain_db:>7.2f}{figure.overload * 1e3:>9.0f}"
            f"{figure.noise.density * 1e9:>6.2f}{figure.noise.resistance:>6.0f}{figure.noise_rise_db:>6.2f}{figure.slope:>7.0f}"
            f"{figure.window.floor:>7.3f}{figure.window.ceiling:>8.3f}{figure.window.target:>7.3f}"
            f"{'yes' if figure.window.inside else 'NO':>7}{figure.range_db:>7.1f}{figure.quarter_range_db:>8.1f}"
        )
    lines.append("")

    points = {point: figure for point, figure in results.items() if point != nominal}
    worst = worst_window({point: figure.window for point, figure in points.items()})
    lines.append(f"Worst window: {worst}, margin {points[worst].window.margin * 1e3:.0f} mV")
    quarter = {point: figure.quarter_range_db for point, figure in points.items()}
    failing = below(quarter, range_min)
    lowest = least(quarter)
    if failing:
        listed = ", ".join(f"{point} ({quarter[point]:.1f} dB)" for point in failing)
        lines.append(f"Quarter-W range below {range_min:g} dB at {len(failing)} of {len(quarter)} points: {listed}")
    else:
        lines.append(f"Quarter-W range below {range_min:g} dB at none of the {len(quarter)} points; "
                     f"lowest {quarter[lowest]:.1f} dB at {lowest}")
    starved, current = least_cm_tail(points)
    lines.append(f"Least CM tail current: {current * 1e6:.0f} uA at {starved}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 blocks/agc_stage/sizing.py", description=__doc__)
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    arguments = parser.parse_args(argv)

    wanted = specification()
    points = (wanted.nominal, *wanted.points)
    try:
        biases = simulate_bias(points, arguments.netlist)
        results = {point: figures(point, biases[point]) for point in points}
    except (SizingError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(report(results, wanted.nominal, wanted.range_min))
    return 0


if __name__ == "__main__":
    sys.exit(main())
