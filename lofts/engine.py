"""Operating points of tunable_ota over its control range and corners."""

import copy
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize.elementwise import find_root

from lofts.devices import L_REF, OperatingPoint
from lofts.tables import TableError
from lofts.topology import BIAS_REF, GM_CONTROL, OTA_CORE, PLAIN, staged

LIMITS = Path("signoff/tunable_ota.limits.toml")

MODES = ("table", "square_law")
K_POINTS = 11

# flag bounds of the architecture (section Solver)
AMPLITUDE_PP = 0.2
SATURATION_MARGIN = 0.05
SIGMAS = 3.0
LOOP_OPEN = 0.05
CMFB_POLE_RATIO = 0.4
LOAD_CAPACITANCE = 1e-12

# solver
ITERATIONS = 80
TOLERANCE = 1e-8
PASSES = 2
SETTLING = 8
SETTLED = 1e-4
RESIDUAL = 1e-4
CURRENT_FLOOR = 1e-30
HARMONIC_SAMPLES = 32
STARTUP_LEAK = 0.01
MID_TOLERANCE = 0.01

# Gm of the filter's lowest lock, where the row dc_gain reads the open-output gain
GAIN_GM_US = 7.5

# devices drawn to work in triode or to stay off
TRIODE = ("MT", "M28", "MS3")
OFF = ("MS1",)

# devices whose threshold moves Gm at a given k, and the shift of their slopes
SPREAD_DEVICES = ("MA", "MB", "MT", "MP1", "MP2", "MPA", "MPB", "MI",
                  "M11", "M12", "M13", "M14", "M15", "M16", "M17", "M1", "M2")
SPREAD_STEP = 1e-3

FLAGS = ("eq7", "saturation", "loop_open", "sign", "cmfb")

# devices solved as the two halves of one pair
HALVES = (("M3", "M4"), ("M5", "M6"), ("M7", "M8"), ("M9", "M10"), ("M21", "M22"), ("M23", "M24"))
CASCODE_HALVES = (("M31", "M32"), ("M33", "M34"))

# nodes in the order they are solved, and the reasons the common mode cannot be held
SOLVED = ("nr", "na", "nb", "ns", "ib", "ia", "vg1", "d", "vg2", "p1", "p2", "pr1", "pr2", "vrep", "vgload", "vbias",
          "sy", "sx", "vout")
CASCODE_SOLVED = {"nmos": ("np", "nf", "vcn", "xp"), "pmos": ("vcp", "yr", "yp", "yc", "yb")}
CAUSES = (
    "the start-up device MS1 conducts at the operating point",
    "the main loads carry more than (I1 + I2)/2, so the trim cannot balance the outputs",
    "M9 and M10 cannot supply the trim current with their gates at vss",
    "the trim needs more current than the CMFB tails give, so the output common mode is not held",
)

# rows the engine scores and the bound it reads from each
ROWS = {
    "gm_min": "max",
    "gm_max": "min",
    "idd_gm_max": "max",
    "hd3": "max",
    "offset": "max",
    "dc_gain": "min",
}


class EngineError(ValueError):
    pass


# limits

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temperature: int


@dataclass(frozen=True)
class Row:
    name: str
    bound: float
    sense: str
    supplies: tuple

    def misses(self, value):
        if value is None or not math.isfinite(value):
            return True
        return value > self.bound if self.sense == "max" else value < self.bound


@dataclass(frozen=True)
class Limits:
    path: Path
    corners: tuple
    rows: dict

    @property
    def supplies(self):
        return tuple(sorted({vdd for row in self.rows.values() for vdd in row.supplies}))

    @property
    def gm_mid_us(self):
        return 0.5 * (self.rows["gm_min"].bound + self.rows["gm_max"].bound)


def _read_toml(path):
    try:
        return tomllib.loads(path.read_text())
    except OSError as error:
        raise EngineError(f"{path}: cannot be read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise EngineError(f"{path}: not valid TOML ({error})") from None


def read_limits(path=LIMITS):
    path = Path(path)
    data = _read_toml(path)

    corners = []
    for entry in data.get("corner", []):
        try:
            name, process, temperature = entry["name"], entry["process"], entry["temp"]
        except (KeyError, TypeError):
            raise EngineError(f"{path}: a [[corner]] lacks name, process or temp") from None
        if not isinstance(temperature, int) or isinstance(temperature, bool):
            raise EngineError(f"{path}: corner {name} has temp = {temperature!r}, not a whole number")
        corners.append(Corner(str(name), str(process), temperature))
    if not corners:
        raise EngineError(f"{path}: no [[corner]] is given")

    specs = {entry.get("name"): entry for entry in data.get("spec", []) if isinstance(entry, dict)}
    rows = {}
    for name, sense in ROWS.items():
        if name not in specs:
            raise EngineError(f"{path}: the engine needs the row {name!r}, which is missing")
        spec = specs[name]
        bound = spec.get(sense)
        if isinstance(bound, bool) or not isinstance(bound, (int, float)):
            raise EngineError(f"{path}: row {name!r} has no {sense} bound")
        at = spec.get("at", {})
        if not isinstance(at, dict):
            raise EngineError(f"{path}: row {name!r} has at = {at!r}, not a table")
        supplies = at.get("vdd")
        supplies = supplies if isinstance(supplies, list) else [supplies]
        if not supplies or not all(isinstance(vdd, (int, float)) and not isinstance(vdd, bool) for vdd in supplies):
            raise EngineError(f"{path}: row {name!r} gives no supply in at.vdd")
        rows[name] = Row(name, float(bound), sense, tuple(float(vdd) for vdd in supplies))
    return Limits(path, tuple(corners), rows)


def read_row(path, name):
    """One [[spec]] row of a TOML file as an engine row, its bound read from max or min."""
    path = Path(path)
    data = _read_toml(path)
    found = [entry for entry in data.get("spec", []) if isinstance(entry, dict) and entry.get("name") == name]
    if len(found) != 1:
        raise EngineError(f"{path}: {len(found)} rows named {name!r}, one expected")
    entry = found[0]
    senses = [sense for sense in ("max", "min") if sense in entry]
    if len(senses) != 1:
        raise EngineError(f"{path}: row {name!r} needs exactly one of max and min")
    bound = entry[senses[0]]
    if isinstance(bound, bool) or not isinstance(bound, (int, float)):
        raise EngineError(f"{path}: row {name!r} has {senses[0]} = {bound!r}, not a number")
    supplies = entry.get("at", {}).get("vdd") if isinstance(entry.get("at"), dict) else None
    supplies = supplies if isinstance(supplies, list) else [supplies]
    if not all(isinstance(vdd, (int, float)) and not isinstance(vdd, bool) for vdd in supplies):
        raise EngineError(f"{path}: row {name!r} gives no supply in at.vdd")
    return Row(name, float(bound), senses[0], tuple(float(vdd) for vdd in supplies))


# device models

class TableModel:
    mode = "table"

    def __init__(self, tables, process, temperature):
        self.devices = {}
        self._bounds = {}
        for type in ("nfet", "pfet"):
            self.devices[type] = table = tables.device(type, process, temperature)
            grid = np.array(table.grid())
            self._bounds[type] = (grid[:, 0], grid[:, 1])
        self._diodes = {}

    def op(self, device, vgs, vds, vsb):
        table = self.devices[device.type]
        lowest, highest = self._bounds[device.type]
        count = max(np.size(vgs), np.size(vds), np.size(vsb))
        points = np.empty((count, 3))
        points[:, 0], points[:, 1], points[:, 2] = vgs, vds, vsb
        finite = np.isfinite(points)
        bad = None
        if not finite.all():
            bad = ~finite.all(axis=1)
            points[bad] = 0.0
        np.maximum(points, lowest, out=points)
        np.minimum(points, highest, out=points)
        width = device.total_w if np.ndim(device.total_w) else np.full(count, device.total_w)
        point = table.evaluate_points(points, device.l, width)
        if bad is not None:
            point = OperatingPoint(**{name: np.where(bad, np.nan, value) for name, value in vars(point).items()})
        return point

    def op_many(self, devices, vgs, vds, vsb):
        """op() of several devices of one type and length in one table call."""
        count = len(vgs[0])
        width = np.repeat([device.total_w for device in devices], count)
        joined = _Joined(devices[0].type, devices[0].l, width)
        point = self.op(joined, np.concatenate(vgs), np.concatenate(vds), np.concatenate(vsb))
        return [OperatingPoint(**{name: value[index * count:(index + 1) * count] for name, value in vars(point).items()})
                for index in range(len(devices))]

    def outside(self, device, vgs, vds, vsb):
        """Points whose voltages lie outside the grid by more than 1 mV, VGS below 0 excepted."""
        _, highest = self._bounds[device.type]
        return ((vgs > highest[0] + 1e-3) | (vds > highest[1] + 1e-3) | (vsb > highest[2] + 1e-3)
                | (vsb < -1e-3))

    def diode_vgs(self, device, current):
        """VGS of a diode-connected device with its source at its bulk."""
        key = (device.type, device.l)
        if key not in self._diodes:
            table = self.devices[device.type]
            gate = np.arange(0.0, table.vgs[-1] + 1e-9, 0.005)
            density = table.evaluate(gate, gate, np.zeros_like(gate), device.l, np.full_like(gate, table.width)).id
            with np.errstate(divide="ignore", invalid="ignore"):
                density = np.log(density / table.width)
                rising = np.isfinite(density) & (np.diff(density, prepend=-np.inf) > 0)
            # the top run over which the density rises at every step
            used = np.arange(np.flatnonzero(~rising)[-1] + 1 if not rising.all() else 0, len(gate))
            self._diodes[key] = (PchipInterpolator(density[used], gate[used], extrapolate=False),
                                 density[used[0]], density[used[-1]], gate[used[0]], gate[used[-1]])
        spline, low, high, gate_low, gate_high = self._diodes[key]
        target = np.log(np.maximum(np.asarray(current, dtype=float), CURRENT_FLOOR) / device.total_w)
        gate = spline(np.clip(target, low, high))
        gate = np.where(target < low, gate_low, np.where(target > high, gate_high, gate))
        return np.where(np.isfinite(current), gate, np.nan)

    def square_law(self, device):
        table = self.devices[device.type]
        return table.square_law(device.l)


@dataclass(frozen=True)
class _Joined:
    type: str
    l: float
    total_w: np.ndarray


class SquareLawModel:
    """One KP and Vth a type, fitted at L_REF, no body effect, no channel-length modulation."""

    mode = "square_law"

    def __init__(self, tables, process, temperature):
        self.laws = {}
        self.oxide = {}
        for type in ("nfet", "pfet"):
            device = tables.device(type, process, temperature)
            law = device.square_law(L_REF)
            self.laws[type] = law
            # gate capacitance per area, 2/3 Cox W L in saturation
            point = device.op(law.vth + 0.5, 1.5, 0.0, L_REF, device.width)
            self.oxide[type] = 1.5 * float(point.cgg) / (device.width * L_REF)

    def op(self, device, vgs, vds, vsb):
        law = self.laws[device.type]
        vgs, vds, vsb = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (vgs, vds, vsb)))
        beta = law.kp * device.total_w / device.l
        overdrive = np.clip(vgs - law.vth, 0.0, None)
        vds = np.clip(vds, 0.0, None)
        saturated = vds >= overdrive
        current = np.where(saturated, 0.5 * beta * overdrive ** 2, beta * (overdrive * vds - 0.5 * vds ** 2))
        gm = np.where(saturated, beta * overdrive, beta * vds)
        gds = np.where(saturated, 0.0, beta * (overdrive - vds))
        capacitance = np.full(vgs.shape, self.oxide[device.type] * device.total_w * device.l / 1.5)
        return OperatingPoint(id=current, gm=gm, gds=gds, gmb=np.zeros(vgs.shape), vth=np.full(vgs.shape, law.vth),
                              vdsat=overdrive, cgg=capacitance)

    def op_many(self, devices, vgs, vds, vsb):
        return [self.op(device, *voltages) for device, voltages in zip(devices, zip(vgs, vds, vsb))]

    def outside(self, device, vgs, vds, vsb):
        return np.zeros(np.shape(vgs), dtype=bool)

    def diode_vgs(self, device, current):
        law = self.laws[device.type]
        beta = law.kp * device.total_w / device.l
        return law.vth + np.sqrt(2.0 * np.clip(np.asarray(current, dtype=float), 0.0, None) / beta)

    def square_law(self, device):
        return self.laws[device.type]


class Shifted:
    """A device model with the threshold of named devices raised, by volts a point, as mismatch moves it."""

    # the joined table call of Circuit.sources has no device names to shift
    joins = False

    def __init__(self, model, shifts):
        self.model = model
        self.mode = model.mode
        self.shifts = shifts

    def _shift(self, device):
        return self.shifts.get(getattr(device, "name", None), 0.0)

    def op(self, device, vgs, vds, vsb):
        return self.model.op(device, np.asarray(vgs) - self._shift(device), vds, vsb)

    def op_many(self, devices, vgs, vds, vsb):
        return [self.op(device, *voltages) for device, voltages in zip(devices, zip(vgs, vds, vsb))]

    def outside(self, device, vgs, vds, vsb):
        return self.model.outside(device, np.asarray(vgs) - self._shift(device), vds, vsb)

    def diode_vgs(self, device, current):
        return self.model.diode_vgs(device, current) + self._shift(device)

    def square_law(self, device):
        return self.model.square_law(device)


def model(mode, tables, corner):
    if mode not in MODES:
        raise EngineError(f"mode {mode!r} is not one of {', '.join(MODES)}")
    kind = TableModel if mode == "table" else SquareLawModel
    try:
        return kind(tables, corner.process, corner.temperature)
    except TableError as error:
        raise EngineError(f"corner {corner.name} ({corner.process}, {corner.temperature} C) is missing from the "
                          f"tables: {error}") from None


# solver

def root(function, low, high, tolerance=None, iterations=None):
    """Zero of a monotonic function of each element between low and high (find_root of scipy).

    Elements without a sign change, with a value that is not finite, or not
    settled within the iteration count, come back as NaN.
    """
    tolerance = TOLERANCE if tolerance is None else tolerance
    iterations = ITERATIONS if iterations is None else iterations
    shape = np.broadcast_shapes(np.shape(low), np.shape(high), np.shape(function(np.asarray(low, dtype=float))))
    low, high = (np.broadcast_to(np.asarray(value, dtype=float), shape).ravel() for value in (low, high))
    point = low.copy()
    unusable = np.zeros(low.size, dtype=bool)

    # evaluate on the whole point and pick the searched elements, because find_root passes only
    # the elements still searching and the callers' functions close over whole arrays
    def searched(x, index):
        point[index] = x
        value = np.broadcast_to(function(point.reshape(shape)), shape).ravel()[index]
        unusable[index] |= ~np.isfinite(value)
        return value

    result = find_root(searched, (low, high), args=(np.arange(low.size),), maxiter=iterations,
                       tolerances={"xatol": tolerance, "xrtol": 0.0})
    return np.where(result.success & ~unusable, result.x, np.nan).reshape(shape)


def newton(function, low, high, start=None, rising=True, tolerance=None, iterations=None):
    """Zero of a monotonic function given with its slope, Newton steps kept inside a shrinking bracket.

    rising tells which way the function goes, since the slope can be 0 on
    a flat stretch (a square-law device in saturation).

    Elements whose zero lies outside low to high, or that do not settle
    within the iteration count, come back as NaN.
    """
    tolerance = TOLERANCE if tolerance is None else tolerance
    iterations = ITERATIONS if iterations is None else iterations
    low, high = (np.array(np.broadcast_to(value, np.broadcast(low, high).shape), dtype=float) for value in (low, high))
    lowest, highest = low.copy(), high.copy()
    x = 0.5 * (low + high) if start is None else np.clip(np.where(np.isfinite(start), start, 0.5 * (low + high)),
                                                             low, high)
    settled = np.zeros(x.shape, dtype=bool)
    for _ in range(iterations):
        value, slope = function(x)
        above = value > 0 if rising else value < 0
        high = np.where(above, x, high)
        low = np.where(above, low, x)
        candidate = x - value / np.where(slope != 0, slope, np.inf)
        inside = (candidate > low) & (candidate < high) & (slope != 0)
        following = np.where(value == 0, x, np.where(inside, candidate, 0.5 * (low + high)))
        settled |= np.isfinite(value) & (np.abs(following - x) <= tolerance)
        x = np.where(settled, x, following)
        if settled.all():
            break
    edge = (np.abs(x - lowest) <= 2 * tolerance) | (np.abs(x - highest) <= 2 * tolerance)
    return np.where(settled & ~edge, x, np.nan)


class Circuit:
    """tunable_ota at one corner, solved node by node from its device model."""

    def __init__(self, design, model, gm_min_us=math.inf, stage=PLAIN):
        self.model = model
        self.vcm = design.operating["vcm"]
        self.control = design.control
        self.gm_min_us = gm_min_us
        self.stage = stage
        self.core_connections = staged(stage)
        self.connections = self.core_connections + GM_CONTROL + BIAS_REF
        self.drain_node = "xp" if stage.nmos else "vout"
        self.causes = {}
        self.devices = {}
        for cell in ("ota_core", "gm_control", "bias_ref"):
            self.devices.update(design.cells[cell])
        missing = [connection.name for connection in self.connections if connection.name not in self.devices]
        if missing:
            raise EngineError(f"the output stage {stage.name} needs ota_core.{missing[0]}, which the sizing lacks")
        for first, second in HALVES + tuple(pair for pair in CASCODE_HALVES if pair[0] in self.devices):
            one, other = self.devices[first], self.devices[second]
            if (one.w, one.l, one.nf, one.units) != (other.w, other.l, other.nf, other.units):
                raise EngineError(f"ota_core.{first} and ota_core.{second} differ in size; the engine solves them "
                                  f"as the two halves of one pair")
        self._bias = {}

    def with_model(self, model):
        """The same circuit on another device model, with nothing solved kept."""
        other = copy.copy(self)
        other.model, other.causes, other._bias = model, {}, {}
        return other

    def current(self, name, vgs, vds, vsb=0.0):
        return self.model.op(self.devices[name], vgs, vds, vsb).id

    def _note(self, cause, found):
        self.causes[cause] = self.causes.get(cause, False) | found

    def branch(self, name, vgs, vds, vsb, gate, drain, bulk):
        """Current and its slope against one node, given how VGS, VDS and VSB move with that node."""
        point = self.model.op(self.devices[name], vgs, vds, vsb)
        return point.id, point.gm * gate + point.gds * drain - point.gmb * bulk

    def diode(self, name, current):
        return self.model.diode_vgs(self.devices[name], current)

    # bias_ref
    def reference(self, vdd):
        def state(vs, passes=PASSES):
            j = self.current("MT", vdd, vs)
            vnb = vdd - self.diode("MP2", j)
            vna = self.diode("MA", j)
            for _ in range(passes):
                vna = self.diode("MA", self.current("MP1", vdd - vnb, vdd - vna))
            return j, vna, vnb

        def residual(vs):
            j, vna, vnb = state(vs)
            return self.current("MB", vna - vs, vnb - vs, vs) - j

        # the zero-current state sits at vs = 0 and is kept out of the bracket
        vs = root(residual, 1e-3, 1.0)
        j, vna, vnb = state(vs)

        def startup(v):
            down, slope_down = self.branch("MS3", vna, v, 0.0, 0, 1, 0)
            up, slope_up = self.branch("MS2", vdd - vna, vdd - v, 0.0, 0, -1, 0)
            return down - up, slope_down - slope_up

        ns = newton(startup, 0.0, vdd)
        injected = self.current("MS1", ns - vna, vnb - vna, vna) / j
        return {"nr": vs, "na": vna, "nb": vnb, "ns": ns, "startup_share": injected}

    # Ia and Ib into the loop
    def loop_bias(self, vdd, vnb):
        vt, va = vdd - 1.0, vdd - 2.0
        for _ in range(SETTLING):
            previous = vt
            ia = self.current("MPA", vdd - vnb, vdd - vt)

            def diode13(v):
                current, slope = self.branch("M13", v, v, 0.0, 1, 1, 0)
                source, source_slope = self.branch("MPB", vdd - vnb, vdd - v, 0.0, 0, -1, 0)
                return current - source - ia, slope - source_slope

            va = newton(diode13, 0.0, vdd, va)

            def diode14(v):
                current, slope = self.branch("M14", v - va, v - va, va, 1, 1, 0)
                source, source_slope = self.branch("MPA", vdd - vnb, vdd - v, 0.0, 0, -1, 0)
                return current - source, slope - source_slope

            vt = newton(diode14, va, vdd, vt)
            if np.all(~(np.abs(vt - previous) > SETTLED)):
                break
        return {"ib": va, "ia": vt}

    # equations 12 and 13, with M12 at the drain voltage of M16
    def loop(self, vdd, vt, ictrl):
        def nodes(u):
            i12 = np.exp(u)
            return i12, self.diode("M11", i12 + ictrl), vdd - self.diode("M16", i12)

        def residual(u):
            i12, vb, vd = nodes(u)
            return np.log(np.maximum(self.current("M12", vt - vb, vd - vb, vb), CURRENT_FLOOR)) - u

        low, high = math.log(1e-15), math.log(1e-3)
        u = root(residual, low, high, tolerance=1e-7)
        # square law only: M12 cut off, I12 = 0
        cut = np.isnan(u) & (residual(np.full_like(u, low)) <= 0)
        i12, vb, vd = nodes(np.where(cut, low, u))
        i12 = np.where(cut, 0.0, i12)
        vb = np.where(cut, self.diode("M11", ictrl), vb)
        vd = np.where(cut, vdd - self.diode("M16", np.zeros_like(i12)), vd)

        vg2 = self.diode("M15", i12)
        for _ in range(PASSES):
            vg2 = self.diode("M15", self.current("M17", vdd - vd, vdd - vg2))
        return {"vg1": vb, "d": vd, "vg2": vg2}

    # equations 6 and 8 at zero input, replica loads, CMFB
    def core(self, vdd, vg1, vg2, bias=None):
        """The core at zero input; bias holds the cascode gates that bias_nodes solves."""
        stage = self.stage
        vcm = np.full_like(vg1, self.vcm)
        vout = vcm.copy()
        vrep = vdd - self.diode("MR7", np.full_like(vg1, 1e-5))
        vbias = np.full_like(vg1, 1.0)
        drain, y, yr, vcp = vout, vout, None, None
        if stage.pmos:
            vcp = bias["vcp"] if stage.bias == "reference" else vdd - 1.5
        guess = {}
        seen = {cause: np.zeros(np.shape(vg1), dtype=bool) for cause in CAUSES[1:]}
        for _ in range(SETTLING):
            previous = np.stack([vout, drain, y, vbias])
            vp1, vp2 = self.sources(vg1, vg2, vcm, drain, guess.get("p1"), guess.get("p2"))
            guess["p1"], guess["p2"] = vp1, vp2
            i1, i2 = self.current("M1", vg1, vp1), self.current("M2", vg2, vp2)
            half = 0.5 * (i1 + i2)
            if stage.nmos:
                drain = guess["x"] = self.cascode_source_n(bias["vcn"], vout, half, guess.get("x"))

            # a replica-biased vcp hangs on vbias, which hangs on the replica behind MR8, so those three go
            # round until vcp stands still; the other stages take one round
            for _ in range(SETTLING if stage.pmos and stage.bias == "replica" else 1):
                gate = vcp
                pr1, pr2, vrep, yr = self.replica(vdd, vg1, vg2, vcm, guess.get("pr1"), guess.get("pr2"), vrep, vcp,
                                                  guess.get("yr"))
                guess["pr1"], guess["pr2"], guess["yr"] = pr1, pr2, yr

                # M30 moves with its own VDS alone, so a second pass settles vbias where one outer step leaves it;
                # behind its cascode M42 it takes passes until vbias and yb stand still
                if stage.pmos:
                    top = guess.get("yb", vrep)
                    for _ in range(SETTLING):
                        before = np.stack([vbias, top])
                        current = self.current("M30", vdd - vrep, vdd - top)
                        top = guess["yb"] = self.cascode_source_p(vdd, vcp, vbias, current, top, "M42")
                        vbias = self.diode("M29", self.current("M30", vdd - vrep, vdd - top))
                        if np.all(~(np.abs(np.stack([vbias, top]) - before) > 0.01 * SETTLED)):
                            break
                else:
                    for _ in range(PASSES):
                        vbias = self.diode("M29", self.current("M30", vdd - vrep, vdd - vbias))
                if stage.pmos and stage.bias == "replica":
                    vcp = self.pmos_diode(vdd, vbias, vcp)
                    if np.all(~(np.abs(vcp - gate) > 0.01 * SETTLED)):
                        break
            if stage.pmos:
                y = guess["y"] = self.cascode_source_p(vdd, vcp, vout, half, guess.get("y"))

            trim = half - self.current("M7", vdd - vrep, vdd - y)
            found = {CAUSES[1]: np.isfinite(trim) & (trim <= 0)}

            def trim_gate(v):
                current, slope = self.branch("M9", v, vdd - y, 0.0, 1, 0, 0)
                return current - trim, slope

            vsg = guess["vsg"] = newton(trim_gate, 0.0, vdd, guess.get("vsg"))
            found[CAUSES[2]] = (trim > 0) & ~np.isfinite(vsg)
            vgload = vdd - vsg
            i27 = self.current("M27", vsg, vsg)
            if stage.pmos:
                for _ in range(PASSES):
                    yc = guess["yc"] = self.cascode_source_p(vdd, vcp, vgload, i27, guess.get("yc"), "M41")
                    i27 = self.current("M27", vsg, vdd - yc)

            def reference_pair(v):
                current, slope = self.branch("M23", vcm - v, vgload - v, v, -1, -1, 1)
                return 2.0 * current - i27, 2.0 * slope

            sy = guess["sy"] = newton(reference_pair, 0.0, vcm, guess.get("sy"), rising=False)
            i28 = i27 - self.current("M26", vbias, sy)

            def degeneration(v):
                current, slope = self.degeneration(vdd, v, sy)
                return current - i28, slope

            sx = guess["sx"] = newton(degeneration, 0.0, vcm, guess.get("sx"), rising=False)
            i21 = 0.5 * (self.current("M25", vbias, sx) - i28)
            found[CAUSES[3]] = np.isfinite(i21) & (i21 <= 0)
            for cause, flagged in found.items():
                seen[cause] |= flagged

            def sense_pair(v):
                current, slope = self.branch("M21", v - sx, vdd - sx, sx, 1, 0, 0)
                return current - i21, slope

            vout = guess["vout"] = newton(sense_pair, sx, vdd, guess.get("vout"))
            if not stage.nmos:
                drain = vout
            if not stage.pmos:
                y = vout
            if np.all(~(np.abs(np.stack([vout, drain, y, vbias]) - previous) > SETTLED)):
                break
        # a cause stands when the last step shows it, or when an earlier step showed it and the point never
        # found a solution; a first step from guesses may show one that the solution clears
        for cause, flagged in found.items():
            self._note(cause, flagged | (seen[cause] & ~np.isfinite(vout)))
        nodes = {"p1": vp1, "p2": vp2, "pr1": pr1, "pr2": pr2, "vrep": vrep, "vgload": vgload, "vbias": vbias,
                 "sx": sx, "sy": sy, "vout": vout}
        if stage.nmos:
            nodes.update({"xp": drain, "xn": drain})
        if stage.pmos:
            nodes.update({"yp": y, "yn": y, "yr": yr, "yc": yc, "yb": top, "vcp": vcp})
        return nodes

    def sources(self, vg1, vg2, vcm, vout, start1=None, start2=None):
        """Both pair source voltages at zero input, in one table call a step where the sizes allow it."""
        tails = [self.devices[name] for name in ("M1", "M2")]
        pairs = [self.devices[name] for name in ("M3", "M5")]
        if (not getattr(self.model, "joins", True) or len({(device.type, device.l) for device in tails}) > 1
                or len({(device.type, device.l) for device in pairs}) > 1):
            return (self.source("M1", vg1, ("M3", "M4"), vcm, vcm, vout, start1),
                    self.source("M2", vg2, ("M5", "M6"), vcm, vcm, vout, start2))

        count = len(vg1)
        tail = _Joined(tails[0].type, tails[0].l, np.repeat([device.total_w for device in tails], count))
        pair = _Joined(pairs[0].type, pairs[0].l, np.repeat([device.total_w for device in pairs], count))
        gate, common, output = np.concatenate([vg1, vg2]), np.concatenate([vcm, vcm]), np.concatenate([vout, vout])

        def residual(v):
            below = self.model.op(tail, gate, v, 0.0)
            above = self.model.op(pair, common - v, output - v, v)
            return below.id - 2.0 * above.id, below.gds + 2.0 * (above.gm + above.gds + above.gmb)

        start = None if start1 is None else np.concatenate([start1, start2])
        found = newton(residual, 0.0, common, start)
        return found[:count], found[count:]

    def source(self, tail, gate, pair, inp, inn, vout, start=None):
        """Source voltage of one pair from its tail (equation 6); pair names the devices at inp and inn."""
        # the two halves are equal (HALVES), so at zero input one device stands for both
        balanced = inp is inn

        def residual(v):
            current, slope = self.branch(tail, gate, v, 0.0, 0, 1, 0)
            for device, vin in ((pair[0], inp),) if balanced else zip(pair, (inp, inn)):
                branch, branch_slope = self.branch(device, vin - v, vout - v, v, -1, -1, 1)
                weight = 2.0 if balanced else 1.0
                current, slope = current - weight * branch, slope - weight * branch_slope
            return current, slope

        return newton(residual, 0.0, np.minimum(inp, inn), start)

    def replica(self, vdd, vg1, vg2, vcm, pr1, pr2, vrep, vcp=None, yr=None):
        """pr1, pr2 and vrep together, because MR3 and MR5 reach triode near the ends of the range; with vcp
        given, MR7 drains through its cascode MR8 and yr, the node between them, is solved too."""
        cascoded = vcp is not None
        pr1 = 0.5 * (vcm - 1.0) if pr1 is None else pr1
        pr2 = 0.5 * (vcm - 1.0) if pr2 is None else pr2
        unknowns = [pr1, pr2, vrep]
        if cascoded:
            unknowns.append(np.where(np.isfinite(yr), yr, 0.5 * (vdd + vrep)) if yr is not None else
                            0.5 * (vdd + vrep))
        x = np.stack(unknowns, axis=-1)
        size = x.shape[1]
        settled = np.zeros(len(vdd), dtype=bool)
        for _ in range(ITERATIONS):
            pr1, pr2, vrep = x[:, 0], x[:, 1], x[:, 2]
            top = x[:, 3] if cascoded else vrep
            first = self.model.op(self.devices["MR1"], vg1, pr1, 0.0)
            second = self.model.op(self.devices["MR2"], vg2, pr2, 0.0)
            third = self.model.op(self.devices["MR3"], vcm - pr1, vrep - pr1, pr1)
            fifth = self.model.op(self.devices["MR5"], vcm - pr2, vrep - pr2, pr2)
            diode = self.model.op(self.devices["MR7"], vdd - vrep, vdd - top, 0.0)

            source3 = third.gm + third.gds + third.gmb
            source5 = fifth.gm + fifth.gds + fifth.gmb
            zero = np.zeros_like(pr1)
            rows = [
                [first.gds + source3, zero, -third.gds],
                [zero, second.gds + source5, -fifth.gds],
            ]
            if cascoded:
                cascode = self.model.op(self.devices["MR8"], top - vcp, top - vrep, vdd - top)
                through = cascode.gm + cascode.gds + cascode.gmb
                residual = [first.id - third.id, second.id - fifth.id, cascode.id - third.id - fifth.id,
                            diode.id - cascode.id]
                rows[0].append(zero)
                rows[1].append(zero)
                rows.append([source3, source5, -cascode.gds - third.gds - fifth.gds, through])
                rows.append([zero, zero, -diode.gm + cascode.gds, -diode.gds - through])
            else:
                residual = [first.id - third.id, second.id - fifth.id, diode.id - third.id - fifth.id]
                rows.append([source3, source5, -diode.gm - diode.gds - third.gds - fifth.gds])
            residual = np.stack(residual, axis=-1)
            jacobian = np.stack([np.stack(row, axis=-1) for row in rows], axis=-2)
            usable = np.isfinite(jacobian).all(axis=(1, 2)) & np.isfinite(residual).all(axis=1)
            jacobian[~usable] = np.eye(size)
            residual[~usable] = 0.0
            step = np.linalg.solve(jacobian, residual[..., None])[..., 0]
            step = np.clip(step, -0.2, 0.2)
            settled |= usable & (np.abs(step).max(axis=1) <= TOLERANCE)
            x = np.where(settled[:, None], x, x - step)
            x[:, :2] = np.clip(x[:, :2], 0.0, vcm[:, None])
            x[:, 2] = np.clip(x[:, 2], 0.0, vdd)
            if cascoded:
                x[:, 3] = np.clip(x[:, 3], x[:, 2], vdd)
            if settled.all():
                break
        x[~settled] = np.nan
        return x[:, 0], x[:, 1], x[:, 2], (x[:, 3] if cascoded else None)

    def degeneration(self, vdd, sx, sy):
        """Current of M28 from sy to sx, either way round, and its slope against sx."""
        forward = sy >= sx
        low = np.minimum(sx, sy)
        point = self.model.op(self.devices["M28"], vdd - low, np.abs(sy - sx), low)
        slope = np.where(forward, -point.gm - point.gds - point.gmb, -point.gds)
        return np.where(forward, point.id, -point.id), slope

    def bias_nodes(self, vdd):
        """bias_ref, the iref copy and the loop bias at every point of vdd."""
        nodes = self.reference(vdd)
        nodes["iref_current"] = self.current("MI", nodes["na"], vdd)
        nodes.update(self.loop_bias(vdd, nodes["nb"]))
        if self.stage.nmos:
            nodes["np"] = self.pmos_diode(vdd, nodes["na"], names=("M43", "M44"))
            nodes.update(self.cascode_gate_n(vdd, nodes["na"], nodes["np"]))
        if self.stage.pmos and self.stage.bias == "reference":
            nodes["vcp"] = self.pmos_diode(vdd, nodes["na"])
        return nodes

    # cascode gates
    def cascode_gate_n(self, vdd, vna, vnp):
        """vcn: the diode M36 on the source of the vcm follower M37, so that vcn sits above vcm by the
        difference of their overdrives, which the reference holds over temperature."""
        vcm = np.full_like(vdd, self.vcm)
        vcn = np.minimum(vcm + 0.5, vdd)
        nf, previous = None, vcn
        for _ in range(SETTLING):
            supplied = self.current("M35", vdd - vnp, vdd - vcn)

            def follower(v):
                branch, slope = self.branch("M37", vcm - v, vdd - v, v, -1, -1, 1)
                sink, sink_slope = self.branch("M40", vna, v, 0.0, 0, 1, 0)
                return branch + supplied - sink, slope - sink_slope

            nf = newton(follower, 0.0, vcm, nf, rising=False)

            def diode(v):
                branch, slope = self.branch("M36", v - nf, v - nf, nf, 1, 1, 0)
                return branch - supplied, slope

            vcn = newton(diode, nf, vdd, vcn)
            if np.all(~(np.abs(vcn - previous) > SETTLED)):
                break
            previous = vcn
        return {"nf": nf, "vcn": vcn}

    def pmos_diode(self, vdd, vgate, start=None, names=("M38", "M39")):
        """Drain of a PMOS diode carrying the current of its NMOS sink, whose gate is vgate: vcp from M38 and
        M39 unless names gives another pair (np from M43 and M44)."""
        diode, sink = names
        node = vdd - self.diode(diode, self.current(sink, vgate, np.asarray(vdd) - 1.0)) if start is None else start
        for _ in range(PASSES):
            node = vdd - self.diode(diode, self.current(sink, vgate, node))
        return node

    def cascode_source_n(self, vcn, vout, current, start=None):
        """Source of the NMOS cascode M31 carrying current, with its gate at vcn and drain at vout."""
        def residual(v):
            branch, slope = self.branch("M31", vcn - v, vout - v, v, -1, -1, 1)
            return branch - current, slope

        return newton(residual, 0.0, vout, start, rising=False)

    def cascode_source_p(self, vdd, vcp, vout, current, start=None, name="M33"):
        """Source of a PMOS cascode (M33, or M41 of the CMFB diode) carrying current, with its gate at vcp
        and drain at vout."""
        def residual(v):
            branch, slope = self.branch(name, v - vcp, v - vout, vdd - v, 1, 1, -1)
            return branch - current, slope

        return newton(residual, vout, vdd, start)

    def bias(self, vdd):
        """bias_nodes kept a supply, since they depend on the supply only."""
        supplies = np.unique(vdd)
        missing = [supply for supply in supplies if supply not in self._bias]
        if missing:
            nodes = self.bias_nodes(np.array(missing))
            for index, value in enumerate(missing):
                self._bias[value] = {name: column[index] for name, column in nodes.items()}
        return {name: np.array([self._bias[supply][name] for supply in vdd]) for name in self._bias[supplies[0]]}

    def transconductance(self, vdd, k, vout, bias=None):
        """Gm at control ratios k with the outputs held at vout, the CMFB left out; bias gives the nodes of
        bias_nodes at every point, where the kept ones a supply do not hold."""
        vdd = np.asarray(vdd, dtype=float)
        bias = self.bias(vdd) if bias is None else bias
        nodes = self.loop(vdd, bias["ia"], k * bias["iref_current"])
        vcm = np.full_like(vdd, self.vcm)
        vp1, vp2 = self.sources(nodes["vg1"], nodes["vg2"], vcm, vout)
        return (self.model.op(self.devices["M3"], vcm - vp1, vout - vp1, vp1).gm
                - self.model.op(self.devices["M5"], vcm - vp2, vout - vp2, vp2).gm)

    def solve(self, vdd, k):
        """Node voltages of the whole block at supplies vdd and control ratios k."""
        vdd, k = (np.array(value, dtype=float) for value in np.broadcast_arrays(vdd, k))
        nodes = {"vdd": vdd, "vss": np.zeros_like(vdd), "vcm": np.full_like(vdd, self.vcm)}
        nodes.update(self.bias(vdd))
        iref = nodes.pop("iref_current")
        self.causes = {CAUSES[0]: nodes.pop("startup_share") > STARTUP_LEAK}
        ictrl = k * iref
        nodes.update(self.loop(vdd, nodes["ia"], ictrl))
        nodes.update(self.core(vdd, nodes["vg1"], nodes["vg2"], nodes))
        nodes.update({"inp": nodes["vcm"], "inn": nodes["vcm"], "outp": nodes["vout"], "outn": nodes["vout"],
                      "cmfb": nodes["vgload"], "iref": vdd})
        return nodes, ictrl, iref


# device operating points from node voltages

CONNECTIONS = OTA_CORE + GM_CONTROL + BIAS_REF


def terminals(connection, nodes):
    """VGS, VDS, VSB magnitudes and the direction of a device, drain and source swapped where VDS < 0."""
    gate, drain, source = (nodes[connection.gate], nodes[connection.drain], nodes[connection.source])
    rail = nodes["vss"] if connection.type == "nfet" else nodes["vdd"]
    sense = 1.0 if connection.type == "nfet" else -1.0
    swapped = sense * (drain - source) < 0
    drain, source = np.where(swapped, source, drain), np.where(swapped, drain, source)
    return sense * (gate - source), sense * (drain - source), sense * (source - rail), swapped


def device_points(circuit, nodes):
    groups = {}
    for connection in circuit.connections:
        device = circuit.devices[connection.name]
        groups.setdefault((device.type, device.l), []).append(connection)
    points = {}
    for connections in groups.values():
        voltages = [terminals(connection, nodes) for connection in connections]
        devices = [circuit.devices[connection.name] for connection in connections]
        found = circuit.model.op_many(devices, *([entry[position] for entry in voltages] for position in range(3)))
        for connection, device, point, (vgs, vds, vsb, swapped) in zip(connections, devices, found, voltages):
            points[connection.name] = {
                "point": point, "vgs": vgs, "vds": vds, "vsb": vsb, "swapped": swapped,
                "outside": circuit.model.outside(device, vgs, vds, vsb),
            }
    return points


def node_residuals(points, nodes, injections, connections=CONNECTIONS):
    """Kirchhoff's current law at every node not held by a source, relative to its largest branch."""
    held = {"vdd", "vss", "vcm", "inp", "inn", "iref"}
    total, largest = {}, {}
    for connection in connections:
        entry = points[connection.name]
        # current out of the drain node into the device, the drain being the terminal named so
        current = entry["point"].id * np.where(entry["swapped"], -1.0, 1.0)
        current = current if connection.type == "nfet" else -current
        for node, sign in ((connection.drain, 1.0), (connection.source, -1.0)):
            name = _joined(node)
            total[name] = total.get(name, 0.0) + sign * current
            largest[name] = np.maximum(largest.get(name, 0.0), np.abs(current))
    for node, current in injections.items():
        total[node] = total[node] - current
    # below 1 nA a branch is held to an absolute 0.1 pA
    return {node: np.abs(total[node]) / np.maximum(largest[node], 1e-9)
            for node in total if node not in held}


def _joined(node):
    return {"outp": "out", "outn": "out", "cmfb": "vgload", "xp": "x", "xn": "x", "yp": "y", "yn": "y"}.get(node, node)


def supply_current(points, nodes, ictrl, core=OTA_CORE):
    """Current drawn from vdd, with ictrl and the iref copy, which the benches source from vdd."""
    total = np.asarray(ictrl, dtype=float).copy()
    by_cell = {"ota_core": 0.0, "gm_control": ictrl, "bias_ref": 0.0}
    for cell, connections in (("ota_core", core), ("gm_control", GM_CONTROL), ("bias_ref", BIAS_REF)):
        for connection in connections:
            entry = points[connection.name]
            current = entry["point"].id
            if connection.type == "pfet" and connection.source == "vdd":
                drawn = current
            elif connection.type == "nfet" and connection.drain in ("vdd", "iref"):
                drawn = current
            else:
                continue
            total = total + drawn
            by_cell[cell] = by_cell[cell] + drawn
    return total, by_cell


# flags

def eq7_margin(vcm, source, threshold):
    """Room left by the differential input in equation 7, in volts."""
    return (vcm - source - threshold) - AMPLITUDE_PP


def saturation_margin(vds, vdsat, sigma_vt):
    return vds - vdsat - SIGMAS * sigma_vt - SATURATION_MARGIN


def loop_open(i11, i12):
    return i12 < LOOP_OPEN * i11


def sign_flag(gm, sigma_gm, gm_min_us):
    """Gm at K_MIN outside 0 to the gm_min bound with the mismatch spread, both in S."""
    return (gm - SIGMAS * sigma_gm <= 0.0) | (gm + SIGMAS * sigma_gm >= gm_min_us * 1e-6)


def cmfb_ratio(points, load=LOAD_CAPACITANCE):
    """Common-mode unity-gain frequency over the vgload pole."""
    def get(name, quantity):
        return getattr(points[name]["point"], quantity)

    sense = get("M21", "gm") + get("M22", "gm")
    sense_source = sense + get("M21", "gmb") + get("M22", "gmb")
    reference = get("M23", "gm") + get("M24", "gm") + get("M23", "gmb") + get("M24", "gmb")
    resistance = 1.0 / np.maximum(get("M28", "gds"), 1e-15)
    pair = (sense / sense_source) / (resistance + 1.0 / sense_source + 1.0 / reference)

    output = load + get("M21", "cgg")
    unity = pair * get("M9", "gm") / (get("M27", "gm") * output)
    pole = get("M27", "gm") / (get("M9", "cgg") + get("M10", "cgg") + get("M27", "cgg"))
    return unity / pole


def output_conductance(circuit, points):
    """Conductance in S that each output sees from the quad, the main load and the trim, each through its
    cascode where the stage has one, and the share of the quad's signal current that reaches the output.

    In differential mode p1, p2, vrep, vgload and the cascode gates stay
    put, so each device on an output gives its own gds. Behind a cascode of
    conductance gds, gm and gmb, a node of conductance G reaches the output
    as gds G / (G + gm + gmb + gds), and the signal current of the quad
    reaches it in the ratio (gm + gmb + gds) / (G + gm + gmb + gds).
    """
    def get(name, quantity):
        return getattr(points[name]["point"], quantity)

    def behind(cascode, node):
        through = get(cascode, "gm") + get(cascode, "gmb") + get(cascode, "gds")
        return get(cascode, "gds") / (node + through), through / (node + through)

    quad = get("M4", "gds") + get("M5", "gds")
    upper = get("M7", "gds") + get("M9", "gds")
    quad_factor, transfer = behind("M31", quad) if circuit.stage.nmos else (1.0, 1.0)
    upper_factor = behind("M33", upper)[0] if circuit.stage.pmos else 1.0
    parts = {"quad": quad * quad_factor, "load": get("M7", "gds") * upper_factor,
             "trim": get("M9", "gds") * upper_factor}
    return parts, transfer


def gain_db(gm, conductance, transfer=1.0):
    """Open-output differential gain in dB; NaN where Gm is not positive, so a swapped sense never reads as
    a gain."""
    gm, conductance = np.asarray(gm, dtype=float), np.asarray(conductance, dtype=float)
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = gm * transfer / conductance
        return np.where((gm > 0) & (conductance > 0), 20.0 * np.log10(ratio), np.nan)


# figures of one set of points

@dataclass
class Points:
    mode: str
    corner: Corner
    vdd: np.ndarray
    k: np.ndarray
    nodes: dict
    points: dict
    ictrl: np.ndarray
    iref: np.ndarray
    columns: dict
    status: list


def _op(points, name, quantity):
    return getattr(points[name]["point"], quantity)


def evaluate(circuit, corner, vdd, k, mismatch, spread=True):
    """Figures of the points at vdd and k; without spread the Gm sigma, the costliest figure, is left NaN."""
    nodes, ictrl, iref = circuit.solve(vdd, k)
    points = device_points(circuit, nodes)
    vdd, k = np.broadcast_arrays(np.asarray(vdd, dtype=float), np.asarray(k, dtype=float))

    i1, i2 = _op(points, "M1", "id"), _op(points, "M2", "id")
    i11, i12 = _op(points, "M11", "id"), _op(points, "M12", "id")
    gm3, gm5 = _op(points, "M3", "gm"), _op(points, "M5", "gm")
    gm = gm3 - gm5
    p1 = np.sqrt(i1) + np.sqrt(i2)
    p2 = np.sqrt(i11) + np.sqrt(i12)
    overdrive1 = points["M3"]["vgs"] - _op(points, "M3", "vth")
    overdrive2 = points["M5"]["vgs"] - _op(points, "M5", "vth")

    law = circuit.model.square_law(circuit.devices["M3"])
    beta = law.beta(circuit.devices["M3"].total_w, circuit.devices["M3"].l)
    sizes = circuit.devices
    m = (sizes["M11"].total_w / sizes["M11"].l) / (sizes["M1"].total_w / sizes["M1"].l)
    eq11 = 0.5 * (p1 ** 2 + gm ** 2 / beta)
    eq15 = np.sqrt(beta / m) * ictrl / p2

    margins = {}
    for name, entry in points.items():
        if name in TRIODE or name in OFF:
            continue
        device = sizes[name]
        sigma = mismatch[device.type].sigma_vt(device.total_w, device.l)
        margins[name] = saturation_margin(entry["vds"], entry["point"].vdsat, sigma)
    names = list(margins)
    stack = np.stack([margins[name] for name in names])
    worst = np.argmin(np.where(np.isnan(stack), np.inf, stack), axis=0)
    worst_margin = stack[worst, np.arange(stack.shape[1])]
    failing = np.array([" ".join(name for name, margin in zip(names, column) if margin < 0) for column in stack.T])

    eq7 = np.minimum(eq7_margin(circuit.vcm, nodes["p1"], _op(points, "M3", "vth")),
                     eq7_margin(circuit.vcm, nodes["p2"], _op(points, "M5", "vth")))
    ratio = cmfb_ratio(points)
    idd, by_cell = supply_current(points, nodes, ictrl, circuit.core_connections)
    if spread:
        sigma_gm = gm_sigma(points, circuit, mismatch, vdd, k, nodes[circuit.drain_node])
    else:
        sigma_gm = np.full_like(gm, np.nan)
    sign = (k == circuit.control["k_min"]) & sign_flag(gm, sigma_gm, circuit.gm_min_us)
    conductance, transfer = output_conductance(circuit, points)
    gout = sum(conductance.values())

    status = _status(nodes, points, ictrl, circuit)
    failed = np.array([state != "ok" for state in status])
    columns = {
        "ictrl_ua": ictrl * 1e6, "iref_ua": iref * 1e6,
        "ia_ua": _op(points, "MPA", "id") * 1e6, "ib_ua": _op(points, "MPB", "id") * 1e6,
        "i11_ua": i11 * 1e6, "i12_ua": i12 * 1e6, "i1_ua": i1 * 1e6, "i2_ua": i2 * 1e6,
        "p1_sqrt_ua": p1 * 1e3, "p2_sqrt_ua": p2 * 1e3, "m": (p2 / p1) ** 2,
        "vg1": nodes["vg1"], "vg2": nodes["vg2"], "vp1": nodes["p1"], "vp2": nodes["p2"],
        "vout": nodes["vout"], "vrep": nodes["vrep"], "vgload": nodes["vgload"],
        "gm_us": gm * 1e6, "gm_eq5_us": beta * (nodes["p2"] - nodes["p1"]) * 1e6,
        "gm_eq9_us": np.sqrt(beta) * (np.sqrt(i1) - np.sqrt(i2)) * 1e6, "gm_eq15_us": eq15 * 1e6,
        "s_v": overdrive1 + overdrive2, "eq11_error_pct": ((i1 + i2) / eq11 - 1.0) * 100.0,
        "idd_ua": idd * 1e6, "idd_ota_core_ua": by_cell["ota_core"] * 1e6,
        "idd_gm_control_ua": by_cell["gm_control"] * 1e6, "idd_bias_ref_ua": by_cell["bias_ref"] * 1e6,
        "eq7_margin_mv": eq7 * 1e3, "saturation_margin_mv": worst_margin * 1e3,
        "saturation_device": np.array(names)[worst], "saturation_failing": failing, "cmfb_ratio": ratio,
        "eq7": eq7 < 0, "saturation": worst_margin < 0, "loop_open": loop_open(i11, i12),
        "sigma_gm_us": sigma_gm * 1e6, "sign": sign, "cmfb": ratio > CMFB_POLE_RATIO,
        "gout_us": gout * 1e6, "gout_quad_us": conductance["quad"] * 1e6,
        "gout_load_us": conductance["load"] * 1e6, "gout_trim_us": conductance["trim"] * 1e6,
        "gain_db": gain_db(gm, gout, transfer),
    }
    for name, column in columns.items():
        if column.dtype == bool:
            columns[name] = column & ~failed
        elif column.dtype.kind == "f":
            columns[name] = np.where(failed, np.nan, column)
        else:
            columns[name] = np.where(failed, "", column)
    return Points(circuit.model.mode, corner, vdd, k, nodes, points, ictrl, iref, columns, status)


def _status(nodes, points, ictrl, circuit):
    count = np.shape(ictrl)[0]
    status = ["ok"] * count
    causes = circuit.causes
    for cause in CAUSES:
        for index in np.flatnonzero(causes.get(cause, np.zeros(count, dtype=bool))):
            if status[index] == "ok":
                status[index] = cause
    solved = SOLVED + sum((CASCODE_SOLVED[side] for side in ("nmos", "pmos") if getattr(circuit.stage, side)), ())
    for name in solved:
        for index in np.flatnonzero(~np.isfinite(nodes[name])):
            if status[index] == "ok":
                status[index] = f"no solution for node {name}"
    for name, entry in points.items():
        for index in np.flatnonzero(entry["outside"]):
            if status[index] == "ok":
                status[index] = f"{name} outside the tables"
    residuals = node_residuals(points, nodes, {"vg1": ictrl}, circuit.connections)
    for name, value in residuals.items():
        for index in np.flatnonzero(~(value <= RESIDUAL)):
            if status[index] == "ok":
                status[index] = f"current law not met at node {name}"
    return status


# mid-range Gm, distortion and mismatch

def device_sigma(mismatch, device, efficiency):
    """Threshold sigma in volts of one device against the mean, from the current mismatch of a pair of its
    size at its gm/ID."""
    if device.type not in mismatch:
        raise EngineError(f"the mismatch tables hold no {device.type}, which {device.name} needs")
    return mismatch[device.type].sigma_current(device.total_w, device.l, efficiency) / math.sqrt(2.0)


def gm_slopes(circuit, vdd, k, vout, names=SPREAD_DEVICES, step=SPREAD_STEP):
    """d Gm / d Vth in S/V of each named device at each point, by a central difference of the threshold."""
    vdd, k, vout = (np.asarray(value, dtype=float) for value in np.broadcast_arrays(vdd, k, vout))
    count, copies = len(vdd), 2 * len(names)
    supplies, supply_index = np.unique(vdd, return_inverse=True)

    def shifted(width):
        shifts = {}
        for index, name in enumerate(names):
            shift = np.zeros((copies, width))
            shift[2 * index], shift[2 * index + 1] = step, -step
            shifts[name] = shift.ravel()
        return circuit.with_model(Shifted(circuit.model, shifts))

    # the bias depends on the supply alone, so it is solved once a supply and copy
    with np.errstate(all="ignore"):
        bias = shifted(len(supplies)).bias_nodes(np.tile(supplies, copies))
        spread = (np.arange(copies)[:, None] * len(supplies) + supply_index[None, :]).ravel()
        bias = {name: value[spread] for name, value in bias.items()}
        gm = shifted(count).transconductance(np.tile(vdd, copies), np.tile(k, copies), np.tile(vout, copies),
                                             bias=bias)
    gm = gm.reshape(copies, count)
    return {name: (gm[2 * index] - gm[2 * index + 1]) / (2.0 * step) for index, name in enumerate(names)}


def gm_terms(points, circuit, mismatch, vdd, k, vout):
    """Gm sigma in S that the threshold mismatch of each device of SPREAD_DEVICES gives alone."""
    slopes = gm_slopes(circuit, vdd, k, vout)
    terms = {}
    for name, slope in slopes.items():
        with np.errstate(divide="ignore", invalid="ignore"):
            efficiency = _op(points, name, "gm") / _op(points, name, "id")
        terms[name] = np.abs(slope) * device_sigma(mismatch, circuit.devices[name], efficiency)
    return terms


def spread(terms):
    """Root sum of squares of independent terms."""
    return np.sqrt(sum(np.square(term) for term in terms.values()))


def gm_sigma(points, circuit, mismatch, vdd, k, vout):
    """Gm sigma in S from the reference, its copies, the loop and the tails.

    The quad moves Gm only in second order, and the loads, the trim and the
    CMFB act through the output voltage alone, so they are left out.
    """
    return spread(gm_terms(points, circuit, mismatch, vdd, k, vout))


# the pairs of the offset, each by its first device
OFFSET_PAIRS = ("M3", "M5", "M7", "M9")


def offset_terms(points, circuit, mismatch):
    """Input offset sigma in volts that each pair of the quad, the loads and the trim devices gives alone.

    A pair's current mismatch is taken whole, as sigma(dID) / gm of a pair
    of its size at its own gm/ID, because the kit varies the threshold only
    and a square-law threshold and beta read from the same sweep are not
    independent.
    """
    gm = _op(points, "M3", "gm") - _op(points, "M5", "gm")
    terms = {}
    for device in OFFSET_PAIRS:
        size = circuit.devices[device]
        transconductance = _op(points, device, "gm")
        with np.errstate(divide="ignore", invalid="ignore"):
            efficiency = transconductance / _op(points, device, "id")
        sigma = mismatch[size.type].sigma_current(size.total_w, size.l, efficiency)
        terms[device] = transconductance * sigma / gm
    return terms


def offset_sigma(points, circuit, mismatch):
    """Input offset sigma in volts from the quad, the loads and the trim devices."""
    return np.sqrt(sum(term ** 2 for term in offset_terms(points, circuit, mismatch).values()))


def harmonic_distortion(circuit, nodes, amplitude=0.5 * AMPLITUDE_PP, samples=HARMONIC_SAMPLES):
    """HD3 in dB of the static transfer of both pairs over one period of a sine of the given peak,
    and the fundamental of Iout over the amplitude, a large-signal Gm with its sign."""
    count = len(nodes["vdd"])
    phase = 2.0 * np.pi * np.arange(samples) / samples
    vin = np.tile(amplitude * np.cos(phase), count)

    def repeat(value):
        return np.repeat(np.asarray(value, dtype=float), samples)

    vcm, vout = repeat(nodes["vcm"]), repeat(nodes[circuit.drain_node])
    inp, inn = vcm + 0.5 * vin, vcm - 0.5 * vin
    output = 0.0
    for tail, gate, pair, sign in (("M1", "vg1", ("M3", "M4"), 1.0), ("M2", "vg2", ("M5", "M6"), -1.0)):
        vp = circuit.source(tail, repeat(nodes[gate]), pair, inp, inn, vout, repeat(nodes["p1" if tail == "M1" else "p2"]))
        plus = circuit.current(pair[0], inp - vp, vout - vp, vp)
        minus = circuit.current(pair[1], inn - vp, vout - vp, vp)
        output = output + sign * (plus - minus)
    output = output.reshape(count, samples)
    first = 2.0 / samples * (output * np.cos(phase)).sum(axis=1)
    third = 2.0 / samples * (output * np.cos(3.0 * phase)).sum(axis=1)
    return 20.0 * np.log10(np.abs(third) / np.abs(first)), first / amplitude


def near_mid(gm, target):
    """Points whose Gm lies within MID_TOLERANCE of a target, as the benches hold it."""
    gm = np.asarray(gm, dtype=float)
    return np.isfinite(gm) & (np.abs(gm / target - 1.0) <= MID_TOLERANCE)


def _mean_slope(k, gm):
    slopes = np.diff(k) / np.diff(gm)
    slopes = slopes[np.isfinite(slopes)]
    return float(slopes.mean()) if len(slopes) else math.nan


def crossing(k, gm, target):
    """k where the sweep first reaches target, by linear interpolation; NaN where it never does."""
    above = np.flatnonzero(np.isfinite(gm) & (gm >= target))
    if len(above) and above[0] == 0 and gm[0] == target:
        return float(k[0])
    if len(above) == 0 or above[0] == 0 or not np.isfinite(gm[above[0] - 1]):
        return math.nan
    index = above[0]
    fraction = (target - gm[index - 1]) / (gm[index] - gm[index - 1])
    return float(k[index - 1] + fraction * (k[index] - k[index - 1]))


def worst(values, sense):
    """Index of the worst finite value, the greatest for a max bound and the least for a min bound."""
    values = np.asarray(values, dtype=float)
    values = np.where(np.isfinite(values), values, np.nan)
    if np.isnan(values).all():
        return None
    return int(np.nanargmax(values) if sense == "max" else np.nanargmin(values))


@dataclass
class CornerResult:
    mode: str
    corner: Corner
    sweep: Points
    mid: Points
    estimates: dict
    low: Points = None


def analyse_corner(design, tables, corner, limits, mode, mismatch, circuit=None):
    circuit = circuit or Circuit(design, model(mode, tables, corner), limits.rows["gm_min"].bound)
    supplies = np.array(limits.supplies)
    k_min, k_fs = design.control["k_min"], design.control["k_fs"]
    k_range = np.linspace(k_min, k_fs, K_POINTS)
    vdd, k = np.repeat(supplies, K_POINTS), np.tile(k_range, len(supplies))
    sweep = evaluate(circuit, corner, vdd, k, mismatch)

    first = np.flatnonzero(k == k_min)
    sigma = sweep.columns["sigma_gm_us"][first]

    mid, k_mid, ok = targeted(circuit, corner, sweep, k_range, limits.gm_mid_us, mismatch)
    hd3 = np.where(ok, harmonic_distortion(circuit, {name: np.asarray(value) for name, value in mid.nodes.items()})[0],
                   np.nan)
    offset = np.where(ok, offset_sigma(mid.points, circuit, mismatch), np.nan)
    low, k_gain, gain_ok = targeted(circuit, corner, sweep, k_range, GAIN_GM_US, mismatch, spread=False)

    estimates = {}
    for index, supply in enumerate(supplies):
        rows = np.flatnonzero(vdd == supply)
        gm = sweep.columns["gm_us"][rows]
        top = worst(gm, "max")
        estimates[float(supply)] = {
            "gm_low_us": float(gm[worst(gm, "min")]) if top is not None else math.nan,
            "gm_high_us": float(gm[top]) if top is not None else math.nan,
            "idd_gm_high_ua": float(sweep.columns["idd_ua"][rows][top]) if top is not None else math.nan,
            "k_mid": float(k_mid[index]) if ok[index] else math.nan,
            "hd3_dbc": float(hd3[index]),
            "offset_mv": float(offset[index]) * 1e3,
            "s_v": float(mid.columns["s_v"][index]) if ok[index] else math.nan,
            "sigma_gm_kmin_us": float(sigma[index]),
            "sign": bool(sweep.columns["sign"][first][index]),
            "k_gain": float(k_gain[index]) if gain_ok[index] else math.nan,
            "gain_db": float(low.columns["gain_db"][index]) if gain_ok[index] else math.nan,
            "converged": all(state == "ok" for state in np.asarray(sweep.status)[rows]),
        }
    return CornerResult(mode, corner, sweep, mid, estimates, low)


def targeted(circuit, corner, sweep, k_range, target, mismatch, spread=True):
    """Points of each supply at the Gm target in uS: k by interpolation of the sweep, then secant steps on
    the control ratio with the pairs alone. Returns the points, k and whether each lies within
    MID_TOLERANCE of the target and converged."""
    supplies = np.unique(sweep.vdd)
    k_min = k_range[0]
    k = np.array([crossing(k_range, sweep.columns["gm_us"][sweep.vdd == supply], target) for supply in supplies])
    drain = np.array([np.interp(value, k_range, sweep.nodes[circuit.drain_node][sweep.vdd == supply])
                      if np.isfinite(value) else circuit.vcm for value, supply in zip(k, supplies)])
    slope = np.array([_mean_slope(k_range, sweep.columns["gm_us"][sweep.vdd == supply]) for supply in supplies])
    for _ in range(3):
        gm = circuit.transconductance(supplies, np.where(np.isfinite(k), k, k_min), drain) * 1e6
        if np.all(~(np.abs(gm / target - 1.0) >= 0.1 * MID_TOLERANCE)):
            break
        k = k + (target - gm) * slope
    points = evaluate(circuit, corner, supplies, np.where(np.isfinite(k), k, k_min), mismatch, spread)
    gm = np.where(np.isfinite(k), points.columns["gm_us"], np.nan)
    ok = near_mid(gm, target) & np.array([state == "ok" for state in points.status])
    return points, k, ok


# rows of the specification against the estimates
FIGURES = {
    "gm_min": "gm_low_us",
    "gm_max": "gm_high_us",
    "idd_gm_max": "idd_gm_high_ua",
    "hd3": "hd3_dbc",
    "offset": "offset_mv",
    "dc_gain": "gain_db",
}


def misses(result, limits):
    """Rows of the specification that the estimates of one corner miss, as (row, supply, value).

    At a supply whose sweep did not converge at every point, every row counts as missed.
    """
    found = []
    for name, figure in FIGURES.items():
        row = limits.rows[name]
        for supply in row.supplies:
            estimate = result.estimates.get(supply, {})
            value = estimate.get(figure, math.nan)
            if row.misses(value) or not estimate.get("converged", False):
                found.append((name, supply, value))
    return found


def analyse(design, tables, limits, mode="table", models=None, first_failure=False, stage=PLAIN):
    """Every corner of the limits in one mode; models may hold device models kept from an earlier call.

    With first_failure set, corners after the first one that fails to converge are left out.
    """
    mismatch = {type: tables.mismatch(type) for type in ("nfet", "pfet")}
    results = []
    for corner in limits.corners:
        circuit = None
        if models is not None or stage is not PLAIN:
            key = (mode, corner)
            if models is None:
                found = model(mode, tables, corner)
            else:
                found = models[key] = models[key] if key in models else model(mode, tables, corner)
            circuit = Circuit(design, found, limits.rows["gm_min"].bound, stage)
        results.append(analyse_corner(design, tables, corner, limits, mode, mismatch, circuit))
        if first_failure and not all(estimate["converged"] for estimate in results[-1].estimates.values()):
            break
    return results


def control_ratios(design, k, beyond=False):
    """k as an array, refused outside K_MIN to K_FS, or below 0 when beyond is set for a study."""
    k = np.atleast_1d(np.asarray(k, dtype=float))
    low, high = design.control["k_min"], design.control["k_fs"]
    if not np.isfinite(k).all():
        raise EngineError("a control ratio k is not a number")
    if beyond:
        if (k < 0).any():
            raise EngineError(f"k = {k[k < 0][0]:g} is negative; ictrl is sourced into the block and cannot be")
    elif ((k < low - 1e-12) | (k > high + 1e-12)).any():
        outside = k[(k < low - 1e-12) | (k > high + 1e-12)][0]
        raise EngineError(f"k = {outside:g} is outside the control range {low:g} to {high:g}")
    return k


def operating_points(design, tables, corner, vdd, k, mode="table", beyond=False, gm_min_us=math.inf, stage=PLAIN):
    """Points of one corner at chosen supplies and control ratios; gm_min_us bounds the sign flag."""
    k = control_ratios(design, k, beyond)
    mismatch = {type: tables.mismatch(type) for type in ("nfet", "pfet")}
    circuit = Circuit(design, model(mode, tables, corner), gm_min_us, stage)
    vdd, k = np.broadcast_arrays(np.asarray(vdd, dtype=float), k)
    return evaluate(circuit, corner, vdd, k, mismatch)
