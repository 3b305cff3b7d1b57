"""Common-mode loop gain, unity-gain frequency and phase margin from the runs of benches/cmfb.sp.

Run by signoff after each run of the deck, in the project's root with SIGNOFF_DIR set, or by hand:
python3 benches/cmfb_loop.py --folder build/.../tt_vdd_3.0_cload_1p
"""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from lofts import spice  # noqa: E402
from lofts.loop import LoopError, loop_gain, margins  # noqa: E402

# ends of the control range, in the order the deck runs them
ENDS = ("kmin", "kfs")
NEEDED = ("frequency", "v(cmfb)", "v(vgload)", "i(vinject)")


def read_run(folder, end, injection):
    path = Path(folder) / f"cmfb_{end}_{injection}.raw"
    try:
        vectors = spice.read_raw(path, "complex")
    except spice.SpiceError as error:
        raise LoopError(str(error)) from None
    missing = [name for name in NEEDED if name not in vectors]
    if missing:
        raise LoopError(f"{path} lacks {', '.join(missing)}")
    return vectors


def end_margins(folder, end):
    """DC loop gain in dB, unity-gain frequency in Hz and phase margin in degrees at one end of the range."""
    voltage, current = read_run(folder, end, "voltage"), read_run(folder, end, "current")
    if len(voltage["frequency"]) != len(current["frequency"]) or not np.allclose(
            voltage["frequency"], current["frequency"]):
        raise LoopError(f"{end}: the two injections ran at different frequencies")
    try:
        return margins(voltage["frequency"].real, loop_gain(voltage, current))
    except LoopError as error:
        raise LoopError(f"{end}: {error}") from None


def worst(found):
    """End of the range with the least phase margin; found maps each end to (gain, unity, margin)."""
    return min(found, key=lambda end: found[end][2])


def run_folder(folder, script):
    """Folder given on the command line, else the sign-off's; None, with a line on stderr, when neither is."""
    folder = folder or os.environ.get("SIGNOFF_DIR")
    if folder is None:
        print(f"{script}: neither --folder nor SIGNOFF_DIR is given", file=sys.stderr)
    return folder


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR)")
    options = parser.parse_args(arguments)
    folder = run_folder(options.folder, "cmfb_loop")
    if folder is None:
        return 2
    try:
        found = {end: end_margins(folder, end) for end in ENDS}
    except LoopError as error:
        print(f"cmfb_loop: {error}", file=sys.stderr)
        return 1
    for end, (gain, unity, margin) in found.items():
        print(f"gain_{end}_db = {gain:.3f}")
        print(f"ugf_{end}_mhz = {unity / 1e6:.5g}")
        print(f"pm_{end}_deg = {margin:.3f}")
    print(f"pm_deg = {found[worst(found)][2]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
