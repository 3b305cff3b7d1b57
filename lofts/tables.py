"""Device tables from ngspice sweeps of the kit's 5 V devices."""

import argparse
import json
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from jinja2 import Environment, FileSystemLoader, StrictUndefined

from lofts import KIT, MODELS, kit, spice

TABLES_DIR = Path("build/tables")
TEMPLATES = Path(__file__).parent / "templates"

PROCESSES = kit.SECTIONS
TEMPERATURES = (-40, 27, 125)
WIDTH = 6.0
LENGTHS = (0.5, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0, 10.0, 12.0, 15.0, 20.0)

def _range(start, stop, step):
    return np.round(np.arange(start, stop + step / 2, step), 6)


# grids in volts, magnitudes for both types; each range is one dc sweep
VGS_RANGES = (("low", _range(0.0, 0.45, 0.05)), ("mid", _range(0.5, 2.0, 0.025)),
              ("high", _range(2.05, 3.3, 0.05)))
VDS_RANGES = (("fine", _range(0.0, 0.2, 0.025)), ("mid", _range(0.3, 1.5, 0.1)),
              ("coarse", _range(1.7, 3.3, 0.2)))
VGS = np.concatenate([grid for _, grid in VGS_RANGES])
VDS = np.concatenate([grid for _, grid in VDS_RANGES])
# up to 2 V, because the source of an NMOS cascode on the quad sits near vcm - 0.7 V
VSB = np.concatenate([_range(0.0, 0.5, 0.125), _range(0.75, 2.0, 0.25)])

QUANTITIES = ("id", "gm", "gds", "gmb", "vth", "vdsat", "cgg")
BSIM_NAMES = {"id": "id", "gm": "gm", "gds": "gds", "gmb": "gmbs",
              "vth": "vth", "vdsat": "vdsat", "cgg": "cgg"}

# weak inversion must reach this current per um of width
WEAK_INVERSION = 1e-9
WEAK_VDS = 1.0
# below this current per um, gm and gmb are numerical noise and may print 0 or less
NOISE_FLOOR = 1e-15

# pair Monte Carlo at tt_mm, 27 C
PAIR_PROCESS = "tt"
PAIR_TEMPERATURE = 27
PAIR_COUNT = 200
PAIR_VDS = 1.5
PAIR_VGS = _range(0.0, 3.3, 0.05)
PAIR_AREAS = {"small": (2.0, 2.0), "large": (10.0, 10.0)}
PAIR_SEEDS = {("nfet", "small"): 3101, ("nfet", "large"): 3102,
              ("pfet", "small"): 3103, ("pfet", "large"): 3104}
FIT_OVERDRIVES = (0.3, 0.6)
# runs of PAIR_COUNT pairs a type and area; the threshold fit takes the first, the current mismatch all of them
PAIR_RUNS = 5
PAIR_SEED_STEP = 10
# gm/ID at which the current mismatch is tabulated, and the least mean current a point of it needs, per um
MISMATCH_GM_ID = tuple(float(value) for value in _range(1.0, 20.0, 0.5))
MISMATCH_FLOOR = 1e-9

SIGN = {"nfet": 1.0, "pfet": -1.0}


class TableError(ValueError):
    pass


@dataclass(frozen=True)
class Sweep:
    type: str
    process: str
    temperature: int

    @property
    def name(self):
        return table_name(self.type, self.process, self.temperature)


@dataclass(frozen=True)
class Pairs:
    type: str
    area: str
    run: int = 0

    @property
    def name(self):
        return f"pairs_{self.type}_{self.area}" + (f"_{self.run}" if self.run else "")

    @property
    def seed(self):
        return PAIR_SEEDS[(self.type, self.area)] + PAIR_SEED_STEP * self.run


def table_name(type, process, temperature):
    return f"{type}_{process}_{temperature:+d}C".replace("+", "")


def device_path(instance, type):
    return f"@m.{instance}.m{MODELS[type]}"


def _environment():
    return Environment(loader=FileSystemLoader(TEMPLATES), undefined=StrictUndefined,
                       keep_trailing_newline=True, trim_blocks=True)


def _sweep_text(sign, grid):
    return f"{sign * grid[0]:.6g} {sign * grid[-1]:.6g} {sign * (grid[1] - grid[0]):.6g}"


def sweep_deck(sweep, library):
    sign = SIGN[sweep.type]
    devices = [(f"xl{index}", f"{length:g}") for index, length in enumerate(LENGTHS)]
    vectors = [f"{device_path(name, sweep.type)}[{BSIM_NAMES[quantity]}]"
               for name, _ in devices for quantity in QUANTITIES]
    steps = []
    for index, vsb in enumerate(VSB):
        for drain, drain_grid in VDS_RANGES:
            for gate, gate_grid in VGS_RANGES:
                steps.append({"vb": f"{-sign * vsb:.6g}", "vg": _sweep_text(sign, gate_grid),
                              "vd": _sweep_text(sign, drain_grid), "raw": f"{gate}_{drain}_{index}.raw"})
    template = _environment().get_template("sweep.sp.j2")
    return template.render(model=MODELS[sweep.type], section=sweep.process, temp=sweep.temperature,
                           library=library, devices=devices, width=f"{WIDTH:g}", vectors=vectors,
                           steps=steps)


def _expect_grid(name, values, expected, path):
    if values.shape != expected.shape or not np.allclose(values, expected, atol=1e-6):
        raise TableError(f"{path}: {name} does not follow the swept grid")


def read_sweep(sweep, folder):
    """Arrays of shape (lengths, VGS, VDS, VSB) from the raw files of one run."""
    sign = SIGN[sweep.type]
    shape = (len(LENGTHS), len(VGS), len(VDS), len(VSB))
    table = {quantity: np.empty(shape) for quantity in QUANTITIES}
    for index in range(len(VSB)):
        column = 0
        for drain, drain_grid in VDS_RANGES:
            row = 0
            for gate, gate_grid in VGS_RANGES:
                path = Path(folder) / f"{gate}_{drain}_{index}.raw"
                vectors = spice.read_raw(path)
                points = len(gate_grid) * len(drain_grid)
                for name in ("v(g)", "v(d)", "v(b)"):
                    if name not in vectors or len(vectors[name]) != points:
                        raise TableError(f"{path}: {name} missing or not {points} points long")
                _expect_grid("v(g)", sign * vectors["v(g)"], np.tile(gate_grid, len(drain_grid)), path)
                _expect_grid("v(d)", sign * vectors["v(d)"], np.repeat(drain_grid, len(gate_grid)), path)
                _expect_grid("v(b)", -sign * vectors["v(b)"], np.full(points, VSB[index]), path)

                for position in range(len(LENGTHS)):
                    for quantity in QUANTITIES:
                        name = f"{device_path(f'xl{position}', sweep.type)}[{BSIM_NAMES[quantity]}]".lower()
                        if name not in vectors:
                            raise TableError(f"{path}: vector {name} missing")
                        values = vectors[name].reshape(len(drain_grid), len(gate_grid)).T
                        table[quantity][position, row:row + len(gate_grid),
                                        column:column + len(drain_grid), index] = values
                row += len(gate_grid)
            column += len(drain_grid)
    return table


def check_table(table, name, lengths=LENGTHS, width=WIDTH, vds=VDS, vgs=VGS, vsb=VSB):
    """Stop on a table that cannot serve the lookup."""
    shape = (len(lengths), len(vgs), len(vds), len(vsb))
    for quantity in QUANTITIES:
        values = table.get(quantity)
        if values is None:
            raise TableError(f"table {name}: {quantity} missing")
        if values.shape != shape:
            raise TableError(f"table {name}: {quantity} has shape {values.shape}, not {shape}")
        if not np.all(np.isfinite(values)):
            raise TableError(f"table {name}: {quantity} holds values that are not finite")

    if np.any(table["id"][:, :, 1:, :] <= 0):
        raise TableError(f"table {name}: id is not positive at every point with VDS above 0")
    for quantity in ("gds", "cgg"):
        if np.any(table[quantity][:, :, 0, :] <= 0):
            raise TableError(f"table {name}: {quantity} is not positive at every point with VDS = 0")
    noise = table["id"][:, :, 1:, :] < NOISE_FLOOR * width
    for quantity in ("gm", "gds", "gmb", "cgg"):
        bad = (table[quantity][:, :, 1:, :] <= 0) & ~noise
        if np.any(bad):
            raise TableError(f"table {name}: {quantity} is not positive at {int(np.sum(bad))} points "
                             f"with VDS above 0 and ID above {NOISE_FLOOR:g} A per um")

    column = int(np.argmin(abs(np.asarray(vds) - WEAK_VDS)))
    least = table["id"][:, 0, column, 0] / width
    worst = float(np.max(least))
    if worst > WEAK_INVERSION:
        raise TableError(f"table {name}: weak inversion not resolved, ID at VGS = 0 is "
                         f"{worst * 1e9:.3g} nA per um, above {WEAK_INVERSION * 1e9:g} nA per um")


def ngspice_version(ngspice=spice.NGSPICE):
    try:
        result = subprocess.run([ngspice, "--version"], capture_output=True, text=True,
                                stdin=subprocess.DEVNULL)
    except FileNotFoundError as error:
        raise TableError(f"{ngspice} not found") from error
    for line in result.stdout.splitlines():
        if "ngspice-" in line:
            return line.strip("* ").split(":")[0].strip()
    raise TableError(f"{ngspice} --version printed no version")


def _atomic_npz(path, arrays):
    partial = path.with_name(path.name + ".partial")
    with open(partial, "wb") as stream:
        np.savez(stream, **arrays)
    os.replace(partial, path)


def _atomic_text(path, text):
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text)
    os.replace(partial, path)


def run_sweep(sweep, output, ngspice, version, kit_name=KIT):
    target = output / f"{sweep.name}.npz"
    target.unlink(missing_ok=True)
    folder = output / "run" / sweep.name
    if folder.exists():
        shutil.rmtree(folder)
    library = kit.section(sweep.process, kit_name)
    spice.run(sweep_deck(sweep, library), folder, name="sweep", ngspice=ngspice)
    table = read_sweep(sweep, folder)
    check_table(table, sweep.name)

    meta = {"kit": KIT, "model": MODELS[sweep.type], "type": sweep.type, "process": sweep.process,
            "temperature": sweep.temperature, "width": WIDTH, "ngspice": version,
            "generator": "lofts.tables"}
    arrays = {"meta": np.array(json.dumps(meta)), "lengths": np.array(LENGTHS),
              "vgs": VGS, "vds": VDS, "vsb": VSB}
    arrays.update({quantity: table[quantity].astype(np.float32) for quantity in QUANTITIES})
    _atomic_npz(target, arrays)
    shutil.rmtree(folder)
    return target


def pairs_deck(pairs, library):
    width, length = PAIR_AREAS[pairs.area]
    sign = SIGN[pairs.type]
    names = [f"x{side}{index}" for index in range(PAIR_COUNT) for side in "ab"]
    vectors = [f"{device_path(name, pairs.type)}[{quantity}]" for name in names for quantity in ("id", "gm")]
    template = _environment().get_template("pairs.sp.j2")
    return template.render(model=MODELS[pairs.type], section=f"{PAIR_PROCESS}{kit.MISMATCH}",
                           temp=PAIR_TEMPERATURE, library=library, pairs=PAIR_COUNT,
                           width=f"{width:g}", length=f"{length:g}", seed=pairs.seed,
                           vd=f"{sign * PAIR_VDS:g}", names=names, vectors=vectors,
                           vg=_sweep_text(sign, PAIR_VGS), raw="pairs.raw")


def square_law_fit(vgs, current, overdrives=FIT_OVERDRIVES):
    """Threshold and beta of sqrt(2 ID / beta) = VGS - VT through two points.

    vgs is the grid and current has one row per device. The two points sit at
    the given overdrives above the mean threshold found at the first pass.
    """
    current = np.atleast_2d(current)
    root = np.sqrt(np.clip(current, 0.0, None))
    mean = root.mean(axis=0)
    strong = np.argmax(mean)
    slope = np.gradient(mean, vgs)
    peak = int(np.argmax(slope[: strong + 1]))
    guess = vgs[peak] - mean[peak] / slope[peak]

    points = [int(np.argmin(abs(vgs - (guess + overdrive)))) for overdrive in overdrives]
    if points[0] == points[1]:
        raise TableError("square-law fit points coincide on the VGS grid")
    low, high = points
    return square_law_line(vgs[low], vgs[high], current[:, low], current[:, high])


def square_law_line(vgs_low, vgs_high, current_low, current_high):
    """Threshold and beta of the straight line of sqrt(ID) through two points."""
    root_low = np.sqrt(np.clip(current_low, 0.0, None))
    root_high = np.sqrt(np.clip(current_high, 0.0, None))
    gain = (root_high - root_low) / (vgs_high - vgs_low)
    return vgs_low - root_low / gain, 2.0 * gain ** 2


def read_pairs(pairs, folder):
    """VGS grid, then ID and gm of the a and b devices, one row a pair."""
    path = Path(folder) / "pairs.raw"
    vectors = spice.read_raw(path)
    sign = SIGN[pairs.type]
    vgs = sign * vectors.get("v(g)", np.empty(0))
    _expect_grid("v(g)", vgs, PAIR_VGS, path)
    found = {}
    for side in "ab":
        for quantity in ("id", "gm"):
            rows = []
            for index in range(PAIR_COUNT):
                name = f"{device_path(f'x{side}{index}', pairs.type)}[{quantity}]".lower()
                if name not in vectors:
                    raise TableError(f"{path}: vector {name} missing")
                rows.append(vectors[name])
            found[side, quantity] = np.array(rows)
    return vgs, found["a", "id"], found["b", "id"], found["a", "gm"], found["b", "gm"]


def pair_statistics(vgs, first, second, width, length):
    threshold_a, beta_a = square_law_fit(vgs, first)
    threshold_b, beta_b = square_law_fit(vgs, second)
    delta_vt = threshold_a - threshold_b
    delta_beta = (beta_a - beta_b) / (0.5 * (beta_a + beta_b))
    area = width * length
    sigma_vt = float(np.std(delta_vt, ddof=1))
    sigma_beta = float(np.std(delta_beta, ddof=1))
    return {"w": width, "l": length, "pairs": len(delta_vt),
            "sigma_dvt_mv": sigma_vt * 1e3, "sigma_dbeta_pct": sigma_beta * 100,
            "a_vt_mv_um": sigma_vt * 1e3 * np.sqrt(area),
            "a_beta_pct_um": sigma_beta * 100 * np.sqrt(area)}


def current_mismatch(vgs, current_a, current_b, gm_a, gm_b, width, length):
    """Pair current mismatch over gm, times sqrt(W L) in mV um, on the MISMATCH_GM_ID grid of the mean device.

    Only the strong-inversion side of the gm/ID peak is used, where gm/ID
    falls with VGS; a grid value beyond the swept range takes the nearest end.
    """
    current = 0.5 * (current_a + current_b)
    gm = 0.5 * (gm_a + gm_b)
    mean_current, mean_gm = current.mean(axis=0), gm.mean(axis=0)
    usable = np.flatnonzero((mean_current > MISMATCH_FLOOR * width) & (mean_gm > 0) & np.all(gm > 0, axis=0))
    if len(usable) < 2 or np.any(np.diff(usable) != 1):
        raise TableError("the pair currents do not rise above the floor over one VGS range")
    efficiency = mean_gm[usable] / mean_current[usable]
    start = int(np.argmax(efficiency))
    chosen = usable[start:]
    efficiency = efficiency[start:]
    if len(chosen) < 2 or np.any(np.diff(efficiency) >= 0):
        raise TableError("gm/ID of the pairs does not fall with VGS above its peak")
    spread = np.std((current_a[:, chosen] - current_b[:, chosen]) / gm[:, chosen], axis=0, ddof=1)
    figure = spread * 1e3 * np.sqrt(width * length)
    grid = np.array(MISMATCH_GM_ID)
    return [float(value) for value in np.interp(grid, efficiency[::-1], figure[::-1])]


def run_pairs(pairs, output, ngspice, kit_name=KIT):
    folder = output / "run" / pairs.name
    if folder.exists():
        shutil.rmtree(folder)
    library = kit.section(f"{PAIR_PROCESS}{kit.MISMATCH}", kit_name)
    spice.run(pairs_deck(pairs, library), folder, name="pairs", ngspice=ngspice)
    found = read_pairs(pairs, folder)
    shutil.rmtree(folder)
    return found


def area_figures(runs, width, length):
    """Threshold and beta fit of the first run, and the current mismatch of all runs, of one type and area."""
    runs = sorted(runs, key=lambda pair: pair[0].run)
    vgs = runs[0][1][0]
    result = pair_statistics(vgs, runs[0][1][1], runs[0][1][2], width, length)
    result["seed"] = runs[0][0].seed
    joined = [np.concatenate([found[index] for _, found in runs]) for index in range(1, 5)]
    result["current_pairs"] = len(joined[0])
    result["current_seeds"] = [pairs.seed for pairs, _ in runs]
    result["current_a_mv_um"] = current_mismatch(vgs, *joined, width, length)
    return result


def pooled(results):
    """A_VT and A_beta from sigma^2 = A^2 / (W L) over the areas."""
    a_vt = np.sqrt(np.mean([entry["a_vt_mv_um"] ** 2 for entry in results]))
    a_beta = np.sqrt(np.mean([entry["a_beta_pct_um"] ** 2 for entry in results]))
    return float(a_vt), float(a_beta)


def pooled_current(results):
    """Current mismatch of the areas pooled as the root mean square at each gm/ID."""
    curves = np.array([entry["current_a_mv_um"] for entry in results])
    return [float(value) for value in np.sqrt(np.mean(curves ** 2, axis=0))]


def sweeps():
    return [Sweep(type, process, temperature) for type in MODELS for process in PROCESSES
            for temperature in TEMPERATURES]


def pair_runs():
    return [Pairs(type, area, run) for type in MODELS for area in PAIR_AREAS for run in range(PAIR_RUNS)]


def build(output=TABLES_DIR, jobs=None, ngspice=spice.NGSPICE, pictures=True, kit_name=KIT):
    output = Path(output)
    output.mkdir(parents=True, exist_ok=True)
    index = output / "index.json"
    index.unlink(missing_ok=True)
    (output / "mismatch.json").unlink(missing_ok=True)
    kit.library(kit_name)
    version = ngspice_version(ngspice)

    jobs = jobs or len(os.sched_getaffinity(0))
    failures = []
    tables = []
    results = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        pending = {pool.submit(run_sweep, sweep, output, ngspice, version, kit_name): sweep.name
                   for sweep in sweeps()}
        pending.update({pool.submit(run_pairs, pairs, output, ngspice, kit_name): pairs for pairs in pair_runs()})
        for future, key in pending.items():
            try:
                value = future.result()
            except (spice.SpiceError, TableError, kit.KitError, OSError) as error:
                failures.append(str(error))
                continue
            if isinstance(key, Pairs):
                results[key] = value
            else:
                tables.append(value)
    if failures:
        raise TableError("make tables failed:\n  " + "\n  ".join(failures))
    shutil.rmtree(output / "run", ignore_errors=True)

    mismatch = {"kit": KIT, "process": PAIR_PROCESS, "temperature": PAIR_TEMPERATURE,
                "vds": PAIR_VDS, "overdrives": list(FIT_OVERDRIVES), "gm_id": list(MISMATCH_GM_ID),
                "generator": "lofts.tables", "types": {}}
    for type in MODELS:
        areas = {area: area_figures([(pairs, found) for pairs, found in results.items()
                                     if pairs.type == type and pairs.area == area], *PAIR_AREAS[area])
                 for area in PAIR_AREAS}
        a_vt, a_beta = pooled(list(areas.values()))
        mismatch["types"][type] = {"model": MODELS[type], "a_vt_mv_um": a_vt, "a_beta_pct_um": a_beta,
                                   "current_a_mv_um": pooled_current(list(areas.values())), "areas": areas}
    _atomic_text(output / "mismatch.json", json.dumps(mismatch, indent=2) + "\n")

    if pictures:
        from lofts import pictures as drawing
        drawing.draw_all(output)

    summary = {"kit": KIT, "ngspice": version, "width": WIDTH, "lengths": list(LENGTHS),
               "processes": list(PROCESSES), "temperatures": list(TEMPERATURES),
               "tables": sorted(path.name for path in tables), "mismatch": "mismatch.json",
               "generator": "lofts.tables"}
    _atomic_text(index, json.dumps(summary, indent=2) + "\n")
    return index


def main(arguments):
    parser = argparse.ArgumentParser(prog="lofts tables", description="build the device tables")
    parser.add_argument("--output", type=Path, default=TABLES_DIR, help="table folder")
    parser.add_argument("--jobs", type=int, default=None, help="ngspice runs at once")
    parser.add_argument("--ngspice", default=spice.NGSPICE, help="ngspice command")
    parser.add_argument("--no-pictures", action="store_true", help="skip the PNG files")
    parser.add_argument("--kit", default=KIT, help="process kit under PDK_ROOT")
    options = parser.parse_args(arguments)
    try:
        index = build(options.output, options.jobs, options.ngspice, not options.no_pictures, options.kit)
    except (TableError, kit.KitError, spice.SpiceError) as error:
        print(f"lofts tables: {error}", file=sys.stderr)
        return 1
    print(f"wrote {index}")
    return 0
