import math
import re

import numpy as np
import pytest
import sympy

from conftest import ROOT
from lofts import MODELS, engine, kit, spice
from lofts.devices import Tables

TABLES = ROOT / "build" / "tables"
LIMITS = ROOT / "signoff" / "tunable_ota.limits.toml"
NETLIST = ROOT / "netlist" / "ota_core.spice"

VDD = 3.3
# near 55 uS at tt in table mode, about 66 uS by square law
K_MID = 1.7
# differential input of the equation 6 check
STEP = 0.1
# peak differential amplitude of the 200 mVpp HD3 row
AMPLITUDE = 0.1
EXACT = 1e-6


@pytest.fixture(scope="session")
def tables():
    assert (TABLES / "index.json").is_file(), "build/tables is missing; run make tables first"
    return Tables(TABLES)


@pytest.fixture(scope="session")
def mismatch(tables):
    return {type: tables.mismatch(type) for type in MODELS}


@pytest.fixture(scope="session")
def corner():
    found = [corner for corner in engine.read_limits(LIMITS).corners if corner.name == "tt"]
    assert found, "the limits name no tt corner"
    return found[0]


def solved(design, tables, corner, mismatch, mode, k):
    circuit = engine.Circuit(design, engine.model(mode, tables, corner))
    points = engine.evaluate(circuit, corner, np.array([VDD]), np.array([k]), mismatch)
    assert points.status == ["ok"], points.status
    return circuit, points


@pytest.fixture(scope="module")
def square(design, tables, corner, mismatch):
    return solved(design, tables, corner, mismatch, "square_law", K_MID)


@pytest.fixture(scope="module")
def table(design, tables, corner, mismatch):
    return solved(design, tables, corner, mismatch, "table", K_MID)


@pytest.fixture(scope="module")
def table_low(design, tables, corner, mismatch):
    return solved(design, tables, corner, mismatch, "table", design.control["k_min"])


@pytest.fixture(scope="module")
def law(tables, corner):
    return tables.square_law("nfet", corner.process, corner.temperature)


def column(points, name):
    return float(np.asarray(points.columns[name])[0])


def node(points, name):
    return float(np.asarray(points.nodes[name])[0])


def quantity(points, device, name):
    return float(getattr(points.points[device]["point"], name)[0])


def beta(law, device):
    return law.kp * device.total_w / device.l


def square_current(law, device, vgs):
    return 0.5 * beta(law, device) * (vgs - law.vth) ** 2


def tail_ratio(design):
    loop, tail = design.cells["gm_control"]["M11"], design.cells["ota_core"]["M1"]
    return (loop.total_w / loop.l) / (tail.total_w / tail.l)


def reference_by_hand(design, law):
    """Iref and the drop on MT of the started beta multiplier."""
    devices = design.cells["bias_ref"]
    diode, wide, resistor = (beta(law, devices[name]) for name in ("MA", "MB", "MT"))
    current, drop = sympy.symbols("I V_s", positive=True)
    equations = [
        sympy.Eq(drop, sympy.sqrt(2 * current / diode) - sympy.sqrt(2 * current / wide)),
        sympy.Eq(current, resistor * ((VDD - law.vth) * drop - drop ** 2 / 2)),
    ]
    (current, drop), = sympy.solve(equations, [current, drop], dict=False)
    return float(current), float(drop)


# square law, OTA core

def test_pair_source_solves_equation_6_with_a_differential_input(design, square, law):
    circuit, points = square
    devices = design.cells["ota_core"]
    vcm = design.operating["vcm"]
    gain = beta(law, devices["M3"])

    source, vin_step, threshold, tail, transconductance = sympy.symbols("V_p dV V_th I beta", real=True)
    equation = sympy.Eq((vcm + vin_step / 2 - source - threshold) ** 2
                        + (vcm - vin_step / 2 - source - threshold) ** 2, 2 * tail / transconductance)
    roots = sympy.solve(equation, source)

    inp, inn, vout = np.array([vcm + STEP / 2]), np.array([vcm - STEP / 2]), np.array([node(points, "vout")])
    sources = {}
    for name, gate, pair in (("M1", "vg1", ("M3", "M4")), ("M2", "vg2", ("M5", "M6"))):
        vg = node(points, gate)
        current = square_current(law, devices[name], vg)
        values = {vin_step: STEP, threshold: law.vth, tail: current, transconductance: gain}
        hand = min(float(root.subs(values)) for root in roots)
        found = float(circuit.source(name, np.array([vg]), pair, inp, inn, vout)[0])
        assert found == pytest.approx(hand, abs=EXACT), name
        sources[name] = found

    # equation 5 at the same input, with the architecture's sign of Iout
    vp1, vp2 = sources["M1"], sources["M2"]
    i3 = circuit.current("M3", inp - vp1, vout - vp1, vp1)[0]
    i4 = circuit.current("M4", inn - vp1, vout - vp1, vp1)[0]
    i5 = circuit.current("M5", inp - vp2, vout - vp2, vp2)[0]
    i6 = circuit.current("M6", inn - vp2, vout - vp2, vp2)[0]
    iout = (i3 + i6) - (i4 + i5)
    assert iout / STEP == pytest.approx(gain * (vp2 - vp1), rel=EXACT)
    assert iout > 0


def test_gm_at_balance_is_beta_times_the_source_difference(design, square, law):
    _, points = square
    gain = beta(law, design.cells["ota_core"]["M3"])
    hand = gain * (node(points, "p2") - node(points, "p1"))
    assert column(points, "gm_us") * 1e-6 == pytest.approx(hand, rel=EXACT)
    assert column(points, "gm_eq5_us") == pytest.approx(column(points, "gm_us"), rel=EXACT)


def test_gm_follows_the_root_tail_currents(design, square, law):
    _, points = square
    devices = design.cells["ota_core"]
    gain = beta(law, devices["M3"])
    i1 = square_current(law, devices["M1"], node(points, "vg1"))
    i2 = square_current(law, devices["M2"], node(points, "vg2"))
    assert column(points, "i1_ua") * 1e-6 == pytest.approx(i1, rel=EXACT)
    assert column(points, "i2_ua") * 1e-6 == pytest.approx(i2, rel=EXACT)

    gm = column(points, "gm_us") * 1e-6
    equation_9 = math.sqrt(gain) * (math.sqrt(i1) - math.sqrt(i2))
    equation_10 = math.sqrt(gain) * (i1 - i2) / (math.sqrt(i1) + math.sqrt(i2))
    assert gm == pytest.approx(equation_9, rel=EXACT)
    assert gm == pytest.approx(equation_10, rel=EXACT)
    assert column(points, "gm_eq9_us") == pytest.approx(gm * 1e6, rel=EXACT)


def test_tail_sum_meets_equation_11(design, square, law):
    _, points = square
    gain = beta(law, design.cells["ota_core"]["M3"])
    i1, i2 = column(points, "i1_ua") * 1e-6, column(points, "i2_ua") * 1e-6
    p1 = math.sqrt(i1) + math.sqrt(i2)
    gm = column(points, "gm_us") * 1e-6
    assert i1 + i2 == pytest.approx(0.5 * (p1 ** 2 + gm ** 2 / gain), rel=EXACT)
    assert abs(column(points, "eq11_error_pct")) < 1e-4


# square law, Gm control

def test_loop_devices_have_equal_beta(design):
    loop = [design.cells["gm_control"][name] for name in ("M11", "M12", "M13", "M14")]
    assert len({device.total_w / device.l for device in loop}) == 1


def test_loop_holds_p2_by_equations_12_and_13(square):
    _, points = square
    ia, ib = column(points, "ia_ua"), column(points, "ib_ua")
    i11, i12 = column(points, "i11_ua"), column(points, "i12_ua")
    p2 = math.sqrt(ia + ib) + math.sqrt(ia)
    assert math.sqrt(i11) + math.sqrt(i12) == pytest.approx(p2, rel=EXACT)
    assert column(points, "p2_sqrt_ua") == pytest.approx(p2, rel=EXACT)

    # I12 from P2 and Ictrl alone
    current, control, level = sympy.symbols("I12 Ictrl P2", positive=True)
    (closed,) = sympy.solve(sympy.sqrt(current + control) + sympy.sqrt(current) - level, current)
    ictrl = column(points, "ictrl_ua")
    assert i12 == pytest.approx(float(closed.subs({control: ictrl, level: p2})), rel=EXACT)
    assert i11 - i12 == pytest.approx(ictrl, rel=EXACT)


def test_tails_carry_the_loop_currents_over_m(design, square):
    _, points = square
    m = tail_ratio(design)
    # each loop device is one unit of the tails
    assert m == pytest.approx(1 / design.cells["ota_core"]["M1"].units)
    assert column(points, "i11_ua") / column(points, "i1_ua") == pytest.approx(m, rel=EXACT)
    assert column(points, "i12_ua") / column(points, "i2_ua") == pytest.approx(m, rel=EXACT)
    assert column(points, "m") == pytest.approx(m, rel=EXACT)


def test_gm_is_linear_in_the_control_current(design, square, law):
    _, points = square
    devices = design.cells["ota_core"]
    gain = beta(law, devices["M3"])
    m = tail_ratio(design)

    # equations 9, 13 and 14 reduce to equation 15
    transconductance, ratio, root11, root12 = sympy.symbols("beta m r11 r12", positive=True)
    control, level = root11 ** 2 - root12 ** 2, root11 + root12
    gm = sympy.sqrt(transconductance) * (sympy.sqrt(root11 ** 2 / ratio) - sympy.sqrt(root12 ** 2 / ratio))
    assert sympy.simplify(gm - sympy.sqrt(transconductance / ratio) * control / level) == 0

    # whole chain from the square-law reference, Ia = Ib = Iref
    iref, _ = reference_by_hand(design, law)
    p2 = math.sqrt(2 * iref) + math.sqrt(iref)
    hand = math.sqrt(gain / m) * K_MID * iref / p2
    assert column(points, "gm_us") * 1e-6 == pytest.approx(hand, rel=EXACT)
    assert column(points, "gm_eq15_us") == pytest.approx(column(points, "gm_us"), rel=EXACT)


# square law, reference

def test_square_law_reference_current_meets_the_beta_multiplier_law(design, square, law):
    circuit, points = square
    devices = design.cells["bias_ref"]
    assert devices["MB"].total_w / devices["MA"].total_w == 4

    # equal mirrors, so Ia = Ib = Iref without channel-length modulation
    def shape(name):
        device = devices[name]
        return device.type, device.w, device.l, device.nf, device.units

    assert shape("MP1") == shape("MP2") == shape("MPA") == shape("MPB")
    assert shape("MI") == shape("MA")
    hand_current, hand_drop = reference_by_hand(design, law)

    nodes = circuit.reference(np.array([VDD]))
    vna = nodes["na"]
    assert float(circuit.current("MA", vna, vna)[0]) == pytest.approx(hand_current, rel=0.005)
    assert column(points, "iref_ua") * 1e-6 == pytest.approx(hand_current, rel=0.005)
    assert float(nodes["nr"][0]) == pytest.approx(hand_drop, rel=0.005)


# square law, distortion

def test_hd3_of_the_square_law_pairs_meets_the_closed_form(design, square, law):
    circuit, points = square
    devices = design.cells["ota_core"]
    gain = beta(law, devices["M3"])
    vov1 = math.sqrt(square_current(law, devices["M1"], node(points, "vg1")) / gain)
    vov2 = math.sqrt(square_current(law, devices["M2"], node(points, "vg2")) / gain)
    ratio = AMPLITUDE ** 2 / (32 * vov1 * vov2)

    # The v^5 term of the series, through its share of the third and first harmonics, moves the
    # ratio by this fraction. Twice that bounds the truncation, well inside the 6 dB of a factor of 2.
    following = AMPLITUDE ** 2 * (5 * (vov1 ** 2 + vov1 * vov2 + vov2 ** 2) / (64 * vov1 ** 2 * vov2 ** 2)
                                  - 3 / (32 * vov1 * vov2))
    tolerance = 20 * math.log10(1 + 2 * abs(following))
    assert tolerance < 0.2

    nodes = {name: np.asarray(value) for name, value in points.nodes.items()}
    distortion, fundamental = engine.harmonic_distortion(circuit, nodes, amplitude=AMPLITUDE)
    assert float(distortion[0]) == pytest.approx(20 * math.log10(ratio), abs=tolerance)

    # the fundamental keeps the sign of Gm, compressed by about three times HD3
    assert float(fundamental[0]) == pytest.approx(column(points, "gm_us") * 1e-6, rel=0.01)


# mismatch, table mode

def test_offset_sigma_sums_the_quad_loads_and_trim(design, table, mismatch):
    circuit, points = table
    devices = design.cells["ota_core"]
    squares = 0.0
    for name in ("M3", "M5", "M7", "M9"):
        device = devices[name]
        table_of_type = mismatch[device.type]
        efficiency = quantity(points, name, "gm") / quantity(points, name, "id")
        figure = np.interp(efficiency, table_of_type.gm_id, table_of_type.current_a_mv_um)
        squares += (quantity(points, name, "gm") * figure * 1e-3 / math.sqrt(device.total_w * device.l)) ** 2
    gm = quantity(points, "M3", "gm") - quantity(points, "M5", "gm")
    hand = math.sqrt(squares) / gm

    found = float(engine.offset_sigma(points.points, circuit, mismatch)[0])
    assert found == pytest.approx(hand, rel=1e-9)
    assert 1e-4 < found < 1e-2


def reference_error_ratio(circuit, points):
    """Relative Gm change over a relative change of every copy of Iref (MI, MPA and MPB), each raised by a
    threshold step of -ID/gm so that its current grows by the same share."""
    copies = ("MI", "MPA", "MPB")
    slopes = engine.gm_slopes(circuit, points.vdd, points.k, points.nodes["vout"], names=copies)
    change = sum(float(slopes[name][0]) * -quantity(points, name, "id") / quantity(points, name, "gm")
                 for name in copies)
    return change / (column(points, "gm_us") * 1e-6)


def test_reference_current_error_moves_gm_by_half_by_square_law(square):
    # Gm goes as k Iref / P2 and P2 as sqrt(Iref)
    assert reference_error_ratio(*square) == pytest.approx(0.5, abs=1e-3)


def test_reference_current_error_moves_gm_by_about_half_in_the_tables(table):
    assert reference_error_ratio(*table) == pytest.approx(0.5, abs=0.1)


@pytest.mark.parametrize("tail, pair, sign", [("M1", "M3", -1.0), ("M2", "M5", 1.0)])
def test_tail_threshold_moves_gm_by_half_the_pair_gm(square, tail, pair, sign):
    circuit, points = square
    slope = float(engine.gm_slopes(circuit, points.vdd, points.k, points.nodes["vout"], names=(tail,))[tail][0])
    # d gm / d ln I = gm / 2, and a threshold step takes gm/ID of the tail's current
    hand = sign * 0.5 * quantity(points, pair, "gm") * quantity(points, tail, "gm") / quantity(points, tail, "id")
    assert slope == pytest.approx(hand, rel=1e-4)


def test_gm_spread_is_the_root_sum_of_its_device_terms(design, table_low, mismatch):
    circuit, points = table_low
    terms = engine.gm_terms(points.points, circuit, mismatch, points.vdd, points.k, points.nodes["vout"])
    assert set(terms) == set(engine.SPREAD_DEVICES)
    slopes = engine.gm_slopes(circuit, points.vdd, points.k, points.nodes["vout"])
    squares = 0.0
    for name in engine.SPREAD_DEVICES:
        device = dict(design.cells["bias_ref"], **design.cells["gm_control"], **design.cells["ota_core"])[name]
        table_of_type = mismatch[device.type]
        efficiency = quantity(points, name, "gm") / quantity(points, name, "id")
        figure = np.interp(efficiency, table_of_type.gm_id, table_of_type.current_a_mv_um)
        # a pair's sigma over sqrt 2 for one device against the mean
        squares += (float(slopes[name][0]) * figure * 1e-3 / math.sqrt(2 * device.total_w * device.l)) ** 2
    assert column(points, "sigma_gm_us") * 1e-6 == pytest.approx(math.sqrt(squares), rel=1e-9)
    assert 1e-8 < math.sqrt(squares) < 1e-5


def test_spread_sums_unequal_terms_in_both_orders():
    first = {"MA": np.array([3.0]), "M11": np.array([4.0])}
    second = dict(reversed(list(first.items())))
    assert float(engine.spread(first)[0]) == pytest.approx(5.0)
    assert float(engine.spread(second)[0]) == pytest.approx(5.0)


def test_gm_spread_without_a_device_type_in_the_mismatch_tables_fails(table_low, mismatch):
    circuit, points = table_low
    with pytest.raises(engine.EngineError, match="no pfet"):
        engine.gm_terms(points.points, circuit, {"nfet": mismatch["nfet"]}, points.vdd, points.k,
                        points.nodes["vout"])


def test_cmfb_ratio_agrees_with_the_small_signal_loop(table):
    _, points = table

    def get(name, value):
        return quantity(points, name, value)

    # sx, sy and the M28 current for 1 V of output common mode. The tails and the drains of M23 and
    # M24 are taken as ideal, as in the engine.
    sense = get("M21", "gm") + get("M22", "gm")
    sense_body = get("M21", "gmb") + get("M22", "gmb")
    reference = get("M23", "gm") + get("M24", "gm") + get("M23", "gmb") + get("M24", "gmb")
    conductance = get("M28", "gds")
    matrix = np.array([[sense + sense_body, 0.0, 1.0],
                       [0.0, -reference, 1.0],
                       [-conductance, conductance, 1.0]])
    right = np.array([sense, 0.0, 0.0])
    vsx, vsy, through = np.linalg.solve(matrix, right)
    assert through == pytest.approx(conductance * (vsx - vsy))

    unity = get("M9", "gm") * through / get("M27", "gm") / (engine.LOAD_CAPACITANCE + get("M21", "cgg"))
    pole = get("M27", "gm") / (get("M9", "cgg") + get("M10", "cgg") + get("M27", "cgg"))
    assert column(points, "cmfb_ratio") == pytest.approx(unity / pole, rel=1e-9)


# table mode, circuit laws

def test_loop_closes_as_kvl_in_table_mode(table):
    _, points = table
    vgs = {name: float(points.points[name]["vgs"][0]) for name in ("M11", "M12", "M13", "M14")}
    assert vgs["M11"] + vgs["M12"] == pytest.approx(vgs["M13"] + vgs["M14"], abs=1e-9)
    assert vgs["M11"] == pytest.approx(node(points, "vg1"), abs=1e-12)
    assert vgs["M13"] + vgs["M14"] == pytest.approx(node(points, "ia"), abs=1e-12)


def test_every_node_meets_the_current_law(table):
    _, points = table
    residuals = engine.node_residuals(points.points, points.nodes, {"vg1": points.ictrl})
    assert {"vg1", "vg2", "d", "ia", "ib", "p1", "p2", "out", "vrep", "vgload", "na", "nb", "nr"} <= set(residuals)
    for name, value in residuals.items():
        assert float(value[0]) < engine.RESIDUAL, name


def test_supply_current_is_the_sum_of_the_branches_from_vdd(table):
    _, points = table
    from_vdd = ("M7", "M8", "M9", "M10", "MR7", "M27", "M30", "M16", "M17", "MP1", "MP2", "MS2", "MPA", "MPB",
                "M21", "M22", "MI")
    hand = sum(quantity(points, name, "id") for name in from_vdd) + float(points.ictrl[0])
    assert column(points, "idd_ua") * 1e-6 == pytest.approx(hand, rel=1e-9)


# second simulation in ngspice

def instances(text, device):
    return re.findall(rf"^(X{device}_\d+)\s", text, re.M | re.I)


@pytest.fixture(scope="module")
def simulated(design, table, corner, tmp_path_factory):
    _, points = table
    text = NETLIST.read_text()
    tails = {name: instances(text, name) for name in ("M1", "M2")}
    for name, found in tails.items():
        assert len(found) == design.cells["ota_core"][name].units, name

    def device(instance):
        return f"@m.x1.{instance.lower()}.m{MODELS['nfet']}[id]"

    vcm = design.operating["vcm"]
    lines = [
        "* ota_core at the engine's tail gate voltages",
        kit.section(corner.process),
        f".include {NETLIST}",
        f".temp {corner.temperature}",
        f"vdd vdd 0 {VDD}",
        f"vcm vcm 0 {vcm}",
        f"vg1 vg1 0 {node(points, 'vg1'):.9g}",
        f"vg2 vg2 0 {node(points, 'vg2'):.9g}",
        # inp and inn move apart by vdiff about vcm
        "vdiff diff 0 0",
        "einp inp vcm diff 0 0.5",
        "einn inn vcm diff 0 -0.5",
        "x1 vdd 0 inp inn outp outn vcm vg1 vg2 cmfb vgload ota_core",
        "vshort outp outn 0",
        "vloop cmfb vgload 0",
        ".control",
        "set filetype=binary",
        "save v(outp) v(outn) v(x1.p1) v(x1.p2) i(vshort) "
        + " ".join(device(instance) for found in tails.values() for instance in found),
        "dc vdiff -1m 1m 1m",
        "write dc.raw",
        ".endc",
        ".end",
    ]
    folder = tmp_path_factory.mktemp("ota_core_op")
    spice.run("\n".join(lines) + "\n", folder, name="ota_core")
    vectors = spice.read_raw(folder / "dc.raw")
    step = vectors["v(v-sweep)"]
    assert step.tolist() == pytest.approx([-1e-3, 0.0, 1e-3], abs=1e-12)

    # central difference over the 2 mV step, Iout = 2 I(vshort)
    shorted = vectors["i(vshort)"]
    return {
        "i1": sum(vectors[device(instance)][1] for instance in tails["M1"]),
        "i2": sum(vectors[device(instance)][1] for instance in tails["M2"]),
        "vp1": vectors["v(x1.p1)"][1],
        "vp2": vectors["v(x1.p2)"][1],
        "vout": 0.5 * (vectors["v(outp)"][1] + vectors["v(outn)"][1]),
        "gm": 2 * (shorted[2] - shorted[0]) / (step[2] - step[0]),
    }


def test_tail_currents_match_ngspice(table, simulated):
    _, points = table
    assert column(points, "i1_ua") * 1e-6 == pytest.approx(simulated["i1"], rel=0.03)
    assert column(points, "i2_ua") * 1e-6 == pytest.approx(simulated["i2"], rel=0.03)


def test_pair_sources_and_output_match_ngspice(table, simulated):
    _, points = table
    assert node(points, "p1") == pytest.approx(simulated["vp1"], abs=0.01)
    assert node(points, "p2") == pytest.approx(simulated["vp2"], abs=0.01)
    assert node(points, "vout") == pytest.approx(simulated["vout"], abs=0.01)


def test_gm_matches_ngspice(table, simulated):
    _, points = table
    assert simulated["gm"] > 0
    assert column(points, "gm_us") * 1e-6 == pytest.approx(simulated["gm"], rel=0.03)


def test_overdrive_sum_is_p1_over_root_beta_by_square_law(design, square, law):
    _, points = square
    gain = beta(law, design.cells["ota_core"]["M3"])
    p1 = column(points, "p1_sqrt_ua") * 1e-3
    assert column(points, "s_v") == pytest.approx(p1 / math.sqrt(gain), rel=1e-6)
