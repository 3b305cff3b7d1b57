"""Input offset of tunable_ota by a Monte Carlo of its schematic in the kit's mismatch section."""

import argparse
import math
import re
import resource
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from jinja2 import Environment, FileSystemLoader, StrictUndefined

from lofts import KIT, MODELS, engine, kit, sizing, spice
from lofts.devices import Tables
from lofts.tables import TABLES_DIR, TableError
from lofts.topology import TUNABLE_OTA_PORTS

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "netlist" / "tunable_ota.spice"
TEMPLATES = Path(__file__).parent / "templates"
OFFSET_DIR = Path("build/offset")

STEP = 1e-3
SEED = 5001
SAMPLES = 200
# samples a ngspice process, and processes at once
BATCH = 25
JOBS = 2

# the secant step must land within this of the null, as a share of the step
LINEAR_LIMIT = 1e-2

# threshold shift of the term study, and its Monte Carlo of single devices
SHIFT = 1e-3
COPIES = 200
TERM_SEED = 5301
PARTNERS = {"M3": "M4", "M5": "M6", "M7": "M8", "M9": "M10"}


class OffsetError(RuntimeError):
    pass


@dataclass
class OffsetRun:
    corner: engine.Corner
    vdd: float
    k: float
    seeds: tuple
    offsets_mv: np.ndarray
    gm_us: np.ndarray
    correction_mv: np.ndarray
    core_seconds: float

    @property
    def sigma_mv(self):
        return sigma(self.offsets_mv)

    @property
    def mean_mv(self):
        return float(np.mean(self.offsets_mv))


def sigma(values):
    """Sample standard deviation (ddof = 1) of at least two finite values."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2:
        raise OffsetError(f"a sigma needs at least two samples, {values.size} given")
    if not np.all(np.isfinite(values)):
        raise OffsetError("a sample offset is not a number")
    return float(np.std(values, ddof=1))


def _environment():
    return Environment(loader=FileSystemLoader(TEMPLATES), undefined=StrictUndefined,
                       keep_trailing_newline=True, trim_blocks=True)


def mismatch_section(process, kit_name=KIT):
    """Lines of the kit's mismatch section of a process, e.g. tt_mm."""
    return kit.section(f"{process}{kit.MISMATCH}", kit_name)


def deck(design, corner, vdd, k, seeds, netlist=NETLIST, step=STEP, library=None, template="offset.sp.j2"):
    """ngspice deck of the block at one control ratio, one mismatch sample a seed."""
    seeds = [int(seed) for seed in seeds]
    if not seeds:
        raise OffsetError("a deck needs at least one seed")
    if not (math.isfinite(k) and k >= 0):
        raise OffsetError(f"k = {k!r} is not a control ratio")
    library = mismatch_section(corner.process) if library is None else library
    ports = ["irefsink" if port == "iref" else port for port in TUNABLE_OTA_PORTS]
    return _environment().get_template(template).render(
        section=f"{corner.process}{kit.MISMATCH}", temp=corner.temperature, vdd=f"{vdd:g}", k=f"{k:.9g}",
        seeds=seeds, library=library, netlist=Path(netlist).resolve(), vcm=f"{design.operating['vcm']:g}",
        ports=ports, step=f"{step:g}")


def read_sample(folder, seed, step=STEP):
    """Offset (V), Gm (S) and the correction after the secant step (V) of one sample."""
    folder = Path(folder)
    try:
        zero = spice.read_raw(folder / f"zero_{seed}.raw")
        null = spice.read_raw(folder / f"null_{seed}.raw")
    except spice.SpiceError as error:
        raise OffsetError(f"sample of seed {seed}: {error}") from None
    for name, vectors, points in (("zero", zero, 2), ("null", null, 1)):
        for vector in ("v(diff)", "i(vshort)"):
            if vector not in vectors or len(vectors[vector]) != points:
                raise OffsetError(f"sample of seed {seed}: {name}_{seed}.raw lacks {vector} of {points} points")
    if not np.allclose(zero["v(diff)"], [0.0, step], rtol=1e-6, atol=1e-12):
        raise OffsetError(f"sample of seed {seed}: the input is not 0 V then {step:g} V")

    current = zero["i(vshort)"]
    slope = (current[1] - current[0]) / step
    if not slope > 0:
        raise OffsetError(f"sample of seed {seed}: the short current does not rise with the input")
    estimate = -current[0] / slope
    found = float(null["v(diff)"][0])
    if not math.isclose(found, estimate, rel_tol=1e-6, abs_tol=1e-9):
        raise OffsetError(f"sample of seed {seed}: the null was run at {found:.6g} V, "
                          f"not at the secant estimate {estimate:.6g} V")
    offset = found - float(null["i(vshort)"][0]) / slope
    correction = offset - estimate
    if abs(correction) > LINEAR_LIMIT * step:
        raise OffsetError(f"sample of seed {seed}: the secant step leaves {correction * 1e6:.3g} uV, "
                          f"more than {LINEAR_LIMIT * step * 1e6:.3g} uV")
    # Iout = 2 I(vshort) between the joined outputs
    return offset, 2.0 * slope, correction


def _core_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_batches(make_deck, read, name, error, seed, samples, folder, batch=BATCH, jobs=JOBS):
    """Samples seed, seed + 1, ... in ngspice runs of batch seeds, jobs at once, each folder made afresh;
    make_deck(seeds) writes a run and read(folder, seed) reads one sample. Gives the seeds, the samples
    and the core-seconds of the runs."""
    if samples < 2:
        raise error(f"{samples} samples asked for, at least 2 are needed for a sigma")
    seeds = tuple(range(seed, seed + samples))
    groups = [seeds[start:start + batch] for start in range(0, samples, batch)]

    def one(group):
        where = Path(folder) / f"seeds_{group[0]}"
        if where.exists():
            shutil.rmtree(where)
        try:
            spice.run(make_deck(group), where, name=name)
        except spice.SpiceError as failure:
            raise error(f"seeds {group[0]} to {group[-1]}: {failure}") from None
        return [read(where, seed) for seed in group]

    start = _core_seconds()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(one, groups))
    found = np.array([sample for group in results for sample in group])
    if len(found) != samples:
        raise error(f"{len(found)} samples read, {samples} expected")
    return seeds, found, _core_seconds() - start


def simulate(design, corner, vdd, k, samples, seed, folder, netlist=NETLIST, batch=BATCH, jobs=JOBS):
    """Offset of samples seeds seed, seed + 1, ... at one corner, supply and control ratio."""
    mismatch_section(corner.process)
    seeds, found, seconds = run_batches(lambda group: deck(design, corner, vdd, k, group, netlist), read_sample,
                                        "offset", OffsetError, seed, samples, folder, batch, jobs)
    return OffsetRun(corner, float(vdd), float(k), seeds, found[:, 0] * 1e3, found[:, 1] * 1e6,
                     found[:, 2] * 1e3, seconds)


# terms of the engine's model against ngspice

def kit_threshold_sigma(type, kit_name=KIT):
    """Threshold sigma of one device times sqrt(W L), in V um, as the kit's models state it."""
    path = kit.library(kit_name).parent / "continuous" / "models_global.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise OffsetError(f"{path} cannot be read ({error.strerror})") from None
    name = f"sw_mm_vth0_{MODELS[type]}"
    found = re.findall(rf"^\+?\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text, re.M)
    if len(found) != 1:
        raise OffsetError(f"{path} states {name} {len(found)} times, once expected")
    return float(found[0])


def _device_path(instance, type, cell="xcore"):
    return f"@m.xdut.{cell}.{instance}.m{MODELS[type]}"


def shifted_netlist(text, device, node):
    """The netlist with every unit of an ota_core device gated through node instead of its own gate net."""
    lines = text.splitlines()
    gates = set()
    units = []
    inside = False
    for index, line in enumerate(lines):
        fields = line.split()
        if fields[:2] == [".subckt", "ota_core"]:
            inside = True
        elif fields[:2] == [".ends", "ota_core"]:
            inside = False
        elif inside and fields and fields[0].upper().startswith(f"X{device.upper()}_"):
            gates.add(fields[2])
            units.append(fields[0].lower())
            fields[2] = node
            lines[index] = " ".join(fields)
    if len(gates) != 1:
        raise OffsetError(f"ota_core.{device} has {len(gates)} gate nets in the netlist, one expected")
    return "\n".join(lines) + "\n", gates.pop(), units


def harness(design, vdd, k):
    """Sources of the block as the proof drives it: outputs joined through vshort, cmfb to vgload, ictrl from
    vdd as k times the current sunk at iref."""
    ports = ["irefsink" if port == "iref" else port for port in TUNABLE_OTA_PORTS]
    return [
        f"vsupply vdd 0 {vdd:g}", "vground vss 0 0", f"vcommon vcm 0 {design.operating['vcm']:g}",
        "vdiff diff 0 0", "einp inp vcm diff 0 0.5", "einn inn vcm diff 0 -0.5",
        "vshort outp outn 0", "vloop cmfb vgload 0", "viref vdd irefsink 0",
        f"bctrl vdd ictrl i = {k:.9g} * i(viref)",
        "xdut " + " ".join(ports) + " tunable_ota",
    ]


def sensitivity_deck(design, corner, vdd, k, device, netlist=NETLIST, shift=SHIFT):
    """Nominal deck of the block: the null at rest, with shift volts in series with every gate of one device,
    and with shift volts added to the threshold (delvto) of every unit of it."""
    text, gate, units = shifted_netlist(Path(netlist).read_text(), device, "shifted")
    text = text.replace(".ends ota_core", f"vshift shifted {gate} 0\n.ends ota_core", 1)
    type = design.cells["ota_core"][device].type
    sweep = f"dc vdiff 0 {STEP:g} {STEP:g}"
    lines = [
        f"* tunable_ota offset against a gate and a threshold shift of {device}, written by lofts.offset",
        kit.section(corner.process),
        text,
        f".temp {corner.temperature}",
        *harness(design, vdd, k),
        ".control",
        "set filetype=binary",
        sweep, "write rest.raw v(diff) i(vshort)",
        f"alter v.xdut.xcore.vshift dc = {shift:g}",
        sweep, "write gate.raw v(diff) i(vshort)",
        "alter v.xdut.xcore.vshift dc = 0",
    ]
    for index, unit in enumerate(units):
        path = f"{_device_path(unit, type)}[delvto]"
        lines += [f"let nominal{index} = {path}", f"alter {path} = nominal{index} + {shift:g}"]
    lines += [sweep, "write threshold.raw v(diff) i(vshort)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _null(path):
    vectors = spice.read_raw(path)
    current, swept = vectors.get("i(vshort)", np.empty(0)), vectors.get("v(diff)", np.empty(0))
    if len(current) != 2 or len(swept) != 2 or not np.allclose(swept, [0.0, STEP], rtol=1e-6, atol=1e-12):
        raise OffsetError(f"{path}: the input is not 0 V then {STEP:g} V")
    slope = (current[1] - current[0]) / STEP
    return -current[0] / slope, slope


@dataclass
class Sensitivity:
    gate: float
    threshold: float
    gm: float


def sensitivity(design, corner, vdd, k, device, folder, netlist=NETLIST, shift=SHIFT):
    """Offset change a volt of gate shift and a volt of threshold shift of one device, and Gm (S)."""
    folder = Path(folder)
    spice.run(sensitivity_deck(design, corner, vdd, k, device, netlist, shift), folder, name="shift")
    rest, slope = _null(folder / "rest.raw")
    gate, _ = _null(folder / "gate.raw")
    threshold, _ = _null(folder / "threshold.raw")
    return Sensitivity((gate - rest) / shift, (threshold - rest) / shift, 2.0 * slope)


def spread_deck(device, vgs, vds, vsb, corner, copies, seed):
    """copies of one device, all its units, at fixed VGS, VDS and VSB in the mismatch section."""
    sign = 1.0 if device.type == "nfet" else -1.0
    model = MODELS[device.type]
    lines = [
        f"* {copies} copies of {device.name} at VGS {vgs:.4f} V, VDS {vds:.4f} V, VSB {vsb:.4f} V, "
        f"written by lofts.offset",
        f".option seed={seed}",
        mismatch_section(corner.process),
        f".temp {corner.temperature}",
        f"vg g 0 {sign * (vgs + vsb):.6g}", f"vd d 0 {sign * (vds + vsb):.6g}", f"vs s 0 {sign * vsb:.6g}",
        "vb b 0 0",
    ]
    names = [f"xc{copy}_{unit}" for copy in range(copies) for unit in range(device.units)]
    lines += [f"{name} d g s b {model} L={device.l:g} W={device.w * device.nf:g} nf={device.nf}" for name in names]
    lines += [".control", "set filetype=binary"]
    lines += [f"save @m.{name}.m{model}[id] @m.{name}.m{model}[gm]" for name in names]
    # a one-point dc, because an op plot keeps no device quantities
    lines += [f"dc vg {sign * (vgs + vsb):.6g} {sign * (vgs + vsb):.6g} 1", "write spread.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def spread(device, vgs, vds, vsb, corner, folder, copies=COPIES, seed=TERM_SEED):
    """Sigma of the current of one device over its gm, in volts, from copies in the mismatch section."""
    text, names = spread_deck(device, vgs, vds, vsb, corner, copies, seed)
    folder = Path(folder)
    spice.run(text, folder, name="spread")
    vectors = spice.read_raw(folder / "spread.raw")
    current, gm = np.zeros(copies), np.zeros(copies)
    for index, name in enumerate(names):
        path = f"@m.{name}.m{MODELS[device.type]}"
        for total, quantity in ((current, "id"), (gm, "gm")):
            if f"{path}[{quantity}]" not in vectors:
                raise OffsetError(f"{folder}/spread.raw lacks {path}[{quantity}]")
        current[index // device.units] += abs(vectors[f"{path}[id]"][0])
        gm[index // device.units] += vectors[f"{path}[gm]"][0]
    return sigma(current / np.mean(gm))


def term_table(design, tables, corner, vdd, folder, limits=None, copies=COPIES):
    """Each pair of the engine's offset model beside ngspice, at the engine's mid-range k.

    Sigmas are of a pair of the device's size at its point, in volts of the
    input of that pair; terms are in volts of the block's input.
    """
    limits = limits or engine.read_limits()
    mismatch = {type: tables.mismatch(type) for type in ("nfet", "pfet")}
    circuit = engine.Circuit(design, engine.model("table", tables, corner), limits.rows["gm_min"].bound)
    result = engine.analyse_corner(design, tables, corner, limits, "table", mismatch, circuit)
    index = [float(value) for value in result.mid.vdd].index(vdd)
    k = result.estimates[vdd]["k_mid"]
    points = result.mid.points
    terms = engine.offset_terms(points, circuit, mismatch)
    gm_engine = float(points["M3"]["point"].gm[index] - points["M5"]["point"].gm[index])
    rows = []
    for name in engine.OFFSET_PAIRS:
        size = circuit.devices[name]
        entry = points[name]
        point = {quantity: float(getattr(entry["point"], quantity)[index]) for quantity in ("id", "gm")}
        kit_pair = math.sqrt(2.0) * kit_threshold_sigma(size.type) / math.sqrt(size.total_w * size.l)
        found = sensitivity(design, corner, vdd, k, name, Path(folder) / f"shift_{name}")
        partner = sensitivity(design, corner, vdd, k, PARTNERS[name], Path(folder) / f"shift_{PARTNERS[name]}")
        single = spread(size, float(entry["vgs"][index]), float(entry["vds"][index]), float(entry["vsb"][index]),
                        corner, Path(folder) / f"spread_{name}", copies,
                        TERM_SEED + engine.OFFSET_PAIRS.index(name))
        rows.append({
            "device": name, "partner": PARTNERS[name], "id_ua": point["id"] * 1e6, "gm_id": point["gm"] / point["id"],
            "gain_engine": point["gm"] / gm_engine, "gain_spice": found.gate, "gain_partner": partner.gate,
            "threshold_spice": found.threshold, "threshold_partner": partner.threshold,
            "gm_spice_us": found.gm * 1e6,
            "fit_mv": float(mismatch[size.type].sigma_vt(size.total_w, size.l)) * 1e3,
            "fit_beta_term_mv": point["id"] * float(mismatch[size.type].sigma_beta(size.total_w, size.l))
            / gm_engine * 1e3,
            "table_mv": float(mismatch[size.type].sigma_current(size.total_w, size.l, point["gm"] / point["id"]))
            * 1e3,
            "kit_mv": kit_pair * 1e3,
            "spice_mv": abs(found.threshold / found.gate) * kit_pair * 1e3,
            "spread_mv": math.sqrt(2.0) * single * 1e3,
            "term_engine_mv": float(terms[name][index]) * 1e3,
            "term_spice_mv": math.hypot(found.threshold, partner.threshold) * kit_pair / math.sqrt(2.0) * 1e3,
        })
    return k, rows


def print_terms(rows):
    print("pair     gm/ID   offset / gate shift      pair sigma(dID)/gm mV                     input term mV")
    print("                 engine  ngspice       fit  table    kit  kit x dI/dVth  copies   engine ngspice")
    for row in rows:
        print(f"{row['device']:>3}/{row['partner']:<4}{row['gm_id']:6.2f}  {row['gain_engine']:6.3f}  "
              f"{abs(row['gain_spice']):7.3f}  {row['fit_mv']:8.3f} {row['table_mv']:6.3f} {row['kit_mv']:6.3f}  "
              f"{row['spice_mv']:13.3f}  {row['spread_mv']:6.3f}   {row['term_engine_mv']:6.3f} "
              f"{row['term_spice_mv']:7.3f}")
    engine_total = math.sqrt(sum(row["term_engine_mv"] ** 2 for row in rows))
    spice_total = math.sqrt(sum(row["term_spice_mv"] ** 2 for row in rows))
    print(f"root sum of squares{'':60}{engine_total:6.3f} {spice_total:7.3f}")


# command line

def add_arguments(parser, corner, seed, k_help, terms_help, output):
    """Arguments shared by the Monte Carlo commands."""
    parser.add_argument("sizing", type=Path, help="sizing file, for example design/sizing.toml")
    parser.add_argument("--corner", default=corner, help="corner of the limits file")
    parser.add_argument("--vdd", type=float, default=3.0, help="supply in volts")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="mismatch samples")
    parser.add_argument("--seed", type=int, default=seed, help="seed of the first sample")
    parser.add_argument("--k", type=float, help=k_help)
    parser.add_argument("--terms", action="store_true", help=terms_help)
    parser.add_argument("--tables", type=Path, default=TABLES_DIR, help="device tables of make tables")
    parser.add_argument("--limits", type=Path, default=engine.LIMITS, help="limits of the specification")
    parser.add_argument("--output", type=Path, default=output, help="folder of the runs")


def chosen_corner(limits, options):
    """The corner of the options, refused with the supply when the limits do not hold them."""
    corners = {corner.name: corner for corner in limits.corners}
    if options.corner not in corners:
        raise OffsetError(f"corner {options.corner!r} is not in {options.limits} ({', '.join(corners)})")
    if options.vdd not in limits.supplies:
        raise OffsetError(f"vdd = {options.vdd:g} V is not a supply of {options.limits}")
    return corners[options.corner]


def main(arguments):
    parser = argparse.ArgumentParser(prog="lofts offset",
                                     description="Monte Carlo of the input offset at the engine's mid-range Gm")
    add_arguments(parser, "tt", SEED, "control ratio instead of the engine's mid-range k",
                  "also compare each term of the engine with ngspice", OFFSET_DIR)
    options = parser.parse_args(arguments)

    design = sizing.load(options.sizing)
    limits = engine.read_limits(options.limits)
    corner = chosen_corner(limits, options)
    try:
        tables = Tables(options.tables, design.kit)
        mismatch = {type: tables.mismatch(type) for type in ("nfet", "pfet")}
        result = engine.analyse_corner(design, tables, corner, limits, "table", mismatch)
    except TableError as error:
        raise OffsetError(str(error)) from None
    estimate = result.estimates[options.vdd]
    k = options.k if options.k is not None else estimate["k_mid"]
    if not math.isfinite(k):
        raise OffsetError(f"the engine finds no mid-range k at {corner.name}, {options.vdd:g} V")

    folder = options.output / f"{corner.name}_{options.vdd:g}"
    run = simulate(design, corner, options.vdd, k, options.samples, options.seed, folder)
    print(f"{corner.name} ({corner.process}, {corner.temperature} C), {options.vdd:g} V, k = {k:.4f}")
    print(f"  engine offset sigma      {estimate['offset_mv']:.3f} mV")
    print(f"  ngspice offset sigma     {run.sigma_mv:.3f} mV of {options.samples} samples, "
          f"seeds {run.seeds[0]} to {run.seeds[-1]}")
    print(f"  ngspice offset mean      {run.mean_mv:+.3f} mV")
    print(f"  ngspice Gm mean          {np.mean(run.gm_us):.2f} uS")
    print(f"  largest secant error     {np.max(np.abs(run.correction_mv)) * 1e3:.3g} uV")
    print(f"  ngspice                  {run.core_seconds:.1f} core-seconds, "
          f"{run.core_seconds / options.samples:.2f} a sample")

    if options.terms:
        _, rows = term_table(design, tables, corner, options.vdd, folder / "terms", limits)
        print()
        print_terms(rows)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
