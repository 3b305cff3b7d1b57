"""Datasheet of tunable_ota from a sign-off run: doc/tunable_ota_datasheet.rst and its Gm picture."""

import argparse
import csv
import io
import math
import re
import sys
from pathlib import Path

from lofts import run_values
from lofts.run_values import RunError, figure_text, list_table
from lofts.topology import TUNABLE_OTA_PORT_TABLE

RUN = Path("build/signoff/tunable_ota")
STAMP = Path("build/datasheet/stamp.txt")
CONFIG = Path("signoff/tunable_ota.toml")
DOC = Path("doc")
NAME = "tunable_ota_datasheet"
PICTURE = "tunable_ota_gm.png"
VALUES = f"{NAME}_values.csv"
CURVES = f"{NAME}_gm.csv"
GENERATED = "written by python3 -m lofts datasheet from the sign-off run named in it; do not edit"
NOT_MEASURED = "not measured"
ROW_COLUMNS = ["Row", "Description", "Limit", "Worst", "Unit", "Where", "Margin", "Status"]
# table.md rounds to five significant digits
TABLE_TOLERANCE = 1e-4
# the gm bench echoes six significant digits
CURVE_TOLERANCE = 1e-5
CURVE = re.compile(r"^curve k (\S+) gm_us (\S+)\s*$")
RUN_FOLDER = re.compile(r"^(\w+?)_vdd_([0-9.]+)$")


def statuses(rows, table, found):
    """Each row's worst value and status; table.md and values.csv must tell the same."""
    result = {}
    for name, row in rows.items():
        line = table.get(row.about)
        if line is None:
            raise RunError(f"table.md has no line for row {name} ({row.about})")
        values = found.get(name, [])
        if not values:
            if line["Status"] != NOT_MEASURED:
                raise RunError(f"row {name} has no value, and table.md calls it {line['Status']!r}")
            result[name] = (None, NOT_MEASURED)
            continue
        worst = run_values.worst(row, values)
        if worst is not None:
            printed = _number(line["Worst"], name)
            if not math.isclose(printed, worst.value, rel_tol=TABLE_TOLERANCE, abs_tol=1e-12):
                raise RunError(f"row {name}: table.md gives worst {line['Worst']}, values.csv {worst.value:g}")
            status = "met" if row.holds(worst.value) else "missed"
        else:
            status = "measured"
        result[name] = (worst, status)
    return result


def _number(text, name):
    try:
        value = float(text)
    except ValueError as error:
        raise RunError(f"row {name}: {text!r} in table.md is not a number") from error
    return value


def row_lines(rows, found, states, stretch):
    lines = []
    for name, row in rows.items():
        if row.stretch != stretch:
            continue
        worst, status = states[name]
        if status == NOT_MEASURED:
            lines.append([name, row.about, row.limit_text(), "", row.unit, "", "", status])
        elif worst is None:
            values = [value.value for value in found[name]]
            spread = f"{figure_text(min(values))} to {figure_text(max(values))}"
            lines.append([name, row.about, row.limit_text(), spread, row.unit, "every corner", "", status])
        else:
            lines.append([name, row.about, row.limit_text(), figure_text(worst.value), row.unit, worst.where,
                          figure_text(row.margin(worst.value)), status])
    return lines


def read_curves(spec):
    """Gm against k of every gm run of the sign-off, by corner and supply."""
    folders = sorted(path for path in (Path(spec) / "gm").glob("*") if path.is_dir())
    if not folders:
        raise RunError(f"{spec}/gm: no gm runs")
    curves = {}
    for folder in folders:
        where = RUN_FOLDER.match(folder.name)
        if not where:
            raise RunError(f"{folder}: not a folder CORNER_vdd_V")
        log = folder / "run.log"
        try:
            lines = log.read_text().splitlines()
        except FileNotFoundError as error:
            raise RunError(f"{log}: no such file") from error
        points = []
        for line in lines:
            if line.startswith("curve"):
                found = CURVE.match(line)
                try:
                    point = (float(found.group(1)), float(found.group(2)))
                except (AttributeError, ValueError):
                    raise RunError(f"{log}: curve line not understood: {line!r}") from None
                if not all(math.isfinite(number) for number in point):
                    raise RunError(f"{log}: curve line not finite: {line!r}")
                points.append(point)
        if len(points) < 2:
            raise RunError(f"{log}: no Gm curve")
        curves[(where.group(1), where.group(2))] = points
    return curves


def check_curves(curves, found):
    """The curves must end at the run's own gm_min and gm_max."""
    for row, pick in (("gm_min", min), ("gm_max", max)):
        for value in found.get(row, []):
            key = (value.corner, value.setting("vdd"))
            if key not in curves:
                raise RunError(f"row {row} at {value.where} has no Gm curve")
            shown = pick(gm for _, gm in curves[key])
            if not math.isclose(shown, value.value, rel_tol=CURVE_TOLERANCE):
                raise RunError(f"Gm curve at {value.where} gives {row} {shown:g}, values.csv {value.value:g}")


def draw(curves, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    corners = sorted({corner for corner, _ in curves})
    colours = dict(zip(corners, plt.cm.tab10.colors))
    figure, axes = plt.subplots(figsize=(7, 4.5))
    for (corner, vdd), points in sorted(curves.items()):
        style = "-" if float(vdd) < 3.15 else "--"
        axes.plot([k for k, _ in points], [gm for _, gm in points], style, marker=".",
                  color=colours[corner], label=f"{corner}, {vdd} V")
    axes.set(xlabel="k = I(ictrl) / I(iref)", ylabel="Gm (uS)", title="tunable_ota, Gm against k")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    partial = path.with_name(path.name + ".partial")
    figure.savefig(partial, format="png", dpi=80, metadata={"Software": None})
    plt.close(figure)
    partial.replace(path)


def curve_text(curves, commit, date):
    stream = io.StringIO()
    stream.write(f"# {headed(commit, date)}\n")
    writer = csv.writer(stream, lineterminator="\n")
    writer.writerow(["corner", "vdd", "k", "gm_us"])
    for (corner, vdd), points in sorted(curves.items()):
        for k, gm in points:
            writer.writerow([corner, vdd, f"{k:g}", f"{gm:g}"])
    return stream.getvalue()


def render(run, stamp, config=CONFIG):
    spec = Path(run) / "spec"
    commit, date = run_values.read_stamp(stamp, spec / "values.csv")
    rows = run_values.limits(config)
    table = run_values.read_table(spec / "table.md")
    values = run_values.read_values(spec / "values.csv")
    found = run_values.by_row(values, rows, wanted=())
    states = statuses(rows, table, found)
    curves = read_curves(spec)
    check_curves(curves, found)
    kmin = min(points[0][0] for points in curves.values())
    kfs = max(points[-1][0] for points in curves.values())

    text = [
        f".. {GENERATED}",
        "",
        "tunable_ota datasheet",
        "=====================",
        "",
        "tunable_ota is a tail-current-tuned double-MOS-pair transconductor on SKY130 5 V devices, with its "
        "translinear Gm control and its current reference. Gm is set by the control current at ictrl, k times "
        f"the current sunk at iref, with k from {kmin:g} to {kfs:g}.",
        "",
        f"Every figure below is of the sign-off run (signoff run signoff/tunable_ota.toml) at commit {commit} on "
        f"{date}, on the extracted block at the corners of the specification. The datasheet, its picture and "
        f"the run's values ({VALUES}) and Gm curves ({CURVES}) are written by python3 -m lofts datasheet "
        "(make datasheet).",
        "",
        "Ports",
        "-----",
        "",
        list_table(["Port", "Direction", "Description"], [list(port) for port in TUNABLE_OTA_PORT_TABLE],
                   widths=[12, 12, 76]),
        "Specification",
        "-------------",
        "",
        "The margin is the distance of the worst figure to the nearer limit, in the row's unit.",
        "",
        list_table(ROW_COLUMNS, row_lines(rows, found, states, stretch=False)),
        "Stretch rows",
        "------------",
        "",
        "These rows are printed by the sign-off and gate nothing.",
        "",
        list_table(ROW_COLUMNS, row_lines(rows, found, states, stretch=True)),
        "Gm against control",
        "------------------",
        "",
        "Gm from the gm bench of the same run, 11 points from k_min to k_fs, at each corner and supply "
        "(solid 3.0 V, dashed 3.3 V).",
        "",
        f".. image:: {PICTURE}",
        "",
    ]
    return "\n".join(text), curves, commit, date


def headed(commit, date):
    return f"written by python3 -m lofts datasheet from the sign-off run at commit {commit} on {date}"


def values_text(path, commit, date):
    """The run's values.csv, headed by the run it is of."""
    return f"# {headed(commit, date)}\n" + Path(path).read_text()


def write(run, stamp, doc=DOC, config=CONFIG):
    text, curves, commit, date = render(run, stamp, config)
    doc = Path(doc)
    draw(curves, doc / PICTURE)
    (doc / VALUES).write_text(values_text(Path(run) / "spec" / "values.csv", commit, date))
    (doc / CURVES).write_text(curve_text(curves, commit, date))
    path = doc / f"{NAME}.rst"
    path.write_text(text)
    return path


def main(arguments):
    parser = argparse.ArgumentParser(prog="lofts datasheet", description="write the datasheet of tunable_ota")
    parser.add_argument("run", type=Path, nargs="?", default=RUN, help="folder of the sign-off run")
    parser.add_argument("--stamp", type=Path, default=STAMP, help="stamp written before the run")
    parser.add_argument("--config", type=Path, default=CONFIG, help="signoff configuration")
    parser.add_argument("--doc", type=Path, default=DOC, help="folder of the datasheet")
    options = parser.parse_args(arguments)
    try:
        path = write(options.run, options.stamp, options.doc, options.config)
    except RunError as error:
        print(f"lofts datasheet: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
