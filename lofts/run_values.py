"""Figures that a signoff run leaves in spec/values.csv and spec/table.md, against the rows of its limits."""

import csv
import math
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


class RunError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    about: str
    unit: str = ""
    min: float = None
    max: float = None
    stretch: bool = False

    @property
    def limited(self):
        return self.min is not None or self.max is not None

    def margin(self, value):
        """Distance to the nearer limit in the row's unit, negative past it, None without a limit."""
        margins = []
        if self.min is not None:
            margins.append(value - self.min)
        if self.max is not None:
            margins.append(self.max - value)
        return min(margins) if margins else None

    def holds(self, value):
        margin = self.margin(value)
        return margin is None or margin >= 0

    def limit_text(self):
        parts = []
        if self.min is not None:
            parts.append(f"at least {self.min:g}")
        if self.max is not None:
            parts.append(f"at most {self.max:g}")
        return ", ".join(parts) or "no limit"


@dataclass(frozen=True)
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str
    corner: str = field(init=False)
    settings: tuple = field(init=False)

    def __post_init__(self):
        # tt vdd=3.0, sigma of 40 samples; an area's place is free text
        head = self.where.split(",")[0].split()
        settings = [token.partition("=") for token in head[1:]]
        if head and all(name and equals and setting for name, equals, setting in settings):
            corner, settings = head[0], tuple((name, setting) for name, _, setting in settings)
        else:
            corner, settings = "", ()
        object.__setattr__(self, "corner", corner)
        object.__setattr__(self, "settings", settings)

    def setting(self, name, default=None):
        return dict(self.settings).get(name, default)


def limits(config):
    """Rows of a signoff configuration and the files it includes, by name."""
    rows = {}
    for path in _chain(Path(config), []):
        for entry in _toml(path).get("spec", []):
            name = entry.get("name")
            figure = entry.get("figure")
            if not isinstance(name, str) or not isinstance(figure, str):
                raise RunError(f"{path}: a [[spec]] row has no name or figure")
            bounds = {}
            for key in ("min", "max"):
                if key in entry:
                    if not isinstance(entry[key], (int, float)) or isinstance(entry[key], bool):
                        raise RunError(f"{path}: {key} of row {name} is not a number")
                    bounds[key] = float(entry[key])
            if name in rows:
                raise RunError(f"{path}: row {name} is given twice")
            rows[name] = Row(name, figure, entry.get("about", name), entry.get("unit", ""),
                             stretch=bool(entry.get("stretch", False)), **bounds)
    if not rows:
        raise RunError(f"{config}: no [[spec]] rows")
    return rows


def _chain(path, seen):
    if path in seen:
        raise RunError(f"{path} includes itself")
    seen.append(path)
    include = _toml(path).get("include", [])
    for name in [include] if isinstance(include, str) else include:
        _chain(Path(name), seen)
    return seen


def _toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError as error:
        raise RunError(f"{path}: no such file") from error
    except tomllib.TOMLDecodeError as error:
        raise RunError(f"{path}: not TOML ({error})") from error


def read_values(path, headed=False):
    """Every value of spec/values.csv; a missing, empty or damaged file is an error.

    A headed copy starts with one comment line that names its run.
    """
    path = Path(path)
    try:
        text = path.read_text().splitlines()
    except FileNotFoundError as error:
        raise RunError(f"{path}: no such file") from error
    if headed:
        if not text or not text[0].startswith("# "):
            raise RunError(f"{path}: no comment line naming the run")
        text = text[1:]
    lines = list(csv.reader(text))
    if not lines:
        raise RunError(f"{path}: empty")
    if lines[0] != HEADER:
        raise RunError(f"{path}: header {lines[0]} is not {HEADER}")
    values = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(HEADER):
            raise RunError(f"{path}:{number}: {len(fields)} fields, not {len(HEADER)}")
        row, where, text_value, unit, netlist = fields
        try:
            value = float(text_value)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise RunError(f"{path}:{number}: value {text_value!r} of row {row} is not a finite number")
        values.append(Value(row, where, value, unit, netlist))
    if not values:
        raise RunError(f"{path}: no values")
    return values


def read_table(path):
    """Lines of spec/table.md by row description."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError as error:
        raise RunError(f"{path}: no such file") from error
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise RunError(f"{path}: empty")
    header = _cells(lines[0])
    if header != TABLE_HEADER:
        raise RunError(f"{path}: header {header} is not {TABLE_HEADER}")
    if len(lines) < 2 or not all(set(cell) <= set("-:") and cell for cell in _cells(lines[1])):
        raise RunError(f"{path}: no separator line under the header")
    table = {}
    for number, line in enumerate(lines[2:], start=3):
        cells = _cells(line)
        if len(cells) != len(TABLE_HEADER):
            raise RunError(f"{path}:{number}: {len(cells)} cells, not {len(TABLE_HEADER)}")
        table[cells[0]] = dict(zip(TABLE_HEADER, cells))
    if not table:
        raise RunError(f"{path}: no rows")
    return table


def _cells(line):
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|")):
        return []
    return [cell.strip() for cell in line[1:-1].split("|")]


def by_row(values, rows, wanted=None):
    """Values of each row; a row of rows, or of wanted, without a value is an error."""
    found = {}
    for value in values:
        if value.row not in rows:
            raise RunError(f"value of row {value.row!r}, which the limits do not hold")
        found.setdefault(value.row, []).append(value)
    for name in wanted if wanted is not None else rows:
        if name not in found:
            raise RunError(f"row {name} has no value in the run")
    return found


def worst(row, values):
    """The value nearest to or furthest past the row's limits; for a row without one, None."""
    if not values:
        raise RunError(f"row {row.name} has no value")
    if not row.limited:
        return None
    return min(values, key=lambda value: row.margin(value.value))


def figure_text(value):
    return f"{value:.4g}"


def list_table(header, lines, widths=None):
    """An RST list-table."""
    text = [".. list-table::", "   :header-rows: 1"]
    if widths:
        text.append("   :widths: " + " ".join(str(width) for width in widths))
    text.append("")
    for cells in [header] + list(lines):
        if len(cells) != len(header):
            raise RunError(f"table line {cells} has {len(cells)} cells, not {len(header)}")
        text.append(("   * - " + cells[0]).rstrip())
        text.extend(("     - " + cell).rstrip() for cell in cells[1:])
    return "\n".join(text) + "\n"


def write_stamp(path):
    """Commit of the work tree before a run, for the documents that name it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], capture_output=True, text=True,
                                check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                                 text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise RunError(f"no commit to name the run by: {error}") from error
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"commit = {commit}\nchanged = {'yes' if changed else 'no'}\n")
    return path


def read_stamp(path, values):
    """Commit and date of a run; the values must be newer than the stamp written before it."""
    path, values = Path(path), Path(values)
    try:
        entries = dict(line.split(" = ", 1) for line in path.read_text().splitlines() if line.strip())
    except FileNotFoundError as error:
        raise RunError(f"{path}: no such file") from error
    except ValueError as error:
        raise RunError(f"{path}: not 'name = value' lines") from error
    if set(entries) != {"commit", "changed"} or entries["changed"] not in ("yes", "no"):
        raise RunError(f"{path}: needs exactly commit and changed (yes or no)")
    if not values.is_file():
        raise RunError(f"{values}: no such file")
    if values.stat().st_mtime < path.stat().st_mtime:
        raise RunError(f"{values} is older than {path}, so it is not of the stamped run")
    date = datetime.fromtimestamp(values.stat().st_mtime, timezone.utc).strftime("%Y-%m-%d")
    commit = entries["commit"] + (" with uncommitted changes" if entries["changed"] == "yes" else "")
    return commit, date


def main(arguments):
    if len(arguments) != 2 or arguments[0] != "stamp":
        print("usage: python3 -m lofts.run_values stamp PATH", file=sys.stderr)
        return 2
    try:
        write_stamp(arguments[1])
    except RunError as error:
        print(f"lofts: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
