import csv
import os

import pytest

from conftest import CASES, ROOT
from lofts import crossings, run_values
from lofts.run_values import RunError

CONFIG = CASES / "run" / "config.toml"


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def make_run(folder, values, time=None, verdicts=None, status=None):
    rows = run_values.limits(CONFIG)
    if verdicts is None:
        verdicts = {}
        for row, _, value in values:
            if row in rows and not rows[row].holds(value):
                verdicts[row] = "missed"
            verdicts.setdefault(row, "met")
    missed = "missed" in verdicts.values()
    status = (1 if missed else 0) if status is None else status
    if time is None:
        time = ("Command exited with non-zero status 1\n" if missed else "") + "1200.5 30.2 400.0\n"
    lines = [f"row {row}, {verdict}: 1 (at most 2) at x" for row, verdict in verdicts.items()]
    (folder / "sim.txt").parent.mkdir(parents=True, exist_ok=True)
    printed = ["gm tt_cold vdd=3.0: gm_min_us=4", "startup tt_cold ramp=1u vdd=3.0: iref_ratio=1"]
    (folder / "sim.txt").write_text("\n".join(printed + lines +
                                              ["Not a sign-off. Extracted netlists; runs in x"]) + "\n")
    (folder / "status.txt").write_text(f"{status}\n")
    spec = folder / "signoff" / "spec"
    spec.mkdir(parents=True)
    stamp = folder / "stamp.txt"
    stamp.write_text("commit = 0123abc\nchanged = no\n")
    os.utime(stamp, (1_000_000, 1_000_000))
    (folder / "time.txt").write_text(time)
    with open(spec / "values.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(run_values.HEADER)
        writer.writerows([row, where, value, "", "layout"] for row, where, value in values)
    return folder


def grid_cells(text, corner, vdd):
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line == f"   * - {corner}" and lines[index + 1] == f"     - {vdd}":
            cells = []
            for following in lines[index + 2:]:
                if not following.startswith("     -"):
                    break
                cells.append(following[len("     -"):].strip())
            return cells
    raise AssertionError(f"no line for {corner} at {vdd} V")


VALUES = [
    ("gm_min", "tt_cold vdd=3.0", 4.0), ("gm_min", "sf_hot vdd=3.0", 9.0),
    ("gm_max", "tt_cold vdd=3.0", 150.0), ("gm_max", "sf_hot vdd=3.0", 101.0),
    ("startup", "tt_cold ramp=1u vdd=3.0", 1.0), ("startup", "tt_cold ramp=100u vdd=3.3", 0.99),
    ("startup", "sf_hot ramp=1u vdd=3.3", 1.02),
]


@pytest.mark.parametrize("order", [1, -1])
def test_least_margins_in_both_orders(tmp_path, order):
    run = make_run(tmp_path, VALUES[::order])
    text, misses = crossings.render(run, CONFIG)
    assert misses == []
    assert "* - gm_min\n     - at most 10\n     - 9\n     - uS\n     - sf_hot vdd=3.0\n     - 1\n     - met" in text
    assert "* - gm_max\n     - at least 100\n     - 101\n     - uS\n     - sf_hot vdd=3.0\n     - 1\n     - met" in text
    assert "     - sf_hot ramp=1u vdd=3.3\n     - 0.03\n     - met" in text
    # columns: gm_min, gm_max, startup 100u, startup 1u
    assert grid_cells(text, "tt_cold", "3.0") == ["4", "150", "", "1"]
    assert grid_cells(text, "tt_cold", "3.3") == ["", "", "0.99", ""]
    assert "at commit 0123abc" in text and "1231 core-seconds" in text


def test_figures_just_past_a_limit_are_missed(tmp_path):
    run = make_run(tmp_path, [("gm_min", "tt_cold vdd=3.0", 10.001), ("gm_max", "sf_hot vdd=3.0", 99.999),
                              ("startup", "sf_hot ramp=1u vdd=3.3", 0.9499)])
    text, misses = crossings.render(run, CONFIG)
    assert [(name, value.where) for name, value in misses] == [
        ("gm_min", "tt_cold vdd=3.0"), ("gm_max", "sf_hot vdd=3.0"), ("startup", "sf_hot ramp=1u vdd=3.3")]
    assert grid_cells(text, "tt_cold", "3.0")[0] == "10 (missed)"
    assert "* gm_max at sf_hot vdd=3.0: 100 uS" in text


def test_figures_just_inside_a_limit_are_met(tmp_path):
    run = make_run(tmp_path, [("gm_min", "tt_cold vdd=3.0", 9.999), ("gm_max", "sf_hot vdd=3.0", 100.001),
                              ("startup", "sf_hot ramp=1u vdd=3.3", 1.0499)])
    _, misses = crossings.render(run, CONFIG)
    assert misses == []


@pytest.mark.parametrize("time", ["", "1 2\n", "a b c\n", "Command exited with non-zero status 1\n1 2 3\n",
                                  "Command was killed\n1 2 3\n"])
def test_a_garbled_time_is_refused(tmp_path, time):
    run = make_run(tmp_path, VALUES, time=time)
    with pytest.raises(RunError):
        crossings.render(run, CONFIG)


@pytest.mark.parametrize("status", [0, 2])
def test_an_exit_status_that_does_not_fit_the_verdicts_is_refused(tmp_path, status):
    run = make_run(tmp_path, [("gm_min", "tt_cold vdd=3.0", 10.5), ("gm_max", "sf_hot vdd=3.0", 101.0),
                              ("startup", "sf_hot ramp=1u vdd=3.3", 1.0)], status=status)
    with pytest.raises(RunError, match="exited"):
        crossings.render(run, CONFIG)


def test_a_met_verdict_against_a_missed_value_is_refused(tmp_path):
    run = make_run(tmp_path, [("gm_min", "tt_cold vdd=3.0", 10.5), ("gm_max", "sf_hot vdd=3.0", 101.0),
                              ("startup", "sf_hot ramp=1u vdd=3.3", 1.0)],
                   verdicts={"gm_min": "met", "gm_max": "met", "startup": "met"}, status=0,
                   time="1 2 3\n")
    with pytest.raises(RunError, match="calls row gm_min met"):
        crossings.render(run, CONFIG)


@pytest.mark.parametrize("broken", ["unfinished", "row line", "no verdict", "status"])
def test_a_damaged_sim_record_is_refused(tmp_path, broken):
    run = make_run(tmp_path, VALUES)
    sim = run / "sim.txt"
    lines = sim.read_text().splitlines()
    if broken == "unfinished":
        sim.write_text("\n".join(lines[:-1]) + "\n")
    elif broken == "row line":
        sim.write_text("\n".join(lines[:1] + ["row gm_min, failed: bench crashed"] + lines[1:]) + "\n")
    elif broken == "no verdict":
        sim.write_text("\n".join(line for line in lines if not line.startswith("row startup")) + "\n")
    else:
        (run / "status.txt").write_text("one\n")
    with pytest.raises(RunError):
        crossings.render(run, CONFIG)


def test_a_crossing_without_values_is_refused(tmp_path):
    run = make_run(tmp_path, [value for value in VALUES if value[1].startswith("tt_cold")])
    with pytest.raises(RunError, match="no value at the crossings sf_hot"):
        crossings.render(run, CONFIG)


def test_a_sim_record_without_a_bench_is_refused(tmp_path):
    run = make_run(tmp_path, VALUES)
    sim = run / "sim.txt"
    sim.write_text("\n".join(line for line in sim.read_text().splitlines() if ": " not in line or
                             line.startswith("row ")) + "\n")
    with pytest.raises(RunError, match="no bench"):
        crossings.render(run, CONFIG)


def test_the_benches_named_are_those_that_printed(tmp_path):
    text, _ = crossings.render(make_run(tmp_path, VALUES), CONFIG)
    assert "(benches gm, startup)" in text


def test_the_corner_list_of_the_project(capsys):
    assert crossings.main(["--corners"]) == 0
    assert capsys.readouterr().out.strip().split(",") == [corner["name"] for corner in crossings.crossing_corners()]


def test_a_value_at_a_corner_that_is_no_crossing_is_refused(tmp_path):
    run = make_run(tmp_path, VALUES + [("gm_min", "tt vdd=3.0", 4.0)])
    with pytest.raises(RunError, match="no crossing"):
        crossings.render(run, CONFIG)


def test_two_values_at_one_place_are_refused(tmp_path):
    run = make_run(tmp_path, VALUES + [("gm_min", "tt_cold vdd=3.0", 4.5)])
    with pytest.raises(RunError, match="two values"):
        crossings.render(run, CONFIG)


@pytest.mark.parametrize("broken", ["values", "stamp", "nan"])
def test_a_missing_or_damaged_run_is_refused(tmp_path, broken):
    run = make_run(tmp_path, VALUES)
    if broken == "values":
        (run / "signoff" / "spec" / "values.csv").unlink()
    elif broken == "stamp":
        (run / "stamp.txt").write_text("commit 0123abc\n")
    else:
        path = run / "signoff" / "spec" / "values.csv"
        path.write_text(path.read_text().replace("150.0", "nan"))
    with pytest.raises(RunError):
        crossings.render(run, CONFIG)


def test_a_value_of_a_row_that_the_limits_lack_is_refused(tmp_path):
    run = make_run(tmp_path, VALUES + [("pm", "tt_cold vdd=3.0", 60.0)])
    with pytest.raises(RunError, match="'pm'"):
        crossings.render(run, CONFIG)


def test_the_crossing_corners_of_the_project():
    corners = crossings.crossing_corners()
    assert len(corners) == 10
    assert {(corner["process"], corner.get("res")) for corner in corners} >= {("ss", "low"), ("ff", "high")}


def test_a_table_line_of_the_wrong_width_is_refused():
    with pytest.raises(RunError):
        run_values.list_table(["a", "b"], [["1"]])
