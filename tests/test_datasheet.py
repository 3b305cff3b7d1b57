import csv
import os
import re

import pytest

from conftest import CASES, ROOT
from lofts import datasheet, run_values
from lofts.run_values import RunError

CONFIG = CASES / "run" / "config.toml"

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest Gm within the control range | at most 10 | {gm_min} | uS | x | 1 | 2 | met |
| highest Gm within the control range | at least 100 | {gm_max} | uS | x | 1 | 2 | met |
| reference current after a supply ramp over its started value | at least 0.95, at most 1.05 | {startup} |  | x | 1 | 2 | met |
| open-output differential DC gain | at least 40 |  | dB |  |  |  | not measured |
| input-referred noise at 100 kHz | no limit | 70 | nV/rtHz | tt | 65 | 70 | measured (stretch) |
| block area | at most 30000 | 71583 | um2 | box | 71583 | 71583 | missed (stretch) |
"""


def values_lines(gm_min, gm_max, startup):
    lines = [["row", "where", "value", "unit", "netlist"]]
    lines += [["gm_min", f"{corner} vdd=3.0", value, "uS", "layout"] for corner, value in gm_min]
    lines += [["gm_max", f"{corner} vdd=3.0", value, "uS", "layout"] for corner, value in gm_max]
    lines += [["startup", f"{corner} ramp=1u vdd=3.3", value, "", "layout"] for corner, value in startup]
    lines += [["noise", "tt", 65.0, "nV/rtHz", "layout"], ["noise", "ss", 70.0, "nV/rtHz", "layout"],
              ["area", "the bounding box of tunable_ota", 71583.0, "um2", "layout"]]
    return lines


def make_run(folder, gm_min, gm_max, startup, table=None):
    spec = folder / "spec"
    spec.mkdir(parents=True)
    stamp = folder / "stamp.txt"
    stamp.write_text("commit = 0123abc\nchanged = no\n")
    os.utime(stamp, (1_000_000, 1_000_000))
    with open(spec / "values.csv", "w", newline="") as stream:
        csv.writer(stream).writerows(values_lines(gm_min, gm_max, startup))
    worst = {"gm_min": max(value for _, value in gm_min), "gm_max": min(value for _, value in gm_max),
             "startup": max(startup, key=lambda item: abs(item[1] - 1.0))[1]}
    (spec / "table.md").write_text(table if table is not None else TABLE.format(**worst))
    for corner, _ in gm_min:
        gm_low = dict(gm_min)[corner]
        gm_high = dict(gm_max)[corner]
        run = spec / "gm" / f"{corner}_vdd_3.0"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"gm_min_us = {gm_low}\ncurve k 0.12 gm_us {gm_low}\n"
                                     f"curve k 5.45 gm_us {gm_high}\n")
    return folder, stamp


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def spec_line(text, name):
    lines = text.splitlines()
    start = lines.index(f"   * - {name}")
    cells = []
    for line in lines[start + 1:]:
        if not line.startswith("     -"):
            break
        cells.append(line[len("     -"):].strip())
    return cells


@pytest.mark.parametrize("order", [1, -1])
def test_worst_and_margin_in_both_orders(tmp_path, order):
    gm_min = [("tt", 4.5), ("ss", 9.5)][::order]
    gm_max = [("tt", 160.0), ("ss", 104.0)][::order]
    startup = [("tt", 1.01), ("ss", 0.97)][::order]
    run, stamp = make_run(tmp_path, gm_min, gm_max, startup)
    text = datasheet.render(run, stamp, CONFIG)[0]

    # only a max: the greatest is worst
    assert spec_line(text, "gm_min")[2:7] == ["9.5", "uS", "ss vdd=3.0", "0.5", "met"]
    # only a min: the least is worst
    assert spec_line(text, "gm_max")[2:7] == ["104", "uS", "ss vdd=3.0", "4", "met"]
    # both: the nearer limit
    assert spec_line(text, "startup")[2:7] == ["0.97", "", "ss ramp=1u vdd=3.3", "0.02", "met"]
    assert spec_line(text, "dc_gain")[6] == "not measured"
    assert spec_line(text, "noise")[2] == "65 to 70"
    assert spec_line(text, "area")[5:7] == ["-4.158e+04", "missed"]
    assert "commit 0123abc" in text


def test_a_figure_just_past_its_limit_is_missed(tmp_path):
    run, stamp = make_run(tmp_path, [("tt", 10.001)], [("tt", 99.999)], [("tt", 1.0501)])
    text = datasheet.render(run, stamp, CONFIG)[0]
    for name in ("gm_min", "gm_max", "startup"):
        assert spec_line(text, name)[6] == "missed"


def test_a_figure_just_inside_its_limit_is_met(tmp_path):
    run, stamp = make_run(tmp_path, [("tt", 9.999)], [("tt", 100.001)], [("tt", 0.9501)])
    text = datasheet.render(run, stamp, CONFIG)[0]
    for name in ("gm_min", "gm_max", "startup"):
        assert spec_line(text, name)[6] == "met"


@pytest.mark.parametrize("broken", ["missing", "empty", "header"])
def test_a_missing_or_empty_values_file_is_refused(tmp_path, broken):
    run, stamp = make_run(tmp_path, [("tt", 5.0)], [("tt", 150.0)], [("tt", 1.0)])
    path = run / "spec" / "values.csv"
    if broken == "missing":
        path.unlink()
    elif broken == "empty":
        path.write_text("")
    else:
        path.write_text("row,value\n")
    with pytest.raises(RunError):
        datasheet.render(run, stamp, CONFIG)


@pytest.mark.parametrize("broken", ["missing", "empty", "header"])
def test_a_missing_or_empty_table_is_refused(tmp_path, broken):
    run, stamp = make_run(tmp_path, [("tt", 5.0)], [("tt", 150.0)], [("tt", 1.0)])
    path = run / "spec" / "table.md"
    if broken == "missing":
        path.unlink()
    elif broken == "empty":
        path.write_text("\n")
    else:
        path.write_text("| Row | Worst |\n|---|---|\n")
    with pytest.raises(RunError):
        datasheet.render(run, stamp, CONFIG)


def test_a_table_without_its_separator_is_refused(tmp_path):
    table = "\n".join(line for line in TABLE.splitlines() if not line.startswith("|---"))
    run, stamp = make_run(tmp_path, [("tt", 5.0)], [("tt", 150.0)], [("tt", 1.0)],
                          table=table.format(gm_min=5.0, gm_max=150.0, startup=1.0))
    with pytest.raises(RunError, match="separator"):
        datasheet.render(run, stamp, CONFIG)


def test_limits_that_give_a_row_twice_are_refused(tmp_path):
    limits = tmp_path / "limits.toml"
    row = '[[spec]]\nname = "gm_min"\nfigure = "gm.gm_min_us"\nmax = 10\n'
    limits.write_text(row + "\n" + row)
    with pytest.raises(RunError, match="twice"):
        run_values.limits(limits)


def test_a_table_without_a_row_of_the_limits_is_refused(tmp_path):
    table = "\n".join(line for line in TABLE.splitlines() if "block area" not in line)
    run, stamp = make_run(tmp_path, [("tt", 5.0)], [("tt", 150.0)], [("tt", 1.0)],
                          table=table.format(gm_min=5.0, gm_max=150.0, startup=1.0))
    with pytest.raises(RunError, match="no line for row area"):
        datasheet.render(run, stamp, CONFIG)


def test_values_without_a_measured_row_are_refused(tmp_path):
    run, stamp = make_run(tmp_path, [("tt", 5.0)], [("tt", 150.0)], [("tt", 1.0)])
    path = run / "spec" / "values.csv"
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if not line.startswith("area")))
    with pytest.raises(RunError, match="row area has no value"):
        datasheet.render(run, stamp, CONFIG)


def test_a_table_that_disagrees_with_the_values_is_refused(tmp_path):
    run, stamp = make_run(tmp_path, [("tt", 5.0)], [("tt", 150.0)], [("tt", 1.0)],
                          table=TABLE.format(gm_min=6.0, gm_max=150.0, startup=1.0))
    with pytest.raises(RunError, match="gm_min"):
        datasheet.render(run, stamp, CONFIG)


def test_values_older_than_the_stamp_are_refused(tmp_path):
    run, stamp = make_run(tmp_path, [("tt", 5.0)], [("tt", 150.0)], [("tt", 1.0)])
    os.utime(run / "spec" / "values.csv", (500_000, 500_000))
    with pytest.raises(RunError, match="older"):
        datasheet.render(run, stamp, CONFIG)


@pytest.mark.parametrize("line", ["curve k 0.12 gm_us lots", "curve 0.12 3.0", "curve k 0.12 gm_us nan"])
def test_a_garbled_curve_is_refused(tmp_path, line):
    run, stamp = make_run(tmp_path, [("tt", 5.0)], [("tt", 150.0)], [("tt", 1.0)])
    (run / "spec" / "gm" / "tt_vdd_3.0" / "run.log").write_text(line + "\n")
    with pytest.raises(RunError, match="curve line"):
        datasheet.render(run, stamp, CONFIG)


def test_a_curve_of_another_run_is_refused(tmp_path):
    run, stamp = make_run(tmp_path, [("tt", 5.0)], [("tt", 150.0)], [("tt", 1.0)])
    (run / "spec" / "gm" / "tt_vdd_3.0" / "run.log").write_text("curve k 0.12 gm_us 5.1\ncurve k 5 gm_us 150\n")
    with pytest.raises(RunError, match="gm_min"):
        datasheet.render(run, stamp, CONFIG)


def test_the_writer_leaves_the_run_values_beside_the_datasheet(tmp_path):
    run, stamp = make_run(tmp_path / "run", [("tt", 5.0)], [("tt", 150.0)], [("tt", 1.0)])
    doc = tmp_path / "doc"
    doc.mkdir()
    datasheet.write(run, stamp, doc, CONFIG)
    kept = run_values.read_values(doc / datasheet.VALUES, headed=True)
    assert {value.row for value in kept} == {"gm_min", "gm_max", "startup", "noise", "area"}
    assert (doc / datasheet.PICTURE).stat().st_size > 0
    with pytest.raises(RunError, match="comment line"):
        run_values.read_values(run / "spec" / "values.csv", headed=True)


def committed_rows():
    """Lines of the committed datasheet's two row tables."""
    text = (ROOT / "doc" / f"{datasheet.NAME}.rst").read_text()
    lines = text.splitlines()
    rows, index = [], 0
    while index < len(lines):
        if lines[index].startswith("   * - "):
            cells = [lines[index][len("   * - "):].strip()]
            index += 1
            while index < len(lines) and lines[index].startswith("     -"):
                cells.append(lines[index][len("     -"):].strip())
                index += 1
            rows.append(cells)
        else:
            index += 1
    return text, [cells for cells in rows if len(cells) == 8 and cells[0] != "Row"]


def test_every_figure_of_the_committed_datasheet_is_in_its_run():
    text, rows = committed_rows()
    named = re.search(r"at commit (\w+(?: with uncommitted changes)?) on (\d{4}-\d{2}-\d{2})", text)
    assert named, "the datasheet names no run"
    kept = (ROOT / "doc" / datasheet.VALUES).read_text().splitlines()[0]
    assert f"at commit {named.group(1)} on {named.group(2)}" in kept

    limits = run_values.limits(ROOT / "signoff" / "tunable_ota.toml")
    values = run_values.by_row(run_values.read_values(ROOT / "doc" / datasheet.VALUES, headed=True), limits,
                               wanted=())
    assert {cells[0] for cells in rows} == set(limits)
    for name, _, _, worst, _, where, margin, status in rows:
        if status == datasheet.NOT_MEASURED:
            assert name not in values
            continue
        shown = {run_values.figure_text(value.value) for value in values[name]}
        for figure in worst.split(" to "):
            assert figure in shown, f"{name}: {figure} is not a value of the run"
        if margin:
            match = [value for value in values[name] if value.where == where]
            assert match, f"{name}: {where} is not a place of the run"
            assert margin == run_values.figure_text(limits[name].margin(match[0].value))
