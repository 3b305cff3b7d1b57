"""Floorplans of the drawn cells: reading them and turning them into rows of units."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from lofts.draw import Group, LayoutError, Unit, UnitKind, common_centroid, dummy, split_rows, symmetric
from lofts.topology import BIAS_REF, BIAS_REF_PORTS, GM_CONTROL, GM_CONTROL_PORTS, OTA_CORE, OTA_CORE_PORTS

FLOORPLANS = Path(__file__).parent / "floorplans.toml"
CELLS = {
    "ota_core": (OTA_CORE, OTA_CORE_PORTS),
    "gm_control": (GM_CONTROL, GM_CONTROL_PORTS),
    "bias_ref": (BIAS_REF, BIAS_REF_PORTS),
}
PATTERNS = ("common_centroid", "interdigitated", "in_order")
ENTRY_KEYS = {"pattern", "devices", "per_row", "rows", "dummies", "ends", "split", "matched"}


@dataclass(frozen=True)
class Entry:
    pattern: str
    devices: tuple
    per_row: int = 0
    rows: int = 0
    dummies: bool = True
    ends: tuple = ()
    split: bool = False
    matched: bool = True


@dataclass(frozen=True)
class Plan:
    cell: str
    shelves: tuple
    groups: dict
    spines: tuple = ()


def _refuse(where, message):
    raise LayoutError(f"floorplan {where}: {message}")


def _names(where, value):
    if not isinstance(value, list) or not value or not all(isinstance(name, str) and name for name in value):
        _refuse(where, f"must be a list of names, not {value!r}")
    return tuple(value)


def _count(where, value):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        _refuse(where, f"must be a whole number of at least 1, not {value!r}")
    return value


def _flag(where, value):
    if not isinstance(value, bool):
        _refuse(where, f"must be true or false, not {value!r}")
    return value


def _entry(where, table, devices):
    if not isinstance(table, dict):
        _refuse(where, f"must be a table, not {table!r}")
    unknown = sorted(set(table) - ENTRY_KEYS)
    if unknown:
        _refuse(where, f"unknown key {unknown[0]}")
    pattern = table.get("pattern")
    if pattern not in PATTERNS:
        _refuse(f"{where}.pattern", f"must be one of {', '.join(PATTERNS)}, not {pattern!r}")
    if "devices" not in table:
        _refuse(where, "lists no devices")
    names = _names(f"{where}.devices", table["devices"])
    ends = _names(f"{where}.ends", table["ends"]) if "ends" in table else ()
    for key, listed in (("devices", names), ("ends", ends)):
        for name in listed:
            if name not in devices:
                _refuse(f"{where}.{key}", f"unknown device {name}")
    if ends and (pattern != "common_centroid" or len(ends) != 2):
        _refuse(f"{where}.ends", "takes two devices, and only in a common_centroid entry")
    return Entry(
        pattern=pattern,
        devices=names,
        per_row=_count(f"{where}.per_row", table["per_row"]) if "per_row" in table else 0,
        rows=_count(f"{where}.rows", table["rows"]) if "rows" in table else 0,
        dummies=_flag(f"{where}.dummies", table.get("dummies", True)),
        ends=ends,
        split=_flag(f"{where}.split", table.get("split", False)),
        matched=_flag(f"{where}.matched", table.get("matched", True)),
    )


def parse(cell, table):
    """Checks one cell's floorplan against its devices; every refusal is one line naming the entry."""
    if cell not in CELLS:
        _refuse(cell, "is not a drawn cell")
    connections, _ = CELLS[cell]
    devices = {connection.name for connection in connections}
    if not isinstance(table, dict):
        _refuse(cell, "must be a table")
    unknown = sorted(set(table) - {"shelves", "groups", "spines"})
    if unknown:
        _refuse(cell, f"unknown key {unknown[0]}")
    groups_table = table.get("groups")
    if not isinstance(groups_table, dict) or not groups_table:
        _refuse(f"{cell}.groups", "is missing or empty")
    shelves = table.get("shelves")
    if not isinstance(shelves, list) or not shelves:
        _refuse(f"{cell}.shelves", f"must be a list of shelves, not {shelves!r}")
    shelves = tuple(_names(f"{cell}.shelves[{index}]", shelf) for index, shelf in enumerate(shelves))

    placed = [name for shelf in shelves for name in shelf]
    for name in placed:
        if placed.count(name) > 1:
            _refuse(f"{cell}.shelves", f"group {name} is listed twice")
        if name not in groups_table:
            _refuse(f"{cell}.shelves", f"group {name} is not defined")
    for name in groups_table:
        if name not in placed:
            _refuse(f"{cell}.groups.{name}", "is in no shelf")

    groups = {}
    owner = {}
    for name, entries in groups_table.items():
        where = f"{cell}.groups.{name}"
        if not isinstance(entries, list) or not entries:
            _refuse(where, f"must be a list of rows, not {entries!r}")
        groups[name] = tuple(_entry(f"{where}[{index}]", entry, devices) for index, entry in enumerate(entries))
        for entry in groups[name]:
            for device in entry.devices + entry.ends:
                if device in owner:
                    _refuse(where, f"device {device} is listed twice")
                owner[device] = name
    missing = sorted(devices - set(owner))
    if missing:
        _refuse(cell, f"device {missing[0]} is in no group")
    spines = _names(f"{cell}.spines", table["spines"]) if "spines" in table else ()
    nets = {net for connection in connections for net in (connection.drain, connection.gate, connection.source)}
    for net in spines:
        if net not in nets and net not in CELLS[cell][1]:
            _refuse(f"{cell}.spines", f"unknown net {net}")
    return Plan(cell, shelves, groups, spines)


def load(path=FLOORPLANS):
    path = Path(path)
    try:
        with path.open("rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise LayoutError(f"floorplan file {path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise LayoutError(f"floorplan file {path} is not TOML ({error})") from None
    missing = [cell for cell in CELLS if cell not in data]
    if missing:
        raise LayoutError(f"floorplan file {path} has no {missing[0]}")
    return {cell: parse(cell, data[cell]) for cell in data}


# rows of units

def kind_of(device, split=False):
    return UnitKind(device.type, device.w, device.l, 1 if split else device.nf)


def _units(device, split):
    return device.units * (device.nf if split else 1)


def _same_kind(cell, names, sized, split):
    kinds = {kind_of(sized[name], split) for name in names}
    if len(kinds) != 1:
        raise LayoutError(f"{' and '.join(names)} of {cell} must share one unit size (w, l, nf) to be matched")
    return kinds.pop()


def _rows(cell, entry, sized, connections):
    def make(name, kind=None):
        connection = connections[name]
        return Unit(name, kind or kind_of(sized[name], entry.split), connection.drain, connection.gate,
                    connection.source)

    if entry.pattern == "in_order":
        sequence = [name for name in entry.devices for _ in range(_units(sized[name], entry.split))]
        rows = [[make(name) for name in sequence]]
    elif entry.pattern == "common_centroid":
        kind = _same_kind(cell, entry.devices + entry.ends, sized, entry.split)
        counts = {_units(sized[name], entry.split) for name in entry.devices}
        if len(counts) != 1:
            raise LayoutError(f"the common-centroid group {entry.devices[0]} to {entry.devices[-1]} of {cell} "
                              f"needs the same number of units for each device")
        for name in entry.ends:
            if sized[name].units != 1:
                raise LayoutError(f"{cell}.{name}.units must be 1, one unit in a corner of its array")
        pattern = common_centroid(list(entry.devices), counts.pop(), entry.rows or None)
        rows = [[make(name, kind) for name in row] for row in pattern]
    else:
        if entry.matched:
            _same_kind(cell, entry.devices, sized, entry.split)
        counts = {name: _units(sized[name], entry.split) for name in entry.devices}
        filler = kind_of(sized[entry.devices[0]], entry.split)
        pattern = split_rows(symmetric(counts), entry.per_row or sum(counts.values()))
        rows = [[dummy(filler) if name == "dummy" else make(name) for name in row] for row in pattern]

    if entry.dummies:
        rows = [[dummy(row[0].kind)] + row + [dummy(row[-1].kind)] for row in rows]
    if entry.ends:
        if not entry.dummies:
            raise LayoutError(f"{cell}: {entry.ends[0]} and {entry.ends[1]} take dummy places, "
                              f"so their entry needs dummies")
        first, last = entry.ends
        rows[0][0] = make(first)
        rows[-1][-1] = make(last)
    return rows


def check_row(cell, group, units):
    widths = {unit.kind.w for unit in units}
    types = {unit.kind.type for unit in units}
    if len(widths) != 1 or len(types) != 1:
        names = sorted({unit.device for unit in units if unit.device != "dummy"})
        raise LayoutError(f"row of {group} ({', '.join(names)}) in {cell} must share one finger width w")


def groups_of(plan, sized):
    """Groups of one cell, in the floorplan's shelf order, with their rows of units."""
    connections = {connection.name: connection for connection in CELLS[plan.cell][0]}
    missing = sorted(set(connections) - set(sized))
    if missing:
        raise LayoutError(f"sizing has no {plan.cell}.{missing[0]}")
    shelves = []
    for shelf in plan.shelves:
        groups = []
        for name in shelf:
            rows = []
            for entry in plan.groups[name]:
                rows += _rows(plan.cell, entry, sized, connections)
            types = {unit.kind.type for row in rows for unit in row}
            if len(types) != 1:
                raise LayoutError(f"group {name} of {plan.cell} mixes nfet and pfet devices")
            for row in rows:
                check_row(plan.cell, name, row)
            groups.append(Group(name, types.pop(), rows))
        shelves.append(groups)
    return shelves
