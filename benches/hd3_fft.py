"""Third harmonic of the output current that benches/hd3.sp wrote, by an FFT over whole periods.

Run by signoff after each run of the deck, in the project's root with SIGNOFF_DIR set, or by hand:
python3 benches/hd3_fft.py --record build/.../hd3_record.txt
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

FREQUENCY = 1e6
RECORD = "hd3_record.txt"
# the hd3 bench records 16 periods, so fewer than this is a cut run; the mc bench asks for 1
LEAST_PERIODS = 4
# uniform grid and whole periods, in parts of one step
GRID_TOLERANCE = 1e-3


class RecordError(RuntimeError):
    pass


def read_record(path, vector="i(vshort)"):
    """Time and one vector of an ngspice wrdata file with its header of vector names."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no record")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise RecordError(f"{path}: empty")
    header = [name.lower() for name in lines[0]]
    if header[:1] != ["time"] or vector not in header:
        raise RecordError(f"{path}: the header {' '.join(lines[0])!r} lacks time or {vector}")
    column = header.index(vector)
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise RecordError(f"{path}, line {number}: {len(fields)} fields, {len(header)} expected")
        try:
            rows.append((float(fields[0]), float(fields[column])))
        except ValueError:
            raise RecordError(f"{path}, line {number}: not a number: {' '.join(fields)}") from None
    values = np.array(rows, dtype=float)
    if len(values) == 0 or not np.all(np.isfinite(values)):
        raise RecordError(f"{path}: no finite samples")
    return values[:, 0], values[:, 1]


def whole_periods(time, frequency=FREQUENCY, least_periods=LEAST_PERIODS):
    """Samples of a uniform record from its first point to its last, which repeats the first a whole
    number of periods later; the count of periods."""
    if len(time) < 3:
        raise RecordError(f"{len(time)} samples are too few")
    steps = np.diff(time)
    step = float(np.mean(steps))
    if step <= 0 or np.max(np.abs(steps - step)) > GRID_TOLERANCE * step:
        raise RecordError("the samples are not on a uniform rising grid")
    span = (time[-1] - time[0]) * frequency
    periods = round(span)
    if periods < least_periods or abs(span - periods) * (len(time) - 1) / span > GRID_TOLERANCE:
        raise RecordError(f"the record spans {span:.4f} periods of {frequency:g} Hz, "
                          f"not a whole number of at least {least_periods}")
    return len(time) - 1, periods


def hd3_dbc(time, values, frequency=FREQUENCY, least_periods=LEAST_PERIODS):
    """Third harmonic over the fundamental in dB, from the bins of a coherent record."""
    count, periods = whole_periods(np.asarray(time, dtype=float), frequency, least_periods)
    if 3 * periods >= count // 2:
        raise RecordError(f"{count} samples over {periods} periods cannot hold the third harmonic")
    spectrum = np.fft.rfft(np.asarray(values, dtype=float)[:count])
    first, third = abs(spectrum[periods]), abs(spectrum[3 * periods])
    if first == 0:
        raise RecordError("the record has no fundamental")
    if third == 0:
        raise RecordError("the record has no third harmonic to read")
    return 20.0 * math.log10(third / first), 2.0 * first / count


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--record", help=f"wrdata file (default: $SIGNOFF_DIR/{RECORD})")
    parser.add_argument("--frequency", type=float, default=FREQUENCY)
    options = parser.parse_args(arguments)
    record = options.record
    if record is None:
        if "SIGNOFF_DIR" not in os.environ:
            print("hd3_fft: neither --record nor SIGNOFF_DIR is given", file=sys.stderr)
            return 2
        record = Path(os.environ["SIGNOFF_DIR"]) / RECORD
    try:
        time, current = read_record(record)
        hd3, amplitude = hd3_dbc(time, current, options.frequency)
    except RecordError as error:
        print(f"hd3_fft: {error}", file=sys.stderr)
        return 1
    # Iout is twice the current of the source between the outputs
    print(f"iout_peak_ua = {2e6 * amplitude:.4f}")
    print(f"hd3_dbc = {hd3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
