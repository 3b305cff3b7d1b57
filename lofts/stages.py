"""python -m lofts stages: the output stages of the gain study, each solved by the engine at every corner."""

import argparse
import csv
import dataclasses
import math
import os
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lofts import engine, netlist, sizing, spice
from lofts.benchdeck import compose
from lofts.devices import Tables
from lofts.tables import TABLES_DIR, TableError
from lofts.topology import (BIAS_REF, CASCODE_NMOS, CASCODE_PMOS, GM_CONTROL, PLAIN, TUNABLE_OTA_PORTS, VCP_SINK,
                            OutputStage, staged)

STAGES = Path("design/output_stages.toml")
STAGES_DIR = Path("build/stages")

# the supply where headroom is scored
HEADROOM_VDD = 3.0

SIZE_KEYS = ("w", "l", "nf", "units")


class StageError(ValueError):
    pass


@dataclass(frozen=True)
class Entry:
    stage: OutputStage
    about: str
    added: dict
    resized: dict
    operating: dict


@dataclass
class Figures:
    entry: Entry
    gain_db: float
    gain_at: str
    saturation_mv: float
    saturation_at: str
    failing: tuple
    saturation_high_mv: float
    offset_mv: float
    offset_at: str
    idd_ua: float
    idd_at: str
    gm_low_us: float
    gm_high_us: float
    cm_error_mv: float
    cm_at: str
    area_um2: float
    unsolved: tuple
    gain_row: engine.Row

    @property
    def meets_gain(self):
        return not self.gain_row.misses(self.gain_db)

    @property
    def headroom(self):
        return math.isfinite(self.saturation_mv) and self.saturation_mv >= 0.0 and not self.unsolved


# the stages file

def _size(where, table, known):
    if not isinstance(table, dict):
        raise StageError(f"{where}: expected a table of {', '.join(SIZE_KEYS)}")
    unknown = set(table) - set(SIZE_KEYS)
    if unknown:
        raise StageError(f"{where}: unknown key {sorted(unknown)[0]!r}")
    missing = [key for key in SIZE_KEYS if key not in table and key not in known]
    if missing:
        raise StageError(f"{where}.{missing[0]} is missing")
    return table


def read_stages(path=STAGES):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise StageError(f"{path}: cannot be read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise StageError(f"{path}: not valid TOML ({error})") from None
    found = data.get("stage")
    if not isinstance(found, list) or not found:
        raise StageError(f"{path}: no [[stage]] is given")

    entries = {}
    for index, table in enumerate(found):
        where = f"{path}: stage {index + 1}"
        if not isinstance(table, dict) or not isinstance(table.get("name"), str):
            raise StageError(f"{where} has no name")
        name = table["name"]
        if name in entries:
            raise StageError(f"{path}: stage {name!r} is given twice")
        unknown = set(table) - {"name", "about", "from", "nmos", "pmos", "bias", "add", "resize", "operating"}
        if unknown:
            raise StageError(f"{path}: stage {name}: unknown key {sorted(unknown)[0]!r}")
        parent = table.get("from")
        if parent is not None and parent not in entries:
            raise StageError(f"{path}: stage {name} starts from {parent!r}, which no earlier stage is")
        start = entries[parent] if parent is not None else None
        flags = {key: table.get(key, getattr(start.stage, key) if start else False) for key in ("nmos", "pmos")}
        if not all(isinstance(value, bool) for value in flags.values()):
            raise StageError(f"{path}: stage {name}: nmos and pmos must be true or false")
        try:
            stage = OutputStage(name, flags["nmos"], flags["pmos"],
                                table.get("bias", start.stage.bias if start else "reference"))
        except ValueError as error:
            raise StageError(f"{path}: {error}") from None

        needed = {connection.name for connection in staged(stage)} - PLAIN_DEVICES
        added = dict(start.added) if start else {}
        added.update({device: _size(f"{path}: stage {name}.add.{device}", size, ())
                      for device, size in _table(table, "add", path, name).items()})
        if set(added) != needed:
            extra, lacking = sorted(set(added) - needed), sorted(needed - set(added))
            raise StageError(f"{path}: stage {name} " + (f"adds {extra[0]}, which it does not use" if extra else
                                                         f"lacks the size of {lacking[0]}"))
        resized = dict(start.resized) if start else {}
        resized.update({device: _size(f"{path}: stage {name}.resize.{device}", size, SIZE_KEYS)
                        for device, size in _table(table, "resize", path, name).items()})
        operating = dict(start.operating) if start else {}
        operating.update(_table(table, "operating", path, name))
        if set(operating) - {"vcm"}:
            raise StageError(f"{path}: stage {name}: operating may only set vcm")
        entries[name] = Entry(stage, str(table.get("about", "")), added, resized, operating)
    return list(entries.values())


def _table(table, key, path, name):
    found = table.get(key, {})
    if not isinstance(found, dict):
        raise StageError(f"{path}: stage {name}.{key} is not a table")
    return found


PLAIN_DEVICES = frozenset(connection.name for connection in staged(PLAIN))
CELL_OF = {connection.name: "ota_core" for connection in CASCODE_NMOS + CASCODE_PMOS + tuple(VCP_SINK.values())}


def design_of(base, entry):
    """The sizing with the stage's devices added and resized, every value checked as the sizing file's are."""
    cells = {cell: dict(devices) for cell, devices in base.cells.items()}
    owner = {name: cell for cell, devices in cells.items() for name in devices}
    for name, size in entry.resized.items():
        if name not in owner:
            raise StageError(f"stage {entry.stage.name} resizes {name}, which the sizing lacks")
        device = cells[owner[name]][name]
        table = {"type": device.type, **{key: getattr(device, key) for key in SIZE_KEYS}, **size}
        cells[owner[name]][name] = sizing._device(owner[name], name, table, device.type)
    connections = {connection.name: connection for connection in staged(entry.stage)}
    for name, size in entry.added.items():
        connection = connections[name]
        table = {"type": connection.type, **size}
        cells[CELL_OF[name]][name] = sizing._device(CELL_OF[name], name, table, connection.type)
    operating = dict(base.operating)
    for key, value in entry.operating.items():
        low, high = sizing.OPERATING[key]
        operating[key] = sizing._bounded(f"stage {entry.stage.name}.operating.{key}", value, low, high)
    return dataclasses.replace(base, operating=operating, cells=cells)


def gate_area(design):
    return sum(device.total_w * device.l for devices in design.cells.values() for device in devices.values())


# figures of one stage

def _least(values, places):
    """Least finite value and its place; NaN and an empty place when none is finite."""
    values = np.asarray(values, dtype=float)
    if not np.isfinite(values).any():
        return math.nan, ""
    index = int(np.nanargmin(np.where(np.isfinite(values), values, np.nan)))
    return float(values[index]), places[index]


def _greatest(values, places):
    value, place = _least(-np.asarray(values, dtype=float), places)
    return -value, place


def figures(entry, results, design, vcm, gain_row):
    gains, gain_places, offsets, offset_places, idds, idd_places = [], [], [], [], [], []
    margins, margin_places, failing, high_margins, unsolved = [], [], set(), [], []
    lows, highs, cm_errors, cm_places = [], [], [], []
    for result in results:
        sweep = result.sweep
        for vdd, estimate in result.estimates.items():
            place = f"{result.corner.name}, {vdd:g} V"
            gains.append(estimate["gain_db"])
            gain_places.append(place)
            idds.append(estimate["idd_gm_high_ua"])
            idd_places.append(place)
            lows.append(estimate["gm_low_us"])
            highs.append(estimate["gm_high_us"])
            if vdd == HEADROOM_VDD:
                offsets.append(estimate["offset_mv"])
                offset_places.append(place)
            chosen = sweep.vdd == vdd
            states = np.asarray(sweep.status)[chosen]
            unsolved.extend(f"{place}, k {k:.3g}: {state}" for k, state in zip(sweep.k[chosen], states) if state != "ok")
            margin = sweep.columns["saturation_margin_mv"][chosen]
            error = (sweep.columns["vout"][chosen] - vcm) * 1e3
            if np.isfinite(error).any():
                index = int(np.nanargmax(np.abs(error)))
                cm_errors.append(float(error[index]))
                cm_places.append(f"{place}, k {sweep.k[chosen][index]:.3g}")
            if vdd == HEADROOM_VDD:
                index = int(np.nanargmin(margin)) if np.isfinite(margin).any() else None
                margins.append(margin[index] if index is not None else math.nan)
                margin_places.append(f"{place}, {sweep.columns['saturation_device'][chosen][index]}, "
                                     f"k {sweep.k[chosen][index]:.3g}" if index is not None else place)
                for names in sweep.columns["saturation_failing"][chosen]:
                    failing.update(str(names).split())
            else:
                high_margins.append(float(np.nanmin(margin)) if np.isfinite(margin).any() else math.nan)

    gain, gain_at = _least(gains, gain_places)
    _, cm_at = _greatest(np.abs(cm_errors), cm_places)
    cm_error = cm_errors[cm_places.index(cm_at)] if cm_at else math.nan
    saturation, saturation_at = _least(margins, margin_places)
    offset, offset_at = _greatest(offsets, offset_places)
    idd, idd_at = _greatest(idds, idd_places)
    return Figures(entry, gain, gain_at, saturation, saturation_at, tuple(sorted(failing)),
                   _least(high_margins, [""] * len(high_margins))[0], offset, offset_at, idd, idd_at,
                   _greatest(lows, [""] * len(lows))[0], _least(highs, [""] * len(highs))[0],
                   cm_error, cm_at, gate_area(design), tuple(unsolved), gain_row)


def study(base, tables, limits, entries):
    found = []
    for entry in entries:
        design = design_of(base, entry)
        with np.errstate(all="ignore"):
            results = engine.analyse(design, tables, limits, "table", stage=entry.stage)
        found.append(figures(entry, results, design, design.operating["vcm"], limits.rows["dc_gain"]))
    return found


# the schematic of a stage in ngspice

# the engine's node of each port of tunable_ota; ictrl drives the gates of M1 and M11 straight
FLAT_PORTS = {"ictrl": "vg1"}

# corners and supply of the check against ngspice
CHECKED = (("tt", "tt", 27), ("ff_cold", "ff", -40), ("ss_hot", "ss", 125))
CHECK_VDD = 3.0


def _devices(design):
    return {name: device for devices in design.cells.values() for name, device in devices.items()}


def flat_netlist(design, stage):
    """tunable_ota of a stage as one flat subcircuit in the engine's node names, every unit an instance."""
    devices = _devices(design)
    cell = {"name": "tunable_ota", "ports": [FLAT_PORTS.get(port, port) for port in TUNABLE_OTA_PORTS],
            "groups": [(f"output stage {stage.name}, gm_control and bias_ref",
                        [(connection, devices[connection.name])
                         for connection in staged(stage) + GM_CONTROL + BIAS_REF])]}
    body = netlist.environment().get_template("subckt.spice.j2").render(cell=cell)
    return f"* tunable_ota with the output stage {stage.name}, written by lofts.stages from {design.path}\n{body}"


def write_flat(design, entry, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{entry.stage.name}.spice"
    path.write_text(flat_netlist(design, entry.stage))
    return path.resolve()


def printed(output, name):
    values = [line.split("=", 1)[1].strip() for line in output.splitlines()
              if line.split("=", 1)[0].strip() == name and "=" in line]
    if len(values) != 1:
        raise StageError(f"ngspice printed {name} {len(values)} times, once expected")
    try:
        return float(values[0])
    except ValueError:
        raise StageError(f"ngspice printed {name} = {values[0]!r}, not a number") from None


def check(design, entry, folder, corners=CHECKED, vdd=CHECK_VDD):
    """The gain bench on the stage's schematic at each corner, as (corner, a_db, gm_gain_us)."""
    path = write_flat(design, entry, folder)
    found = []
    for name, process, temperature in corners:
        deck = compose("gain", {"vdd": vdd}, process=process, temperature=temperature, netlist=path)
        output = spice.run(deck, Path(folder) / f"{entry.stage.name}_{name}", name="gain")
        found.append((name, printed(output, "a_db"), printed(output, "gm_gain_us")))
    return found


def headroom_deck(design, entry, netlist_path, process, temperature, vdd):
    """An operating point of the stage's schematic at K_MIN and at K_FS, with every device's VDS and
    Vdsat written to one raw file each."""
    names = []
    devices = _devices(design)
    for connection in staged(entry.stage) + GM_CONTROL + BIAS_REF:
        device = devices[connection.name]
        names.extend(f"@m.xdut.x{connection.name.lower()}_{unit}.m{device.model}"
                     for unit in range(1, device.units + 1))
    saved = " ".join(f"{name}[vds] {name}[vdsat]" for name in names)
    control = "\n".join([
        ".control", "set filetype=binary", f"save {saved}",
        *(line for end, k in (("kmin", design.control["k_min"]), ("kfs", design.control["k_fs"]))
          for line in (f"alter @vk[dc] = {k:g}", "op", f"write headroom_{end}.raw", "destroy all")),
        ".endc"])
    deck = compose("gm", {"vdd": vdd}, process=process, temperature=temperature, netlist=netlist_path)
    return deck[:deck.index(".control")] + control + deck[deck.index(".endc") + len(".endc"):], names


def least_headroom(vectors, names, skipped=engine.TRIODE + engine.OFF):
    """Least |VDS| - |Vdsat| of the named devices in one raw file, and its device; NaN when none is read."""
    margins = {}
    for name in names:
        device = name.split(".")[2][1:].split("_")[0].upper()
        if device in skipped:
            continue
        vds, vdsat = vectors.get(f"{name}[vds]"), vectors.get(f"{name}[vdsat]")
        if vds is None or vdsat is None:
            raise StageError(f"the operating point lacks {name}")
        margins[name] = float(abs(vds[0]) - abs(vdsat[0]))
    if not margins:
        return math.nan, ""
    worst = min(margins, key=margins.get)
    return margins[worst], worst.split(".")[2][1:].upper()


def check_headroom(design, entry, folder, corners=CHECKED, vdd=CHECK_VDD):
    """(corner, end, least margin in V, device) of the stage's schematic at K_MIN and K_FS."""
    path = write_flat(design, entry, folder)
    found = []
    for name, process, temperature in corners:
        deck, names = headroom_deck(design, entry, path, process, temperature, vdd)
        run = Path(folder) / f"{entry.stage.name}_{name}_headroom"
        spice.run(deck, run, name="headroom")
        for end in ("kmin", "kfs"):
            margin, device = least_headroom(spice.read_raw(run / f"headroom_{end}.raw"), names)
            found.append((name, end, margin, device))
    return found


def engine_headroom(points, index, skipped=engine.TRIODE + engine.OFF):
    """Least VDS - Vdsat of the engine's devices at one point, without the guard of the saturation flag."""
    margins = {name: float(entry["vds"][index] - entry["point"].vdsat[index])
               for name, entry in points.points.items() if name not in skipped}
    worst = min(margins, key=margins.get)
    return margins[worst], worst


# report

COLUMNS = (
    ("stage", lambda figure: figure.entry.stage.name, "{}"),
    ("gain dB", lambda figure: figure.gain_db, "{:.1f}"),
    ("gain at", lambda figure: figure.gain_at, "{}"),
    ("sat 3.0 V mV", lambda figure: figure.saturation_mv, "{:.0f}"),
    ("sat at", lambda figure: figure.saturation_at, "{}"),
    ("sat 3.3 V mV", lambda figure: figure.saturation_high_mv, "{:.0f}"),
    ("offset mV", lambda figure: figure.offset_mv, "{:.2f}"),
    ("idd uA", lambda figure: figure.idd_ua, "{:.1f}"),
    ("Gm low uS", lambda figure: figure.gm_low_us, "{:.2f}"),
    ("Gm high uS", lambda figure: figure.gm_high_us, "{:.1f}"),
    ("cm mV", lambda figure: figure.cm_error_mv, "{:+.1f}"),
    ("cm at", lambda figure: figure.cm_at, "{}"),
    ("gate um2", lambda figure: figure.area_um2, "{:.0f}"),
)


def _text(value, form):
    if isinstance(value, float) and not math.isfinite(value):
        return "-"
    return form.format(value)


def table(found):
    rows = [[heading for heading, _, _ in COLUMNS]]
    rows += [[_text(value(figure), form) for _, value, form in COLUMNS] for figure in found]
    widths = [max(len(row[index]) for row in rows) for index in range(len(COLUMNS))]
    lines = ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    for figure in found:
        verdict = "meets dc_gain" if figure.meets_gain else "misses dc_gain"
        verdict += ", saturated from K_MIN to K_FS at 3.0 V" if figure.headroom else (
            f", out of saturation at 3.0 V: {' '.join(figure.failing) or 'unsolved points'}")
        lines.append(f"{figure.entry.stage.name}: {verdict}")
        lines.extend(f"  {point}" for point in figure.unsolved[:5])
    return lines


def write_csv(found, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow([heading.replace(" ", "_") for heading, _, _ in COLUMNS] + ["failing", "unsolved"])
        for figure in found:
            writer.writerow([_text(value(figure), form) for _, value, form in COLUMNS]
                            + [" ".join(figure.failing), len(figure.unsolved)])


def main(arguments):
    parser = argparse.ArgumentParser(prog="lofts stages", description="output stages of the gain study")
    parser.add_argument("sizing", type=Path, help="sizing file, for example design/sizing.toml")
    parser.add_argument("--stages", type=Path, default=STAGES, help="stages of the study")
    parser.add_argument("--tables", type=Path, default=TABLES_DIR, help="device tables of make tables")
    parser.add_argument("--limits", type=Path, default=engine.LIMITS, help="limits of the specification")
    parser.add_argument("--output", type=Path, default=STAGES_DIR, help="folder of the CSV file")
    parser.add_argument("--check", action="append", default=[], metavar="STAGE",
                        help="also run the gain bench on the stage's schematic at tt, ff_cold and ss_hot, 3.0 V")
    options = parser.parse_args(arguments)

    base = sizing.load(options.sizing)
    entries = read_stages(options.stages)
    limits = engine.read_limits(options.limits)
    unknown = [name for name in options.check if name not in {entry.stage.name for entry in entries}]
    if unknown:
        raise StageError(f"no stage {unknown[0]!r} in {options.stages}")
    try:
        tables = Tables(options.tables, base.kit)
        found = study(base, tables, limits, entries)
    except TableError as error:
        raise engine.EngineError(str(error)) from None

    print("\n".join(table(found)))
    options.output.mkdir(parents=True, exist_ok=True)
    write_csv(found, options.output / "stages.csv")
    print(f"wrote {os.path.relpath(options.output / 'stages.csv')}")

    named = {figure.entry.stage.name: figure for figure in found}
    for name in options.check:
        figure = named[name]
        design = design_of(base, figure.entry)
        with np.errstate(all="ignore"):
            results = engine.analyse(design, tables, limits, "table", stage=figure.entry.stage)
        estimates = {result.corner.name: result.estimates[CHECK_VDD] for result in results}
        sweeps = {result.corner.name: result.sweep for result in results}
        for corner, gain, gm in check(design, figure.entry, options.output):
            print(f"{name}, {corner}, {CHECK_VDD:g} V: gain {gain:.2f} dB in ngspice at {gm:.3f} uS, "
                  f"{estimates[corner]['gain_db']:.2f} dB in the engine")
        for corner, end, margin, device in check_headroom(design, figure.entry, options.output):
            sweep = sweeps[corner]
            k = design.control["k_min" if end == "kmin" else "k_fs"]
            index = int(np.flatnonzero((sweep.vdd == CHECK_VDD) & np.isclose(sweep.k, k))[0])
            least, at = engine_headroom(sweep, index)
            print(f"{name}, {corner}, {CHECK_VDD:g} V, {end}: least VDS - Vdsat {margin * 1e3:.0f} mV ({device}) "
                  f"in ngspice, {least * 1e3:.0f} mV ({at}) in the engine")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
