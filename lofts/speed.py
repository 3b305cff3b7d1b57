"""Time of one full engine analysis: every corner, both supplies, the whole sweep, table mode."""

import argparse
import statistics
import sys
import time
from pathlib import Path

from lofts import engine, sizing
from lofts.devices import Tables
from lofts.tables import TABLES_DIR

REPEATS = 5


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m lofts.speed", description=__doc__)
    parser.add_argument("sizing", type=Path)
    parser.add_argument("--tables", type=Path, default=TABLES_DIR)
    parser.add_argument("--limits", type=Path, default=engine.LIMITS)
    options = parser.parse_args(arguments)

    design = sizing.load(options.sizing)
    limits = engine.read_limits(options.limits)
    tables = Tables(options.tables, design.kit)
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
    return 0


if __name__ == "__main__":
    sys.exit(main())
