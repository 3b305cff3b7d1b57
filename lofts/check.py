"""Figures of a sizing measured by ngspice on the schematic, held against the limits."""

import argparse
import csv
import math
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq
from scipy.stats import norm

from lofts import engine, gm_spread, loop, netlist, offset, proof, search, sizing, spice
from lofts.devices import OperatingPoint, Tables
from lofts.tables import TABLES_DIR, TableError

ROOT = Path(__file__).resolve().parents[1]
CORE_NETLIST = ROOT / "netlist" / "ota_core.spice"
CM_BENCH = ROOT / "benches" / "cm.py"
SIGNOFF = Path("signoff/tunable_ota.toml")
CHECK_DIR = Path("build/check")

# at most two ngspice processes at once
WORKERS = 2

# operating points, K_MIN to K_FS in one sweep
SWEEP_POINTS = 23

# hd3
FREQUENCY = 1e6
SAMPLES = 128
SETTLING = 4
PERIODS = 16
GM_TOLERANCE = 0.01
TRIES = 3
# the fundamental of the transient must agree with the 1 mV step
FUNDAMENTAL_TOLERANCE = 0.05

# common-mode loop
LOADS = (1e-12, 10e-12)
AC_START = 1.0
AC_STOP = 1e10
AC_POINTS = 20

# offset Monte Carlo
OFFSET_SAMPLES = 200
OFFSET_SHARE = 0.1

# Gm Monte Carlo at K_FS
SPREAD_SAMPLES = 200


class CheckError(RuntimeError):
    pass


# limits

def read_rows(limits_path, signoff_path):
    limits = engine.read_limits(limits_path)
    rows = dict(limits.rows)
    rows["cmfb_pm"] = engine.read_row(limits_path, "cmfb_pm")
    rows["cm_error"] = engine.read_row(signoff_path, "cm_error")
    return limits, rows


# figures

@dataclass
class Figure:
    measurement: str
    name: str
    corner: str
    vdd: float
    case: str
    value: float
    unit: str
    row: engine.Row = None
    estimate: float = math.nan
    note: str = ""
    error: str = ""

    @property
    def status(self):
        if self.error or not math.isfinite(self.value):
            return "error"
        if self.row is None or self.vdd not in self.row.supplies:
            return "-"
        return "miss" if self.row.misses(self.value) else "pass"

    @property
    def bound(self):
        if self.row is None:
            return ""
        sign = "<=" if self.row.sense == "max" else ">="
        return f"{sign} {self.row.bound:g}"


def failed(measurement, names, corner, vdd, case, error):
    """Figures of a run that did not give them."""
    known = (CheckError, spice.SpiceError, proof.ProofError)
    reason = str(error) if isinstance(error, known) else f"{type(error).__name__}: {error}"
    return [Figure(measurement, name, corner, vdd, case, math.nan, unit, row, error=reason)
            for name, unit, row in names]


def worst(figures):
    """The figure furthest on the wrong side of its bound: the greatest for a max bound, the least for a min."""
    if not figures:
        raise CheckError("no figures to choose from")
    senses = {figure.row.sense for figure in figures if figure.row is not None}
    if len(senses) != 1:
        raise CheckError("the figures do not share one bound")
    sense = senses.pop()
    values = [figure.value for figure in figures]
    unknown = [index for index, value in enumerate(values) if not math.isfinite(value)]
    if unknown:
        return figures[unknown[0]]
    index = int(np.argmax(values) if sense == "max" else np.argmin(values))
    return figures[index]


def offset_corners(offsets, share=OFFSET_SHARE):
    """Corners whose engine offset lies within share of the worst; a corner without a figure is kept."""
    if not offsets:
        raise CheckError("no engine offsets to choose from")
    known = [value for value in offsets.values() if math.isfinite(value)]
    if not known:
        return list(offsets)
    greatest = max(known)
    return [name for name, value in offsets.items() if not math.isfinite(value) or value >= (1 - share) * greatest]


# benches derived from the proof deck

def bench(design, corner, vdd, k, title, replaced, control, netlist_path=proof.NETLIST):
    """The proof deck at one control ratio, with some of its lines replaced and a control section of its own."""
    lines = proof.deck(design, corner, vdd, [k], netlist_path).splitlines()
    body = lines[:lines.index(".control")]
    body[0] = f"* {title}"
    for old, new in replaced.items():
        if old not in body:
            raise CheckError(f"the proof deck has no line {old!r} to replace")
        body[body.index(old)] = new
    return "\n".join(body + [".control"] + control + [".endc", ".end"]) + "\n"


# hd3 transient

@dataclass
class Distortion:
    k: float
    gm_step: float
    gm_fundamental: complex
    hd3_dbc: float


def transient_deck(design, corner, vdd, k, settling=SETTLING, periods=PERIODS, samples=SAMPLES,
                   netlist_path=proof.NETLIST):
    period = 1.0 / FREQUENCY
    step = period / samples
    amplitude = 0.5 * engine.AMPLITUDE_PP
    replaced = {"vdiff diff 0 0": f"vdiff diff 0 dc 0 sin(0 {amplitude:g} {FREQUENCY:g})"}
    control = [
        "set filetype=binary",
        "save v(diff) i(vshort)",
        f"dc vdiff 0 {proof.STEP:g} {proof.STEP:g}",
        "write step.raw",
        # the largest step equals the sampling step, and the samples are interpolated onto the grid
        f"tran {step:.9e} {(settling + periods) * period:.9e} 0 {step:.9e}",
        "write tran.raw",
    ]
    return bench(design, corner, vdd, k, f"tunable_ota distortion at {amplitude * 2e3:g} mVpp, {FREQUENCY:g} Hz",
                 replaced, control, netlist_path)


def harmonics(time, current, voltage, settling=SETTLING, periods=PERIODS, samples=SAMPLES):
    """HD3 in dBc of the current and its fundamental over that of the voltage, over whole periods after settling."""
    time, current, voltage = (np.asarray(value, dtype=float) for value in (time, current, voltage))
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise CheckError("the transient has no rising time axis")
    period = 1.0 / FREQUENCY
    grid = (settling + np.arange(periods * samples) / samples) * period
    end = (settling + periods) * period
    if time[0] > grid[0] or time[-1] < end * (1 - 1e-9):
        raise CheckError(f"the transient covers {time[0]:.3g} s to {time[-1]:.3g} s, "
                         f"not {grid[0]:.3g} s to {end:.3g} s")
    current = np.fft.rfft(np.interp(grid, time, current))
    voltage = np.fft.rfft(np.interp(grid, time, voltage))
    first, third = current[periods], current[3 * periods]
    if first == 0 or voltage[periods] == 0:
        raise CheckError("the transient has no fundamental")
    return 20.0 * math.log10(abs(third) / abs(first)), first / voltage[periods]


def ratio_at(k, gm, target):
    """Control ratio where a monotone cubic through the swept Gm first reaches target, and the slope there."""
    k, gm = np.asarray(k, dtype=float), np.asarray(gm, dtype=float)
    above = np.flatnonzero(gm >= target)
    if len(above) == 0 or above[0] == 0:
        raise CheckError(f"the sweep from Gm = {gm[0] * 1e6:.3g} uS to {gm[-1] * 1e6:.3g} uS "
                         f"does not cross {target * 1e6:g} uS")
    curve = PchipInterpolator(k, gm)
    index = above[0]
    found = brentq(lambda value: curve(value) - target, k[index - 1], k[index], xtol=1e-9)
    return float(found), float(curve.derivative()(found))


def distortion_run(design, corner, vdd, k, slope, target, folder, settling=SETTLING, periods=PERIODS,
                   samples=SAMPLES, netlist_path=proof.NETLIST):
    """Transient at the k of target Gm, with k moved along the slope until the step Gm lies within GM_TOLERANCE."""
    for attempt in range(TRIES):
        run = Path(folder) / f"try{attempt + 1}"
        spice.run(transient_deck(design, corner, vdd, k, settling, periods, samples, netlist_path), run, name="hd3")
        vectors = spice.read_raw(run / "step.raw")
        for name in ("v(diff)", "i(vshort)"):
            if name not in vectors:
                raise CheckError(f"{run / 'step.raw'} lacks {name}")
        if len(vectors["v(diff)"]) != 2:
            raise CheckError(f"{run / 'step.raw'} holds {len(vectors['v(diff)'])} points, 2 expected")
        gm = 2.0 * (vectors["i(vshort)"][1] - vectors["i(vshort)"][0]) / (vectors["v(diff)"][1] - vectors["v(diff)"][0])
        if abs(gm / target - 1.0) <= GM_TOLERANCE:
            break
        k = k + (target - gm) / slope
    else:
        raise CheckError(f"Gm is {gm * 1e6:.2f} uS after {TRIES} runs, not within {GM_TOLERANCE:.0%} "
                         f"of {target * 1e6:g} uS")

    vectors = spice.read_raw(run / "tran.raw")
    for name in ("time", "v(diff)", "i(vshort)"):
        if name not in vectors:
            raise CheckError(f"{run / 'tran.raw'} lacks {name}")
    hd3, ratio = harmonics(vectors["time"], vectors["i(vshort)"], vectors["v(diff)"], settling, periods, samples)
    # Iout is twice the current of the source between the outputs
    fundamental = 2.0 * ratio
    if abs(fundamental / gm - 1.0) > FUNDAMENTAL_TOLERANCE:
        raise CheckError(f"the fundamental gives Gm = {abs(fundamental) * 1e6:.2f} uS at "
                         f"{math.degrees(np.angle(fundamental)):.1f} deg against {gm * 1e6:.2f} uS from the step")
    return Distortion(k, gm, fundamental, hd3)


# common-mode loop

def loop_deck(design, corner, vdd, cases, netlist_path=proof.NETLIST):
    """Middlebrook's voltage and current injection between cmfb and vgload for each (k, load) case."""
    replaced = {"vloop cmfb vgload 0": "vinject vgload cmfb dc 0 ac 1\niinject 0 vgload dc 0 ac 0\n"
                                       f"cloadp outp vss {cases[0][1]:g}\ncloadn outn vss {cases[0][1]:g}"}
    control = ["set filetype=binary"]
    for index, (k, load) in enumerate(cases):
        control += [
            f"alter @vk[dc] = {k:.9g}",
            f"alter @cloadp[capacitance] = {load:g}",
            f"alter @cloadn[capacitance] = {load:g}",
            "op",
            f"write op{index}.raw v(k) v(outp) v(cmfb)",
            "alter @vinject[acmag] = 1",
            "alter @iinject[acmag] = 0",
            f"ac dec {AC_POINTS} {AC_START:g} {AC_STOP:g}",
            f"write voltage{index}.raw v(cmfb) v(vgload) i(vinject)",
            "alter @vinject[acmag] = 0",
            "alter @iinject[acmag] = 1",
            f"ac dec {AC_POINTS} {AC_START:g} {AC_STOP:g}",
            f"write current{index}.raw v(cmfb) v(vgload) i(vinject)",
        ]
    return bench(design, corner, vdd, cases[0][0], "tunable_ota common-mode loop, injection between cmfb and vgload",
                 replaced, control, netlist_path)


def read_ac(path):
    """Vectors of a binary raw file of one complex plot, by lower-case name."""
    try:
        return spice.read_raw(path, "complex")
    except spice.SpiceError as error:
        raise CheckError(str(error)) from None


def margins(frequency, gain):
    try:
        return loop.margins(frequency, gain)
    except loop.LoopError as error:
        raise CheckError(str(error)) from None


def loop_estimate(points, load):
    """Hand estimate of the loop from device small-signal figures: gain in dB, unity-gain frequency, margin.

    One pole at the outputs (load and the sense gates) and one at cmfb (M27 against the gates of M27, M9
    and M10). The outputs see the loads and trim devices, the input devices being cascoded by the tails.
    """
    def get(name, quantity):
        return float(np.ravel(getattr(points[name], quantity))[0])

    sense = get("M21", "gm") + get("M22", "gm")
    sense_source = sense + get("M21", "gmb") + get("M22", "gmb")
    reference = get("M23", "gm") + get("M24", "gm") + get("M23", "gmb") + get("M24", "gmb")
    # the follower pair drives M28 into the reference pair, which hands the change to M27
    transfer = (sense / sense_source) / (1.0 / get("M28", "gds") + 1.0 / sense_source + 1.0 / reference)
    trim = get("M9", "gm")
    output = get("M7", "gds") + get("M9", "gds")
    gain = transfer * trim / (get("M27", "gm") * output)
    unity = transfer * trim / (get("M27", "gm") * (load + get("M21", "cgg")))
    pole = get("M27", "gm") / (get("M9", "cgg") + get("M10", "cgg") + get("M27", "cgg"))
    return 20.0 * math.log10(gain), unity / (2 * math.pi), 90.0 - math.degrees(math.atan(unity / pole))


def loop_run(design, corner, vdd, cases, folder, netlist_path=proof.NETLIST):
    """Loop gain, unity-gain frequency and phase margin of each (k, load) case in one ngspice run."""
    folder = Path(folder)
    spice.run(loop_deck(design, corner, vdd, cases, netlist_path), folder, name="cmfb")
    found = []
    for index, (k, load) in enumerate(cases):
        point = spice.read_raw(folder / f"op{index}.raw")
        if "v(k)" not in point or not np.isclose(point["v(k)"][0], k, rtol=1e-6, atol=1e-9):
            raise CheckError(f"case {index} ran at k = {point.get('v(k)', [math.nan])[0]:g}, not {k:g}")
        voltage = read_ac(folder / f"voltage{index}.raw")
        current = read_ac(folder / f"current{index}.raw")
        for vectors, name in ((voltage, "voltage"), (current, "current")):
            needed = ("frequency", "v(cmfb)", "v(vgload)", "i(vinject)")
            missing = [vector for vector in needed if vector not in vectors]
            if missing:
                raise CheckError(f"{folder / f'{name}{index}.raw'} lacks {', '.join(missing)}")
        if not np.allclose(voltage["frequency"], current["frequency"]):
            raise CheckError(f"case {index}: the two injections ran at different frequencies")
        found.append(margins(voltage["frequency"].real, loop.loop_gain(voltage, current)))
    return found


# the cm bench

def cm_run(sizing_path, tables_dir, corner, vdd, folder, core_netlist=CORE_NETLIST):
    """Output common-mode error of ota_core from benches/cm.py, in mV."""
    command = [sys.executable, str(CM_BENCH), "--process", corner.process, "--temp", str(corner.temperature),
               "--vdd", f"{vdd:g}", "--netlist", str(Path(core_netlist).resolve()), "--folder", str(folder),
               "--sizing", str(Path(sizing_path).resolve()), "--tables", str(Path(tables_dir).resolve())]
    Path(folder).mkdir(parents=True, exist_ok=True)
    result = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    return read_cm(result.stdout, result.stderr, result.returncode)


def read_cm(stdout, stderr, status):
    if status != 0:
        reason = stderr.strip().splitlines()[-1] if stderr.strip() else f"exit status {status}"
        raise CheckError(f"the cm bench failed: {reason}")
    printed = {}
    for line in stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match:
            raise CheckError(f"the cm bench printed an unparsed line {line!r}")
        try:
            printed[match.group(1)] = float(match.group(2))
        except ValueError:
            raise CheckError(f"the cm bench printed {line!r}, not a number") from None
    if "error_mv" not in printed:
        raise CheckError("the cm bench printed no error_mv")
    return printed["error_mv"]


# the run

@dataclass
class Context:
    design: sizing.Sizing
    sizing_path: Path
    limits: engine.Limits
    rows: dict
    tables_dir: Path
    folder: Path
    netlist: Path = proof.NETLIST
    core_netlist: Path = CORE_NETLIST
    settling: int = SETTLING
    periods: int = PERIODS
    offset_limit_mv: float = math.nan
    offset_samples: int = OFFSET_SAMPLES
    bounds: search.Bounds = None
    spread_samples: int = SPREAD_SAMPLES
    corners: tuple = None
    supplies: tuple = None
    sweeps: dict = field(default_factory=dict)
    _tables: Tables = None
    _results: dict = None

    def __post_init__(self):
        self.corners = tuple(self.corners or self.limits.corners)
        self.supplies = tuple(self.supplies or self.limits.supplies)

    @property
    def items(self):
        return [(corner, vdd) for corner in self.corners for vdd in self.supplies]

    @property
    def tables(self):
        if self._tables is None:
            try:
                self._tables = Tables(self.tables_dir, self.design.kit)
            except TableError as error:
                raise CheckError(str(error)) from None
        return self._tables

    def engine(self, corner):
        """Table-mode engine results of a corner, solved once for every corner of the check."""
        if self._results is None:
            limits = engine.Limits(self.limits.path, self.corners, self.limits.rows)
            self._results = {result.corner.name: result
                             for result in engine.analyse(self.design, self.tables, limits, "table")}
        return self._results[corner.name]

    def estimate(self, corner, vdd, name):
        return self.engine(corner).estimates.get(vdd, {}).get(name, math.nan)

    def engine_points(self, corner, vdd, k):
        """Device points of the engine's sweep at one supply and control ratio."""
        sweep = self.engine(corner).sweep
        index = np.flatnonzero((sweep.vdd == vdd) & np.isclose(sweep.k, k, rtol=0, atol=1e-9))
        if len(index) != 1:
            raise CheckError(f"{corner.name}: the engine has no point at {vdd:g} V and k = {k:g}")
        if sweep.status[index[0]] != "ok":
            raise CheckError(f"{corner.name}: the engine point at {vdd:g} V and k = {k:g} is not solved")
        return {name: OperatingPoint(**{quantity: np.ravel(value)[index] for quantity, value in
                                        vars(entry["point"]).items()})
                for name, entry in sweep.points.items()}

    def sweep(self, corner, vdd):
        """ngspice operating points from K_MIN to K_FS, run once for each corner and supply."""
        key = (corner.name, vdd)
        if key not in self.sweeps:
            try:
                control = self.design.control
                k = np.linspace(control["k_min"], control["k_fs"], SWEEP_POINTS)
                self.sweeps[key] = proof.simulate(self.design, corner, vdd, k,
                                                  self.folder / "points" / f"{corner.name}_{vdd:g}", self.netlist)
            except Exception as error:
                self.sweeps[key] = error
        if isinstance(self.sweeps[key], Exception):
            raise CheckError(f"no operating points: {self.sweeps[key]}")
        return self.sweeps[key]

    def map(self, function, items):
        """function over items, at most WORKERS at once; an exception comes back in place of its result."""
        def guarded(item):
            try:
                return function(item)
            except Exception as error:
                return error

        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            return list(pool.map(guarded, items))


def operating_points(context):
    control = context.design.control
    names = (("gm_min", "uS", context.rows["gm_min"]), ("gm_max", "uS", context.rows["gm_max"]),
             ("idd_gm_max", "uA", context.rows["idd_gm_max"]))
    figures = []
    for (corner, vdd), found in zip(context.items, context.map(lambda item: context.sweep(*item), context.items)):
        case = f"k {control['k_min']:g} / {control['k_fs']:g}"
        if isinstance(found, Exception):
            figures += failed("operating_points", names, corner.name, vdd, case, found)
            continue
        values = (found.gm[0] * 1e6, found.gm[-1] * 1e6, found.idd[-1] * 1e6)
        estimates = ("gm_low_us", "gm_high_us", "idd_gm_high_ua")
        cases = (f"k {found.k[0]:g}", f"k {found.k[-1]:g}", f"k {found.k[-1]:g}")
        for (name, unit, row), value, estimate, where in zip(names, values, estimates, cases):
            figures.append(Figure("operating_points", name, corner.name, vdd, where, float(value), unit, row,
                                  context.estimate(corner, vdd, estimate), "engine, table mode"))
    return figures


def distortion(context):
    target = context.limits.gm_mid_us * 1e-6
    names = (("k_mid", "", None), ("gm_mid", "uS", None), ("hd3", "dBc", context.rows["hd3"]))

    def one(item):
        corner, vdd = item
        found = context.sweep(corner, vdd)
        k, slope = ratio_at(found.k, found.gm, target)
        return distortion_run(context.design, corner, vdd, k, slope, target,
                              context.folder / "hd3" / f"{corner.name}_{vdd:g}", context.settling, context.periods,
                              SAMPLES, context.netlist)

    figures = []
    case = f"{target * 1e6:g} uS"
    for (corner, vdd), found in zip(context.items, context.map(one, context.items)):
        if isinstance(found, Exception):
            figures += failed("hd3", names, corner.name, vdd, case, found)
            continue
        figures.append(Figure("hd3", "k_mid", corner.name, vdd, case, found.k, "", None,
                              context.estimate(corner, vdd, "k_mid"), "engine k of mid-range Gm"))
        figures.append(Figure("hd3", "gm_mid", corner.name, vdd, f"k {found.k:.4f}", found.gm_step * 1e6, "uS",
                              note=f"step Gm, within {GM_TOLERANCE:.0%} of {case}"))
        figures.append(Figure("hd3", "hd3", corner.name, vdd, f"k {found.k:.4f}", found.hd3_dbc, "dBc",
                              context.rows["hd3"], context.estimate(corner, vdd, "hd3_dbc"), "engine static estimate"))
    return figures


def loop_cases(design):
    return [(design.control[end], load) for end in ("k_min", "k_fs") for load in LOADS]


def common_mode_loop(context):
    cases = loop_cases(context.design)
    names = (("cmfb_gain", "dB", None), ("cmfb_unity", "MHz", None), ("cmfb_pm", "deg", context.rows["cmfb_pm"]))

    def one(item):
        corner, vdd = item
        return loop_run(context.design, corner, vdd, cases, context.folder / "cmfb" / f"{corner.name}_{vdd:g}",
                        context.netlist)

    figures = []
    for (corner, vdd), found in zip(context.items, context.map(one, context.items)):
        for index, (k, load) in enumerate(cases):
            case = f"k {k:g}, {load * 1e12:g} pF"
            if isinstance(found, Exception):
                figures += failed("cmfb", names, corner.name, vdd, case, found)
                continue
            try:
                estimates = loop_estimate(context.engine_points(corner, vdd, k), load)
                estimates = (estimates[0], estimates[1] * 1e-6, estimates[2])
            except CheckError:
                estimates = (math.nan,) * 3
            gain, unity, margin = found[index]
            for (name, unit, row), value, estimate in zip(names, (gain, unity * 1e-6, margin), estimates):
                figures.append(Figure("cmfb", name, corner.name, vdd, case, value, unit, row, estimate,
                                      "hand estimate from engine points"))
    return figures


def common_mode_error(context):
    names = (("cm_error", "mV", context.rows["cm_error"]),)

    def one(item):
        corner, vdd = item
        return cm_run(context.sizing_path, context.tables_dir, corner, vdd,
                      context.folder / "cm" / f"{corner.name}_{vdd:g}", context.core_netlist)

    figures = []
    for (corner, vdd), found in zip(context.items, context.map(one, context.items)):
        if isinstance(found, Exception):
            figures += failed("cm", names, corner.name, vdd, "k 0 to K_FS, ideal tails", found)
            continue
        figures.append(Figure("cm", "cm_error", corner.name, vdd, "k 0 to K_FS, ideal tails", found, "mV",
                              context.rows["cm_error"]))
    return figures


def input_offset(context):
    """Offset sigma from OFFSET_SAMPLES mismatch samples at 55 uS, at the corners whose engine figure lies
    within OFFSET_SHARE of the worst, held to the true sigma that the row's sample sigma needs."""
    row = context.rows["offset"]
    bound = engine.Row("offset", context.offset_limit_mv, "max", row.supplies)
    supplies = [vdd for vdd in row.supplies if vdd in context.supplies]
    if not supplies:
        return []
    offsets = {corner.name: max(context.estimate(corner, vdd, "offset_mv") for vdd in supplies)
               for corner in context.corners}
    chosen = offset_corners(offsets)
    target = context.limits.gm_mid_us * 1e-6
    names = (("offset", "mV", bound),)
    figures = []
    for corner in context.corners:
        for vdd in supplies:
            if corner.name not in chosen:
                continue
            case = f"{context.offset_samples} samples at {target * 1e6:g} uS"
            try:
                found = context.sweep(corner, vdd)
                k, _ = ratio_at(found.k, found.gm, target)
                run = offset.simulate(context.design, corner, vdd, k, context.offset_samples, offset.SEED,
                                      context.folder / "offset" / f"{corner.name}_{vdd:g}", context.netlist)
            except Exception as error:
                figures += failed("offset", names, corner.name, vdd, case, error)
                continue
            figures.append(Figure("offset", "offset", corner.name, vdd, f"{case}, k {k:.4f}", run.sigma_mv, "mV",
                                  bound, context.estimate(corner, vdd, "offset_mv"), "engine, table mode"))
    return figures


def least_margin(margins):
    """Key of the least margin; a margin that is not a number is taken first."""
    if not margins:
        raise CheckError("no margins to choose from")
    unknown = [key for key, value in margins.items() if not math.isfinite(value)]
    if unknown:
        return unknown[0]
    return min(margins, key=lambda key: margins[key])


def below_bound(samples, bounds):
    """Samples of samples that may fall below gm_max at the share of the failure budget that the guard
    gives gm_max, rounded up to whole samples."""
    share = norm.sf(bounds.gm_sigmas)
    return math.ceil(samples * share - 1e-9)


def gm_spread_at_k_fs(context):
    """Gm sigma and the samples below gm_max from SPREAD_SAMPLES mismatch samples at K_FS, at the corner and
    supply of least guarded gm_max margin in the engine."""
    if context.bounds is None:
        raise CheckError("the Gm Monte Carlo needs the search's bounds")
    row = context.rows["gm_max"]
    margins = {}
    for corner in context.corners:
        found = search.margins([context.engine(corner)], context.limits, context.bounds,
                               context.design.operating["vcm"])
        for vdd in row.supplies:
            if vdd in context.supplies:
                margins[(corner, vdd)] = found.get(("gm_max", corner.name, vdd), math.nan)
    if not margins:
        return []
    corner, vdd = least_margin(margins)
    k = context.design.control["k_fs"]
    count = below_bound(context.spread_samples, context.bounds)
    below = engine.Row("gm_below", count, "max", row.supplies)
    names = (("gm_sigma", "uS", None), ("gm_mean", "uS", None), ("gm_below", "", below))
    case = f"{context.spread_samples} samples at K_FS, k {k:g}"
    try:
        run = gm_spread.simulate(context.design, corner, vdd, k, context.spread_samples, gm_spread.SEED,
                                 context.folder / "gm_spread" / f"{corner.name}_{vdd:g}", context.netlist)
    except Exception as error:
        return failed("gm_spread", names, corner.name, vdd, case, error)
    sweep = context.engine(corner).sweep
    index = np.flatnonzero((sweep.vdd == vdd) & np.isclose(sweep.k, k, rtol=0, atol=1e-9))
    sigma = float(sweep.columns["sigma_gm_us"][index[0]]) if len(index) == 1 else math.nan
    gm = float(sweep.columns["gm_us"][index[0]]) if len(index) == 1 else math.nan
    note = f"guarded margin {margins[(corner, vdd)] * 100:+.2f} %"
    return [Figure("gm_spread", "gm_sigma", corner.name, vdd, case, run.sigma_us, "uS", None, sigma, note),
            Figure("gm_spread", "gm_mean", corner.name, vdd, case, run.mean_us, "uS", None, gm, note),
            Figure("gm_spread", "gm_below", corner.name, vdd, f"{case}, below {row.bound:g} uS",
                   float(run.below(row.bound)), "", below, math.nan, note)]


@dataclass(frozen=True)
class Measurement:
    name: str
    rows: tuple
    run: object


MEASUREMENTS = (
    Measurement("operating_points", ("gm_min", "gm_max", "idd_gm_max"), operating_points),
    Measurement("hd3", ("hd3",), distortion),
    Measurement("cmfb", ("cmfb_pm",), common_mode_loop),
    Measurement("cm", ("cm_error",), common_mode_error),
    Measurement("offset", ("offset",), input_offset),
    Measurement("gm_spread", (), gm_spread_at_k_fs),
)


def children_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def own_seconds():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


def run(context, measurements=MEASUREMENTS):
    """Figures of every measurement, and the core-seconds of the ngspice and bench processes of each."""
    figures, seconds = [], {}
    for measurement in measurements:
        start = children_seconds()
        figures += measurement.run(context)
        seconds[measurement.name] = children_seconds() - start
    return figures, seconds


def unmeasured(rows, measurements=MEASUREMENTS):
    measured = {row for measurement in measurements for row in measurement.rows}
    return [name for name in rows if name not in measured]


def matches_netlist(design, netlist_path, core_netlist):
    """Refuse netlists that were not written from this sizing; the title lines name the file and are skipped."""
    for path, text in ((netlist_path, netlist.render_tunable_ota(design)),
                       (core_netlist, netlist.render_cell(design, "ota_core"))):
        try:
            written = Path(path).read_text()
        except OSError as error:
            raise CheckError(f"{path}: cannot be read ({error.strerror})") from None
        if written.splitlines()[1:] != text.splitlines()[1:]:
            raise CheckError(f"{path} was not written from {design.path}; run make netlist")


# report

def summary(figures, seconds, own, rows, context, measurements=MEASUREMENTS):
    counts = {status: sum(figure.status == status for figure in figures) for status in ("pass", "miss", "error")}
    lines = [f"result: {counts['pass']} pass, {counts['miss']} miss, {counts['error']} error"]
    for figure in figures:
        if figure.status == "miss":
            lines.append(f"miss: {figure.name} at {figure.corner} {figure.vdd:g} V, {figure.case}: "
                         f"{figure.value:.4g} {figure.unit}, bound {figure.bound}")
    for figure in figures:
        if figure.status == "error":
            lines.append(f"error: {figure.name} at {figure.corner} {figure.vdd:g} V, {figure.case}: {figure.error}")
    for name in dict.fromkeys(figure.row.name for figure in figures if figure.row is not None):
        bounded = [figure for figure in figures if figure.row is not None and figure.row.name == name
                   and figure.status in ("pass", "miss")]
        if bounded:
            chosen = worst(bounded)
            lines.append(f"worst {name}: {chosen.value:.4g} {chosen.unit} at {chosen.corner} {chosen.vdd:g} V, "
                         f"{chosen.case} (bound {chosen.bound})")
    for name in unmeasured(rows, measurements):
        if name == "offset":
            offsets = {}
            for corner in context.corners:
                values = [context.estimate(corner, vdd, "offset_mv") for vdd in rows["offset"].supplies]
                offsets[corner.name] = max(values) if all(math.isfinite(value) for value in values) else math.nan
            chosen = offset_corners(offsets)
            lines.append(f"not measured: offset; {OFFSET_SAMPLES} Monte Carlo samples are due at "
                         f"{', '.join(chosen)} (engine offset within {OFFSET_SHARE:.0%} of the worst)")
        else:
            lines.append(f"not measured: {name}")
    lines.append("core-seconds: " + ", ".join(f"{name} {value:.1f}" for name, value in seconds.items())
                 + f", lofts {own:.1f}, total {sum(seconds.values()) + own:.1f}")
    return lines


def _cell(figure, form="{:.2f}"):
    if figure is None:
        return ""
    if figure.status == "error":
        return "error"
    text = form.format(figure.value)
    return text if figure.status == "-" else f"{text} {figure.status}"


def _against(figure, form, unit):
    """The estimate beside a figure, with its difference in percent or in the figure's own unit."""
    if figure is None or not math.isfinite(figure.estimate) or not math.isfinite(figure.value):
        return "-"
    if unit == "%":
        return f"{form.format(figure.estimate)} ({(figure.estimate / figure.value - 1) * 100:+.1f} %)"
    return f"{form.format(figure.estimate)} ({figure.estimate - figure.value:+.1f} {unit})"


def table(figures, context, title):
    found = {(figure.name, figure.corner, figure.vdd, figure.case if figure.measurement == "cmfb" else ""): figure
             for figure in figures}

    def get(name, corner, vdd, case=""):
        return found.get((name, corner.name, vdd, case))

    def bound(name):
        row = context.rows[name]
        sign = "<=" if row.sense == "max" else ">="
        held = "/".join(f"{vdd:g}" for vdd in row.supplies)
        supplies = "" if set(context.supplies) <= set(row.supplies) else f" at {held} V"
        return f"{sign} {row.bound:g}{supplies}"

    def line(start, cells, widths):
        return (start + "  ".join(cell.ljust(width) for cell, width in zip(cells, widths))).rstrip()

    lines = [title, ""]
    columns = (("Gm K_MIN uS", "gm_min", "{:.2f}", "%"), ("Gm K_FS uS", "gm_max", "{:.1f}", "%"),
               ("idd K_FS uA", "idd_gm_max", "{:.1f}", "%"),
               (f"k {context.limits.gm_mid_us:g} uS", "k_mid", "{:.3f}", "%"),
               ("HD3 dBc", "hd3", "{:.1f}", "dB"), ("cm error mV", "cm_error", "{:.1f}", ""))
    widths = [16, 17, 14, 15, 14, 11]
    lines.append(line("corner    vdd  ", [column[0] for column in columns], widths))
    lines.append(line("bound          ", [bound(column[1]) if column[1] in context.rows else "" for column in columns],
                      widths))
    for corner, vdd in context.items:
        cells = [_cell(get(name, corner, vdd), form) for _, name, form, _ in columns]
        lines.append(line(f"{corner.name:<8}  {vdd:3.1f}  ", cells, widths))
    lines.append("")
    lines.append("engine in table mode, and its difference from ngspice")
    for corner, vdd in context.items:
        cells = [_against(get(name, corner, vdd), form, unit) for _, name, form, unit in columns[:5]]
        lines.append(line(f"{corner.name:<8}  {vdd:3.1f}  ", cells, widths))
    lines.append("")

    lines.append(f"common-mode loop, phase margin {bound('cmfb_pm')} deg, hand estimates from the engine's devices")
    lines.append("                                  ngspice                          estimate")
    lines.append("corner    vdd  k     load    gain dB  unity MHz  margin deg   gain dB  unity MHz  margin deg")
    for corner, vdd in context.items:
        for k, load in loop_cases(context.design):
            case = f"k {k:g}, {load * 1e12:g} pF"
            chosen = [get(name, corner, vdd, case) for name in ("cmfb_gain", "cmfb_unity", "cmfb_pm")]
            cells = [_cell(figure, form) for figure, form in zip(chosen, ("{:.1f}", "{:.3f}", "{:.1f}"))]
            estimates = [form.format(figure.estimate) if figure is not None else ""
                         for figure, form in zip(chosen, ("{:.1f}", "{:.3f}", "{:.1f}"))]
            lines.append(f"{corner.name:<8}  {vdd:3.1f}  {k:<4g}  {load * 1e12:2g} pF  {cells[0]:>7}  {cells[1]:>9}  "
                         f"{cells[2]:<11}  {estimates[0]:>7}  {estimates[1]:>9}  {estimates[2]:>10}")

    chosen = {figure.name: figure for figure in figures if figure.measurement == "gm_spread"}
    if chosen:
        sigma, mean, below = chosen.get("gm_sigma"), chosen.get("gm_mean"), chosen.get("gm_below")
        lines.append("")
        lines.append(f"Gm under mismatch at K_FS, at the corner of least guarded gm_max margin in the engine "
                     f"({below.note})")
        lines.append(f"{below.corner:<8}  {below.vdd:3.1f}  {sigma.case}")
        lines.append(f"  Gm mean {_cell(mean)} uS, engine {_against(mean, '{:.1f}', '%')}")
        lines.append(f"  Gm sigma {_cell(sigma, '{:.3f}')} uS, engine {_against(sigma, '{:.3f}', '%')}")
        lines.append(f"  samples below {context.rows['gm_max'].bound:g} uS: {_cell(below, '{:.0f}')} "
                     f"(bound {below.bound})")

    chosen = [figure for figure in figures if figure.name == "offset"]
    if chosen:
        lines.append("")
        lines.append(f"offset sigma, held to a true sigma of {context.offset_limit_mv:.2f} mV "
                     f"so that the row's own sample sigma stays {bound('offset')} mV")
        for figure in chosen:
            lines.append(f"{figure.corner:<8}  {figure.vdd:3.1f}  {figure.case:<36}  {_cell(figure):<12}  "
                         f"engine {_against(figure, '{:.2f}', '%')}")
    return lines


def write_figures(figures, seconds, own, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("measurement", "figure", "corner", "vdd", "case", "value", "unit", "bound", "status",
                         "estimate", "estimate_source", "error"))
        for figure in figures:
            writer.writerow([figure.measurement, figure.name, figure.corner, f"{figure.vdd:g}", figure.case,
                             f"{figure.value:.6g}" if math.isfinite(figure.value) else "", figure.unit, figure.bound,
                             figure.status, f"{figure.estimate:.6g}" if math.isfinite(figure.estimate) else "",
                             figure.note, figure.error])
        for name, value in list(seconds.items()) + [("lofts", own)]:
            writer.writerow([name, "core_seconds", "", "", "", f"{value:.2f}", "s", "", "-", "", "", ""])


def main(arguments):
    parser = argparse.ArgumentParser(prog="lofts check", description="figures of a sizing on the schematic")
    parser.add_argument("sizing", type=Path, help="sizing file, for example design/sizing.toml")
    parser.add_argument("--tables", type=Path, default=TABLES_DIR, help="device tables of make tables")
    parser.add_argument("--limits", type=Path, default=engine.LIMITS, help="limits of the specification")
    parser.add_argument("--signoff", type=Path, default=SIGNOFF, help="sign-off configuration with row cm_error")
    parser.add_argument("--output", type=Path, default=CHECK_DIR, help="folder of the runs, figures.csv and table.txt")
    parser.add_argument("--only", nargs="+", choices=[measurement.name for measurement in MEASUREMENTS],
                        help="run only these measurements")
    parser.add_argument("--record", type=Path, help="also write the table here, for example beside the sizing")
    options = parser.parse_args(arguments)

    start = own_seconds()
    design = sizing.load(options.sizing)
    limits, rows = read_rows(options.limits, options.signoff)
    matches_netlist(design, proof.NETLIST, CORE_NETLIST)
    bounds = search.read_bounds(options.limits, options.signoff)[1]
    context = Context(design, options.sizing, limits, rows, options.tables, options.output,
                      offset_limit_mv=bounds.offset_limit_mv, bounds=bounds)
    context.engine(limits.corners[0])
    measurements = [measurement for measurement in MEASUREMENTS
                    if options.only is None or measurement.name in options.only]
    figures, seconds = run(context, measurements)
    own = own_seconds() - start

    title = f"schematic check of {options.sizing}, written by python3 -m lofts check"
    lines = table(figures, context, title) + [""] + summary(figures, seconds, own, rows, context, measurements)
    options.output.mkdir(parents=True, exist_ok=True)
    write_figures(figures, seconds, own, options.output / "figures.csv")
    text = "\n".join(lines) + "\n"
    (options.output / "table.txt").write_text(text)
    if options.record:
        netlist.write_atomic(options.record, text)
    print(text, end="")

    return exit_status(figures)


def exit_status(figures):
    """2 when a figure could not be measured, 1 when one misses its bound, 0 otherwise."""
    statuses = {figure.status for figure in figures}
    if not figures or "error" in statuses:
        return 2
    return 1 if "miss" in statuses else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
