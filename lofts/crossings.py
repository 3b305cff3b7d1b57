"""Table of the crossings run (make crossings) for doc/crossings.rst."""

import argparse
import re
import sys
from pathlib import Path

from lofts import run_values
from lofts.run_values import RunError, figure_text, list_table

CONFIG = Path("signoff/crossings.toml")
OUTPUT = Path("doc/crossings.rst")
EXITED = re.compile(r"^Command exited with non-zero status (\d+)$")
# row cm_error, missed: 61.34 mV (at most 50) at fs_cold vdd=3.3; ...
VERDICT = re.compile(r"^row (\w+), (met|missed): ")
# gm tt_cold vdd=3.0: gm_min_us=4.9, ...
PRINTED = re.compile(r"^(\w+) \w+( \S+=\S+)*: \w+=")


def crossing_corners(config=CONFIG):
    """The corners that the crossings file adds, in its order."""
    corners = run_values._toml(config).get("corner", [])
    if not corners:
        raise RunError(f"{config}: no [[corner]]")
    for corner in corners:
        if not {"name", "process", "temp"} <= set(corner):
            raise RunError(f"{config}: a corner lacks name, process or temp")
    return corners


def read_time(path):
    """User, system and wall seconds of /usr/bin/time -f '%U %S %e', and the exit status it saw."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    except FileNotFoundError as error:
        raise RunError(f"{path}: no such file") from error
    status = 0
    if len(lines) == 2:
        found = EXITED.match(lines[0])
        if not found:
            raise RunError(f"{path}: line not understood: {lines[0]!r}")
        status = int(found.group(1))
    elif len(lines) != 1:
        raise RunError(f"{path}: not 'user system wall' seconds")
    try:
        user, system, wall = (float(field) for field in lines[-1].split())
    except ValueError as error:
        raise RunError(f"{path}: not 'user system wall' seconds") from error
    return user, system, wall, status


def read_verdicts(folder, rows, timed_status):
    """Rows that the sim called met or missed; its exit status must agree, and every bench row must be there."""
    folder = Path(folder)
    try:
        status = int((folder / "status.txt").read_text().strip())
        lines = (folder / "sim.txt").read_text().splitlines()
    except FileNotFoundError as error:
        raise RunError(f"{error.filename}: no such file") from error
    except ValueError as error:
        raise RunError(f"{folder / 'status.txt'}: not an exit status") from error
    if not lines or not lines[-1].startswith("Not a sign-off."):
        raise RunError(f"{folder / 'sim.txt'}: the sim did not finish")
    verdicts = {}
    benches = set()
    for line in lines:
        printed = PRINTED.match(line)
        if printed:
            benches.add(printed.group(1))
        if not line.startswith("row "):
            continue
        found = VERDICT.match(line)
        if not found:
            raise RunError(f"{folder / 'sim.txt'}: row line not understood: {line!r}")
        verdicts[found.group(1)] = found.group(2)
    if not benches:
        raise RunError(f"{folder / 'sim.txt'}: no bench printed a figure")
    wanted = {name for name, row in rows.items() if row.figure.split(".")[0] in benches}
    if wanted - set(verdicts):
        raise RunError(f"{folder / 'sim.txt'}: no verdict for {', '.join(sorted(wanted - set(verdicts)))}")
    missed = any(verdict == "missed" for verdict in verdicts.values())
    if status != timed_status or status != (1 if missed else 0):
        raise RunError(f"the sim exited with {status}, which does not fit its verdicts")
    return verdicts, sorted(benches)


def columns(rows, values):
    """One column a row and setting other than vdd, in the order of the limits."""
    found = []
    for name in rows:
        settings = sorted({tuple(item for item in value.settings if item[0] != "vdd")
                           for value in values.get(name, [])})
        found.extend((name, setting) for setting in settings)
    return found


def column_title(column):
    name, setting = column
    return " ".join([name] + [value for _, value in setting])


def grid(corners, rows, values):
    """Lines of corner and supply, each figure marked where it misses."""
    table = {}
    for name, found in values.items():
        for value in found:
            setting = tuple(item for item in value.settings if item[0] != "vdd")
            key = (value.corner, value.setting("vdd", ""), (name, setting))
            if key in table:
                raise RunError(f"row {name} has two values at {value.where}")
            table[key] = value
    supplies = sorted({value.setting("vdd", "") for found in values.values() for value in found})
    order = columns(rows, values)
    lines = []
    for corner in corners:
        for vdd in supplies:
            cells = [corner["name"], vdd]
            for column in order:
                value = table.get((corner["name"], vdd, column))
                if value is None:
                    cells.append("")
                    continue
                mark = "" if rows[column[0]].holds(value.value) else " (missed)"
                cells.append(figure_text(value.value) + mark)
            lines.append(cells)
    return order, lines


def least_margins(rows, values):
    """Worst value of each row that has one, with its margin."""
    lines = []
    for name, row in rows.items():
        if name not in values or not row.limited:
            continue
        value = run_values.worst(row, values[name])
        margin = row.margin(value.value)
        lines.append([name, row.limit_text(), figure_text(value.value), row.unit, value.where,
                      figure_text(margin), "met" if margin >= 0 else "missed"])
    return lines


def render(folder, config=CONFIG):
    folder = Path(folder)
    spec = folder / "signoff" / "spec"
    commit, date = run_values.read_stamp(folder / "stamp.txt", spec / "values.csv")
    user, system, wall, timed_status = read_time(folder / "time.txt")
    corners = crossing_corners(config)
    rows = run_values.limits(config)
    verdicts, benches = read_verdicts(folder, rows, timed_status)
    found = run_values.by_row(run_values.read_values(spec / "values.csv"), rows, wanted=sorted(verdicts))
    names = {corner["name"] for corner in corners}
    for value in (value for group in found.values() for value in group):
        if value.corner not in names:
            raise RunError(f"value of row {value.row} at {value.where}, which is no crossing")
    run = {value.corner for group in found.values() for value in group}
    if names - run:
        raise RunError(f"no value at the crossings {', '.join(sorted(names - run))}")
    measured = [name for name, row in rows.items() if name in found]
    if not measured:
        raise RunError(f"{spec / 'values.csv'}: no row was measured")
    shown = {name: rows[name] for name in measured}
    order, lines = grid(corners, shown, found)
    misses = [(name, value) for name in measured for value in found[name] if not rows[name].holds(value.value)]
    for name, verdict in verdicts.items():
        if (verdict == "missed") != any(missed == name for missed, _ in misses):
            raise RunError(f"the sim calls row {name} {verdict}, and its values do not")

    corner_lines = [[corner["name"], corner["process"], f"{corner['temp']:g}",
                     corner.get("res", "nominal"), corner.get("cap", "nominal")] for corner in corners]
    text = [
        ".. written by python3 -m lofts crossings from the make crossings run; do not edit",
        "",
        "Crossings",
        "=========",
        "",
        "The five corners of the specification pair slow transistors with high passives and fast ones with "
        "low passives, at both temperature extremes. The crossings are the other corners that the ranges "
        "allow. Each is run at 3.0 V and 3.3 V on the extracted tunable_ota, with the shortest bench of every "
        "row that a crossing can move.",
        "",
        list_table(["Crossing", "Process", "Temperature (C)", "Resistance", "Capacitance"], corner_lines),
        "Results",
        "-------",
        "",
        f"From make crossings at commit {commit} on {date} (benches {', '.join(benches)}). The run took "
        f"{user + system:.0f} core-seconds, {wall:.0f} s of wall time. A figure past its row's limit is marked "
        "missed, and an empty cell is a supply at which the row is not specified.",
        "",
        list_table(["Crossing", "vdd (V)"] + [column_title(column) for column in order], lines),
        "Least margins",
        "-------------",
        "",
        "The margin is the distance to the nearer limit, in the row's unit.",
        "",
        list_table(["Row", "Limit", "Worst", "Unit", "Where", "Margin", "Status"], least_margins(shown, found)),
    ]
    if misses:
        text += ["Misses", "------", "",
                 "These crossings miss a row. Each is a corner of signoff/tunable_ota.toml or a row of "
                 "signoff/pending with its figure.", ""]
        text += [f"* {name} at {value.where}: {figure_text(value.value)} {rows[name].unit}".rstrip()
                 for name, value in misses]
        text.append("")
    else:
        text += ["Every crossing holds every row measured here.", ""]
    return "\n".join(text).rstrip() + "\n", misses


def main(arguments):
    parser = argparse.ArgumentParser(prog="lofts crossings", description="write the table of the crossings run")
    parser.add_argument("folder", type=Path, nargs="?",
                        help="folder of the make crossings run, for example build/crossings")
    parser.add_argument("--config", type=Path, default=CONFIG, help="signoff configuration of the crossings")
    parser.add_argument("--output", type=Path, default=OUTPUT, help="document to write")
    parser.add_argument("--corners", action="store_true", help="print the crossing names for signoff sim and stop")
    options = parser.parse_args(arguments)
    if options.corners:
        try:
            print(",".join(corner["name"] for corner in crossing_corners(options.config)))
        except RunError as error:
            print(f"lofts crossings: {error}", file=sys.stderr)
            return 1
        return 0
    if options.folder is None:
        parser.error("the run folder is needed")
    try:
        text, misses = render(options.folder, options.config)
    except RunError as error:
        print(f"lofts crossings: {error}", file=sys.stderr)
        return 1
    options.output.write_text(text)
    print(f"wrote {options.output}, {len(misses)} missed figures")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
