"""HD3, common-mode loop margin and pass of one mismatch sample that benches/mc.sp ran.

Run by signoff after each run of the deck, in the project's root with SIGNOFF_DIR set, or from the
command line: python3 benches/mc_sample.py --folder build/.../tt_vdd_3.0_sample_1
"""

import argparse
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from lofts import engine  # noqa: E402
from lofts.loop import LoopError  # noqa: E402

import cmfb_loop  # noqa: E402
import hd3_fft  # noqa: E402

FIGURES = "mc_figures.txt"
RECORD = "mc_hd3_record.txt"
LIMITS = ROOT / "signoff" / "tunable_ota.limits.toml"

# figures the deck writes, in its order
DECK_FIGURES = ("gm_kmin_us", "gm_kfs_us", "idd_ua", "k_low", "offset_low_mv", "k_mid", "offset_mv",
                "k_high", "offset_high_mv")

# one period settles and one is read; the periods study in doc/tunable_ota.rst chose it
PERIODS = 1

LOADS = ("1p", "10p")

# rows a sample is judged on, each with the figure of the sample that stands for it
JUDGED = {
    "gm_min": "gm_kmin_us",
    "gm_max": "gm_kfs_us",
    "idd_gm_max": "idd_ua",
    "hd3": "hd3_dbc",
    "cmfb_pm": "pm_deg",
}


class SampleError(RuntimeError):
    pass


def read_figures(path):
    """Figures of the deck's file, each written once as 'name = number'."""
    path = Path(path)
    if not path.is_file():
        raise SampleError(f"{path}: no figures")
    lines = path.read_text().splitlines()
    if not lines or lines[0].strip() != "mc sample":
        raise SampleError(f"{path}: does not start with the line 'mc sample'")
    found = {}
    for number, line in enumerate(lines[1:], start=2):
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or name not in DECK_FIGURES:
            raise SampleError(f"{path}, line {number}: not a figure of the deck: {line.strip()!r}")
        if name in found:
            raise SampleError(f"{path}, line {number}: {name} given twice")
        try:
            number_value = float(value)
        except ValueError:
            raise SampleError(f"{path}, line {number}: {name} is not a number: {value.strip()!r}") from None
        if not math.isfinite(number_value):
            raise SampleError(f"{path}, line {number}: {name} is {value.strip()}")
        found[name] = number_value
    missing = [name for name in DECK_FIGURES if name not in found]
    if missing:
        raise SampleError(f"{path} lacks {', '.join(missing)}")
    return found


def distortion(folder):
    try:
        time, current = hd3_fft.read_record(Path(folder) / RECORD)
        hd3, _ = hd3_fft.hd3_dbc(time, current, least_periods=PERIODS)
    except hd3_fft.RecordError as error:
        raise SampleError(f"hd3: {error}") from None
    return hd3


def loop_margins(folder):
    """Least phase margin over both ends of the range at each load."""
    least = {}
    for load in LOADS:
        try:
            least[load] = min(cmfb_loop.end_margins(folder, f"{load}_{end}")[2] for end in cmfb_loop.ENDS)
        except LoopError as error:
            raise SampleError(f"cmfb: {error}") from None
    return least


def read_rows(limits_path=LIMITS):
    try:
        return {name: engine.read_row(limits_path, name) for name in JUDGED}
    except engine.EngineError as error:
        raise SampleError(str(error)) from None


def misses(figures, rows):
    """Rows that the sample misses, in the order of JUDGED."""
    missed = []
    for name, figure in JUDGED.items():
        row, value = rows[name], figures[figure]
        # a positive lone maximum is not met by a negative figure, as the sign-off judges it
        if row.misses(value) or (row.sense == "max" and row.bound > 0 and value < 0):
            missed.append(name)
    return missed


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--limits", type=Path, default=LIMITS)
    options = parser.parse_args(arguments)
    folder = cmfb_loop.run_folder(options.folder, "mc_sample")
    if folder is None:
        return 2
    try:
        rows = read_rows(options.limits)
        figures = read_figures(Path(folder) / FIGURES)
        figures["hd3_dbc"] = distortion(folder)
        margins = loop_margins(folder)
    except SampleError as error:
        print(f"mc_sample: {error}", file=sys.stderr)
        return 1
    figures["pm_deg"] = min(margins.values())
    missed = misses(figures, rows)
    print(f"hd3_dbc = {figures['hd3_dbc']:.3f}")
    for load, margin in margins.items():
        print(f"pm_{load}_deg = {margin:.3f}")
    print(f"pm_deg = {figures['pm_deg']:.3f}")
    if missed:
        print(f"mc_sample: misses {', '.join(missed)}")
    print(f"pass = {0 if missed else 1}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
