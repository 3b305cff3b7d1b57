"""Sizing search: the engine's worst guarded margin against gate area, over every corner and supply."""

import argparse
import csv
import dataclasses
import functools
import json
import math
import multiprocessing
import os
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq
from scipy.stats import binom, chi2, norm

from lofts import engine, sizing
from lofts.devices import Tables
from lofts.netlist import write_atomic
from lofts.tables import LENGTHS, TABLES_DIR, TableError

SEARCH_DIR = Path("build/search")
CONFIGURATION = Path("signoff/tunable_ota.toml")
SEED = 1401
TRIALS = 2048
# candidates asked and told together, fixed so that the result does not depend on the worker count
BATCH = 16

# guard bands
# worst table-mode Gm error of the proof (ss, 27 C, python3 -m lofts proof, 2026-12-23)
PROOF_ERROR = 0.021
# chance that more samples fail than the yield row allows, on a sizing that holds every guard
YIELD_RISK = 0.01
IDD_GUARD = 0.03
HD3_GUARD_DB = 1.0
# probability that one sample sigma reads above the offset row
OFFSET_CONFIDENCE = 0.99
# saturation margins in volts count against one volt
SATURATION_SCALE = 1.0
FAILED = -10.0
# the chosen sizing keeps this share of the greatest worst margin, because layout and extraction move the figures
CHOSEN_SHARE = 0.5

# drawn over gate area of the landed ota_core (40,658 um^2 drawn, 9,136 um^2 of gate in the sizing it carries)
DRAWN_RATIO = 40658.0 / 9136.0


# name of sky130A in the specification
SPECIFICATION_KIT = "sky130"


class SearchError(ValueError):
    pass


# variables

@dataclass(frozen=True)
class Group:
    """Devices that share one unit size (w, l, nf): a matched group, or one row of the layout."""
    name: str
    members: tuple
    w: tuple
    l: tuple
    nf: tuple = (1, 1)


@dataclass(frozen=True)
class Count:
    """Unit count of one or more devices, even where a common-centroid array needs it."""
    name: str
    members: tuple
    low: int
    high: int
    step: int = 1


def _members(cell, *names):
    return tuple((cell, name) for name in names)


def _lengths(low, high):
    return tuple(length for length in LENGTHS if low <= length <= high)


GROUPS = (
    Group("tail", _members("ota_core", "M1", "M2", "MR1", "MR2")
          + _members("gm_control", "M11", "M12", "M13", "M14", "M15"), (6.0, 16.0), _lengths(1.0, 8.0), (1, 4)),
    Group("quad", _members("ota_core", "M3", "M4", "M5", "M6", "MR3", "MR5"), (6.0, 16.0), _lengths(2.0, 20.0)),
    Group("load", _members("ota_core", "M7", "M8", "MR7", "M30"), (4.0, 12.0), _lengths(4.0, 20.0)),
    Group("trim", _members("ota_core", "M9", "M10", "M27"), (3.0, 8.0), _lengths(1.0, 12.0)),
    Group("sense", _members("ota_core", "M21", "M22", "M23", "M24"), (4.0, 8.0), _lengths(1.0, 8.0)),
    Group("cmfb_tail", _members("ota_core", "M25", "M26", "M29", "M28"), (4.0, 8.0), _lengths(2.0, 12.0)),
    Group("copy", _members("gm_control", "M16", "M17"), (4.0, 12.0), _lengths(2.0, 12.0), (1, 6)),
    Group("multiplier", _members("bias_ref", "MA", "MB", "MI"), (2.0, 12.0), _lengths(2.0, 12.0)),
    Group("triode", _members("bias_ref", "MT"), (1.0, 8.0), _lengths(8.0, 20.0)),
    Group("mirror", _members("bias_ref", "MP1", "MP2", "MPA", "MPB"), (4.0, 12.0), _lengths(2.0, 12.0)),
)

# devices that share a group's width, for their row of the layout, but take a length of their own
LENGTHS_APART = (
    ("degeneration_l", _members("ota_core", "M28"), _lengths(1.0, 8.0)),
)

# matched pairs take even counts, so that their interleaved rows and the quad share one centroid
COUNTS = (
    Count("tail_units", _members("ota_core", "M1", "M2"), 6, 16, 2),
    Count("quad_units", _members("ota_core", "M3", "M4", "M5", "M6"), 2, 8, 2),
    Count("replica_units", _members("ota_core", "MR7"), 2, 6),
    Count("trim_units", _members("ota_core", "M9", "M10"), 2, 8, 2),
    Count("trim_bias_units", _members("ota_core", "M27"), 1, 4),
    Count("cmfb_tail_units", _members("ota_core", "M25", "M26"), 2, 4, 2),
    Count("cmfb_bias_units", _members("ota_core", "M29"), 1, 2),
    Count("reference_ratio", _members("bias_ref", "MB"), 2, 8),
    Count("mirror_units", _members("bias_ref", "MP1", "MP2"), 1, 4),
    Count("ia_units", _members("bias_ref", "MPA"), 1, 6),
    Count("ib_units", _members("bias_ref", "MPB"), 1, 6),
)

# vcm, K_MIN and K_FS
SETTINGS = (
    ("operating", "vcm", 1.7, 2.5, 0.05),
    ("control", "k_min", 0.02, 0.4, 0.01),
    ("control", "k_fs", 2.0, 9.0, 0.05),
)
WIDTH_STEP = 0.5

# local refinement after the sampler's share of the trials: step scale, its bounds and the chance a variable moves
GLOBAL_SHARE = 0.5
SCALE = (0.1, 0.01, 0.3)
MOVED = 0.25

# share of (I1 + I2)/2 that the main loads carry, the trim giving the rest; it sets the units of M7 and M8
LOAD_SHARE = (0.7, 0.95, 0.005)
LOADS = _members("ota_core", "M7", "M8")


def load_units(share, replica, tail):
    """Even units of M7 and M8 nearest to the share."""
    return min(sizing.UNITS_MAX, max(2, 2 * round(share * replica * tail / 4)))


def parameters(design):
    """The search variables of a sizing, as optuna would suggest them."""
    values = {}
    for group in GROUPS:
        cell, name = group.members[0]
        device = design.cells[cell][name]
        values[f"{group.name}_w"] = device.w
        values[f"{group.name}_l"] = device.l
        if group.nf[0] != group.nf[1]:
            values[f"{group.name}_nf"] = device.nf
    for name, members, _ in LENGTHS_APART:
        cell, device = members[0]
        values[name] = design.cells[cell][device].l
    for count in COUNTS:
        cell, name = count.members[0]
        values[count.name] = design.cells[cell][name].units
    for table, key, *_ in SETTINGS:
        values[key] = getattr(design, table)[key]
    # the share of rounded units can lie off the grid or past its range; optuna warns and keeps the value
    loads = design.cells["ota_core"]
    share = 2 * loads["M7"].units / (loads["MR7"].units * loads["M1"].units)
    values["load_share"] = min(max(share, LOAD_SHARE[0]), LOAD_SHARE[1])
    return values


@dataclass(frozen=True)
class Variable:
    name: str
    kind: str
    low: float = 0.0
    high: float = 0.0
    step: float = 1.0
    choices: tuple = ()


def space():
    """Every search variable with its kind and bounds, in the order optuna is asked for them."""
    found = []
    for group in GROUPS:
        found.append(Variable(f"{group.name}_w", "float", *group.w, WIDTH_STEP))
        found.append(Variable(f"{group.name}_l", "choice", choices=group.l))
        if group.nf[0] != group.nf[1]:
            found.append(Variable(f"{group.name}_nf", "int", *group.nf, 1))
    for name, _, lengths in LENGTHS_APART:
        found.append(Variable(name, "choice", choices=lengths))
    for count in COUNTS:
        found.append(Variable(count.name, "int", count.low, count.high, count.step))
    for _, key, low, high, step in SETTINGS:
        found.append(Variable(key, "float", low, high, step))
    found.append(Variable("load_share", "float", *LOAD_SHARE))
    return tuple(found)


SPACE = space()


def suggest(trial):
    values = {}
    for variable in SPACE:
        if variable.kind == "choice":
            values[variable.name] = trial.suggest_categorical(variable.name, variable.choices)
        elif variable.kind == "int":
            values[variable.name] = trial.suggest_int(variable.name, int(variable.low), int(variable.high),
                                                      step=int(variable.step))
        else:
            values[variable.name] = trial.suggest_float(variable.name, variable.low, variable.high,
                                                        step=variable.step)
    return values


def _snap(variable, value):
    steps = round((min(max(value, variable.low), variable.high) - variable.low) / variable.step)
    snapped = variable.low + steps * variable.step
    return int(round(snapped)) if variable.kind == "int" else round(snapped, 9)


def neighbours(values, rng, scale, count):
    """Candidates near values: each variable moves with probability MOVED by a normal step of scale times
    its range, snapped to its grid, and at least one variable of each candidate is drawn to move."""
    found = []
    for _ in range(count):
        moved = dict(values)
        chosen = rng.random(len(SPACE)) < MOVED
        if not chosen.any():
            chosen[rng.integers(len(SPACE))] = True
        for variable, move in zip(SPACE, chosen):
            if not move:
                continue
            if variable.kind == "choice":
                # a start outside the swept choices moves from the nearest one
                index = min(range(len(variable.choices)),
                            key=lambda position: abs(variable.choices[position] - values[variable.name]))
                shift = int(round(rng.normal(0.0, max(scale * len(variable.choices), 0.6))))
                moved[variable.name] = variable.choices[min(max(index + shift, 0), len(variable.choices) - 1)]
            else:
                spread = max(scale * (variable.high - variable.low), 0.6 * variable.step)
                moved[variable.name] = _snap(variable, values[variable.name] + rng.normal(0.0, spread))
        found.append(moved)
    return found


def candidate(base, values):
    """base with the variables of values; devices outside every group keep their sizes."""
    cells = {cell: dict(devices) for cell, devices in base.cells.items()}
    for group in GROUPS:
        for cell, name in group.members:
            device = cells[cell][name]
            nf = values.get(f"{group.name}_nf", device.nf)
            cells[cell][name] = dataclasses.replace(device, w=float(values[f"{group.name}_w"]),
                                                    l=float(values[f"{group.name}_l"]), nf=int(nf))
    for name, members, _ in LENGTHS_APART:
        for cell, device in members:
            cells[cell][device] = dataclasses.replace(cells[cell][device], l=float(values[name]))
    for count in COUNTS:
        units = int(values[count.name])
        if units % count.step:
            raise SearchError(f"{count.name} = {units} must be a multiple of {count.step}")
        for cell, name in count.members:
            cells[cell][name] = dataclasses.replace(cells[cell][name], units=units)
    units = load_units(values["load_share"], cells["ota_core"]["MR7"].units, cells["ota_core"]["M1"].units)
    for cell, name in LOADS:
        cells[cell][name] = dataclasses.replace(cells[cell][name], units=units)
    operating, control = dict(base.operating), dict(base.control)
    for table, key, *_ in SETTINGS:
        (operating if table == "operating" else control)[key] = float(values[key])
    if not control["k_min"] < control["k_fs"]:
        raise SearchError(f"k_min = {control['k_min']:g} must lie below k_fs = {control['k_fs']:g}")
    return dataclasses.replace(base, operating=operating, control=control, cells=cells)


def gate_area(design):
    return sum(device.total_w * device.l for devices in design.cells.values() for device in devices.values())


# score

@dataclass(frozen=True)
class Bounds:
    rows: dict
    offset_limit_mv: float
    cm_error_mv: float
    gm_sigmas: float


def read_bounds(limits_path=engine.LIMITS, configuration=CONFIGURATION):
    """Rows of the engine from the limits, the offset and yield sample counts and the project's cm_error row."""
    limits = engine.read_limits(limits_path)
    data = tomllib.loads(Path(limits_path).read_text())
    if data.get("kit") != SPECIFICATION_KIT:
        raise SearchError(f"{limits_path}: kit = {data.get('kit')!r}, the engine's tables are of {SPECIFICATION_KIT!r}")
    offset = _statistic_row(data, "offset", "max", limits_path)
    passes = _statistic_row(data, "yield", "min", limits_path)

    cm_error = engine.read_row(configuration, "cm_error")
    if cm_error.sense != "max":
        raise SearchError(f"{configuration}: row 'cm_error' needs a max bound")
    budget = failure_budget(passes["min"], passes["samples"])
    return limits, Bounds(limits.rows, true_sigma_limit(limits.rows["offset"].bound, offset["samples"]),
                          cm_error.bound, gm_sigmas(budget))


def _statistic_row(data, name, sense, path):
    found = [entry for entry in data.get("spec", []) if isinstance(entry, dict) and entry.get("name") == name]
    if len(found) != 1:
        raise SearchError(f"{path}: {len(found)} rows named {name!r}, one expected")
    entry = found[0]
    samples, bound = entry.get("samples"), entry.get(sense)
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 2:
        raise SearchError(f"{path}: row {name!r} has samples = {samples!r}, not a count of at least 2")
    if isinstance(bound, bool) or not isinstance(bound, (int, float)) or not math.isfinite(bound):
        raise SearchError(f"{path}: row {name!r} has {sense} = {bound!r}, not a number")
    return entry


def failure_budget(least_yield, samples, risk=YIELD_RISK):
    """Failure probability of one sample at which more of samples fail than a least_yield allows, with
    probability risk."""
    if not 0.0 < least_yield <= 1.0:
        raise SearchError(f"a yield of {least_yield!r} is not a share of samples")
    allowed = math.floor(samples * (1.0 - least_yield) + 1e-9)
    if allowed < 1:
        raise SearchError(f"a yield of {least_yield:g} over {samples} samples allows no failure, and no spread "
                          f"can be guarded against it")
    return brentq(lambda chance: binom.sf(allowed, samples, chance) - risk, 1e-12, 1.0 - 1e-12, xtol=1e-12)


def gm_sigmas(budget):
    """Gm sigmas that each of gm_min and gm_max is held by, so that the two share the failure budget."""
    # the engine has a spread for Gm only, and mc-full saw no sample fail on the other rows
    return float(norm.isf(0.5 * budget))


def true_sigma_limit(bound, samples):
    """The true sigma whose sample sigma of that many values reads above bound with 1 - OFFSET_CONFIDENCE."""
    # a sample sigma of n values reads high by sqrt(chi2 / (n - 1))
    return bound / math.sqrt(chi2.ppf(OFFSET_CONFIDENCE, samples - 1) / (samples - 1))


def _above(value, bound):
    return (value - bound) / abs(bound)


def _below(value, bound):
    return (bound - value) / abs(bound)


@functools.cache
def _cm_bench():
    """benches/cm.py as a module, so that its tail currents are stated once; loaded once a process."""
    import importlib.util

    path = Path(__file__).resolve().parents[1] / "benches" / "cm.py"
    spec = importlib.util.spec_from_file_location("lofts_cm_bench", path)
    if spec is None:
        raise SearchError(f"{path} cannot be loaded")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def bench_cm_error(design, tables, model, corner, supplies):
    """Output common-mode error in mV that the engine gives under the cm bench's ideal tails, worst over
    its sweep, at each supply; NaN where the engine holds no operating point."""
    bench = _cm_bench()
    circuit = engine.Circuit(design, model)
    imax = bench.quad_beta(tables, design, corner.process, corner.temperature) * bench.S ** 2
    x = np.arange(bench.X_LOW, bench.X_HIGH + 0.5 * bench.X_STEP, bench.X_STEP)
    first, second = bench.tail_currents(x, imax)
    vdd = np.repeat(np.asarray(supplies, dtype=float), len(x))
    vg1 = circuit.diode("M1", np.tile(first, len(supplies)))
    vg2 = circuit.diode("M2", np.tile(second, len(supplies)))
    with np.errstate(all="ignore"):
        nodes = circuit.core(vdd, vg1, vg2)
    error = np.abs(nodes["vout"] - circuit.vcm).reshape(len(supplies), len(x))
    return {float(supply): float(np.max(row)) * 1e3 if np.all(np.isfinite(row)) else math.nan
            for supply, row in zip(supplies, error)}


def margins(results, limits, bounds, vcm, bench=None):
    """Guarded margin of every row and flag at every corner and supply, keyed (item, corner, vdd).

    A supply whose sweep or mid-range point did not converge gets FAILED on every item.
    """
    found = {}
    rows = bounds.rows
    gm_min, gm_max, idd, hd3 = rows["gm_min"], rows["gm_max"], rows["idd_gm_max"], rows["hd3"]
    for result in results:
        sweep = result.sweep
        for vdd, estimate in result.estimates.items():
            corner = result.corner.name
            selected = sweep.vdd == vdd
            columns = {name: column[selected] for name, column in sweep.columns.items()}
            k = sweep.k[selected]
            usable = estimate["converged"] and math.isfinite(estimate["hd3_dbc"]) and \
                math.isfinite(estimate["offset_mv"])
            items = {}
            if vdd in gm_min.supplies:
                sigma = estimate["sigma_gm_kmin_us"]
                items["gm_min"] = _below(estimate["gm_low_us"] * (1 + PROOF_ERROR) + bounds.gm_sigmas * sigma,
                                         gm_min.bound)
            if vdd in gm_max.supplies:
                top = engine.worst(columns["gm_us"], "max")
                sigma = columns["sigma_gm_us"][top] if top is not None else math.nan
                items["gm_max"] = _above(estimate["gm_high_us"] * (1 - PROOF_ERROR) - bounds.gm_sigmas * sigma,
                                         gm_max.bound)
            if vdd in idd.supplies:
                items["idd_gm_max"] = _below(estimate["idd_gm_high_ua"] * (1 + IDD_GUARD), idd.bound)
            if vdd in hd3.supplies:
                items["hd3"] = _below(estimate["hd3_dbc"] + HD3_GUARD_DB, hd3.bound)
            if vdd in rows["offset"].supplies:
                items["offset"] = (bounds.offset_limit_mv - estimate["offset_mv"]) / rows["offset"].bound

            # flags over the whole range
            items["saturation"] = float(np.min(columns["saturation_margin_mv"])) * 1e-3 / SATURATION_SCALE
            items["cmfb"] = _below(float(np.max(columns["cmfb_ratio"])), engine.CMFB_POLE_RATIO)
            first = int(np.argmin(k))
            spread = columns["sigma_gm_us"][first]
            items["sign"] = (columns["gm_us"][first] - engine.SIGMAS * spread) / gm_min.bound
            ends = [int(np.argmin(k)), int(np.argmax(k))]
            error = max(abs(float(columns["vout"][index]) - vcm) * 1e3 for index in ends)
            if bench is not None:
                error = max(error, bench.get((corner, float(vdd)), math.nan))
            items["cm_error"] = _below(error, bounds.cm_error_mv)

            for item, value in items.items():
                found[(item, corner, float(vdd))] = float(value) if usable and math.isfinite(value) else FAILED
    return found


def score(found):
    """Worst margin and its key; a failed or empty evaluation scores FAILED."""
    if not found:
        return FAILED, None
    key = min(found, key=lambda entry: (found[entry], entry))
    return found[key], key


# evaluation in the workers

_worker = {}


def _start(tables_path, kit_name, limits_path, configuration):
    _worker["tables"] = Tables(tables_path, kit_name)
    _worker["limits"], _worker["bounds"] = read_bounds(limits_path, configuration)
    _worker["models"] = {}


FIGURES = ("gm_low_us", "gm_high_us", "idd_gm_high_ua", "hd3_dbc", "offset_mv")


def evaluate(design, tables, limits, bounds, models=None):
    """Score, margins and figures of one sizing; engine faults of the candidate become FAILED with a reason."""
    try:
        results = engine.analyse(design, tables, limits, "table", models, first_failure=True)
    except (engine.EngineError, TableError, FloatingPointError, ValueError) as error:
        return {"score": FAILED, "binding": "", "reason": str(error).splitlines()[0], "margins": {}, "figures": {}}
    bench = {}
    try:
        for result in results:
            key = ("table", result.corner)
            model = models[key] if models is not None and key in models else engine.model("table", tables, result.corner)
            for vdd, error in bench_cm_error(design, tables, model, result.corner, limits.supplies).items():
                bench[(result.corner.name, vdd)] = error
    except (engine.EngineError, TableError, FloatingPointError, ValueError) as error:
        return {"score": FAILED, "binding": "", "reason": str(error).splitlines()[0], "margins": {}, "figures": {}}
    found = margins(results, limits, bounds, design.operating["vcm"], bench)
    worst_margin, key = score(found)
    figures = {}
    for result in results:
        for vdd, estimate in result.estimates.items():
            for name in FIGURES:
                figures[f"{name}:{result.corner.name}:{vdd:g}"] = estimate[name]
    for (corner, vdd), error in bench.items():
        figures[f"cm_bench_mv:{corner}:{vdd:g}"] = error
    reason = "" if worst_margin > FAILED else _failure(results)
    binding = "" if key is None else f"{key[0]}:{key[1]}:{key[2]:g}"
    return {"score": worst_margin, "binding": binding, "reason": reason,
            "margins": {f"{item}:{corner}:{vdd:g}": value for (item, corner, vdd), value in found.items()},
            "figures": figures}


def _failure(results):
    for result in results:
        for points in (result.sweep, result.mid):
            for state, vdd, k in zip(points.status, points.vdd, points.k):
                if state != "ok":
                    return f"{result.corner.name} {vdd:g} V k {k:.3g}: {state}"
    for result in results:
        for vdd, estimate in result.estimates.items():
            if not math.isfinite(estimate["hd3_dbc"]):
                return f"{result.corner.name} {vdd:g} V: no mid-range point"
    return "a figure is not a number"


def _evaluate(job):
    base, values = job
    start = time.process_time()
    try:
        design = candidate(base, values)
    except SearchError as error:
        return {"score": FAILED, "binding": "", "reason": str(error), "margins": {}, "figures": {},
                "area_um2": math.inf, "core_seconds": time.process_time() - start}
    with np.errstate(all="ignore"):
        found = evaluate(design, _worker["tables"], _worker["limits"], _worker["bounds"], _worker["models"])
    found["area_um2"] = gate_area(design) * DRAWN_RATIO
    found["core_seconds"] = time.process_time() - start
    return found


# the study

def _optuna():
    import optuna

    optuna.logging.set_verbosity(optuna.logging.WARNING)
    return optuna


def open_study(folder, seed, fresh=False):
    optuna = _optuna()
    from optuna.storages import JournalStorage
    from optuna.storages.journal import JournalFileBackend

    folder.mkdir(parents=True, exist_ok=True)
    journal = folder / "journal.log"
    if fresh and journal.exists():
        journal.unlink()
    storage = JournalStorage(JournalFileBackend(str(journal)))
    sampler = optuna.samplers.TPESampler(seed=seed, multivariate=True, constant_liar=True,
                                         n_startup_trials=2 * BATCH)
    return optuna.create_study(study_name=f"tunable_ota_seed{seed}", storage=storage, sampler=sampler,
                               directions=["maximize", "minimize"], load_if_exists=True)


def run(base, trials, seed, workers, folder, tables_path=TABLES_DIR, limits_path=engine.LIMITS,
        configuration=CONFIGURATION, fresh=False, progress=None):
    if isinstance(trials, bool) or not isinstance(trials, int) or trials < 1:
        raise SearchError(f"the trial count must be a whole number of at least 1, not {trials!r}")
    if workers < 1:
        raise SearchError(f"the worker count must be at least 1, not {workers}")
    optuna = _optuna()
    study = open_study(folder, seed, fresh)
    done = [trial for trial in study.trials if trial.state == optuna.trial.TrialState.COMPLETE]
    # a journal resumes only the study of the same start and variables
    signature = json.dumps({"start": parameters(base), "space": [dataclasses.astuple(variable) for variable in SPACE]},
                           sort_keys=True)
    if study.trials and study.user_attrs.get("signature") != signature:
        raise SearchError(f"{folder / 'journal.log'} holds a study of another start or other variables; "
                          f"run with --fresh to start a new one")
    if not study.trials:
        study.set_user_attr("signature", signature)
        study.enqueue_trial(parameters(base))

    rng = np.random.default_rng(seed)
    scale = SCALE[0]
    context = multiprocessing.get_context("forkserver")
    with context.Pool(workers, initializer=_start,
                      initargs=(tables_path, base.kit, limits_path, configuration)) as pool:
        while len(done) < trials:
            count = min(BATCH, trials - len(done))
            incumbent = _incumbent(done)
            local = len(done) >= GLOBAL_SHARE * trials and incumbent is not None
            if local:
                for values in neighbours(incumbent.params, rng, scale, count):
                    study.enqueue_trial(values)
            asked = [study.ask() for _ in range(count)]
            jobs = [(base, suggest(trial)) for trial in asked]
            for trial, result in zip(asked, pool.map(_evaluate, jobs, chunksize=1)):
                for name in ("score", "binding", "reason", "area_um2", "margins", "figures", "core_seconds"):
                    trial.set_user_attr(name, result[name])
                # optuna counts a trial feasible when its constraint is at most zero
                trial.set_constraint("margin", -result["score"])
                study.tell(trial, [result["score"], result["area_um2"]])
            done = [trial for trial in study.trials if trial.state == optuna.trial.TrialState.COMPLETE]
            if local:
                better = _incumbent(done).values[0] > incumbent.values[0]
                scale = min(scale * 1.2, SCALE[2]) if better else max(scale * 0.7, SCALE[1])
            if progress:
                best = max(trial.values[0] for trial in done)
                stage = f"local, scale {scale:.3f}" if local else "sampler"
                progress(f"{len(done)} of {trials} trials ({stage}), best worst margin {best:+.4f}")
    return study


def _incumbent(trials):
    """The trial of greatest worst margin, the lesser area breaking a tie."""
    scored = [trial for trial in trials if trial.values[0] > FAILED]
    if not scored:
        return None
    return max(scored, key=lambda trial: (trial.values[0], -trial.values[1], -trial.number))


def completed(study):
    optuna = _optuna()
    return sorted((trial for trial in study.trials if trial.state == optuna.trial.TrialState.COMPLETE),
                  key=lambda trial: trial.number)


def front(trials):
    """Trials that no other trial beats in both worst margin and area."""
    kept = []
    for trial in trials:
        margin, area = trial.values
        beaten = any(other.values[0] >= margin and other.values[1] <= area and
                     (other.values[0] > margin or other.values[1] < area) for other in trials)
        if not beaten:
            kept.append(trial)
    return sorted(kept, key=lambda trial: trial.values[1])


def choose(trials):
    """The least area among trials that hold every margin with at least CHOSEN_SHARE of the greatest worst
    margin found; None when no trial holds every margin."""
    holding = [trial for trial in trials if trial.values[0] >= 0.0]
    if not holding:
        return None
    floor = CHOSEN_SHARE * max(trial.values[0] for trial in holding)
    kept = [trial for trial in holding if trial.values[0] >= floor]
    return min(kept, key=lambda trial: (trial.values[1], -trial.values[0], trial.number))


# figure of each row, as the engine's estimates name it
ROW_FIGURES = {"gm_min": "gm_low_us", "gm_max": "gm_high_us", "idd_gm_max": "idd_gm_high_ua", "hd3": "hd3_dbc",
               "offset": "offset_mv"}


def conflicts(trials):
    """Items that the trial of greatest worst margin misses, each with its margin and figure there, and the
    best margin of that item in any trial with the trial that gave it."""
    incumbent = _incumbent(trials)
    if incumbent is None:
        return {}
    best = {}
    for trial in trials:
        for key, value in trial.user_attrs.get("margins", {}).items():
            if key not in best or value > best[key][0]:
                best[key] = (value, trial.number)
    found = {}
    for key, value in sorted(incumbent.user_attrs["margins"].items(), key=lambda entry: (entry[1], entry[0])):
        if value >= 0.0:
            continue
        item, corner, vdd = key.split(":")
        figure = incumbent.user_attrs["figures"].get(f"{ROW_FIGURES[item]}:{corner}:{vdd}") \
            if item in ROW_FIGURES else None
        found[key] = (value, figure, *best[key])
    return found


# output

def _real(value):
    text = f"{value:.10g}"
    return text if any(mark in text for mark in ".en") else f"{text}.0"


def sizing_text(design, header):
    lines = [f"# {header}", f'kit = "{design.kit}"', "", "[operating]"]
    lines += [f"{key} = {_real(value)}" for key, value in design.operating.items()]
    lines += ["", "[control]"]
    lines += [f"{key} = {_real(value)}" for key, value in design.control.items()]
    for cell, devices in design.cells.items():
        for name, device in devices.items():
            lines += ["", f"[{cell}.{name}]", f'type = "{device.type}"', f"w = {_real(device.w)}",
                      f"l = {_real(device.l)}", f"nf = {device.nf}", f"units = {device.units}"]
    return "\n".join(lines) + "\n"


def write_sizing(design, path, header):
    text = sizing_text(design, header)
    # the text must read back as the same sizing before it replaces the file
    check = sizing.parse(text, path)
    if (check.operating, check.control, check.cells) != (design.operating, design.control, design.cells):
        raise SearchError("the written sizing does not read back as the chosen one")
    write_atomic(Path(path), text)


TRIAL_COLUMNS = ("trial", "score", "binding", "area_um2", "reason")


def write_trials(trials, path):
    parameter_names = sorted({name for trial in trials for name in trial.params})
    figure_names = sorted({name for trial in trials for name in trial.user_attrs.get("figures", {})})
    margin_names = sorted({name for trial in trials for name in trial.user_attrs.get("margins", {})})
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(list(TRIAL_COLUMNS) + parameter_names + figure_names + [f"margin:{name}" for name in margin_names])
        for trial in trials:
            attributes = trial.user_attrs
            row = [trial.number, f"{trial.values[0]:.6g}", attributes.get("binding", ""),
                   f"{trial.values[1]:.6g}", attributes.get("reason", "")]
            row += [trial.params.get(name, "") for name in parameter_names]
            row += [_cell(attributes.get("figures", {}).get(name)) for name in figure_names]
            row += [_cell(attributes.get("margins", {}).get(name)) for name in margin_names]
            writer.writerow(row)


def _cell(value):
    if value is None:
        return ""
    return f"{value:.6g}" if isinstance(value, float) else value


def _corner(limits, process, coldest):
    corners = [corner for corner in limits.corners if corner.process == process]
    if not corners:
        raise SearchError(f"the limits hold no {process} corner")
    return (min if coldest else max)(corners, key=lambda corner: corner.temperature)


def plot(trials, chosen_front, limits, folder):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    cold = _corner(limits, "ff", True).name
    hot = _corner(limits, "ss", False).name
    low, high = min(limits.supplies), max(limits.supplies)
    idd_key, gm_key = f"idd_gm_high_ua:{cold}:{high:g}", f"gm_high_us:{hot}:{low:g}"
    points = []
    for trial in trials:
        figures = trial.user_attrs.get("figures", {})
        if gm_key in figures and idd_key in figures:
            points.append((figures[gm_key], figures[idd_key], trial.values[0] >= 0))
    figure, axes = pyplot.subplots(figsize=(6.4, 4.8))
    for holding, colour, label in ((False, "0.6", "misses a margin"), (True, "tab:blue", "holds every margin")):
        chosen = [(gm, idd) for gm, idd, state in points if state == holding and math.isfinite(gm) and math.isfinite(idd)]
        if chosen:
            axes.scatter(*zip(*chosen), s=8, color=colour, label=label)
    axes.axvline(limits.rows["gm_max"].bound, color="tab:red", lw=0.8)
    axes.axhline(limits.rows["idd_gm_max"].bound, color="tab:red", lw=0.8)
    axes.set_xlabel(f"Gm at K_FS, {hot}, {low:g} V (uS)")
    axes.set_ylabel(f"supply current at K_FS, {cold}, {high:g} V (uA)")
    axes.legend()
    figure.tight_layout()
    figure.savefig(folder / "idd_against_gm.png", dpi=120)
    pyplot.close(figure)

    figure, axes = pyplot.subplots(figsize=(6.4, 4.8))
    rows = []
    for trial in chosen_front:
        offsets = [value for key, value in trial.user_attrs.get("figures", {}).items()
                   if key.startswith("offset_mv:") and value is not None and math.isfinite(value)]
        if offsets:
            rows.append((trial.values[1] / DRAWN_RATIO, max(offsets)))
    if rows:
        axes.plot(*zip(*rows), "o-", ms=4)
    axes.set_xlabel("gate area (um^2)")
    axes.set_ylabel("worst engine offset sigma (mV)")
    axes.set_title("Pareto front")
    figure.tight_layout()
    figure.savefig(folder / "offset_against_area.png", dpi=120)
    pyplot.close(figure)


def report(chosen):
    return (f"chosen trial {chosen.number}: worst margin {chosen.values[0]:+.4f} ({chosen.user_attrs['binding']}), "
            f"estimated drawn area {chosen.values[1]:.0f} um^2")


ITEMS = ("gm_min", "gm_max", "idd_gm_max", "hd3", "offset", "saturation", "sign", "cmfb", "cm_error")


def margin_table(trial, limits):
    """Guarded margin of every item at every corner and supply, in percent, as text columns."""
    margins = trial.user_attrs["margins"]
    columns = [(corner.name, vdd) for corner in limits.corners for vdd in limits.supplies]
    lines = ["item        " + " ".join(f"{f'{name} {vdd:g}':>12s}" for name, vdd in columns)]
    for item in ITEMS:
        cells = []
        for name, vdd in columns:
            value = margins.get(f"{item}:{name}:{vdd:g}")
            cells.append(f"{'':>12s}" if value is None else f"{100 * value:>+12.1f}")
        lines.append(f"{item:12s}" + " ".join(cells))
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="lofts search", description="search the sizing with the engine")
    parser.add_argument("sizing", type=Path, help="start of the search, the first candidate")
    parser.add_argument("--write", type=Path, help="file of the chosen sizing, the start file when not given")
    parser.add_argument("--trials", type=int, default=TRIALS)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--output", type=Path, default=SEARCH_DIR)
    parser.add_argument("--tables", type=Path, default=TABLES_DIR)
    parser.add_argument("--limits", type=Path, default=engine.LIMITS)
    parser.add_argument("--configuration", type=Path, default=CONFIGURATION)
    parser.add_argument("--fresh", action="store_true", help="start a new journal instead of resuming")
    options = parser.parse_args(arguments)

    target = options.write or options.sizing
    base = sizing.load(options.sizing)
    limits, _ = read_bounds(options.limits, options.configuration)
    # missing tables stop here rather than in every worker
    Tables(options.tables, base.kit)

    study = run(base, options.trials, options.seed, options.workers, options.output, options.tables,
                options.limits, options.configuration, options.fresh,
                progress=lambda line: print(line, flush=True))
    trials = completed(study)
    write_trials(trials, options.output / "trials.csv")
    pareto = front(trials)
    plot(trials, pareto, limits, options.output)

    chosen = choose(trials)
    if chosen is None:
        incumbent = _incumbent(trials)
        if incumbent is None:
            print(f"no candidate of {len(trials)} has an operating point at every corner and supply",
                  file=sys.stderr)
        else:
            print(f"no candidate of {len(trials)} holds every margin; trial {incumbent.number} comes closest, "
                  f"and these items conflict there (margin, figure, best margin of any trial):", file=sys.stderr)
        for key, (value, figure, best, number) in conflicts(trials).items():
            shown = "" if figure is None else f" {ROW_FIGURES[key.split(':')[0]]} {figure:.4g},"
            print(f"  {key:24s} {value:+.4f},{shown} best {best:+.4f} in trial {number}", file=sys.stderr)
        print(f"{target} is left unchanged", file=sys.stderr)
        return 1

    design = candidate(base, chosen.params)
    header = (f"written by python3 -m lofts search from {options.sizing} (seed {options.seed}, {len(trials)} trials, "
              f"trial {chosen.number} chosen)")
    write_sizing(design, target, header)
    table = margin_table(chosen, limits)
    (options.output / "margins.txt").write_text(f"{header}, guarded margins in percent of each bound\n\n{table}")
    print(report(chosen))
    print(table)
    print(f"wrote {target}, {options.output / 'trials.csv'}")
    return 0
