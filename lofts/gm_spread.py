"""Gm spread of tunable_ota under mismatch: a Monte Carlo of its schematic, and the engine's terms beside
threshold shifts in ngspice."""

import argparse
import math
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lofts import MODELS, engine, kit, offset, sizing, spice
from lofts.devices import Tables
from lofts.tables import TableError
from lofts.topology import TUNABLE_OTA

# netlist, input step and batches of the offset Monte Carlo
NETLIST, STEP, BATCH, JOBS = offset.NETLIST, offset.STEP, offset.BATCH, offset.JOBS
SPREAD_DIR = Path("build/gm_spread")
SEED = 1
SHIFT = 1e-3

# instance of each cell in tunable_ota
INSTANCES = {instance.cell: instance.name for instance in TUNABLE_OTA}


class SpreadError(RuntimeError):
    pass


@dataclass
class SpreadRun:
    corner: engine.Corner
    vdd: float
    k: float
    seeds: tuple
    gm_us: np.ndarray
    iref_ua: np.ndarray
    core_seconds: float

    @property
    def sigma_us(self):
        return offset.sigma(self.gm_us)

    @property
    def mean_us(self):
        return float(np.mean(self.gm_us))

    def below(self, bound_us):
        return int(np.count_nonzero(self.gm_us < bound_us))

    def above(self, bound_us):
        return int(np.count_nonzero(self.gm_us > bound_us))

    @property
    def iref_pct(self):
        return 100.0 * offset.sigma(self.iref_ua) / float(np.mean(self.iref_ua))


def deck(design, corner, vdd, k, seeds, netlist=NETLIST, step=STEP, library=None):
    """ngspice deck of the block at one control ratio, Gm of one mismatch sample a seed."""
    try:
        return offset.deck(design, corner, vdd, k, seeds, netlist, step, library, template="gm_spread.sp.j2")
    except offset.OffsetError as error:
        raise SpreadError(str(error)) from None


def read_gm(path, step=STEP):
    """Gm (S) from the short current at 0 V and step volts of input, and the current sunk at iref (A)."""
    try:
        vectors = spice.read_raw(path)
    except spice.SpiceError as error:
        raise SpreadError(str(error)) from None
    for vector in ("v(diff)", "i(vshort)", "i(viref)"):
        if vector not in vectors or len(vectors[vector]) != 2:
            raise SpreadError(f"{path} lacks {vector} of 2 points")
    if not np.allclose(vectors["v(diff)"], [0.0, step], rtol=1e-6, atol=1e-12):
        raise SpreadError(f"{path}: the input is not 0 V then {step:g} V")
    # Iout = 2 I(vshort) between the joined outputs
    gm = 2.0 * (vectors["i(vshort)"][1] - vectors["i(vshort)"][0]) / step
    if not (math.isfinite(gm) and gm > 0):
        raise SpreadError(f"{path}: the short current does not rise with the input")
    return float(gm), float(vectors["i(viref)"][0])


def simulate(design, corner, vdd, k, samples, seed, folder, netlist=NETLIST, batch=BATCH, jobs=JOBS):
    """Gm of samples seeds seed, seed + 1, ... at one corner, supply and control ratio."""
    seeds, found, seconds = offset.run_batches(lambda group: deck(design, corner, vdd, k, group, netlist),
                                               lambda where, seed: read_gm(where / f"gm_{seed}.raw"), "gm",
                                               SpreadError, seed, samples, folder, batch, jobs)
    return SpreadRun(corner, float(vdd), float(k), seeds, found[:, 0] * 1e6, found[:, 1] * 1e6, seconds)


# threshold shifts of single devices

def units(text, cell, device):
    """Instance names of every unit of one device of a cell in the netlist, in lower case."""
    found, inside = [], False
    for line in text.splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", cell]:
            inside = True
        elif fields[:2] == [".ends", cell]:
            inside = False
        elif inside and fields and fields[0].upper().startswith(f"X{device.upper()}_"):
            found.append(fields[0].lower())
    if not found:
        raise SpreadError(f"{cell}.{device} has no units in the netlist")
    return found


def shift_deck(design, corner, vdd, k, devices, netlist=NETLIST, shift=SHIFT, step=STEP):
    """Nominal deck of the block: Gm at rest, then with the threshold magnitude of every unit of one device
    raised and lowered by shift volts, device after device; devices holds (cell, name)."""
    text = Path(netlist).read_text()
    sweep = f"dc vdiff 0 {step:g} {step:g}"
    lines = [
        f"* tunable_ota Gm against the threshold of single devices, written by lofts.gm_spread",
        kit.section(corner.process),
        f".include {Path(netlist).resolve()}",
        f".temp {corner.temperature}",
        *offset.harness(design, vdd, k),
        ".control", "set filetype=binary",
        sweep, "write rest.raw v(diff) i(vshort) i(viref)",
    ]
    for cell, name in devices:
        type = design.cells[cell][name].type
        # delvto adds to the signed threshold, so a pfet raises its magnitude with a negative one
        sense = 1.0 if type == "nfet" else -1.0
        paths = [f"@m.xdut.{INSTANCES[cell]}.{unit}.m{MODELS[type]}[delvto]" for unit in units(text, cell, name)]
        # the kit's models set delvto of their own, so the shift is added to it. The nominal values go in the
        # const plot, because a vector of the plot of one sweep is not found from the next.
        lines += ["setplot const"] + [f"let nominal{index} = {path}" for index, path in enumerate(paths)]
        for label, value in (("up", shift), ("down", -shift)):
            # ngspice reads "a + -b" as a vector name, so the sign goes in the operator
            operator = "+" if sense * value > 0 else "-"
            lines += [f"alter {path} = nominal{index} {operator} {abs(value):g}" for index, path in enumerate(paths)]
            lines += [sweep, f"write {cell}_{name}_{label}.raw v(diff) i(vshort) i(viref)"]
        lines += [f"alter {path} = nominal{index}" for index, path in enumerate(paths)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def shift_slopes(design, corner, vdd, k, devices, folder, netlist=NETLIST, shift=SHIFT):
    """d Gm / d |Vth| in S/V of each device in ngspice, and Gm at rest."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    spice.run(shift_deck(design, corner, vdd, k, devices, netlist, shift), folder, name="shift")
    rest, _ = read_gm(folder / "rest.raw")
    slopes = {}
    for cell, name in devices:
        up, _ = read_gm(folder / f"{cell}_{name}_up.raw")
        down, _ = read_gm(folder / f"{cell}_{name}_down.raw")
        slopes[(cell, name)] = (up - down) / (2.0 * shift)
    return slopes, rest


def every_device(design):
    """(cell, name) of every device of the block but the start-up injector, which is off."""
    return [(cell, name) for cell in ("bias_ref", "gm_control", "ota_core") for name in design.cells[cell]
            if name not in engine.OFF]


def term_table(design, tables, corner, vdd, k, folder, limits=None, devices=None):
    """Each device's Gm term in the engine beside its threshold shift in ngspice with the kit's sigma."""
    limits = limits or engine.read_limits()
    devices = devices or every_device(design)
    mismatch = {type: tables.mismatch(type) for type in ("nfet", "pfet")}
    circuit = engine.Circuit(design, engine.model("table", tables, corner), limits.rows["gm_min"].bound)
    points = engine.evaluate(circuit, corner, np.array([vdd]), np.array([k]), mismatch)
    if points.status[0] != "ok":
        raise SpreadError(f"the engine holds no operating point at {corner.name}, {vdd:g} V, k {k:g}: "
                          f"{points.status[0]}")
    terms = engine.gm_terms(points.points, circuit, mismatch, points.vdd, points.k, points.nodes["vout"])
    slopes = engine.gm_slopes(circuit, points.vdd, points.k, points.nodes["vout"])
    found, rest = shift_slopes(design, corner, vdd, k, devices, folder)
    rows = []
    for cell, name in devices:
        size = design.cells[cell][name]
        kit_sigma = offset.kit_threshold_sigma(size.type) / math.sqrt(size.total_w * size.l)
        rows.append({
            "cell": cell, "device": name,
            "slope_engine": float(slopes[name][0]) * 1e6 if name in slopes else math.nan,
            "slope_spice": found[(cell, name)] * 1e6,
            "term_engine_us": float(terms[name][0]) * 1e6 if name in terms else math.nan,
            "term_spice_us": abs(found[(cell, name)]) * kit_sigma * 1e6,
        })
    return rows, float(points.columns["gm_us"][0]), rest * 1e6


def cell_sums(rows, key):
    """Root sum of squares of one term column by cell, over the rows that have it."""
    sums = {}
    for row in rows:
        if math.isfinite(row[key]):
            sums[row["cell"]] = math.hypot(sums.get(row["cell"], 0.0), row[key])
    return sums


def print_terms(rows, gm_engine, gm_spice):
    print("device            d Gm / d |Vth| uS/V      Gm term uS")
    print("                    engine   ngspice     engine  ngspice")
    for row in rows:
        engine_slope = "" if math.isnan(row["slope_engine"]) else f"{row['slope_engine']:9.1f}"
        engine_term = "" if math.isnan(row["term_engine_us"]) else f"{row['term_engine_us']:9.3f}"
        print(f"{row['cell'] + '.' + row['device']:16}{engine_slope:>10} {row['slope_spice']:9.1f}  "
              f"{engine_term:>9} {row['term_spice_us']:8.3f}")
    engine_cells, spice_cells = cell_sums(rows, "term_engine_us"), cell_sums(rows, "term_spice_us")
    for cell in spice_cells:
        print(f"{cell:16}{'':21}{engine_cells.get(cell, 0.0):9.3f} {spice_cells[cell]:8.3f}")
    engine_total = math.sqrt(sum(value ** 2 for value in engine_cells.values()))
    spice_total = math.sqrt(sum(value ** 2 for value in spice_cells.values()))
    print(f"{'root sum':16}{'':21}{engine_total:9.3f} {spice_total:8.3f}")
    print(f"Gm at rest: engine {gm_engine:.2f} uS, ngspice {gm_spice:.2f} uS")


# command line

def main(arguments):
    parser = argparse.ArgumentParser(prog="lofts gm-spread",
                                     description="Monte Carlo of Gm at one control ratio, against the engine's spread")
    offset.add_arguments(parser, "ss_hot", SEED, "control ratio; K_FS when not given",
                         "also compare each device's term with ngspice", SPREAD_DIR)
    options = parser.parse_args(arguments)

    design = sizing.load(options.sizing)
    limits = engine.read_limits(options.limits)
    corner = offset.chosen_corner(limits, options)
    k = design.control["k_fs"] if options.k is None else options.k
    engine.control_ratios(design, k)
    try:
        tables = Tables(options.tables, design.kit)
        mismatch = {type: tables.mismatch(type) for type in ("nfet", "pfet")}
        circuit = engine.Circuit(design, engine.model("table", tables, corner), limits.rows["gm_min"].bound)
        points = engine.evaluate(circuit, corner, np.array([options.vdd]), np.array([k]), mismatch)
    except TableError as error:
        raise SpreadError(str(error)) from None
    if points.status[0] != "ok":
        raise SpreadError(f"the engine holds no operating point at {corner.name}, {options.vdd:g} V, k {k:g}: "
                          f"{points.status[0]}")

    folder = options.output / f"{corner.name}_{options.vdd:g}_{k:g}"
    run = simulate(design, corner, options.vdd, k, options.samples, options.seed, folder)
    gm_min, gm_max = limits.rows["gm_min"].bound, limits.rows["gm_max"].bound
    sigma_engine = float(points.columns["sigma_gm_us"][0])
    print(f"{corner.name} ({corner.process}, {corner.temperature} C), {options.vdd:g} V, k = {k:.4f}")
    print(f"  engine Gm                {points.columns['gm_us'][0]:.2f} uS, sigma {sigma_engine:.3f} uS")
    print(f"  ngspice Gm               {run.mean_us:.2f} uS, sigma {run.sigma_us:.3f} uS of {options.samples} "
          f"samples, seeds {run.seeds[0]} to {run.seeds[-1]}")
    print(f"  engine against ngspice   {100.0 * (sigma_engine / run.sigma_us - 1.0):+.1f} % in sigma")
    print(f"  samples above {gm_min:g} uS      {run.above(gm_min)} of {options.samples} (gm_min)")
    print(f"  samples below {gm_max:g} uS     {run.below(gm_max)} of {options.samples} (gm_max)")
    print(f"  ngspice iref sigma       {run.iref_pct:.2f} %")
    print(f"  ngspice                  {run.core_seconds:.1f} core-seconds")
    if options.terms:
        rows, gm_engine, gm_spice = term_table(design, tables, corner, options.vdd, k, folder / "terms", limits)
        print()
        print_terms(rows, gm_engine, gm_spice)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
