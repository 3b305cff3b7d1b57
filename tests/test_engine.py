import csv
import dataclasses
import math
import re
import subprocess
import sys
from types import SimpleNamespace

import numpy as np
import pytest

from conftest import CASES, LIMITS, ROOT, SIZING, drop_table, set_value
from lofts import analyse, engine, sizing
from lofts.devices import OperatingPoint
from lofts.engine import EngineError
from lofts.sizing import SizingError

@pytest.fixture(scope="session")
def mismatch(tables):
    return {type: tables.mismatch(type) for type in ("nfet", "pfet")}


@pytest.fixture
def limits_text():
    return LIMITS.read_text()


# limits file edits

def entries(text):
    return re.split(r"(?m)^(?=\[\[)", text)


def edit_spec(text, name, change):
    parts = entries(text)
    found = [index for index, part in enumerate(parts)
             if part.startswith("[[spec]]") and re.search(rf'(?m)^name = "{name}"$', part)]
    assert len(found) == 1, f"row {name} is not in the limits file"
    parts[found[0]] = change(parts[found[0]])
    return "".join(parts)


def only_corner(text, process, temperature):
    parts = [part for part in entries(text) if not part.startswith("[[corner]]")]
    corner = f'[[corner]]\nname = "odd"\nprocess = "{process}"\nvdd = 3.3\ntemp = {temperature}\n\n'
    return parts[0] + corner + "".join(parts[1:])


def write_limits(tmp_path, text):
    path = tmp_path / "tunable_ota.limits.toml"
    path.write_text(text)
    return path


# flags at their bounds

STEP = 1e-4


@pytest.mark.parametrize("shift, flagged", [(-STEP, False), (STEP, True)])
def test_eq7_flag_rises_once_the_source_leaves_no_room_for_the_input(design, shift, flagged):
    vcm, threshold = design.operating["vcm"], 0.8
    source = vcm - threshold - engine.AMPLITUDE_PP + shift
    margin = engine.eq7_margin(vcm, source, threshold)
    assert margin == pytest.approx(-shift, abs=1e-12)
    assert (margin < 0) == flagged


@pytest.mark.parametrize("shift, flagged", [(STEP, False), (-STEP, True)])
def test_saturation_flag_rises_below_the_margin_after_the_vth_shift(shift, flagged):
    vdsat, sigma = 0.25, 2e-3
    vds = vdsat + engine.SIGMAS * sigma + engine.SATURATION_MARGIN + shift
    margin = engine.saturation_margin(vds, vdsat, sigma)
    assert margin == pytest.approx(shift, abs=1e-12)
    assert (margin < 0) == flagged


@pytest.mark.parametrize("scale, flagged", [(1.001, False), (0.999, True)])
def test_loop_open_rises_when_i12_falls_below_its_share_of_i11(scale, flagged):
    i11 = 20e-6
    assert bool(engine.loop_open(i11, engine.LOOP_OPEN * i11 * scale)) == flagged


@pytest.mark.parametrize("side, shift, flagged", [
    ("low", 1e-9, False),
    ("low", -1e-9, True),
    ("high", -1e-9, False),
    ("high", 1e-9, True),
])
def test_sign_flag_rises_outside_zero_to_the_gm_min_bound(limits, side, shift, flagged):
    bound = limits.rows["gm_min"].bound
    sigma = 0.5e-6
    if side == "low":
        gm = engine.SIGMAS * sigma + shift
    else:
        gm = bound * 1e-6 - engine.SIGMAS * sigma + shift
    assert bool(engine.sign_flag(gm, sigma, bound)) == flagged


def cmfb_points(gm9):
    values = {
        "M21": {"gm": 12e-6, "gmb": 3e-6, "cgg": 150e-15},
        "M22": {"gm": 12e-6, "gmb": 3e-6, "cgg": 150e-15},
        "M23": {"gm": 10e-6, "gmb": 2e-6, "cgg": 150e-15},
        "M24": {"gm": 10e-6, "gmb": 2e-6, "cgg": 150e-15},
        "M28": {"gds": 25e-6},
        "M9": {"gm": gm9, "cgg": 40e-15},
        "M10": {"gm": gm9, "cgg": 40e-15},
        "M27": {"gm": 30e-6, "cgg": 120e-15},
    }
    points = {}
    for name, given in values.items():
        fields = {"id": 5e-6, "gm": 0.0, "gds": 0.0, "gmb": 0.0, "vth": 0.8, "vdsat": 0.2, "cgg": 0.0, **given}
        points[name] = {"point": OperatingPoint(**{key: np.array(value) for key, value in fields.items()})}
    return points


def cmfb_by_hand(gm9):
    # degenerated sense pair, diode M27, trim M9 into one output
    sense, sense_body = 24e-6, 30e-6
    pair = (sense / sense_body) / (1 / sense_body + 1 / 24e-6 + 1 / 25e-6)
    unity = pair * gm9 / 30e-6 / (engine.LOAD_CAPACITANCE + 150e-15)
    pole = 30e-6 / (40e-15 + 40e-15 + 120e-15)
    return unity / pole


@pytest.mark.parametrize("scale, flagged", [(0.99, False), (1.01, True)])
def test_cmfb_flag_rises_above_its_share_of_the_vgload_pole(scale, flagged):
    gm9 = engine.CMFB_POLE_RATIO * scale / cmfb_by_hand(1.0)
    ratio = engine.cmfb_ratio(cmfb_points(gm9))
    assert float(ratio) == pytest.approx(cmfb_by_hand(gm9), rel=1e-12)
    assert float(ratio) == pytest.approx(engine.CMFB_POLE_RATIO * scale, rel=1e-9)
    assert bool(ratio > engine.CMFB_POLE_RATIO) == flagged


# worst, least and greatest

@pytest.mark.parametrize("values, sense, index", [
    ([1.0, 3.0, 2.0], "max", 1),
    ([3.0, 1.0, 2.0], "max", 0),
    ([2.0, 1.0, 3.0], "min", 1),
    ([1.0, 2.0, 3.0], "min", 0),
    ([math.nan, 2.0, 1.0], "max", 1),
    ([math.nan, 2.0, 1.0], "min", 2),
    ([4.0, math.nan, 5.0], "min", 0),
])
def test_worst_picks_the_greatest_or_least_finite_value(values, sense, index):
    assert engine.worst(values, sense) == index


@pytest.mark.parametrize("sense", ["max", "min"])
def test_worst_of_no_finite_value_is_none(sense):
    assert engine.worst([math.nan, math.nan], sense) is None


K_AXIS = np.linspace(0.0, 1.0, 5)


def test_crossing_interpolates_between_its_neighbours():
    gm = np.array([0.0, 10.0, 20.0, 30.0, 40.0])
    assert engine.crossing(K_AXIS, gm, 25.0) == pytest.approx(0.625)


def test_crossing_takes_the_first_of_two():
    gm = np.array([0.0, 30.0, 10.0, 30.0, 40.0])
    assert engine.crossing(K_AXIS, gm, 20.0) == pytest.approx(0.25 * 2.0 / 3.0)
    dipping = np.array([0.0, 10.0, 30.0, 10.0, 40.0])
    assert engine.crossing(K_AXIS, dipping, 20.0) == pytest.approx(0.375)


def test_crossing_never_reached_is_nan():
    assert math.isnan(engine.crossing(K_AXIS, np.array([0.0, 10.0, 20.0, 30.0, 40.0]), 45.0))


def test_crossing_past_a_missing_point_is_nan():
    assert math.isnan(engine.crossing(K_AXIS, np.array([0.0, math.nan, 20.0, 30.0, 40.0]), 15.0))


def test_crossing_above_the_target_from_the_first_point_is_nan():
    assert math.isnan(engine.crossing(K_AXIS, np.array([50.0, 60.0, 70.0, 80.0, 90.0]), 45.0))


def test_crossing_reached_exactly_at_the_first_point_is_that_point():
    assert engine.crossing(K_AXIS, np.array([45.0, 60.0, 70.0, 80.0, 90.0]), 45.0) == 0.0


def test_saturation_names_the_device_with_the_least_margin(design, tables, limits, monkeypatch):
    corner, vdd = limits.corners[0], min(limits.supplies)
    k = [design.control["k_min"], design.control["k_fs"]]
    plain = engine.operating_points(design, tables, corner, vdd, k)
    names = [name for name in plain.points if name not in engine.TRIODE + engine.OFF]
    assert {"M12", "M17", "M1"} <= set(names)

    # planted margins in volts, one pair per device and point
    planned = {"M12": (-0.02, -0.01), "M17": (-0.01, -0.02), "M1": (math.nan, -0.005)}
    order = iter(names)
    monkeypatch.setattr(engine, "saturation_margin", lambda vds, vdsat, sigma: np.array(
        planned.get(next(order), (1.0, 1.0))))
    points = engine.operating_points(design, tables, corner, vdd, k)

    assert points.status == ["ok", "ok"]
    assert points.columns["saturation_device"].tolist() == ["M12", "M17"]
    assert points.columns["saturation_margin_mv"] == pytest.approx([-20.0, -20.0])
    assert points.columns["saturation"].tolist() == [True, True]
    failing = [set(entry.split()) for entry in points.columns["saturation_failing"]]
    assert failing == [{"M12", "M17"}, {"M12", "M17", "M1"}]


def test_estimates_take_the_gm_extremes_and_idd_at_the_highest_gm(design, tables, limits, mismatch, monkeypatch):
    count = engine.K_POINTS
    rising = np.linspace(5.0, 50.0, count)
    rising[count // 2] = math.nan
    planned = [
        {"gm": rising, "idd": np.linspace(300.0, 200.0, count), "low": 5.0, "high": 50.0, "idd_high": 200.0},
        {"gm": np.linspace(48.0, 6.0, count), "idd": np.linspace(150.0, 250.0, count), "low": 6.0, "high": 48.0,
         "idd_high": 150.0},
    ]
    supplies = limits.supplies
    assert len(supplies) == len(planned)

    real = engine.evaluate
    calls = []

    def planted(circuit, corner, vdd, k, mismatch, spread=True):
        points = real(circuit, corner, vdd, k, mismatch, spread)
        calls.append(len(k))
        if len(calls) == 1:
            for supply, plan in zip(supplies, planned):
                chosen = points.vdd == supply
                points.columns["gm_us"][chosen] = plan["gm"]
                points.columns["idd_ua"][chosen] = plan["idd"]
        return points

    monkeypatch.setattr(engine, "evaluate", planted)
    result = engine.analyse_corner(design, tables, limits.corners[0], limits, "table", mismatch)
    assert calls[0] == count * len(supplies)
    for supply, plan in zip(supplies, planned):
        estimate = result.estimates[supply]
        assert estimate["gm_low_us"] == plan["low"]
        assert estimate["gm_high_us"] == plan["high"]
        assert estimate["idd_gm_high_ua"] == plan["idd_high"]


def passing_estimates(limits):
    estimates = {supply: {"converged": True} for supply in limits.supplies}
    for name, figure in engine.FIGURES.items():
        row = limits.rows[name]
        for supply in row.supplies:
            estimates[supply][figure] = row.bound - 1.0 if row.sense == "max" else row.bound + 1.0
    return estimates


def test_misses_are_empty_when_every_row_is_met(limits):
    assert engine.misses(SimpleNamespace(estimates=passing_estimates(limits)), limits) == []


@pytest.mark.parametrize("missed, met", [("gm_min", "gm_max"), ("gm_max", "gm_min")])
def test_misses_list_the_missed_row_and_not_the_met_one(limits, missed, met):
    estimates = passing_estimates(limits)
    row = limits.rows[missed]
    supply = row.supplies[0]
    value = row.bound + 1.0 if row.sense == "max" else row.bound - 1.0
    estimates[supply][engine.FIGURES[missed]] = value
    other = limits.rows[met]
    estimates[other.supplies[0]][engine.FIGURES[met]] = other.bound
    assert engine.misses(SimpleNamespace(estimates=estimates), limits) == [(missed, supply, value)]


def test_misses_count_every_row_at_a_supply_that_did_not_converge(limits):
    estimates = passing_estimates(limits)
    supply = limits.rows["hd3"].supplies[-1]
    estimates[supply]["converged"] = False
    missed = engine.misses(SimpleNamespace(estimates=estimates), limits)
    expected = [name for name, row in limits.rows.items() if supply in row.supplies]
    assert [name for name, at, _ in missed] == expected
    assert all(at == supply for _, at, _ in missed)


def test_misses_count_a_missing_estimate_and_skip_other_supplies(limits):
    estimates = passing_estimates(limits)
    row = limits.rows["gm_min"]
    unscored = [supply for supply in limits.supplies if supply not in row.supplies]
    assert unscored, "gm_min is scored at every supply"
    estimates[unscored[0]]["gm_low_us"] = row.bound + 100.0
    del estimates[row.supplies[0]]["gm_low_us"]
    found = engine.misses(SimpleNamespace(estimates=estimates), limits)
    assert [(name, supply) for name, supply, _ in found] == [("gm_min", row.supplies[0])]
    assert math.isnan(found[0][2])


# sizing file

def test_garbled_sizing_is_refused():
    path = CASES / "garbled_sizing.toml"
    with pytest.raises(SizingError, match=rf"{path.name}: not valid TOML"):
        sizing.load(path)


def test_truncated_sizing_is_refused(tmp_path, sizing_text):
    path = tmp_path / "truncated.toml"
    path.write_text(sizing_text[: sizing_text.index("[control]") + len("[control]") - 1])
    with pytest.raises(SizingError, match=r"truncated\.toml: not valid TOML"):
        sizing.load(path)


def test_sizing_without_control_is_refused(sizing_text):
    with pytest.raises(SizingError, match=r"\[control\] is missing"):
        sizing.parse(drop_table(sizing_text, "control"))


@pytest.mark.parametrize("above", [0.0, 0.5])
def test_control_range_that_does_not_rise_is_refused(design, sizing_text, above):
    k_min = design.control["k_fs"] + above
    with pytest.raises(SizingError, match=r"control\.k_min = .* must lie below control\.k_fs"):
        sizing.parse(set_value(sizing_text, "control", "k_min", repr(k_min)))


# limits file

def test_missing_limits_file_is_named(tmp_path):
    with pytest.raises(EngineError, match=r"absent\.toml: cannot be read"):
        engine.read_limits(tmp_path / "absent.toml")


def test_limits_that_are_not_toml_are_refused(tmp_path, limits_text):
    path = write_limits(tmp_path, limits_text.replace('[[corner]]', '[[corner]', 1))
    with pytest.raises(EngineError, match=r"tunable_ota\.limits\.toml: not valid TOML"):
        engine.read_limits(path)


def test_limits_without_corners_are_refused(tmp_path, limits_text):
    text = "".join(part for part in entries(limits_text) if not part.startswith("[[corner]]"))
    with pytest.raises(EngineError, match=r"no \[\[corner\]\] is given"):
        engine.read_limits(write_limits(tmp_path, text))


@pytest.mark.parametrize("name", engine.ROWS)
def test_limits_without_a_scored_row_are_refused(tmp_path, limits_text, name):
    text = edit_spec(limits_text, name, lambda part: "")
    with pytest.raises(EngineError, match=rf"needs the row '{name}', which is missing"):
        engine.read_limits(write_limits(tmp_path, text))


@pytest.mark.parametrize("name, sense", engine.ROWS.items())
def test_row_without_its_bound_is_named(tmp_path, limits_text, name, sense):
    text = edit_spec(limits_text, name, lambda part: re.sub(rf"(?m)^{sense} = .*\n", "", part))
    with pytest.raises(EngineError, match=rf"row '{name}' has no {sense} bound"):
        engine.read_limits(write_limits(tmp_path, text))


@pytest.mark.parametrize("name", engine.ROWS)
@pytest.mark.parametrize("at", ['at = {cload = "1p"}\n', "", "at = {vdd = []}\n", 'at = {vdd = "3.0"}\n'])
def test_row_without_a_supply_is_named(tmp_path, limits_text, name, at):
    text = edit_spec(limits_text, name, lambda part: re.sub(r"(?m)^at = .*\n", at, part))
    with pytest.raises(EngineError, match=rf"row '{name}' gives no supply in at\.vdd"):
        engine.read_limits(write_limits(tmp_path, text))


def test_row_whose_at_is_not_a_table_is_named(tmp_path, limits_text):
    text = edit_spec(limits_text, "gm_min", lambda part: re.sub(r"(?m)^at = .*\n", "at = 3.0\n", part))
    with pytest.raises(EngineError, match=r"row 'gm_min'"):
        engine.read_limits(write_limits(tmp_path, text))


# corners, control ratios, modes

@pytest.mark.parametrize("mode", engine.MODES)
@pytest.mark.parametrize("process, temperature, reason", [
    ("tt", 85, "temperature 85 C is not one of the swept temperatures"),
    ("nokit", 27, "corner 'nokit' is not one of the swept corners"),
])
def test_corner_missing_from_the_tables_is_named(design, tables, tmp_path, limits_text, mode, process, temperature,
                                                 reason):
    limits = engine.read_limits(write_limits(tmp_path, only_corner(limits_text, process, temperature)))
    with pytest.raises(EngineError, match=rf"corner odd \({process}, {temperature} C\) is missing from the "
                                          rf"tables: {reason}"):
        engine.analyse(design, tables, limits, mode)


def test_control_ratios_inside_the_range_are_kept(design):
    k = [design.control["k_min"], design.control["k_fs"]]
    assert engine.control_ratios(design, k).tolist() == k


@pytest.mark.parametrize("end, shift", [("k_min", -1e-6), ("k_fs", 1e-6)])
def test_control_ratio_outside_the_range_is_refused(design, end, shift):
    k = design.control[end] + shift
    with pytest.raises(EngineError, match=r"k = .* is outside the control range"):
        engine.control_ratios(design, [design.control["k_min"], k])


def test_control_ratio_beyond_the_range_is_kept_for_a_study(design):
    k = [0.0, 0.5 * design.control["k_min"], 1.05 * design.control["k_fs"]]
    assert engine.control_ratios(design, k, beyond=True).tolist() == k


def test_negative_control_ratio_is_refused_even_beyond(design):
    with pytest.raises(EngineError, match=r"k = -0\.001 is negative"):
        engine.control_ratios(design, [design.control["k_min"], -1e-3], beyond=True)


@pytest.mark.parametrize("beyond", [False, True])
def test_control_ratio_that_is_not_a_number_is_refused(design, beyond):
    with pytest.raises(EngineError, match=r"control ratio k is not a number"):
        engine.control_ratios(design, [design.control["k_min"], math.nan], beyond=beyond)


def test_operating_points_refuse_a_ratio_past_full_scale(design, tables, limits):
    with pytest.raises(EngineError, match=r"outside the control range"):
        engine.operating_points(design, tables, limits.corners[0], 3.3, 1.05 * design.control["k_fs"])


def test_unknown_mode_is_named(design, tables, limits):
    with pytest.raises(EngineError, match=r"mode 'exact' is not one of table, square_law"):
        engine.model("exact", tables, limits.corners[0])
    with pytest.raises(EngineError, match=r"mode 'exact'"):
        engine.operating_points(design, tables, limits.corners[0], 3.3, design.control["k_min"], mode="exact")


# command failures

def command(*arguments):
    return subprocess.run([sys.executable, "-m", "lofts", "analyse", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=600)


def assert_refused(run, output, named):
    assert run.returncode != 0
    lines = run.stderr.strip().splitlines()
    assert len(lines) == 1, run.stderr
    assert lines[0].startswith("lofts: ") and named in lines[0]
    assert not output.exists()


def test_analyse_of_a_missing_sizing_fails_on_one_line(tmp_path):
    output = tmp_path / "engine"
    assert_refused(command(tmp_path / "absent.toml", "--output", output), output, "absent.toml")


def test_analyse_with_garbled_limits_fails_on_one_line(tmp_path, limits_text):
    output = tmp_path / "engine"
    path = write_limits(tmp_path, limits_text.replace("[[spec]]", "[[spec]", 1))
    run = command(SIZING, "--limits", path, "--output", output)
    assert_refused(run, output, "tunable_ota.limits.toml: not valid TOML")


def test_analyse_without_tables_fails_on_one_line(tmp_path):
    output = tmp_path / "engine"
    run = command(SIZING, "--tables", tmp_path / "absent", "--output", output)
    assert_refused(run, output, "no device tables in")


# non-convergence

@pytest.mark.filterwarnings("ignore:Mean of empty slice:RuntimeWarning")
def test_unconverged_points_carry_no_numbers(design, tables, limits, mismatch, monkeypatch):
    # every solve reads ITERATIONS at run time, so one step leaves the points unsettled
    monkeypatch.setattr(engine, "ITERATIONS", 1)
    result = engine.analyse_corner(design, tables, limits.corners[0], limits, "table", mismatch)
    points = result.sweep

    assert all(status != "ok" for status in points.status)
    for name, column in points.columns.items():
        if column.dtype.kind == "f":
            assert np.isnan(column).all(), name
        elif column.dtype == bool:
            assert not column.any(), name
    for estimate in result.estimates.values():
        assert not estimate["converged"]
        assert math.isnan(estimate["gm_low_us"]) and math.isnan(estimate["gm_high_us"])

    table = analyse.point_table(points)[1:]
    assert len(table) == len(points.k)
    assert all("not converged" in line for line in table)
    printed = "\n".join(analyse.report([result], limits))
    assert printed.count("(points not converged)") == len(limits.supplies)


# solvers

CUBE_TARGETS = np.array([0.5, 2.0, 7.0])


def test_root_finds_a_rising_zero():
    found = engine.root(lambda x: x ** 3 - CUBE_TARGETS, 0.0, 3.0)
    assert found == pytest.approx(np.cbrt(CUBE_TARGETS), abs=1e-8)


def test_root_finds_a_falling_zero():
    found = engine.root(lambda x: CUBE_TARGETS - x ** 3, 0.0, 3.0)
    assert found == pytest.approx(np.cbrt(CUBE_TARGETS), abs=1e-8)


def test_root_without_a_sign_change_is_nan():
    targets = np.array([2.0, 30.0])
    found = engine.root(lambda x: x ** 3 - targets, 0.0, 3.0)
    assert found[0] == pytest.approx(np.cbrt(2.0), abs=1e-8)
    assert math.isnan(found[1])
    assert np.isnan(engine.root(lambda x: x ** 2 + 1.0, -1.0, 1.0)).all()


def test_root_keeps_a_zero_at_either_end():
    found = engine.root(lambda x: x - np.array([0.0, 3.0]), 0.0, 3.0)
    assert found.tolist() == [0.0, 3.0]


def test_root_with_a_value_that_is_not_finite_is_nan():
    def logarithm(x):
        with np.errstate(divide="ignore"):
            return np.log(x) - np.log(CUBE_TARGETS)

    found = engine.root(logarithm, np.array([0.0, 1e-3, 1e-3]), 10.0)
    assert math.isnan(found[0])
    assert found[1:] == pytest.approx(CUBE_TARGETS[1:], abs=1e-8)


def test_root_not_settled_within_the_iteration_count_is_nan():
    assert np.isnan(engine.root(lambda x: x ** 3 - CUBE_TARGETS, 0.0, 3.0, iterations=3)).all()
    found = engine.root(lambda x: x ** 3 - CUBE_TARGETS, 0.0, 3.0, iterations=40)
    assert found == pytest.approx(np.cbrt(CUBE_TARGETS), abs=1e-8)


def test_root_keeps_the_shape_of_its_bracket():
    targets = np.array([[0.5, 2.0], [7.0, 30.0]])
    found = engine.root(lambda x: x ** 3 - targets, np.zeros((2, 2)), 3.0)
    assert found.shape == (2, 2)
    assert found[:, 0] == pytest.approx(np.cbrt(targets[:, 0]), abs=1e-8)
    assert found[0, 1] == pytest.approx(np.cbrt(2.0), abs=1e-8) and math.isnan(found[1, 1])


def test_newton_finds_a_rising_zero():
    found = engine.newton(lambda x: (x ** 3 - CUBE_TARGETS, 3.0 * x ** 2), np.zeros(3), 3.0)
    assert found == pytest.approx(np.cbrt(CUBE_TARGETS), abs=1e-8)


def test_newton_finds_a_falling_zero():
    found = engine.newton(lambda x: (CUBE_TARGETS - x ** 3, -3.0 * x ** 2), np.zeros(3), 3.0, rising=False)
    assert found == pytest.approx(np.cbrt(CUBE_TARGETS), abs=1e-8)


def test_newton_without_a_zero_in_the_bracket_is_nan():
    targets = np.array([2.0, 30.0, -1.0])
    found = engine.newton(lambda x: (x ** 3 - targets, 3.0 * x ** 2), np.zeros(3), 3.0)
    assert found[0] == pytest.approx(np.cbrt(2.0), abs=1e-8)
    assert np.isnan(found[1:]).all()


def square_law_branch(x):
    overdrive = np.clip(x - 1.0, 0.0, None)
    return 0.5 * overdrive ** 2 - 0.125, overdrive


@pytest.mark.parametrize("rising", [True, False])
def test_newton_crosses_a_flat_stretch(rising):
    sign = 1.0 if rising else -1.0

    def branch(x):
        value, slope = square_law_branch(x)
        return sign * value, sign * slope

    found = engine.newton(branch, np.zeros(2), 2.0, start=np.array([0.25, 0.9]), rising=rising)
    assert found == pytest.approx([1.5, 1.5], abs=1e-8)


# findings R7 and R3

@pytest.mark.parametrize("mode", engine.MODES)
def test_loop_opens_past_full_scale_at_every_corner(design, tables, limits, mode):
    k = 1.05 * design.control["k_fs"]
    for corner in limits.corners:
        points = engine.operating_points(design, tables, corner, limits.supplies, k, mode, beyond=True)
        assert points.status == ["ok"] * len(limits.supplies), corner.name
        assert points.columns["loop_open"].all(), corner.name


def test_wide_m17_turns_gm_negative_at_zero_control_but_not_at_k_min(design, tables, limits):
    mirror = design.cells["gm_control"]["M17"]
    cells = {**design.cells, "gm_control": {**design.cells["gm_control"],
                                            "M17": dataclasses.replace(mirror, w=1.02 * mirror.w)}}
    skewed = dataclasses.replace(design, cells=cells)
    supply = limits.rows["gm_min"].supplies[0]
    for corner in limits.corners:
        points = engine.operating_points(skewed, tables, corner, supply, [0.0, design.control["k_min"]], "table",
                                         beyond=True)
        assert points.status == ["ok", "ok"], corner.name
        at_zero, at_k_min = points.columns["gm_us"]
        assert at_zero < 0.0 < at_k_min, corner.name


# analyse command on the committed sizing

@pytest.fixture(scope="session")
def committed_run(tmp_path_factory):
    output = tmp_path_factory.mktemp("analyse") / "engine"
    run = command(SIZING, "--output", output)
    assert run.returncode == 0, run.stderr
    return run, output


def read_csv(path):
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


def test_analyse_writes_its_tables_and_one_plot_per_corner(committed_run, limits):
    _, output = committed_run
    assert (output / "points.csv").is_file()
    assert (output / "estimates.csv").is_file()
    plots = {path.name for path in output.glob("gm_*.png")}
    assert plots == {f"gm_{corner.name}.png" for corner in limits.corners}


def test_points_csv_holds_each_sweep_point_once_per_mode(committed_run, limits):
    _, output = committed_run
    rows = [row for row in read_csv(output / "points.csv") if row["kind"] == "sweep"]
    assert len(rows) == len(engine.MODES) * len(limits.corners) * len(limits.supplies) * engine.K_POINTS
    for mode in engine.MODES:
        for corner in limits.corners:
            chosen = [(row["vdd"], row["k"]) for row in rows if row["mode"] == mode and row["corner"] == corner.name]
            assert len(chosen) == len(set(chosen)) == len(limits.supplies) * engine.K_POINTS, (mode, corner.name)


def test_estimates_csv_holds_one_row_per_corner_supply_and_mode(committed_run, limits):
    _, output = committed_run
    rows = read_csv(output / "estimates.csv")
    keys = {(row["mode"], row["corner"], float(row["vdd"])) for row in rows}
    assert len(rows) == len(keys)
    assert keys == {(mode, corner.name, supply) for mode in engine.MODES for corner in limits.corners
                    for supply in limits.supplies}


def test_every_corner_block_is_printed(committed_run, limits):
    run, _ = committed_run
    lines = run.stdout.splitlines()
    for mode in engine.MODES:
        for corner in limits.corners:
            heading = f"{corner.name} ({corner.process}, {corner.temperature} C), {mode.replace('_', '-')} mode"
            assert heading in lines
    estimate_headings = [line for line in lines if line.startswith("vdd  Gm low uS")]
    assert len(estimate_headings) == len(engine.MODES) * len(limits.corners)


# reasons of the circuit for points that do not converge

def variant(design, changes):
    cells = {cell: dict(devices) for cell, devices in design.cells.items()}
    for (cell, name), sizes in changes.items():
        cells[cell][name] = dataclasses.replace(cells[cell][name], **sizes)
    return dataclasses.replace(design, cells=cells)


def _loads_past_half(design):
    """M7 and M8 two units past the share of (I1 + I2)/2 that the replica gives them."""
    core = design.cells["ota_core"]
    units = core["MR7"].units * core["M1"].units // 2 + 2
    return {("ota_core", "M7"): {"units": units}, ("ota_core", "M8"): {"units": units}}


@pytest.mark.parametrize("changes, cause", [
    (_loads_past_half, engine.CAUSES[1]),
    ({("ota_core", "M9"): {"w": 0.42, "l": 20.0, "units": 1}, ("ota_core", "M10"): {"w": 0.42, "l": 20.0, "units": 1}},
     engine.CAUSES[2]),
    ({("ota_core", "M25"): {"w": 1.0}, ("ota_core", "M26"): {"w": 1.0}}, engine.CAUSES[3]),
    ({("bias_ref", "MS3"): {"w": 0.42, "l": 20.0}, ("bias_ref", "MS2"): {"w": 20.0, "l": 0.5}}, engine.CAUSES[0]),
])
def test_a_point_the_circuit_cannot_hold_names_its_reason(design, tables, limits, changes, cause):
    changes = changes(design) if callable(changes) else changes
    points = engine.operating_points(variant(design, changes), tables, limits.corners[0], limits.supplies,
                                     design.control["k_min"])
    assert points.status == [cause] * len(limits.supplies)
    assert np.isnan(points.columns["gm_us"]).all()


@pytest.mark.parametrize("factor, held", [(0.999, False), (1.001, True)])
def test_start_up_leak_is_a_reason_just_past_its_bound(design, tables, limits, monkeypatch, factor, held):
    corner = limits.corners[0]
    circuit = engine.Circuit(design, engine.model("table", tables, corner))
    share = float(circuit.bias(np.array([limits.supplies[0]]))["startup_share"][0])
    assert 0 < share < engine.STARTUP_LEAK
    monkeypatch.setattr(engine, "STARTUP_LEAK", share * factor)
    points = engine.operating_points(design, tables, corner, limits.supplies[0], design.control["k_min"])
    assert (points.status == ["ok"]) == held
    if not held:
        assert points.status == [engine.CAUSES[0]]


@pytest.mark.parametrize("changed, pair", [("M7", ("M7", "M8")), ("M10", ("M9", "M10"))])
def test_unequal_halves_of_a_pair_are_refused(design, tables, limits, changed, pair):
    sizes = variant(design, {("ota_core", changed): {"units": design.cells["ota_core"][changed].units + 1}})
    with pytest.raises(EngineError, match=rf"ota_core\.{pair[0]} and ota_core\.{pair[1]} differ in size"):
        engine.Circuit(sizes, engine.model("table", tables, limits.corners[0]))


@pytest.mark.parametrize("fraction, found", [(0.999, True), (1.001, False)])
def test_mid_range_point_is_taken_within_its_tolerance_only(limits, fraction, found):
    target = limits.gm_mid_us
    offsets = np.array([1.0, -1.0]) * fraction * engine.MID_TOLERANCE * target
    assert (engine.near_mid(target + offsets, target) == found).all()


def test_mid_range_point_that_is_not_a_number_is_not_taken(limits):
    assert not engine.near_mid([math.nan], limits.gm_mid_us).any()


@pytest.mark.parametrize("factor, held", [(1.001, True), (0.999, False)])
def test_current_law_is_held_just_inside_its_bound_only(design, tables, limits, monkeypatch, factor, held):
    corner, supply = limits.corners[0], limits.supplies[0]
    points = engine.operating_points(design, tables, corner, supply, design.control["k_min"])
    residuals = engine.node_residuals(points.points, points.nodes, {"vg1": points.ictrl})
    node, largest = max(((name, float(value[0])) for name, value in residuals.items()), key=lambda item: item[1])
    assert 0 < largest < engine.RESIDUAL
    monkeypatch.setattr(engine, "RESIDUAL", largest * factor)
    points = engine.operating_points(design, tables, corner, supply, design.control["k_min"])
    expected = "ok" if held else f"current law not met at node {node}"
    assert points.status == [expected]


def test_a_point_alone_solves_as_in_a_sweep(design, tables, limits):
    # ff, 125 C, 3.3 V near mid-range Gm: one point alone once stopped its outer steps with vbias unsettled
    corner = next(entry for entry in limits.corners if entry.name == "ff_hot")
    ratios = np.linspace(design.control["k_min"], design.control["k_fs"], 21)
    swept = engine.operating_points(design, tables, corner, 3.3, ratios)
    for index in (5, 8, 9, 10):
        alone = engine.operating_points(design, tables, corner, 3.3, [ratios[index]])
        assert alone.status == ["ok"], (ratios[index], alone.status)
        for node in ("vbias", "vout", "vgload"):
            assert alone.nodes[node][0] == pytest.approx(swept.nodes[node][index], abs=1e-4), node
        assert alone.columns["gm_us"][0] == pytest.approx(swept.columns["gm_us"][index], rel=1e-5)
