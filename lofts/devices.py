"""Device lookup from the ngspice tables of make tables."""

import json
import math
import zipfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import NdBSpline, make_interp_spline

from lofts import KIT, MODELS
from lofts.tables import (FIT_OVERDRIVES, PROCESSES, QUANTITIES, TABLES_DIR, TEMPERATURES, TableError,
                          check_table, square_law_line, table_name)

# interpolated as logarithms, the rest as they are
LOGARITHMIC = ("id", "gm", "gds", "gmb", "cgg")
SCALED = ("id", "gm", "gds", "gmb", "cgg")
# divided by 1 - exp(-VDS / Vt) before interpolation
DRAIN_FACTOR = ("id", "gm", "gmb")
BOLTZMANN_OVER_CHARGE = 8.617333e-5

# square-law reference point
L_REF = 10.0
VDS_REF = 1.5

LENGTH_TOLERANCE = 1e-6


@dataclass(frozen=True)
class OperatingPoint:
    id: np.ndarray
    gm: np.ndarray
    gds: np.ndarray
    gmb: np.ndarray
    vth: np.ndarray
    vdsat: np.ndarray
    cgg: np.ndarray

    @property
    def beta_eff(self):
        return self.gm ** 2 / (2.0 * self.id)


@dataclass(frozen=True)
class SquareLaw:
    type: str
    process: str
    temperature: int
    kp: float
    vth: float

    def beta(self, w, l):
        return self.kp * w / l

    def current(self, vgs, w, l):
        overdrive = np.clip(np.asarray(vgs, dtype=float) - self.vth, 0.0, None)
        return 0.5 * self.beta(w, l) * overdrive ** 2


@dataclass(frozen=True)
class Mismatch:
    type: str
    a_vt_mv_um: float
    a_beta_pct_um: float
    gm_id: tuple = ()
    current_a_mv_um: tuple = ()

    def sigma_vt(self, w, l):
        """Sigma of the threshold difference of a pair from the square-law fit, in volts."""
        return self.a_vt_mv_um * 1e-3 / np.sqrt(w * l)

    def sigma_beta(self, w, l):
        """Sigma of the relative beta difference of a pair from the square-law fit."""
        return self.a_beta_pct_um * 1e-2 / np.sqrt(w * l)

    def sigma_current(self, w, l, gm_id):
        """Sigma of the current difference of a pair over its gm at the given gm/ID, in volts."""
        if not self.gm_id:
            raise TableError(f"the mismatch table holds no current mismatch of {self.type} (run make tables)")
        figure = np.interp(gm_id, self.gm_id, self.current_a_mv_um)
        return figure * 1e-3 / np.sqrt(w * l)


def _spline(grid, values):
    coefficients = values
    knots = []
    for axis, points in enumerate(grid):
        spline = make_interp_spline(points, coefficients, k=3, axis=axis)
        coefficients = np.moveaxis(spline.c, 0, axis)
        knots.append(spline.t)
    return NdBSpline(tuple(knots), coefficients, 3)


class Device:
    """One device type at one process and temperature."""

    def __init__(self, path, type, process, temperature, kit=KIT):
        self.path = Path(path)
        self.type = type
        self.process = process
        self.temperature = temperature
        arrays = _load(self.path)

        try:
            meta = json.loads(str(arrays["meta"]))
        except (KeyError, ValueError) as error:
            raise TableError(f"table file {self.path} has no readable description") from error
        expected = {"kit": kit, "type": type, "process": process, "temperature": temperature}
        for key, value in expected.items():
            if meta.get(key) != value:
                raise TableError(f"table file {self.path} holds {key} {meta.get(key)!r}, not {value!r}")
        self.width = float(meta.get("width", 0.0))
        if not self.width > 0:
            raise TableError(f"table file {self.path} gives no finger width")

        for name in ("lengths", "vgs", "vds", "vsb"):
            if name not in arrays or arrays[name].ndim != 1 or np.any(np.diff(arrays[name]) <= 0):
                raise TableError(f"table file {self.path}: grid {name} missing or not increasing")
        self.lengths = arrays["lengths"]
        self.vgs = arrays["vgs"]
        self.vds = arrays["vds"]
        self.vsb = arrays["vsb"]
        shape = (len(self.lengths), len(self.vgs), len(self.vds), len(self.vsb))
        table = {}
        for quantity in QUANTITIES:
            if quantity not in arrays or arrays[quantity].shape != shape:
                raise TableError(f"table file {self.path}: {quantity} missing or not of shape {shape}")
            table[quantity] = arrays[quantity]
        if self.vds[0] != 0.0 or len(self.vds) < 5:
            raise TableError(f"table file {self.path}: the VDS grid must start at 0 V")
        check_table(table, f"file {self.path}", self.lengths, self.width, self.vds, self.vgs, self.vsb)
        self._table = table
        self._splines = {}
        self._indices = {}
        self._logarithmic = _runs(LOGARITHMIC)
        self._scaled = _runs(SCALED)
        self._drain = _runs(DRAIN_FACTOR)

    def _index(self, l):
        if l in self._indices:
            return self._indices[l]
        l = float(l)
        matches = np.flatnonzero(abs(self.lengths - l) <= LENGTH_TOLERANCE)
        if len(matches) == 0:
            swept = ", ".join(f"{value:g}" for value in self.lengths)
            raise TableError(f"L = {l:g} um is not a swept length of {self.type} (swept: {swept} um)")
        self._indices[l] = int(matches[0])
        return self._indices[l]

    def _interpolant(self, index):
        if index not in self._splines:
            table = {quantity: self._table[quantity][index].astype(float) for quantity in QUANTITIES}
            current = table["id"]
            for quantity in ("gm", "gmb", "gds", "cgg"):
                table[quantity][:, 1:, :] = _fill_noise(table[quantity][:, 1:, :], current[:, 1:, :])

            # over the drain factor, with the limits at VDS = 0
            for quantity in DRAIN_FACTOR:
                table[quantity][:, 1:, :] /= self._drain_factor(self.vds[1:])[None, :, None]
            table["id"][:, 0, :] = table["gds"][:, 0, :] * self._thermal()
            for quantity in ("gm", "gmb"):
                table[quantity][:, 0, :] = table["id"][:, 0, :] * table[quantity][:, 1, :] / table["id"][:, 1, :]

            values = [np.log(table[quantity]) if quantity in LOGARITHMIC else table[quantity]
                      for quantity in QUANTITIES]
            grid = (self.vgs, self.vds, self.vsb)
            self._splines[index] = _spline(grid, np.stack(values, axis=-1))
        return self._splines[index]

    def _thermal(self):
        return BOLTZMANN_OVER_CHARGE * (self.temperature + 273.15)

    def _drain_factor(self, vds):
        return -np.expm1(-np.asarray(vds, dtype=float) / self._thermal())

    def _check(self, name, values, grid):
        low, high = grid[0], grid[-1]
        outside = (values < low - 1e-9) | (values > high + 1e-9)
        if np.any(outside):
            value = float(values[outside][0])
            raise TableError(f"{self.type} at {self.process}, {self.temperature} C: {name} = {value:.4g} V "
                             f"is outside the swept grid {low:g} V to {high:g} V")

    def op(self, vgs, vds, vsb, l, w):
        """Operating point of a device of total width w (um) and length l (um).

        Voltages are magnitudes for either type. ID, gm and gmb are
        interpolated over 1 - exp(-VDS / Vt), which keeps their shape near
        VDS = 0 in weak and strong inversion and takes them to 0 there.
        """
        vgs, vds, vsb, w = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (vgs, vds, vsb, w)))
        self._check("VGS", vgs, self.vgs)
        self._check("VDS", vds, self.vds)
        self._check("VSB", vsb, self.vsb)
        if np.any(w <= 0):
            raise TableError(f"{self.type}: width must be positive")
        return self.evaluate(vgs, vds, vsb, l, w)

    def evaluate(self, vgs, vds, vsb, l, w):
        """op() without its checks, for arrays of one shape already inside the grid."""
        shape = np.shape(vgs)
        points = np.empty((int(np.prod(shape)), 3))
        points[:, 0], points[:, 1], points[:, 2] = np.ravel(vgs), np.ravel(vds), np.ravel(vsb)
        point = self.evaluate_points(points, l, np.ravel(w))
        if len(shape) == 1:
            return point
        return OperatingPoint(*(np.reshape(value, shape) for value in vars(point).values()))

    def evaluate_points(self, points, l, w):
        """Operating points at rows (VGS, VDS, VSB) of a C-ordered array already inside the grid."""
        values = self._interpolant(self._index(l))(points)
        for rows in self._logarithmic:
            np.exp(values[:, rows], out=values[:, rows])
        scale = (w / self.width)[:, None]
        for rows in self._scaled:
            values[:, rows] *= scale
        factor = self._drain_factor(points[:, 1])[:, None]
        for rows in self._drain:
            values[:, rows] *= factor
        return OperatingPoint(*values.T)

    def grid(self):
        """Lowest and highest VGS, VDS and VSB of the tables."""
        return ((self.vgs[0], self.vgs[-1]), (self.vds[0], self.vds[-1]), (self.vsb[0], self.vsb[-1]))

    def beta_eff(self, vgs, vds, vsb, l, w):
        return self.op(vgs, vds, vsb, l, w).beta_eff

    def square_law(self, l=L_REF):
        """KP and threshold of the square law through two points at length l."""
        threshold = float(self.op(1.5, VDS_REF, 0.0, l, self.width).vth)
        vgs = np.array([threshold + overdrive for overdrive in FIT_OVERDRIVES])
        current = self.op(vgs, VDS_REF, 0.0, l, self.width).id
        vth, beta = square_law_line(vgs[0], vgs[1], current[0], current[1])
        return SquareLaw(self.type, self.process, self.temperature, kp=float(beta * l / self.width),
                         vth=float(vth))


def _runs(quantities):
    """Slices over the rows of QUANTITIES that hold the given quantities, neighbours joined."""
    rows = sorted(QUANTITIES.index(quantity) for quantity in quantities)
    runs = []
    for row in rows:
        if runs and runs[-1][1] == row:
            runs[-1][1] = row + 1
        else:
            runs.append([row, row + 1])
    return [slice(start, stop) for start, stop in runs]


def _fill_noise(values, current):
    """Replace values of 0 or less, found only in the noise of deep weak inversion.

    The ratio to ID is taken from the nearest positive point at higher VGS,
    since gm / ID and gmb / ID are flat there.
    """
    bad = np.argwhere(values <= 0)
    if len(bad) == 0:
        return values
    values = values.copy()
    for gate, drain, bulk in bad[np.argsort(-bad[:, 0], kind="stable")]:
        above = gate + 1
        while above < values.shape[0] and values[above, drain, bulk] <= 0:
            above += 1
        if above == values.shape[0]:
            raise TableError("a quantity is not positive up to the top of the VGS grid")
        ratio = values[above, drain, bulk] / current[above, drain, bulk]
        values[gate, drain, bulk] = ratio * current[gate, drain, bulk]
    return values


def _load(path):
    if not path.is_file():
        raise TableError(f"table file {path} is missing (run make tables)")
    try:
        with np.load(path, allow_pickle=False) as data:
            return {name: data[name] for name in data.files}
    except (zipfile.BadZipFile, ValueError, EOFError, OSError, KeyError) as error:
        raise TableError(f"table file {path} is unreadable: {error}") from error


class Tables:
    """The table folder written by make tables."""

    def __init__(self, folder=TABLES_DIR, kit=KIT):
        self.folder = Path(folder)
        self.kit = kit
        if kit != KIT:
            raise TableError(f"kit {kit!r} has no device tables; LOFTS sizes for {KIT} only")
        index = self.folder / "index.json"
        if not index.is_file():
            raise TableError(f"no device tables in {self.folder}: {index.name} is missing (run make tables)")
        try:
            self.index = json.loads(index.read_text())
        except ValueError as error:
            raise TableError(f"{index} is garbled: {error}") from error
        if not isinstance(self.index, dict) or self.index.get("kit") != kit:
            raise TableError(f"{index} describes tables of kit {self.index.get('kit')!r}, not {kit!r}"
                             if isinstance(self.index, dict) else f"{index} is garbled")
        self._devices = {}
        self._mismatch = None

    def device(self, type, process, temperature):
        if type not in MODELS:
            raise TableError(f"device type {type!r} is not one of {', '.join(MODELS)}")
        if process not in PROCESSES:
            raise TableError(f"corner {process!r} is not one of the swept corners {', '.join(PROCESSES)}")
        if temperature not in TEMPERATURES:
            swept = ", ".join(f"{value} C" for value in TEMPERATURES)
            raise TableError(f"temperature {temperature} C is not one of the swept temperatures {swept}")
        key = (type, process, temperature)
        if key not in self._devices:
            path = self.folder / f"{table_name(type, process, temperature)}.npz"
            self._devices[key] = Device(path, type, process, temperature, self.kit)
        return self._devices[key]

    def op(self, type, process, temperature, vgs, vds, vsb, l, w):
        return self.device(type, process, temperature).op(vgs, vds, vsb, l, w)

    def square_law(self, type, process, temperature, l=L_REF):
        return self.device(type, process, temperature).square_law(l)

    def mismatch(self, type):
        if self._mismatch is None:
            path = self.folder / "mismatch.json"
            if not path.is_file():
                raise TableError(f"mismatch table {path} is missing (run make tables)")
            try:
                self._mismatch = json.loads(path.read_text())
                self._mismatch["types"]
            except (ValueError, KeyError, TypeError) as error:
                raise TableError(f"mismatch table {path} is garbled: {error}") from error
        try:
            entry = self._mismatch["types"][type]
            gm_id = tuple(float(value) for value in self._mismatch["gm_id"])
            figure = tuple(float(value) for value in entry["current_a_mv_um"])
            found = Mismatch(type, float(entry["a_vt_mv_um"]), float(entry["a_beta_pct_um"]), gm_id, figure)
        except (KeyError, TypeError, ValueError) as error:
            raise TableError(f"mismatch table has no usable entry for {type!r}") from error
        if (len(gm_id) < 2 or len(figure) != len(gm_id) or np.any(np.diff(gm_id) <= 0)
                or not all(math.isfinite(value) and value > 0 for value in figure)):
            raise TableError(f"mismatch table: the current mismatch of {type!r} is not one positive figure "
                             f"a gm/ID of an increasing grid")
        return found
