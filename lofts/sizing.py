"""Reading and checking design/sizing.toml."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from lofts import KIT, MODELS
from lofts.topology import BIAS_REF, GM_CONTROL, OTA_CORE

# kit and layout bounds, in um
L_MIN = 0.5
L_MAX = 20.0
W_MIN = 0.42
W_MAX = 100.0
NF_MAX = 64
UNITS_MAX = 64

OPERATING = {
    "vdd": (3.0, 3.3),
    "vcm": (1.0, 3.0),
}

# control current over the iref current
CONTROL = {
    "k_min": (0.0, 20.0),
    "k_fs": (0.0, 20.0),
}

CELLS = {"ota_core": OTA_CORE, "gm_control": GM_CONTROL, "bias_ref": BIAS_REF}


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    type: str
    w: float
    l: float
    nf: int
    units: int

    @property
    def model(self):
        return MODELS[self.type]

    @property
    def total_w(self):
        return self.w * self.nf * self.units


@dataclass(frozen=True)
class Sizing:
    path: Path
    kit: str
    operating: dict
    control: dict
    cells: dict

    def device(self, cell, name):
        return self.cells[cell][name]


def _number(where, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"{where}: {value!r} is not a number")
    return float(value)


def _count(where, value, top):
    if isinstance(value, bool) or not isinstance(value, int):
        raise SizingError(f"{where}: {value!r} is not a whole number")
    if not 1 <= value <= top:
        raise SizingError(f"{where} = {value} is outside 1 to {top}")
    return value


def _bounded(where, value, low, high):
    number = _number(where, value)
    if not low <= number <= high:
        raise SizingError(f"{where} = {number:g} is outside {low:g} to {high:g}")
    return number


def _device(cell, name, table, expected_type):
    where = f"{cell}.{name}"
    if not isinstance(table, dict):
        raise SizingError(f"{where}: expected a table")
    unknown = set(table) - {"type", "w", "l", "nf", "units"}
    if unknown:
        raise SizingError(f"{where}: unknown key {sorted(unknown)[0]!r}")
    for key in ("type", "w", "l", "nf", "units"):
        if key not in table:
            raise SizingError(f"{where}.{key} is missing")
    if table["type"] != expected_type:
        raise SizingError(f"{where}.type = {table['type']!r}, the cell needs {expected_type!r}")
    return Device(
        name=name,
        type=expected_type,
        w=_bounded(f"{where}.w", table["w"], W_MIN, W_MAX),
        l=_bounded(f"{where}.l", table["l"], L_MIN, L_MAX),
        nf=_count(f"{where}.nf", table["nf"], NF_MAX),
        units=_count(f"{where}.units", table["units"], UNITS_MAX),
    )


def parse(text, path=Path("<text>")):
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: not valid TOML ({error})") from None

    kit = data.get("kit")
    if kit != KIT:
        raise SizingError(f"{path}: kit = {kit!r} is not supported, only {KIT!r}")

    operating = _settings(data, "operating", OPERATING, path)
    control = _settings(data, "control", CONTROL, path)
    if not control["k_min"] < control["k_fs"]:
        raise SizingError(f"control.k_min = {control['k_min']:g} must lie below control.k_fs = {control['k_fs']:g}")

    cells = {}
    for cell, connections in CELLS.items():
        entries = data.get(cell)
        if not isinstance(entries, dict):
            raise SizingError(f"{path}: [{cell}] is missing")
        names = [connection.name for connection in connections]
        unknown = set(entries) - set(names)
        if unknown:
            raise SizingError(f"{cell}: unknown device {sorted(unknown)[0]!r}")
        devices = {}
        for connection in connections:
            if connection.name not in entries:
                raise SizingError(f"{cell}.{connection.name} is missing")
            devices[connection.name] = _device(cell, connection.name, entries[connection.name], connection.type)
        cells[cell] = devices

    unknown = set(data) - {"kit", "operating", "control"} - set(CELLS)
    if unknown:
        raise SizingError(f"{path}: unknown table {sorted(unknown)[0]!r}")
    return Sizing(path=Path(path), kit=kit, operating=operating, control=control, cells=cells)


def _settings(data, name, bounds, path):
    table = data.get(name)
    if not isinstance(table, dict):
        raise SizingError(f"{path}: [{name}] is missing")
    values = {}
    for key, (low, high) in bounds.items():
        if key not in table:
            raise SizingError(f"{name}.{key} is missing")
        values[key] = _bounded(f"{name}.{key}", table[key], low, high)
    unknown = set(table) - set(bounds)
    if unknown:
        raise SizingError(f"{name}: unknown key {sorted(unknown)[0]!r}")
    return values


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SizingError(f"{path}: cannot be read ({error.strerror})") from None
    return parse(text, path)
