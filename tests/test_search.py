import dataclasses
import math
import re
import subprocess
import sys
from types import SimpleNamespace

import numpy as np
import pytest
from scipy.stats import binom, norm

from conftest import ROOT, SIZING
from lofts import engine, search, sizing

TABLES = ROOT / "build" / "tables"
LIMITS = ROOT / engine.LIMITS
CONFIGURATION = ROOT / search.CONFIGURATION


@pytest.fixture(scope="module")
def bounds():
    return search.read_bounds(LIMITS, CONFIGURATION)


# hand-made corner

HAND = {
    "estimate": {"gm_low_us": 5.0, "gm_high_us": 110.0, "idd_gm_high_ua": 300.0, "hd3_dbc": -55.0, "offset_mv": 2.0,
                 "sigma_gm_kmin_us": 0.5, "converged": True},
    "k": [0.1, 1.0, 5.0],
    "gm_us": [5.0, 50.0, 110.0],
    "sigma_gm_us": [0.5, 0.6, 1.0],
    "saturation_margin_mv": [100.0, 50.0, 20.0],
    "cmfb_ratio": [0.1, 0.2, 0.15],
    "vout": [2.11, 2.10, 2.08],
}
VCM = 2.1


def corner(name="tt", supplies=(3.0, 3.3), **changes):
    values = {**HAND, **{key: value for key, value in changes.items() if key != "estimate"}}
    estimate = {**HAND["estimate"], **changes.get("estimate", {})}
    count = len(values["k"])
    columns = {name: np.tile(np.asarray(values[name], dtype=float), len(supplies))
               for name in ("gm_us", "sigma_gm_us", "saturation_margin_mv", "cmfb_ratio", "vout")}
    sweep = SimpleNamespace(vdd=np.repeat(np.asarray(supplies, dtype=float), count),
                            k=np.tile(np.asarray(values["k"], dtype=float), len(supplies)), columns=columns)
    return SimpleNamespace(corner=engine.Corner(name, "tt", 27), sweep=sweep,
                           estimates={float(vdd): dict(estimate) for vdd in supplies})


# Gm sigmas of the yield row: 36 of 40 samples, 1 % risk, the budget shared by gm_min and gm_max
GM_SIGMAS = 2.13053


def test_margins_of_a_hand_made_corner(bounds):
    limits, guard = bounds
    found = search.margins([corner()], limits, guard, VCM)
    offset_limit = 3.0 / math.sqrt(62.428121 / 39)
    hand = {
        "gm_min": (10 - (5 * 1.021 + GM_SIGMAS * 0.5)) / 10,
        "gm_max": (110 * 0.979 - GM_SIGMAS * 1.0 - 100) / 100,
        "idd_gm_max": (400 - 300 * 1.03) / 400,
        "hd3": (-50 - (-55 + 1)) / 50,
        "offset": (offset_limit - 2.0) / 3,
        "saturation": 0.020,
        "cmfb": (0.4 - 0.2) / 0.4,
        "sign": (5 - 3 * 0.5) / 10,
        "cm_error": (50 - 20) / 50,
    }
    for item, value in hand.items():
        assert found[(item, "tt", 3.0)] == pytest.approx(value, abs=1e-4), item
    # rows bound at 3.0 V only are not scored at 3.3 V
    assert ("gm_max", "tt", 3.3) not in found and ("offset", "tt", 3.3) not in found
    assert ("idd_gm_max", "tt", 3.3) in found and ("hd3", "tt", 3.3) in found
    assert search.score(found) == (pytest.approx(0.020), ("saturation", "tt", 3.0))


def test_offset_limit_is_the_99_percent_reading_of_40_samples(bounds):
    assert bounds[1].offset_limit_mv == pytest.approx(2.3712, abs=1e-4)


def test_gm_guard_is_derived_from_the_yield_row(bounds):
    budget = search.failure_budget(0.9, 40)
    # five or more failures of 40 come with 1 % at the budget, and with more just past it
    assert binom.sf(4, 40, budget) == pytest.approx(0.01, rel=1e-6)
    assert binom.sf(4, 40, 1.01 * budget) > 0.01 > binom.sf(4, 40, 0.99 * budget)
    assert budget == pytest.approx(0.03313, abs=1e-5)
    assert bounds[1].gm_sigmas == pytest.approx(GM_SIGMAS, abs=1e-5)
    assert search.gm_sigmas(budget) == pytest.approx(norm.isf(budget / 2))


def test_failure_budget_grows_with_the_failures_allowed():
    assert search.failure_budget(0.8, 40) > search.failure_budget(0.9, 40) > search.failure_budget(0.95, 40)


@pytest.mark.parametrize("least_yield, samples", [(1.0, 40), (0.99, 40), (0.0, 40), (1.5, 40)])
def test_failure_budget_refuses_a_yield_that_allows_no_failure_or_is_no_share(least_yield, samples):
    with pytest.raises(search.SearchError):
        search.failure_budget(least_yield, samples)


@pytest.mark.parametrize("old, new, message", [
    ("samples = 40\n", "", "samples = None"),
    ("min = 0.9\n", 'min = "high"\n', "min = 'high'"),
])
def test_garbled_yield_row_is_refused(tmp_path, old, new, message):
    text = LIMITS.read_text()
    start = text.index('name = "yield"')
    row = text[start:text.index("[[spec]]", start)]
    path = tmp_path / "limits.toml"
    path.write_text(text.replace(row, row.replace(old, new)))
    with pytest.raises(search.SearchError, match=re.escape(message)):
        search.read_bounds(path, CONFIGURATION)


def _edge(bounds, changes, item, inside):
    limits, guard = bounds
    found = search.margins([corner(supplies=(3.0,), **changes)], limits, guard, VCM)
    value = found[(item, "tt", 3.0)]
    assert (value >= 0) == inside, (item, value)


EPSILON = 1e-3
EDGES = {
    "gm_min": lambda e: {"estimate": {"gm_low_us": (10 - GM_SIGMAS * 0.5) / 1.021 + e}},
    "gm_max": lambda e: {"estimate": {"gm_high_us": (100 + GM_SIGMAS * 1.0) / 0.979 - e}},
    "idd_gm_max": lambda e: {"estimate": {"idd_gm_high_ua": 400 / 1.03 + e}},
    "hd3": lambda e: {"estimate": {"hd3_dbc": -51 + e}},
    "offset": lambda e: {"estimate": {"offset_mv": 3.0 / 1.265196 + e}},
    "saturation": lambda e: {"saturation_margin_mv": [100.0, 50.0, -1e3 * e]},
    "cmfb": lambda e: {"cmfb_ratio": [0.1, 0.4 + e, 0.15]},
    "sign": lambda e: {"sigma_gm_us": [5.0 / 3 + e, 0.6, 1.0], "estimate": {"sigma_gm_kmin_us": 0.0}},
    "cm_error": lambda e: {"vout": [2.1 - 0.05 - e, 2.1, 2.1]},
}


@pytest.mark.parametrize("item", sorted(EDGES))
def test_each_guard_just_inside_and_just_past(bounds, item):
    _edge(bounds, EDGES[item](-EPSILON), item, inside=True)
    _edge(bounds, EDGES[item](EPSILON), item, inside=False)


@pytest.mark.parametrize("inside", [True, False])
def test_cm_bench_figure_just_inside_and_just_past(bounds, inside):
    limits, guard = bounds
    error = 50.0 - EPSILON if inside else 50.0 + EPSILON
    found = search.margins([corner(supplies=(3.0,))], limits, guard, VCM, {("tt", 3.0): error})
    assert (found[("cm_error", "tt", 3.0)] >= 0) == inside


def test_cm_error_takes_the_greater_of_block_and_bench_in_both_orders(bounds):
    limits, guard = bounds
    # the block's error at K_MIN is 30 mV, below the bench's 40 mV in one case and above its 10 mV in the other
    for block, bench in ((2.07, 40.0), (2.07, 10.0)):
        changes = {"vout": [block, 2.1, 2.1]}
        found = search.margins([corner(supplies=(3.0,), **changes)], limits, guard, VCM, {("tt", 3.0): bench})
        worst = max(abs(block - VCM) * 1e3, bench)
        assert found[("cm_error", "tt", 3.0)] == pytest.approx((50 - worst) / 50)


def test_worst_margin_in_both_orders():
    first = {("gm_max", "tt", 3.0): 0.10, ("offset", "ss_hot", 3.0): -0.20}
    second = dict(reversed(list(first.items())))
    assert search.score(first) == (-0.20, ("offset", "ss_hot", 3.0))
    assert search.score(second) == (-0.20, ("offset", "ss_hot", 3.0))
    assert search.score({}) == (search.FAILED, None)


def test_unconverged_supply_fails_every_item(bounds):
    limits, guard = bounds
    found = search.margins([corner(estimate={"converged": False})], limits, guard, VCM)
    assert set(found.values()) == {search.FAILED}


def _trial(number, margin, area, margins=None, figures=None):
    return SimpleNamespace(number=number, values=[margin, area], params={},
                           user_attrs={"margins": margins or {}, "figures": figures or {}})


def test_choose_takes_the_least_area_that_keeps_half_the_margin_in_both_orders():
    trials = [_trial(0, 0.08, 900.0), _trial(1, 0.05, 800.0), _trial(2, 0.03, 700.0), _trial(3, -0.01, 500.0)]
    assert search.choose(trials).number == 1
    assert search.choose(list(reversed(trials))).number == 1
    # just past half of the greatest margin
    assert search.choose([_trial(0, 0.08, 900.0), _trial(1, 0.0399, 800.0)]).number == 0
    assert search.choose([_trial(3, -0.01, 500.0)]) is None


def test_front_keeps_trials_no_other_beats():
    trials = [_trial(0, 0.05, 900.0), _trial(1, 0.01, 800.0), _trial(2, 0.01, 850.0), _trial(3, -0.5, 100.0)]
    assert [trial.number for trial in search.front(trials)] == [3, 1, 0]
    assert [trial.number for trial in search.front(list(reversed(trials)))] == [3, 1, 0]


def test_conflicts_are_the_misses_of_the_closest_trial():
    trials = [_trial(0, -0.3, 1.0, {"gm_max:ss_hot:3": -0.3, "hd3:tt:3": 0.2}, {"gm_high_us:ss_hot:3": 70.0}),
              _trial(1, -0.1, 1.0, {"gm_max:ss_hot:3": 0.1, "hd3:tt:3": -0.1}, {"hd3_dbc:tt:3": -46.0})]
    for order in (trials, list(reversed(trials))):
        assert search.conflicts(order) == {"hd3:tt:3": (-0.1, -46.0, 0.2, 0)}
    assert search.conflicts([_trial(0, search.FAILED, 1.0)]) == {}


# candidates and the sizing file

def test_parameters_give_back_the_committed_sizing():
    design = sizing.load(SIZING)
    again = search.candidate(design, search.parameters(design))
    assert (again.cells, again.operating, again.control) == (design.cells, design.operating, design.control)


def test_quad_units_stay_even():
    design = sizing.load(SIZING)
    values = search.parameters(design)
    values["quad_units"] = 5
    with pytest.raises(search.SearchError, match="quad_units = 5"):
        search.candidate(design, values)


def test_lengths_come_from_the_swept_lengths():
    from lofts.tables import LENGTHS

    for group in search.GROUPS:
        assert set(group.l) <= set(LENGTHS), group.name


def test_written_sizing_reads_back(tmp_path):
    design = sizing.load(SIZING)
    path = tmp_path / "sizing.toml"
    search.write_sizing(design, path, "written by python3 -m lofts search (seed 1, 2 trials, trial 0 chosen)")
    text = path.read_text()
    assert text.splitlines()[0] == "# written by python3 -m lofts search (seed 1, 2 trials, trial 0 chosen)"
    again = sizing.load(path)
    assert (again.cells, again.operating, again.control) == (design.cells, design.operating, design.control)


# bad input

def _refused(tmp_path, text, match):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises((search.SearchError, engine.EngineError), match=match):
        search.read_bounds(path, CONFIGURATION)


def test_limits_without_a_row_is_refused(tmp_path):
    parts = re.split(r"(?m)^(?=\[\[)", LIMITS.read_text())
    kept = [part for part in parts if not re.search(r'(?m)^name = "gm_max"$', part)]
    _refused(tmp_path, "".join(kept), "gm_max")


def test_limits_not_toml_is_refused(tmp_path):
    _refused(tmp_path, "kit = \n[[spec\n", "not valid TOML")


def test_limits_of_another_kit_is_refused(tmp_path):
    _refused(tmp_path, LIMITS.read_text().replace('kit = "sky130"', 'kit = "nokit"', 1), "nokit")


def test_configuration_without_cm_error_is_refused(tmp_path):
    path = tmp_path / "tunable_ota.toml"
    path.write_text(CONFIGURATION.read_text().replace('name = "cm_error"', 'name = "cm_offset"'))
    with pytest.raises(engine.EngineError, match="cm_error"):
        search.read_bounds(LIMITS, path)


def test_zero_trials_is_refused(tmp_path):
    with pytest.raises(search.SearchError, match="at least 1"):
        search.run(sizing.load(SIZING), 0, 1, 1, tmp_path)
    command = [sys.executable, "-m", "lofts", "search", str(SIZING), "--trials", "0", "--output", str(tmp_path)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2 and "at least 1" in result.stderr


# short searches

@pytest.fixture(scope="module")
def searched(tmp_path_factory):
    assert (TABLES / "index.json").is_file(), "build/tables is missing; run make tables first"
    design = sizing.load(SIZING)
    runs = []
    for name in ("first", "second"):
        study = search.run(design, 4, 11, 2, tmp_path_factory.mktemp(name), TABLES, LIMITS, CONFIGURATION)
        runs.append(search.completed(study))
    return runs


def test_same_seed_and_count_give_the_same_trials(searched):
    first, second = searched
    assert len(first) == len(second) == 4
    assert [(trial.params, trial.values) for trial in first] == [(trial.params, trial.values) for trial in second]
    best = [max(run, key=lambda trial: (trial.values[0], -trial.number)) for run in searched]
    assert best[0].params == best[1].params


def test_first_trial_is_the_committed_sizing(searched):
    design = sizing.load(SIZING)
    assert searched[0][0].params == pytest.approx(search.parameters(design))


def test_search_without_a_holding_candidate_leaves_the_sizing(tmp_path):
    limits = tmp_path / "limits.toml"
    text = LIMITS.read_text()
    limits.write_text(re.sub(r'(name = "idd_gm_max"\nfigure = "gm.idd_ua"\n)max = 400', r"\1max = 100", text))
    assert limits.read_text() != text
    path = tmp_path / "sizing.toml"
    path.write_text(SIZING.read_text())
    before = path.read_bytes()
    command = [sys.executable, "-m", "lofts", "search", str(path), "--trials", "2", "--workers", "1",
               "--output", str(tmp_path / "search"), "--limits", str(limits), "--tables", str(TABLES)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1, result.stderr
    assert re.search(r"idd_gm_max:ff_cold:3.3 .*idd_gm_high_ua", result.stderr), result.stderr
    assert "left unchanged" in result.stderr
    assert path.read_bytes() == before
    assert (tmp_path / "search" / "trials.csv").is_file()


def test_a_study_resumes_from_its_journal(searched, tmp_path):
    design = sizing.load(SIZING)
    search.run(design, 2, 11, 1, tmp_path, TABLES, LIMITS, CONFIGURATION)
    resumed = search.completed(search.run(design, 4, 11, 1, tmp_path, TABLES, LIMITS, CONFIGURATION))
    assert [trial.number for trial in resumed] == [0, 1, 2, 3]
    assert [trial.params for trial in resumed[:2]] == [trial.params for trial in searched[0][:2]]


def test_a_journal_of_another_start_is_refused_until_fresh(tmp_path):
    design = sizing.load(SIZING)
    search.run(design, 1, 11, 1, tmp_path, TABLES, LIMITS, CONFIGURATION)
    cells = {cell: dict(devices) for cell, devices in design.cells.items()}
    cells["bias_ref"]["MA"] = dataclasses.replace(cells["bias_ref"]["MA"], l=12.0)
    other = dataclasses.replace(design, cells=cells)
    with pytest.raises(search.SearchError, match="another start"):
        search.run(other, 2, 11, 1, tmp_path, TABLES, LIMITS, CONFIGURATION)
    fresh = search.completed(search.run(other, 1, 11, 1, tmp_path, TABLES, LIMITS, CONFIGURATION, fresh=True))
    assert [trial.params["multiplier_l"] for trial in fresh] == [12.0]


def test_engine_under_the_cm_bench_tails_agrees_with_the_bench(tmp_path):
    # second simulation: benches/cm.py on the schematic of ota_core at tt, 3.0 V
    design = sizing.load(SIZING)
    tables = search.Tables(TABLES, design.kit)
    tt = engine.Corner("tt", "tt", 27)
    estimate = search.bench_cm_error(design, tables, engine.model("table", tables, tt), tt, (3.0,))[3.0]
    command = [sys.executable, str(ROOT / "benches" / "cm.py"), "--process", "tt", "--temp", "27", "--vdd", "3.0",
               "--netlist", str(ROOT / "netlist" / "ota_core.spice"), "--folder", str(tmp_path)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    simulated = float(re.search(r"error_mv = ([-+0-9.e]+)", result.stdout).group(1))
    assert estimate == pytest.approx(simulated, abs=3.0)


def test_neighbours_stay_on_the_grid_from_a_start_off_it():
    values = search.parameters(sizing.load(SIZING))
    values["triode_l"] = 7.0
    for moved in search.neighbours(values, np.random.default_rng(3), 0.2, 32):
        for variable in search.SPACE:
            value = moved[variable.name]
            if variable.kind == "choice":
                assert value in variable.choices or (variable.name == "triode_l" and value == 7.0)
            elif variable.name != "load_share" or value != values["load_share"]:
                assert variable.low - 1e-9 <= value <= variable.high + 1e-9
