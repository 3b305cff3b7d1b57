"""Processor time of the engine: one full analysis, and the sizing search against ngspice operating points."""

import argparse
import statistics
import sys
import tempfile
import time
from pathlib import Path

import numpy as np

from lofts import check, engine, netlist, proof, search, sizing
from lofts.devices import Tables
from lofts.tables import TABLES_DIR

REPEATS = 5
SEARCH_TRIALS = 64
SEARCH_SEED = 6401


def _analysis(design, limits, tables):
    models = {}

    def run():
        start = time.process_time()
        engine.analyse(design, tables, limits, "table", models)
        return time.process_time() - start

    cold = run()
    warm = [run() for _ in range(REPEATS)]
    points = len(limits.corners) * len(limits.supplies) * engine.K_POINTS
    print(f"one analysis, table mode: {len(limits.corners)} corners, {len(limits.supplies)} supplies, "
          f"{engine.K_POINTS} control points ({points} sweep points)")
    print(f"first run, splines built on the way: {cold:.2f} s of processor time")
    print(f"later runs, models kept: median {statistics.median(warm):.3f} s, least {min(warm):.3f} s "
          f"of processor time over {REPEATS} runs")


def _search(options, design, limits):
    with tempfile.TemporaryDirectory(prefix="lofts-bench-") as folder:
        folder = Path(folder)
        own = check.own_seconds()
        study = search.run(design, SEARCH_TRIALS, SEARCH_SEED, options.workers, folder / "search", options.tables,
                           options.limits, options.configuration, fresh=True)
        # the pool's workers are children of the forkserver, not of this process, so each candidate times itself
        trials = search.completed(study)
        workers = sum(trial.user_attrs["core_seconds"] for trial in trials)
        spent = workers + (check.own_seconds() - own)
        candidate = statistics.median(trial.user_attrs["core_seconds"] for trial in trials)
        print(f"search of {SEARCH_TRIALS} trials (seed {SEARCH_SEED}, {options.workers} workers): "
              f"{workers:.1f} core-seconds in the candidates, spline builds included, and "
              f"{spent - workers:.1f} in the sampler; {len(trials) / spent:.2f} candidates per core-second")

        # the same candidate and points in ngspice
        netlist.write_netlists(design, folder / "netlist", folder / "doc")
        k = np.linspace(design.control["k_min"], design.control["k_fs"], engine.K_POINTS)
        children = check.children_seconds()
        for corner in limits.corners:
            for vdd in limits.supplies:
                proof.simulate(design, corner, vdd, k, folder / "spice" / f"{corner.name}_{vdd:g}",
                               folder / "netlist" / "tunable_ota.spice")
        spice_seconds = check.children_seconds() - children
        runs = len(limits.corners) * len(limits.supplies)
        print(f"one candidate at {len(limits.corners)} corners, {len(limits.supplies)} supplies and "
              f"{engine.K_POINTS} control points: engine {candidate:.2f} core-seconds (median candidate of the "
              f"search, with the mid-range point, distortion, offset and the cm bench's tails); ngspice "
              f"{spice_seconds:.1f} core-seconds for the operating points alone ({runs} runs, each point at zero "
              f"and 1 mV input)")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m lofts.speed", description=__doc__)
    parser.add_argument("sizing", type=Path)
    parser.add_argument("--tables", type=Path, default=TABLES_DIR)
    parser.add_argument("--limits", type=Path, default=engine.LIMITS)
    parser.add_argument("--configuration", type=Path, default=search.CONFIGURATION)
    parser.add_argument("--search", action="store_true", help="also run the search benchmark")
    parser.add_argument("--workers", type=int, default=2)
    options = parser.parse_args(arguments)

    design = sizing.load(options.sizing)
    limits = engine.read_limits(options.limits)
    tables = Tables(options.tables, design.kit)
    _analysis(design, limits, tables)
    if options.search:
        _search(options, design, limits)
    return 0


if __name__ == "__main__":
    sys.exit(main())
