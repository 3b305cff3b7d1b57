"""Monte Carlo sign-off figures of tunable_ota with their 95 % confidence bounds."""

import argparse
import csv
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from scipy.stats import beta, chi2

HEADER = ["row", "where", "value", "unit", "netlist"]
YIELD = "yield"
ROWS = ("offset", "offset_gm_low", "offset_gm_high", YIELD)
COLUMNS = ["row", "corner", "vdd", "samples", "statistic", "value", "lower_95", "upper_95", "unit"]
OUTPUT = Path("build/mc")
CONFIDENCE = 0.95
# a yield must be passes / samples within this
WHOLE_TOLERANCE = 1e-9
# tt vdd=3.0, sigma of 400 samples
WHERE = re.compile(r"^(\w+) vdd=([^,\s]+), (sigma|mean) of (\d+) samples?$")


class SummaryError(ValueError):
    pass


@dataclass
class Figure:
    row: str
    corner: str
    vdd: float
    samples: int
    statistic: str
    value: float
    unit: str
    lower: float = math.nan
    upper: float = math.nan
    passes: int = None


def expected(row):
    """Statistic, unit and fewest samples of a row."""
    return ("mean", "", 1) if row == YIELD else ("sigma", "mV", 2)


def sigma_bounds(sigma, samples, confidence=CONFIDENCE):
    """Two-sided chi-square bounds of a population sigma from the sigma of samples values."""
    tail = (1.0 - confidence) / 2.0
    freedom = samples - 1
    return (sigma * math.sqrt(freedom / chi2.ppf(1.0 - tail, freedom)),
            sigma * math.sqrt(freedom / chi2.ppf(tail, freedom)))


def yield_bounds(passes, samples, confidence=CONFIDENCE):
    """Two-sided Clopper-Pearson bounds of a yield of passes out of samples."""
    tail = (1.0 - confidence) / 2.0
    lower = 0.0 if passes == 0 else float(beta.ppf(tail, passes, samples - passes + 1))
    upper = 1.0 if passes == samples else float(beta.ppf(1.0 - tail, passes + 1, samples - passes))
    return lower, upper


def number(text, name, place):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise SummaryError(f"{place}: {name} {text!r} is not a finite number")
    return value


def parse(fields, place):
    """Figure of one row of the four, with its bounds."""
    row, where, value, unit, _ = fields
    statistic, wanted_unit, fewest = expected(row)
    found = WHERE.match(where)
    if not found:
        raise SummaryError(f"{place}: where {where!r} is not 'corner vdd=V, {statistic} of N samples'")
    corner, supply, given, samples = found.groups()
    samples = int(samples)
    if given != statistic:
        raise SummaryError(f"{place}: {row} is a {given}, a {statistic} is expected")
    if unit != wanted_unit:
        raise SummaryError(f"{place}: {row} is in {unit!r}, {wanted_unit!r} is expected")
    if samples < fewest:
        raise SummaryError(f"{place}: a {statistic} of {samples} samples, at least {fewest} are needed")
    vdd = number(supply, "vdd", place)
    measured = number(value, "value", place)
    if measured < 0:
        raise SummaryError(f"{place}: value {value!r} is negative")
    figure = Figure(row, corner, vdd, samples, statistic, measured, unit)

    if row != YIELD:
        figure.lower, figure.upper = sigma_bounds(measured, samples)
        return figure
    if measured > 1:
        raise SummaryError(f"{place}: yield {value!r} is above 1")
    figure.passes = round(measured * samples)
    if abs(measured - figure.passes / samples) > WHOLE_TOLERANCE:
        raise SummaryError(f"{place}: yield {value!r} is not a whole number of passes out of {samples}")
    figure.lower, figure.upper = yield_bounds(figure.passes, samples)
    return figure


def read(path):
    """Figures of the four rows of a sign-off values.csv, row by row in the order of ROWS."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SummaryError(f"{path} cannot be read ({error.strerror})") from None
    if not "".join(lines).strip():
        raise SummaryError(f"{path} is empty")

    reader = csv.reader(lines)
    header = next(reader)
    if header != HEADER:
        raise SummaryError(f"{path} line 1: the header is {','.join(header)!r}, not {','.join(HEADER)!r}")

    figures = {row: {} for row in ROWS}
    for fields in reader:
        place = f"{path} line {reader.line_num}"
        if not fields:
            continue
        if len(fields) != len(HEADER):
            raise SummaryError(f"{place}: {len(fields)} fields, {len(HEADER)} expected")
        if fields[0] not in figures:
            continue
        figure = parse(fields, place)
        key = (figure.corner, figure.vdd)
        if key in figures[figure.row]:
            raise SummaryError(f"{place}: {figure.row} at {figure.corner} vdd={figure.vdd:g} is given twice")
        figures[figure.row][key] = figure

    absent = [row for row in ROWS if not figures[row]]
    if absent:
        raise SummaryError(f"{path}: no {' or '.join(absent)} row")
    return [figure for row in ROWS for figure in figures[row].values()]


def table(figures, source):
    lines = [f"Monte Carlo figures with two-sided {100 * CONFIDENCE:g} % bounds "
             f"(written by python3 -m lofts.mc_summary from {source})", "",
             f"{'row':<15} {'corner':<8} {'vdd V':>6} {'samples':>8} {'statistic':<9} {'value':>9} "
             f"{'lower 95 %':>10} {'upper 95 %':>10} {'unit':<4} {'passes':>7}"]
    for figure in figures:
        passes = "" if figure.passes is None else str(figure.passes)
        lines.append(f"{figure.row:<15} {figure.corner:<8} {figure.vdd:>6g} {figure.samples:>8} "
                     f"{figure.statistic:<9} {figure.value:>9.4g} {figure.lower:>10.4g} {figure.upper:>10.4g} "
                     f"{figure.unit:<4} {passes:>7}".rstrip())
    return "\n".join(lines) + "\n"


def write(figures, source, folder):
    """mc_summary.csv and mc_summary.txt in folder, and the text of the latter."""
    text = table(figures, source)
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "mc_summary.csv", "w", newline="") as stream:
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(COLUMNS)
        for figure in figures:
            writer.writerow([figure.row, figure.corner, repr(figure.vdd), figure.samples, figure.statistic,
                             repr(figure.value), repr(figure.lower), repr(figure.upper), figure.unit])
    (folder / "mc_summary.txt").write_text(text)
    return text


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("values", type=Path, help="values.csv of signoff sim ... mc")
    parser.add_argument("--output", type=Path, default=OUTPUT, help="folder of mc_summary.csv and .txt")
    options = parser.parse_args(arguments)
    try:
        figures = read(options.values)
        text = write(figures, options.values, options.output)
    except SummaryError as error:
        print(f"mc_summary: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"mc_summary: {options.output} cannot be written ({error.strerror})", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
