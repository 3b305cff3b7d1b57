import math
import re
from types import SimpleNamespace

import numpy as np
import pytest

from lofts import engine, spice
from lofts.benchdeck import compose
from lofts.devices import OperatingPoint
from lofts.topology import PLAIN, OutputStage


# the engine's gain against the gain bench on the schematic
BENCH_TOLERANCE_DB = 1.5




def corner_named(limits, name):
    return next(corner for corner in limits.corners if corner.name == name)


# output conductance from the tables

def test_output_conductance_of_each_device_is_its_table_gds(design, tables, limits):
    corner = corner_named(limits, "tt")
    points = engine.operating_points(design, tables, corner, 3.0, design.control["k_min"])
    nodes = {name: float(value[0]) for name, value in points.nodes.items()}
    devices = design.cells["ota_core"]

    # M7 and M9 between vdd and outp, M4 from outp to p1 and M5 from outp to p2, bulks at the rails
    def table_gds(name, vgs, vds, vsb):
        device = devices[name]
        return float(tables.op(device.type, corner.process, corner.temperature, vgs, vds, vsb, device.l,
                               device.total_w).gds)

    vdd, out = nodes["vdd"], nodes["vout"]
    load = table_gds("M7", vdd - nodes["vrep"], vdd - out, 0.0)
    trim = table_gds("M9", vdd - nodes["vgload"], vdd - out, 0.0)
    quad = (table_gds("M4", nodes["vcm"] - nodes["p1"], out - nodes["p1"], nodes["p1"])
            + table_gds("M5", nodes["vcm"] - nodes["p2"], out - nodes["p2"], nodes["p2"]))
    assert points.columns["gout_load_us"][0] == pytest.approx(load * 1e6, rel=1e-9)
    assert points.columns["gout_trim_us"][0] == pytest.approx(trim * 1e6, rel=1e-9)
    assert points.columns["gout_quad_us"][0] == pytest.approx(quad * 1e6, rel=1e-9)
    assert points.columns["gout_us"][0] == pytest.approx((load + trim + quad) * 1e6, rel=1e-9)
    # the load dominates, at an early voltage near 70 V (design review, case Q2)
    assert load > quad > trim
    assert 50.0 < float(points.points["M7"]["point"].id[0]) / load < 100.0


def operating_point(gm=0.0, gds=0.0, gmb=0.0):
    return OperatingPoint(*(np.array([value]) for value in (1e-5, gm, gds, gmb, 0.8, 0.2, 1e-13)))


def fake_points(**devices):
    names = ("M4", "M5", "M7", "M9", "M31", "M33")
    return {name: {"point": devices.get(name, operating_point())} for name in names}


def test_a_cascode_divides_the_conductance_behind_it_by_hand():
    points = fake_points(M4=operating_point(gds=0.6e-6), M5=operating_point(gds=0.4e-6),
                         M7=operating_point(gds=0.5e-6), M9=operating_point(gds=0.1e-6),
                         M31=operating_point(gm=100e-6, gmb=20e-6, gds=2e-6),
                         M33=operating_point(gm=200e-6, gmb=30e-6, gds=4e-6))
    circuit = SimpleNamespace(stage=OutputStage("both", nmos=True, pmos=True))
    parts, transfer = engine.output_conductance(circuit, points)
    # 1 uS behind 100 + 20 + 2 uS: 2 x 1 / 123; 0.6 uS behind 234 uS, shared 5 to 1 by the load and the trim
    assert parts["quad"][0] == pytest.approx(2e-6 * 1e-6 / 123e-6, rel=1e-9)
    assert parts["load"][0] == pytest.approx(0.5e-6 * 4e-6 / 234.6e-6, rel=1e-9)
    assert parts["trim"][0] == pytest.approx(0.1e-6 * 4e-6 / 234.6e-6, rel=1e-9)
    assert transfer[0] == pytest.approx(122.0 / 123.0, rel=1e-9)

    plain, whole = engine.output_conductance(SimpleNamespace(stage=PLAIN), points)
    assert (plain["quad"][0], plain["load"][0], plain["trim"][0], whole) == pytest.approx((1e-6, 0.5e-6, 0.1e-6, 1.0))


@pytest.mark.parametrize("gm, conductance, expected", [
    (7.5e-6, 0.075e-6, 40.0),
    (7.5e-6, 0.75e-6, 20.0),
    (-7.5e-6, 0.075e-6, math.nan),
    (7.5e-6, 0.0, math.nan),
])
def test_gain_in_db_and_a_swapped_sense_reads_no_gain(gm, conductance, expected):
    value = float(engine.gain_db(gm, conductance))
    if math.isnan(expected):
        assert math.isnan(value)
    else:
        assert value == pytest.approx(expected, abs=1e-9)


# dc_gain against its bound

def estimates_with_gain(limits, gain):
    estimates = {}
    for supply in limits.supplies:
        estimates[supply] = {"converged": True}
        for name, figure in engine.FIGURES.items():
            row = limits.rows[name]
            estimates[supply][figure] = row.bound - 1.0 if row.sense == "max" else row.bound + 1.0
        estimates[supply]["gain_db"] = gain
    return estimates


@pytest.mark.parametrize("step, missed", [(0.01, False), (-0.01, True)])
def test_a_gain_just_past_40_db_is_met_and_just_short_is_missed(limits, step, missed):
    row = limits.rows["dc_gain"]
    assert row.bound == 40.0 and row.sense == "min"
    found = engine.misses(SimpleNamespace(estimates=estimates_with_gain(limits, row.bound + step)), limits)
    assert [name for name, _, _ in found] == (["dc_gain"] * len(row.supplies) if missed else [])


def test_a_gain_that_was_not_found_is_a_miss(limits):
    found = engine.misses(SimpleNamespace(estimates=estimates_with_gain(limits, math.nan)), limits)
    assert {name for name, _, _ in found} == {"dc_gain"}


# the point at the filter's lowest lock

def test_gain_point_lies_at_7_5_us_at_every_supply(design, tables, limits):
    result = engine.analyse(design, tables, limits, "table")[0]
    for supply, estimate in result.estimates.items():
        index = list(result.estimates).index(supply)
        assert result.low.columns["gm_us"][index] == pytest.approx(engine.GAIN_GM_US, rel=engine.MID_TOLERANCE)
        assert estimate["k_gain"] == pytest.approx(float(result.low.k[index]))
        assert estimate["gain_db"] == pytest.approx(float(result.low.columns["gain_db"][index]))


def test_gain_point_below_the_lowest_gm_is_not_taken(design, tables, limits, monkeypatch):
    monkeypatch.setattr(engine, "GAIN_GM_US", 1.0)
    result = engine.analyse(design, tables, limits, "table")[0]
    assert all(math.isnan(estimate["k_gain"]) and math.isnan(estimate["gain_db"])
               for estimate in result.estimates.values())
    assert {name for name, _, _ in engine.misses(result, limits)} >= {"dc_gain"}


def test_plain_stage_solves_as_the_engine_without_a_stage(design, tables, limits):
    corner = corner_named(limits, "ss_cold")
    ratios = [design.control["k_min"], design.control["k_fs"]]
    before = engine.operating_points(design, tables, corner, 3.0, ratios)
    after = engine.operating_points(design, tables, corner, 3.0, ratios, stage=PLAIN)
    for column in ("gm_us", "idd_ua", "vout", "gain_db", "saturation_margin_mv"):
        assert np.array_equal(before.columns[column], after.columns[column]), column


# a second simulation: the gain bench on the schematic

@pytest.mark.parametrize("name", ["tt", "ff_cold"])
def test_engine_gain_against_the_gain_bench_on_the_schematic(design, tables, limits, tmp_path, name):
    corner = corner_named(limits, name)
    output = spice.run(compose("gain", {"vdd": 3.0}, process=corner.process, temperature=corner.temperature),
                       tmp_path, name="gain")
    found = dict(re.findall(r"^(a_db|gm_gain_us) = (\S+)$", output, re.M))
    bench = float(found["a_db"])
    estimate = engine.analyse_corner(design, tables, corner, limits, "table",
                                     {type: tables.mismatch(type) for type in ("nfet", "pfet")}).estimates[3.0]
    assert float(found["gm_gain_us"]) == pytest.approx(engine.GAIN_GM_US, rel=0.005)
    assert abs(estimate["gain_db"] - bench) <= BENCH_TOLERANCE_DB, (estimate["gain_db"], bench)
