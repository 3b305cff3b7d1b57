import dataclasses
import math

import numpy as np
import pytest

from conftest import ROOT, SIZING, set_value
from lofts import check, engine, loop, search, sizing

TABLES = ROOT / "build" / "tables"
LIMITS = ROOT / "signoff" / "tunable_ota.limits.toml"
SIGNOFF = ROOT / "signoff" / "tunable_ota.toml"

# second calculations: a factor of 2 or a swapped sign must fail
ENGINE_TOLERANCE = 0.15
HD3_TOLERANCE_DB = 2.0
GAIN_TOLERANCE_DB = 2.0
UNITY_TOLERANCE = 0.25
MARGIN_TOLERANCE_DEG = 5.0


@pytest.fixture(scope="module")
def rows():
    return check.read_rows(LIMITS, SIGNOFF)


@pytest.fixture(scope="module")
def context(design, rows, tmp_path_factory):
    assert (TABLES / "index.json").is_file(), "build/tables is missing; run make tables first"
    limits, found = rows
    return check.Context(design, SIZING, limits, found, TABLES, tmp_path_factory.mktemp("check"),
                         settling=1, periods=4, bounds=search.read_bounds(LIMITS, SIGNOFF)[1])


@pytest.fixture(scope="module")
def points(context):
    return check.operating_points(context)


def corner(context, name):
    return next(entry for entry in context.corners if entry.name == name)


# operating points on the schematic

def test_operating_points_at_every_corner_and_supply_agree_with_the_engine(points, context):
    assert len(points) == 3 * len(context.limits.corners) * len(context.limits.supplies)
    for figure in points:
        assert figure.status != "error", (figure.corner, figure.vdd, figure.name, figure.error)
        assert figure.value > 0, (figure.corner, figure.vdd, figure.name)
        assert abs(figure.estimate / figure.value - 1) <= ENGINE_TOLERANCE, (figure.corner, figure.vdd, figure.name)


def test_each_corner_and_supply_is_one_ngspice_run(points, context):
    runs = sorted(path.parent.name for path in (context.folder / "points").glob("*/proof.sp"))
    assert runs == sorted(f"{entry.name}_{vdd:g}" for entry, vdd in context.items)


def test_operating_points_meet_their_rows(points):
    assert [figure for figure in points if figure.status == "miss"] == []


# short transient and loop cases

def test_short_transient_at_mid_range_gm_agrees_with_the_engine(context, tmp_path):
    tt = corner(context, "tt")
    target = context.limits.gm_mid_us * 1e-6
    swept = context.sweep(tt, 3.3)
    k, slope = check.ratio_at(swept.k, swept.gm, target)
    found = check.distortion_run(context.design, tt, 3.3, k, slope, target, tmp_path, settling=1, periods=4)
    assert abs(found.gm_step / target - 1) <= check.GM_TOLERANCE
    assert abs(found.gm_fundamental / found.gm_step - 1) <= check.FUNDAMENTAL_TOLERANCE
    assert found.hd3_dbc == pytest.approx(context.estimate(tt, 3.3, "hd3_dbc"), abs=HD3_TOLERANCE_DB)
    assert found.k == pytest.approx(context.estimate(tt, 3.3, "k_mid"), rel=ENGINE_TOLERANCE)


@pytest.mark.xfail(strict=True, reason="listed miss: on the searched sizing the two-pole estimate gives 75.8 deg of phase "
                   "margin at tt, 3.3 V, K_FS, 1 pF against 83.0 deg in ngspice, so it puts the vgload pole about 1.5 "
                   "times low; the cause is not found")
def test_short_loop_case_agrees_with_the_hand_estimate(context, tmp_path):
    tt = corner(context, "tt")
    k = context.design.control["k_fs"]
    [(gain, unity, margin)] = check.loop_run(context.design, tt, 3.3, [(k, 1e-12)], tmp_path)
    estimate = check.loop_estimate(context.engine_points(tt, 3.3, k), 1e-12)
    assert gain == pytest.approx(estimate[0], abs=GAIN_TOLERANCE_DB)
    assert unity == pytest.approx(estimate[1], rel=UNITY_TOLERANCE)
    assert margin == pytest.approx(estimate[2], abs=MARGIN_TOLERANCE_DEG)


def test_short_offset_case_at_the_worst_corners(context, tmp_path):
    short = dataclasses.replace(context, folder=tmp_path, offset_samples=4, offset_limit_mv=2.3712)
    figures = check.input_offset(short)
    assert figures and all(figure.status in ("pass", "miss") for figure in figures), figures
    assert {figure.vdd for figure in figures} == set(context.rows["offset"].supplies)
    for figure in figures:
        assert figure.row.bound == 2.3712
        # four samples only: the sigma is held within a factor of 3 of the engine
        assert figure.estimate / 3 < figure.value < 3 * figure.estimate


def test_short_gm_spread_case_at_the_corner_of_least_gm_max_margin(context, tmp_path):
    short = dataclasses.replace(context, folder=tmp_path, spread_samples=4)
    figures = {figure.name: figure for figure in check.gm_spread_at_k_fs(short)}
    assert set(figures) == {"gm_sigma", "gm_mean", "gm_below"}
    assert all(figure.status != "error" for figure in figures.values()), figures
    margins = {}
    for entry in context.corners:
        found = search.margins([context.engine(entry)], context.limits, context.bounds,
                               context.design.operating["vcm"])
        margins[entry.name] = found[("gm_max", entry.name, 3.0)]
    assert figures["gm_sigma"].corner == min(margins, key=margins.get)
    assert figures["gm_mean"].value == pytest.approx(figures["gm_mean"].estimate, rel=0.05)
    # four samples only: the sigma is held within a factor of 3 of the engine
    sigma = figures["gm_sigma"]
    assert sigma.estimate / 3 < sigma.value < 3 * sigma.estimate
    assert figures["gm_below"].row.bound == 1 and figures["gm_below"].value in (0, 1, 2, 3, 4)


@pytest.mark.parametrize("margins, expected", [
    ({"tt": 0.05, "ss_hot": -0.01}, "ss_hot"),
    ({"ss_hot": -0.01, "tt": 0.05}, "ss_hot"),
    ({"tt": 0.05, "ff_hot": math.nan, "ss_hot": -0.01}, "ff_hot"),
])
def test_least_margin_in_both_orders_and_unknown_first(margins, expected):
    assert check.least_margin(margins) == expected


def test_least_margin_of_nothing_fails():
    with pytest.raises(check.CheckError):
        check.least_margin({})


def test_samples_allowed_below_gm_max_follow_the_guard(context):
    # 200 samples at half the 3.31 % budget give 3.31 samples, rounded up
    assert check.below_bound(200, context.bounds) == 4
    assert check.below_bound(4, context.bounds) == 1
    share = search.failure_budget(0.9, 40) / 2
    assert check.below_bound(round(3.0 / share) - 1, context.bounds) == 3
    assert check.below_bound(round(3.0 / share) + 1, context.bounds) == 4


def test_cm_bench_gives_its_error(context, tmp_path):
    value = check.cm_run(SIZING, TABLES, corner(context, "tt"), 3.0, tmp_path)
    assert 0 < value < context.rows["cm_error"].bound
    assert (tmp_path / "cm.raw").is_file()


# decks

def test_transient_deck(design, context):
    ss_cold = corner(context, "ss_cold")
    lines = check.transient_deck(design, ss_cold, 3.0, 1.25, settling=2, periods=16).splitlines()
    assert lines[0].startswith("* tunable_ota distortion at 200 mVpp")
    assert "vdiff diff 0 dc 0 sin(0 0.1 1e+06)" in lines
    assert "vdiff diff 0 0" not in lines
    assert "vshort outp outn 0" in lines and "vloop cmfb vgload 0" in lines
    assert ".temp -40" in lines and "vsupply vdd 0 3.0" in lines and "vk k 0 1.25" in lines
    assert "dc vdiff 0 0.001 0.001" in lines
    # 128 points a period, 2 periods of settling and 16 sampled
    assert "tran 7.812500000e-09 1.800000000e-05 0 7.812500000e-09" in lines
    assert lines.index("dc vdiff 0 0.001 0.001") < lines.index("write step.raw") < lines.index("write tran.raw")


def test_loop_deck(design, context):
    tt = corner(context, "tt")
    cases = check.loop_cases(design)
    lines = check.loop_deck(design, tt, 3.3, cases).splitlines()
    assert "vloop cmfb vgload 0" not in lines
    assert "vinject vgload cmfb dc 0 ac 1" in lines and "iinject 0 vgload dc 0 ac 0" in lines
    assert "cloadp outp vss 1e-12" in lines and "cloadn outn vss 1e-12" in lines
    assert [line for line in lines if line.startswith("alter @vk[dc]")] == [
        f"alter @vk[dc] = {k:g}" for k, _ in cases]
    assert [line for line in lines if line.startswith("alter @cloadn")] == [
        f"alter @cloadn[capacitance] = {load:g}" for _, load in cases]
    assert sum(line.startswith("ac dec 20 1 1e+10") for line in lines) == 2 * len(cases)
    for index in range(len(cases)):
        first = lines.index(f"write voltage{index}.raw v(cmfb) v(vgload) i(vinject)")
        assert lines[first - 2:first] == ["alter @iinject[acmag] = 0", "ac dec 20 1 1e+10"]
        second = lines.index(f"write current{index}.raw v(cmfb) v(vgload) i(vinject)")
        assert lines[second - 3:second - 1] == ["alter @vinject[acmag] = 0", "alter @iinject[acmag] = 1"]


def test_a_changed_proof_deck_is_refused(design, context):
    with pytest.raises(check.CheckError, match="no line 'vnone 0 0'"):
        check.bench(design, corner(context, "tt"), 3.3, 1.0, "title", {"vnone 0 0": "x"}, [])


# measurements against hand figures

def test_harmonics_of_a_known_sine():
    period = 1 / check.FREQUENCY
    time = np.linspace(0, 6 * period, 6 * 500 + 1)
    phase = 2 * np.pi * check.FREQUENCY * time
    voltage = 0.1 * np.sin(phase)
    # Gm of 55 uS with a third harmonic 54 dB down, as a current through the source between the outputs
    current = 0.5 * 55e-6 * (voltage + 0.1 * 10 ** (-54 / 20) * np.sin(3 * phase))
    hd3, ratio = check.harmonics(time, current, voltage, settling=1, periods=4)
    assert hd3 == pytest.approx(-54.0, abs=0.05)
    assert 2 * ratio == pytest.approx(55e-6, rel=1e-3)
    _, inverted = check.harmonics(time, -current, voltage, settling=1, periods=4)
    assert inverted.real < 0


def test_harmonics_refuse_a_short_transient():
    time = np.linspace(0, 3e-6, 301)
    with pytest.raises(check.CheckError, match="covers"):
        check.harmonics(time, np.sin(time), np.sin(time), settling=1, periods=4)


def test_middlebrook_gives_the_loaded_loop_gain():
    # driver of gain G and output impedance z1 into a load z2
    for gain, z1, z2 in ((100.0, 1e3, 1e6), (100.0, 1e6, 1e3), (40.0 - 30.0j, 2e3 + 5e3j, 8e3 - 1e3j)):
        voltage_ratio = gain + z1 / z2
        current_ratio = (1 + gain) * z2 / z1
        assert loop.middlebrook(voltage_ratio, current_ratio) == pytest.approx(gain * z2 / (z1 + z2))


def test_margins_of_a_two_pole_loop():
    frequency = np.logspace(0, 10, 201)
    gain = 1000 / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / 5e6))
    low, unity, margin = check.margins(frequency, gain)
    # |T| = 1 in closed form: f^2 (1 + f^2 / 25e12) = 1e12 gives f = 0.980e6
    expected = math.sqrt(12.5e12 * (math.sqrt(1 + 4 / 25) - 1))
    assert low == pytest.approx(60.0, abs=0.01)
    assert unity == pytest.approx(expected, rel=0.01)
    assert margin == pytest.approx(180 - math.degrees(math.atan(expected / 1e3) + math.atan(expected / 5e6)), abs=0.5)


def test_margins_refuse_positive_feedback_and_a_loop_without_crossing():
    frequency = np.logspace(0, 10, 201)
    with pytest.raises(check.CheckError, match="not negative feedback"):
        check.margins(frequency, -1000 / (1 + 1j * frequency / 1e3))
    with pytest.raises(check.CheckError, match="does not cross unity"):
        check.margins(frequency, 0.5 / (1 + 1j * frequency / 1e3))


def test_ratio_at_target_gm():
    k = np.linspace(0.1, 5.0, 11)
    gm = 30e-6 * k
    found, slope = check.ratio_at(k, gm, 55e-6)
    assert found == pytest.approx(55 / 30) and slope == pytest.approx(30e-6)
    with pytest.raises(check.CheckError, match="does not cross 200 uS"):
        check.ratio_at(k, gm, 200e-6)


# missing and garbled ngspice output

FAKES = {
    "silent": "#!/bin/sh\nexit 0\n",
    "garbled": "#!/bin/sh\nfor file in $(sed -n 's/^write \\([^ ]*\\.raw\\).*/\\1/p' \"$2\"); do\n"
               "    printf 'Title: garbled\\nNo. Variables: 2\\n' > \"$file\"\ndone\n",
}


@pytest.mark.parametrize("fake", ["absent", "silent", "garbled"])
def test_broken_ngspice_gives_errors_never_a_pass(fake, design, rows, tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    if fake != "absent":
        (tools / "ngspice").write_text(FAKES[fake])
        (tools / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", str(tools) if fake == "absent" else f"{tools}:/usr/bin:/bin")
    limits, found = rows
    context = check.Context(design, SIZING, limits, found, TABLES, tmp_path / "check",
                            corners=limits.corners[:1], supplies=(3.0,), offset_limit_mv=2.37, offset_samples=2,
                            bounds=search.read_bounds(LIMITS, SIGNOFF)[1], spread_samples=2)
    figures, seconds = check.run(context)
    assert {figure.measurement for figure in figures} == {measurement.name for measurement in check.MEASUREMENTS}
    assert {figure.status for figure in figures} == {"error"}
    assert all(figure.error for figure in figures)
    assert check.exit_status(figures) == 2
    assert set(seconds) == {measurement.name for measurement in check.MEASUREMENTS}


def test_read_ac_refuses_missing_and_garbled_files(tmp_path):
    with pytest.raises(check.CheckError, match="cannot be read"):
        check.read_ac(tmp_path / "absent.raw")
    header = ("Title: x\nPlotname: AC Analysis\nFlags: complex\nNo. Variables: 2\nNo. Points: 2\n"
              "Variables:\n\t0\tfrequency\tfrequency\n\t1\tv(cmfb)\tvoltage\nBinary:\n").encode()
    good = np.arange(8, dtype="<f8").tobytes()
    (tmp_path / "good.raw").write_bytes(header + good)
    assert check.read_ac(tmp_path / "good.raw")["v(cmfb)"] == pytest.approx([2 + 3j, 6 + 7j])
    (tmp_path / "short.raw").write_bytes(header + good[:-8])
    with pytest.raises(check.CheckError, match="bytes of data"):
        check.read_ac(tmp_path / "short.raw")
    (tmp_path / "real.raw").write_bytes(header.replace(b"complex", b"real") + good)
    with pytest.raises(check.CheckError, match="complex plot is expected"):
        check.read_ac(tmp_path / "real.raw")


@pytest.mark.parametrize("stdout, stderr, status, message", [
    ("error_mv = 12.5\nimax_ua = 210\n", "", 0, None),
    ("error_mv = 12.5\nsweep stopped\n", "", 0, "unparsed line"),
    ("error_mv = many\n", "", 0, "not a number"),
    ("imax_ua = 210\n", "", 0, "no error_mv"),
    ("", "cm: netlist.spice is missing\n", 1, "netlist.spice is missing"),
])
def test_cm_bench_output(stdout, stderr, status, message):
    if message is None:
        assert check.read_cm(stdout, stderr, status) == 12.5
    else:
        with pytest.raises(check.CheckError, match=message):
            check.read_cm(stdout, stderr, status)


# bounds and picks

def figure(row, value, vdd=3.0):
    return check.Figure("test", row.name, "tt", vdd, "", value, "", row)


@pytest.mark.parametrize("name", ["gm_min", "gm_max", "idd_gm_max", "hd3", "cm_error", "cmfb_pm"])
def test_a_figure_just_past_its_bound_is_a_miss(rows, name):
    row = rows[1][name]
    step = 1e-6 * max(abs(row.bound), 1.0)
    past = row.bound + step if row.sense == "max" else row.bound - step
    within = row.bound - step if row.sense == "max" else row.bound + step
    vdd = row.supplies[0]
    assert figure(row, past, vdd).status == "miss"
    assert figure(row, within, vdd).status == "pass"
    assert figure(row, row.bound, vdd).status == "pass"
    assert figure(row, math.nan, vdd).status == "error"


def test_a_row_holds_only_at_its_supplies(rows):
    row = rows[1]["gm_max"]
    assert row.supplies == (3.0,)
    assert figure(row, 90.0, 3.3).status == "-"
    assert figure(row, 90.0, 3.0).status == "miss"


@pytest.mark.parametrize("name, values, expected", [
    ("idd_gm_max", (390.0, 410.0), 410.0),
    ("idd_gm_max", (410.0, 390.0), 410.0),
    ("gm_max", (98.9, 103.4), 98.9),
    ("gm_max", (103.4, 98.9), 98.9),
])
def test_worst_is_the_greatest_under_a_max_bound_and_the_least_under_a_min(rows, name, values, expected):
    row = rows[1][name]
    assert check.worst([figure(row, value) for value in values]).value == expected


@pytest.mark.parametrize("offsets, expected", [
    ({"tt": 4.11, "ss_cold": 5.38, "ff_cold": 5.67}, ["ss_cold", "ff_cold"]),
    ({"ff_cold": 5.67, "ss_cold": 5.38, "tt": 4.11}, ["ff_cold", "ss_cold"]),
    ({"tt": 5.0, "ff": 4.5}, ["tt", "ff"]),
    ({"tt": 5.0, "ff": 4.49}, ["tt"]),
    ({"tt": 4.49, "ff": 5.0}, ["ff"]),
    ({"tt": 4.0, "ff": math.nan}, ["tt", "ff"]),
])
def test_offset_corners_within_a_tenth_of_the_worst(offsets, expected):
    assert check.offset_corners(offsets) == expected


def test_exit_status():
    row = engine.Row("hd3", -50.0, "max", (3.0,))
    assert check.exit_status([figure(row, -52.0)]) == 0
    assert check.exit_status([figure(row, -52.0), figure(row, -49.0)]) == 1
    assert check.exit_status([figure(row, -49.0), figure(row, math.nan)]) == 2
    assert check.exit_status([]) == 2


# inputs

def test_rows_come_from_the_limits_and_the_signoff_configuration(rows):
    _, found = rows
    assert (found["cm_error"].bound, found["cm_error"].sense) == (50.0, "max")
    assert (found["cmfb_pm"].bound, found["cmfb_pm"].sense) == (55.0, "min")
    assert found["hd3"].supplies == (3.0, 3.3)


def test_a_missing_row_fails(tmp_path):
    configuration = tmp_path / "signoff.toml"
    configuration.write_text(SIGNOFF.read_text().replace('name = "cm_error"', 'name = "cm_offset"'))
    with pytest.raises(check.engine.EngineError, match="0 rows named 'cm_error'"):
        check.read_rows(LIMITS, configuration)
    with pytest.raises(check.engine.EngineError, match="cannot be read"):
        check.read_rows(LIMITS, tmp_path / "absent.toml")


def test_netlists_of_another_sizing_are_refused(design, sizing_text, tmp_path):
    check.matches_netlist(design, check.proof.NETLIST, check.CORE_NETLIST)
    changed = tmp_path / "sizing.toml"
    changed.write_text(set_value(sizing_text, "ota_core.M9", "w", "5.0"))
    with pytest.raises(check.CheckError, match="run make netlist"):
        check.matches_netlist(sizing.load(changed), check.proof.NETLIST, check.CORE_NETLIST)
