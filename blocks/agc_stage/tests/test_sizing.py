import dataclasses
import math
import re
import subprocess
from types import SimpleNamespace

import pytest

from agc_primitives.characterise import SPICE_INIT, kit_library
from agc_primitives.devices import DEVICES
from agc_stage import schematic, sizing

# V_AGC over the steep part at tt, in 10 mV steps
SWEEP = [round(-0.3 + 0.01 * step, 2) for step in range(31)]
IN_CIRCUIT_DRIVE = 0.02  # V, differential DC input that reads R_e in the stage
NOISE_BENCH = sizing.BENCH.with_name("noise.sp")
COUPLE = sizing.ROOT / "build" / "netlist" / "agc_couple.spice"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")

# the devices behind each term of the noise budget
NOISE_GROUPS = {
    "degeneration": ("RE",),
    "pair": ("M1", "M2"),
    "split tails": ("MT1", "MT2"),
    "CM tails": ("MTC1", "MTC2"),
    "direct path": ("MP1", "MP2"),
    "source followers": ("MD1", "MD2"),
    "loads and sense": ("RL1", "RL2", "RS1", "RS2"),
}


# The stage alone, driven around its own VICM with 0.5 pF on each output, which is what the law
# describes. The benches put the interstage network and the next stage around it instead.
STAGE_ALONE = """\
.param vdd=1.2
VDD VDD 0 {{vdd}}
IREF VDD IREF {iref:g}
VAP AGCP 0 {agc_cm:g}
VAN AGCN 0 {agc_cm:g}
VIN IND 0 dc 0 ac 1
EIP INP 0 VICM 0 1
EIN INN 0 VICM 0 1
EDP INPD INP IND 0 0.5
EDN INND INN IND 0 -0.5
CLP OUTP 0 0.5p
CLN OUTN 0 0.5p
XDUT VDD 0 INPD INND OUTP OUTN AGCP AGCN IREF VICM VOCM agc_stage
"""


def bench_elements():
    """Parameters, drive, loads and the stage, with the gain bench's IREF and AGC common mode."""
    settings = sizing.bench()
    return STAGE_ALONE.format(iref=settings.iref, agc_cm=settings.agc_common).splitlines()


def noise_vectors(group):
    """ngspice's noise vectors at the output for every unit of the named devices."""
    for name in group:
        if name.startswith("R"):
            for resistor, *_ in schematic.RESISTORS:
                if resistor.split("_")[0] == name:
                    yield from (f"onoise_r.xdut.x{resistor.lower()}.x0.{part}" for part in ("rbody", "rhead"))
        else:
            model = DEVICES[sizing.devices()[name].table].model
            yield from (f"onoise.m.xdut.x{label.lower()}.m{model}" for label in sizing.unit_labels(name))


def deck(netlist, point, sweep):
    settings = sizing.bench()
    low = settings.agc_common - settings.agc_span / 2
    high = settings.agc_common + settings.agc_span / 2
    lines = [
        "* sizing against ngspice",
        f".lib {kit_library()} {point.corner}",
        f".include {netlist}",
        *bench_elements(),
        ".control",
        "set num_threads=1",
        f"option temp={point.temp:g}",
        f"alter VDD dc={point.vdd:g}",
        f"alter VAP dc={low:g}",
        f"alter VAN dc={high:g}",
        "op",
        f"let iq = {sizing.total('MT1', 'id')} + {sizing.total('MTC1', 'id')}",
        f"let gdspair = {sizing.total('M1', 'gds')}",
        f"let gdsdirect = {sizing.total('MP1', 'gds')}",
        f"let vdsatpair = {sizing.vector('M1_0', 'vdsat')}",
        "let vtail = v(xdut.s1)",
        "echo \"maximum $&iq $&gdspair $&gdsdirect $&vdsatpair $&vtail\"",
        "ac lin 1 10meg 10meg",
        "let gain = db(v(outp) - v(outn))",
        "echo \"gain_maximum $&gain\"",
        "ac lin 1 1meg 1meg",
        "let gain = db(v(outp) - v(outn))",
        "echo \"gain_low $&gain\"",
        "noise v(outp,outn) VIN lin 1 10meg 10meg 1",
        "let density = inoise_spectrum",
        "echo \"noise $&density\"",
        "print onoise_spectrum",
        *(f"print {vector}" for group in NOISE_GROUPS.values() for vector in noise_vectors(group)),
        f"alter VIN dc={IN_CIRCUIT_DRIVE:g}",
        "op",
        "let rdeg = abs(v(xdut.s1, xdut.s2) / (@r.xdut.xre_0.x0.rbody[i] + @r.xdut.xre_1.x0.rbody[i]))",
        "echo \"degeneration $&rdeg\"",
        "alter VIN dc=0",
    ]
    for v_agc in SWEEP if sweep else ():
        lines += [
            f"alter VAP dc={settings.agc_common + v_agc / 2:g}",
            f"alter VAN dc={settings.agc_common - v_agc / 2:g}",
            "op",
            "ac lin 1 10meg 10meg",
            "let gain = db(v(outp) - v(outn))",
            f"echo \"sweep {v_agc:g} $&gain\"",
        ]
    lines += [
        f"alter VAP dc={high:g}",
        f"alter VAN dc={low:g}",
        "op",
        f"let vdsatsource = abs({sizing.vector('MQ_0', 'vdsat')})",
        "let vgsload = v(xdut.a) - v(outp)",
        "let vocm = v(vocm)",
        f"let pair = {sizing.total('M1', 'id')}",
        f"let cmtail = {sizing.total('MTC1', 'id')}",
        "echo \"minimum $&vdsatsource $&vgsload $&vocm $&pair $&cmtail\"",
        "ac lin 1 10meg 10meg",
        "let gain = db(v(outp) - v(outn))",
        "echo \"gain_minimum $&gain\"",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


NAMES = {
    "maximum": ("iq", "gds_pair", "gds_direct", "vdsat_pair", "v_tail"),
    "gain_maximum": ("gain_maximum",),
    "gain_low": ("gain_low",),
    "noise": ("noise",),
    "degeneration": ("r_degeneration",),
    "minimum": ("vdsat_source", "vgs_load", "v_ocm", "pair_minimum", "cm_tail_minimum"),
    "gain_minimum": ("gain_minimum",),
}


def simulate(folder, netlist, point, sweep):
    (folder / ".spiceinit").write_text(SPICE_INIT)
    (folder / "deck.spice").write_text(deck(netlist, point, sweep))
    result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]

    values, curve, printed = {}, [], {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if fields and fields[0] in NAMES:
            values.update(zip(NAMES[fields[0]], map(float, fields[1:]), strict=True))
        elif fields and fields[0] == "sweep":
            curve.append((float(fields[1]), float(fields[2])))
        elif len(fields) == 3 and fields[0].startswith("onoise") and fields[1] == "=":
            printed[fields[0]] = float(fields[2])
    assert set(values) == {name for names in NAMES.values() for name in names}, result.stdout[-2000:]
    values["curve"] = curve

    # each group's noise power at the input, V^2/Hz
    gain = printed["onoise_spectrum"] / values["noise"]
    values["noise_groups"] = {term: sum(printed[vector] ** 2 for vector in noise_vectors(group)) / gain**2
                              for term, group in NOISE_GROUPS.items()}
    return values


def noise_bench_deck(netlist, point):
    """The noise bench as signoff runs it, with the kit's models and the stage's netlist."""
    parameters = dict(field.split("=") for field in NOISE_BENCH.read_text().splitlines()[1].split()[1:])
    assert sizing.spice_number(parameters["vdd"]) == point.vdd
    return "\n".join([
        "* noise bench against the budget",
        f".lib {kit_library()} {point.corner}",
        f".include {netlist}",
        f".include {COUPLE}",
        f".temp {point.temp:g}",
        NOISE_BENCH.read_text().split("\n", 1)[1],
    ])


def quarter_width(text):
    """The stage netlist with every unit of MD1 and MD2 at a quarter of its W."""
    labels = set(sizing.unit_labels("MD1") + sizing.unit_labels("MD2"))

    def scale(match):
        if match.group(2) not in labels:
            return match.group(0)
        return f"{match.group(1)}{float(match.group(3)) * sizing.QUARTER:g}"

    result = re.sub(r"^(X(\S+)\s.*?\sW=)([0-9.]+)", scale, text, flags=re.MULTILINE)
    assert result.count(" W=") == text.count(" W=") and result != text
    return result


@pytest.fixture(scope="module")
def netlist():
    if not sizing.NETLIST.is_file() or not COUPLE.is_file():
        subprocess.run(["make", "netlists"], cwd=sizing.ROOT, check=True, capture_output=True)
    sizing.check_netlist(sizing.NETLIST)
    return sizing.NETLIST


@pytest.fixture(scope="module")
def nominal():
    return sizing.specification().nominal


@pytest.fixture(scope="module")
def bias(netlist, nominal):
    return sizing.simulate_bias([nominal], netlist)[nominal]


@pytest.fixture(scope="module", autouse=True)
def noise_bench_run(netlist, nominal, tmp_path_factory):
    """The noise bench at the nominal point, started with the module so that it runs beside the other decks."""
    folder = tmp_path_factory.mktemp("noise_bench")
    (folder / ".spiceinit").write_text(SPICE_INIT)
    (folder / "noise.sp").write_text(noise_bench_deck(netlist, nominal))
    with open(folder / "noise.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "noise.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    yield process, folder / "noise.log"
    if process.poll() is None:
        process.kill()
        process.wait()


@pytest.fixture(scope="module")
def noise_bench(noise_bench_run):
    process, log = noise_bench_run
    process.wait(timeout=600)
    output = log.read_text()
    assert process.returncode == 0, output[-2000:]
    assert not re.search(r"(?m)^\s*(Error|Warning from checkvalid)", output), output[-2000:]
    figures = {match.group(1): float(match.group(2)) for match in map(FIGURE.match, output.splitlines()) if match}
    assert {"vn_in_nv", "noise_rise_db"} <= figures.keys(), output[-2000:]
    return figures


@pytest.fixture(scope="module")
def simulated(netlist, nominal, tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("stage"), netlist, nominal, sweep=True)


@pytest.fixture(scope="module")
def quarter(netlist, nominal, tmp_path_factory):
    folder = tmp_path_factory.mktemp("quarter")
    modified = folder / "agc_stage_quarter.spice"
    modified.write_text(quarter_width(netlist.read_text()))
    return simulate(folder, modified, nominal, sweep=False)


def steepest(curve):
    return min((gain - before) / (v_agc - previous) for (previous, before), (v_agc, gain) in zip(curve, curve[1:]))


def test_maximum_gain(bias, nominal, simulated):
    # the law neglects the output pole, 1.0 dB down at 10 MHz
    assert sizing.maximum_gain_db(nominal, bias) == pytest.approx(simulated["gain_maximum"], abs=1.5)


def test_maximum_gain_stays_within_its_known_miss(bias, nominal, simulated):
    # the table's gds reads R_out low, so the law reads up to 4.5 dB low and never high
    assert -4.5 < sizing.maximum_gain_db(nominal, bias) - simulated["gain_maximum"] < 0


def test_gain_law_holds_with_the_simulated_output_resistances(bias, nominal, simulated):
    half = sizing.stage(nominal, bias, "maximum")
    r_pair = (1 + half.pair_gm * bias.r_e) / simulated["gds_pair"]
    r_out = 1 / (1 / bias.r_load + simulated["gds_direct"] + 1 / r_pair + 1 / bias.r_sense)
    gain = sizing.parallel(r_out, half.r_diode) / (bias.r_e + 1 / half.pair_gm)

    # at 1 MHz, below the output pole (1.0 dB down at 10 MHz with R_L near 25 kohm); the pair's body effect
    assert 20 * math.log10(gain) == pytest.approx(simulated["gain_low"], abs=1.5)


def test_gain_range(bias, nominal, simulated):
    # the output pole lowers the maximum gain by 1.0 dB at 10 MHz
    assert sizing.gain_range_db(nominal, bias) == pytest.approx(
        simulated["gain_maximum"] - simulated["gain_minimum"], abs=1.5)


def test_gain_range_stays_within_its_known_miss(bias, nominal, simulated):
    # the table's gds reads R_out low at maximum gain, so the law reads up to 5 dB low and never high
    assert -5 < sizing.gain_range_db(nominal, bias) - (simulated["gain_maximum"] - simulated["gain_minimum"]) < 0


@pytest.mark.xfail(strict=True, reason="known miss, -151 against -117 dB/V: the asymptote needs gm_d in "
                                       "proportion to I_D and R_out gm_d >> 1 at once, and gm/I_D of the MOS "
                                       "loads falls from 27 to 22 per volt as I_D rises, so the curve stays shallower")
def test_slope(bias, nominal, simulated):
    # n read from the table at the balance current; differences over 10 mV
    assert sizing.slope_db_per_volt(nominal, bias) == pytest.approx(steepest(simulated["curve"]), rel=0.15)


def test_slope_stays_within_its_known_miss(bias, nominal, simulated):
    # the asymptote is steeper than the curve, by less than half again
    assert 1.0 < sizing.slope_db_per_volt(nominal, bias) / steepest(simulated["curve"]) < 1.5


def test_noise_at_maximum_gain(bias, nominal, simulated):
    law = sizing.noise(nominal, bias)
    four_kt = 4 * sizing.BOLTZMANN * (nominal.temp + sizing.ZERO_CELSIUS)

    # within 0.1% at tt on ff06e54's sizes; the tails (L = 0.5 um) are read at the table's 0.35 um
    # and land within 0.2 dB
    assert law.density == pytest.approx(simulated["noise"], rel=0.2)
    assert law.resistance == pytest.approx(simulated["noise"] ** 2 / four_kt, rel=0.4)


def terms_off(terms, simulated):
    """The terms more than 1 dB from their devices' noise in ngspice, of those above 5% of the total."""
    total = simulated["noise"] ** 2
    return [term for term, power in simulated["noise_groups"].items()
            if power > 0.05 * total and abs(10 * math.log10(terms[term] / power)) > 1]


def test_noise_terms_against_the_devices(bias, nominal, simulated):
    terms = sizing.noise(nominal, bias).terms
    groups = simulated["noise_groups"]

    # the budget's devices carry all of ngspice's noise; the rest is common mode
    assert sum(groups.values()) == pytest.approx(simulated["noise"] ** 2, rel=0.01)
    assert terms.keys() == groups.keys()
    assert terms_off(terms, simulated) == []


@pytest.mark.parametrize("order", [1, -1])
def test_terms_off_at_the_edges(order):
    total = 1.0
    groups = [("pair", 0.3), ("split tails", 0.3), ("direct path", 0.3), ("CM tails", 0.049), ("loads and sense", 0.051)]
    terms = {"pair": 0.3 * 10 ** 0.099, "split tails": 0.3 * 10 ** 0.101, "direct path": 0.3 * 10 ** -0.101,
             "CM tails": 0.049 * 4, "loads and sense": 0.051 * 10 ** -0.099}
    simulated = {"noise": math.sqrt(total), "noise_groups": dict(groups[::order])}

    assert sorted(terms_off(terms, simulated)) == ["direct path", "split tails"]


def within_one_db(law, bench):
    return abs(20 * math.log10(law / bench)) <= 1


@pytest.mark.parametrize("law, bench, inside", [
    (1.122, 1.0, True), (1.123, 1.0, False), (1.0, 1.122, True), (1.0, 1.123, False),
])
def test_one_db_comparison_at_its_edges(law, bench, inside):
    assert within_one_db(law, bench) == inside


def test_noise_bench_near_the_stage_alone(simulated, noise_bench):
    # The bench drives the pins through the network's 13 pF from an ideal source and loads the
    # outputs with the next stage: 7.01 against 7.65 nV/rtHz at tt, 27 C, 1.2 V on ff06e54's sizes. A figure off by a
    # factor of two reads far outside 10%; the pin referral itself is tested in test_noise_bench.py.
    assert noise_bench["vn_in_nv"] * 1e-9 == pytest.approx(simulated["noise"], rel=0.1)


def test_noise_budget_against_the_bench(bias, nominal, noise_bench):
    assert within_one_db(sizing.noise(nominal, bias).density * 1e9, noise_bench["vn_in_nv"])


def test_noise_rise_against_the_bench(bias, nominal, noise_bench):
    assert sizing.noise_rise_db(nominal, bias) == pytest.approx(noise_bench["noise_rise_db"], abs=1)


def double_drain_noise(monkeypatch, device):
    drain_noise = sizing.drain_noise

    def doubled(name, *arguments, **keywords):
        return drain_noise(name, *arguments, **keywords) * (2 if name == device else 1)

    monkeypatch.setattr(sizing, "drain_noise", doubled)


# On ff06e54's sizes, doubling the pair's term (9% of the power) moves the total by 0.36 dB. The comparison with
# the bench sees that only because the budget already reads 0.75 dB above the bench, so the pair
# is left to the comparison by terms.
@pytest.mark.parametrize("device", ["MT1", "MP1", "MTC1"])
def test_a_doubled_term_fails_against_the_bench(monkeypatch, bias, nominal, noise_bench, device):
    double_drain_noise(monkeypatch, device)
    assert not within_one_db(sizing.noise(nominal, bias).density * 1e9, noise_bench["vn_in_nv"])


@pytest.mark.parametrize("device, term", [
    ("M1", "pair"), ("MT1", "split tails"), ("MTC1", "CM tails"), ("MP1", "direct path"),
])
def test_a_doubled_term_fails_against_its_devices(monkeypatch, bias, nominal, simulated, device, term):
    double_drain_noise(monkeypatch, device)
    assert terms_off(sizing.noise(nominal, bias).terms, simulated) == [term]


def test_steering_ends_and_cm_tail(bias):
    maximum = sizing.steering(bias, 0)
    minimum = sizing.steering(bias, 1)

    assert (maximum.direct, maximum.load, maximum.pair) == pytest.approx((bias.i_direct, bias.i_residual, bias.i_q))
    assert maximum.cm_tail == pytest.approx(bias.i_q - bias.i_tail)
    assert (minimum.direct, minimum.load) == pytest.approx((bias.i_leak, bias.i_load))
    # the pair and MTC take what the outputs gain, R_L keeping its current
    assert minimum.pair == pytest.approx(bias.i_q + bias.i_load + bias.i_leak - bias.i_direct - bias.i_residual)
    assert minimum.cm_tail == pytest.approx(minimum.pair - bias.i_tail)


def test_steering_at_minimum_gain_against_ngspice(bias, simulated):
    # the loop holds the outputs, so the pair takes up the steered current's change (0.0% at tt
    # on ff06e54's sizes) and MTC all of it (0.14%)
    minimum = sizing.steering(bias, 1)
    assert minimum.pair == pytest.approx(simulated["pair_minimum"], rel=0.01)
    assert minimum.cm_tail == pytest.approx(simulated["cm_tail_minimum"], rel=0.01)


@pytest.mark.parametrize("fraction", [-0.001, 1.001])
def test_steering_outside_its_range_refused(bias, fraction):
    with pytest.raises(ValueError, match="outside 0 to 1"):
        sizing.steering(bias, fraction)


@pytest.mark.parametrize("margin", [1e-6, -1e-6])
def test_steering_that_needs_a_sourcing_cm_tail_refused(bias, margin):
    # a fixed tail 1 uA below or above the pair's current at the minimum-gain end
    pair = sizing.steering(bias, 1).pair
    edge = dataclasses.replace(bias, i_tail=pair - margin)

    if margin > 0:
        assert sizing.steering(edge, 1).cm_tail == pytest.approx(margin)
    else:
        with pytest.raises(sizing.SizingError, match="would have to source 1.0 uA at fraction 1"):
            sizing.steering(edge, 1)


def test_unknown_end_refused(bias, nominal):
    with pytest.raises(ValueError, match="'middle'"):
        sizing.stage(nominal, bias, "middle")


def test_reduced_state_lands_on_its_reduction(bias, nominal):
    top = sizing.stage(nominal, bias, "maximum").gain
    for reduction in (6, 12, 24):
        state = sizing.reduced(nominal, bias, reduction)
        gain = sizing.steered_stage(nominal, bias, state).gain
        assert 20 * math.log10(top / gain) == pytest.approx(reduction, abs=0.01)


def test_reduction_beyond_the_law_refused(bias, nominal):
    whole = 20 * math.log10(sizing.stage(nominal, bias, "maximum").gain
                            / sizing.steered_stage(nominal, bias, sizing.steering(bias, 1)).gain)

    assert sizing.reduced(nominal, bias, whole - 0.01)
    with pytest.raises(sizing.SizingError, match="short of"):
        sizing.reduced(nominal, bias, whole + 0.01)


def test_overload(bias, simulated):
    # I_q read at M1's drains against the tails, and R_e from a lone resistor against the stage
    assert sizing.overload(bias) == pytest.approx(simulated["r_degeneration"] * simulated["iq"], rel=0.01)


def test_window(bias, nominal, simulated):
    law = sizing.window(nominal, bias)

    # V_DS,sat as 2 / (gm/I_D) reads about 20 mV above the model's vdsat
    assert law.floor == pytest.approx(simulated["v_tail"] + simulated["vdsat_pair"], abs=0.03)
    assert law.target == pytest.approx(simulated["v_ocm"], abs=0.001)
    assert law.inside


def test_window_ceiling(bias, nominal, simulated):
    # 29 mV low at tt on ff06e54's sizes, with MQ (L = 1 um) read at the table's 0.7 um
    law = sizing.window(nominal, bias)
    assert law.ceiling == pytest.approx(nominal.vdd - simulated["vdsat_source"] - simulated["vgs_load"], abs=0.03)


def test_window_ceiling_reads_low(bias, nominal, simulated):
    # the ceiling reads low, never high, so the window errs on the safe side
    error = sizing.window(nominal, bias).ceiling - (nominal.vdd - simulated["vdsat_source"] - simulated["vgs_load"])
    assert -0.06 < error < 0


@pytest.mark.xfail(strict=True, reason="known miss, the law reads the quarter-width range 1.54 dB low at tt "
                                       "(30.02 against 31.56 dB), because the table holds L = 0.35, 0.7 and 2 um "
                                       "and V_DS up to 0.4 V only")
def test_quarter_width_range(bias, nominal, quarter):
    # the output pole lowers the maximum gain by 0.65 dB at 10 MHz
    assert sizing.gain_range_db(nominal, bias, sizing.QUARTER) == pytest.approx(
        quarter["gain_maximum"] - quarter["gain_minimum"], abs=1.5)


def test_quarter_width_range_reads_low(bias, nominal, quarter):
    # the law reads low and the quarter W lowers both
    law = sizing.gain_range_db(nominal, bias, sizing.QUARTER)
    assert -5.5 < law - (quarter["gain_maximum"] - quarter["gain_minimum"]) < 0
    assert law < sizing.gain_range_db(nominal, bias) - 1


# one point's rows as bias_deck prints them: M1 at 480 uA, MT1 and MTC1 at 263 and 217 uA
MAXIMUM_ROW = [480e-6, 0.177, -444e-6, 1e-8, 263e-6, 217e-6, 0.16]
MINIMUM_ROW = [426e-6, -6e-9, 0.32, 0.321, 0.15]


def bias_output(maximum=MAXIMUM_ROW, minimum=MINIMUM_ROW):
    resistors = [1000.0 * (index + 1) for index in range(len(sizing.resistor_kinds()))]
    return "\n".join([
        "maximum 0 " + " ".join(str(value) for value in maximum),
        "minimum 0 " + " ".join(str(value) for value in [*minimum, *resistors]),
    ])


def test_bias_rows_read_in_order(nominal):
    bias = sizing.read_rows(bias_output(), [nominal], "tt")[nominal]
    assert (bias.i_q, bias.i_direct, bias.i_tail, bias.i_cm_tail) == pytest.approx((480e-6, 444e-6, 263e-6, 217e-6))
    assert (bias.i_load, bias.i_leak, bias.v_out, bias.v_ocm) == pytest.approx((426e-6, 6e-9, 0.32, 0.321))


@pytest.mark.parametrize("scale, balanced", [(1.0095, True), (1.0105, False), (0.9905, True), (0.9895, False)])
def test_bias_with_currents_out_of_balance_at_the_sources_refused(nominal, scale, balanced):
    maximum = [MAXIMUM_ROW[0] * scale, *MAXIMUM_ROW[1:]]
    if balanced:
        assert sizing.read_rows(bias_output(maximum), [nominal], "tt")[nominal].i_q == pytest.approx(480e-6 * scale)
    else:
        with pytest.raises(sizing.SizingError, match="MT1 and MTC1 480.0 uA together"):
            sizing.read_rows(bias_output(maximum), [nominal], "tt")


@pytest.mark.parametrize("output, message", [
    (bias_output(maximum=MAXIMUM_ROW[:-1]), "wrong length"),
    (bias_output(maximum=[*MAXIMUM_ROW[:5], "2.17e-4x", MAXIMUM_ROW[6]]), "ngspice printed 'maximum 0"),
    (bias_output(maximum=[*MAXIMUM_ROW[:5], "nan", MAXIMUM_ROW[6]]), "nan or inf"),
    (bias_output().splitlines()[0], "no operating point"),
])
def test_garbled_bias_rows_refused(nominal, output, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.read_rows(output, [nominal], "tt")


# The least current at the minimum-gain end, then at the maximum-gain end. The other point is
# lower at the other end and in its greater current, so a pick by one end or by the greater fails.
@pytest.mark.parametrize("starved, other", [((300e-6, 98e-6), (99e-6, 132e-6)), ((98e-6, 300e-6), (132e-6, 99e-6))])
@pytest.mark.parametrize("order", [1, -1])
def test_least_cm_tail_in_either_order(starved, other, order):
    cold = sizing.Point("sf", -20, 1.08)
    hot = sizing.Point("ff", 85, 1.32)
    results = [(hot, SimpleNamespace(cm_tail=other)), (cold, SimpleNamespace(cm_tail=starved))]
    assert sizing.least_cm_tail(dict(results[::order])) == (cold, pytest.approx(98e-6))


@pytest.mark.parametrize("order", [1, -1])
def test_least_in_either_order(order):
    low = sizing.Point("fs", 85, 1.08)
    high = sizing.Point("tt", -20, 1.2)
    assert sizing.least(dict([(low, 25.59), (high, 25.61)][::order])) == low


def test_window_judges_the_target_at_both_edges():
    assert not sizing.Window(floor=0.2, ceiling=0.5, target=0.5001).inside
    assert sizing.Window(floor=0.2, ceiling=0.5, target=0.4999).inside
    assert not sizing.Window(floor=0.2, ceiling=0.5, target=0.1999).inside
    assert sizing.Window(floor=0.2, ceiling=0.5, target=0.2001).inside


@pytest.mark.parametrize("order", [1, -1])
def test_worst_window_in_either_order(order):
    hot = sizing.Point("fs", 85, 1.08)
    cold = sizing.Point("tt", -20, 1.2)
    windows = [(hot, sizing.Window(0.25, 0.30, 0.39)), (cold, sizing.Window(0.21, 0.46, 0.35))]
    assert sizing.worst_window(dict(windows[::order])) == hot


@pytest.mark.parametrize("order", [1, -1])
def test_points_below_the_range_limit_in_either_order(order):
    low = sizing.Point("fs", 85, 1.08)
    lower = sizing.Point("fs", 85, 1.2)
    high = sizing.Point("tt", -20, 1.2)
    ranges = [(low, 23.99), (high, 24.01), (lower, 22.5)]
    assert sizing.below(dict(ranges[::order]), 24) == [lower, low]


def test_unknown_corner_refused():
    with pytest.raises(ValueError, match="'nokit'"):
        sizing.Point("nokit", 27, 1.2)


def test_untabulated_temperature_refused():
    with pytest.raises(ValueError, match="temperature 25 C"):
        sizing.Point("tt", 25, 1.2)


def test_garbled_spice_number_refused():
    assert sizing.spice_number("20u") == pytest.approx(20e-6)
    with pytest.raises(sizing.SizingError, match="'20x'"):
        sizing.spice_number("20x")


def test_nearest_tabulated_length():
    assert sizing.table_length(0.5) == 0.35
    assert sizing.table_length(1.0) == 0.7
    assert sizing.table_length(2.0) == 2.0


def test_netlist_out_of_step_with_the_device_list_refused(tmp_path, netlist):
    stale = tmp_path / "agc_stage.spice"
    stale.write_text(quarter_width(netlist.read_text()))
    with pytest.raises(sizing.SizingError, match="MD1_0"):
        sizing.check_netlist(stale)
