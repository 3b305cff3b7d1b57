import math
import re
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT, SIZING
from lofts import engine, netlist, sizing, stages
from lofts.sizing import SizingError
from lofts.stages import StageError
from lofts.topology import OutputStage, staged

STAGES = ROOT / stages.STAGES
ROW = engine.Row("dc_gain", 40.0, "min", (3.0, 3.3))




@pytest.fixture(scope="session")
def entries():
    return {entry.stage.name: entry for entry in stages.read_stages(STAGES)}


def write(tmp_path, text):
    path = tmp_path / "stages.toml"
    path.write_text(text)
    return path


NMOS_SIZES = "\n".join(f"{name} = {{w = 4.0, l = 2.0, nf = 1, units = 1}}"
                       for name in ("M31", "M32", "M35", "M36", "M37", "M40", "M43", "M44"))


# the stages file

def test_committed_stages_are_read_with_their_flags(entries):
    assert list(entries)[:3] == ["plain", "plain_replica_pair", "long_loads"]
    assert (entries["both"].stage.nmos, entries["both"].stage.pmos, entries["both"].stage.bias) == (True, True,
                                                                                                    "reference")
    assert entries["both_load_gate"].stage.bias == "replica"


def test_a_stage_starts_from_an_earlier_one_and_changes_what_it_lists(entries):
    both, unmatched = entries["both"], entries["both_replica_pair"]
    assert both.added == {**entries["pmos"].added, **entries["nmos"].added}
    assert unmatched.added == both.added
    assert unmatched.resized["MR3"] == {"w": 12.5} and both.resized["MR3"] == {"w": 10.0}
    assert unmatched.resized["M7"] == both.resized["M7"]


@pytest.mark.parametrize("text, reason", [
    ("", "no \\[\\[stage\\]\\]"),
    ('[[stage]]\nabout = "nameless"\n', "has no name"),
    ('[[stage]]\nname = "a"\n[[stage]]\nname = "a"\n', "given twice"),
    ('[[stage]]\nname = "a"\ncolour = "red"\n', "unknown key 'colour'"),
    ('[[stage]]\nname = "a"\nfrom = "b"\n', "no earlier stage"),
    ('[[stage]]\nname = "a"\nnmos = "yes"\n', "true or false"),
    ('[[stage]]\nname = "a"\npmos = true\nbias = "nokit"\n', "neither 'reference' nor 'replica'"),
    ('[[stage]]\nname = "a"\nnmos = true\n', "lacks the size of M31"),
    (f'[[stage]]\nname = "a"\n[stage.add]\nM31 = {{w = 4.0, l = 2.0, nf = 1, units = 1}}\n', "adds M31"),
    (f'[[stage]]\nname = "a"\nnmos = true\n[stage.add]\n{NMOS_SIZES.replace(", units = 1", "", 1)}\n',
     "M31.units is missing"),
    (f'[[stage]]\nname = "a"\nnmos = true\n[stage.add]\n{NMOS_SIZES.replace("nf = 1", "fingers = 1", 1)}\n',
     "unknown key 'fingers'"),
    ('[[stage]]\nname = "a"\n[stage.resize]\nM7 = 3\n', "expected a table"),
    ('[[stage]]\nname = "a"\n[stage.operating]\nvdd = 3.0\n', "only set vcm"),
    ('[[stage]]\nname = "a"\nresize = 3\n', "resize is not a table"),
])
def test_a_stages_file_that_cannot_be_read_is_refused_on_one_line(tmp_path, text, reason):
    with pytest.raises(StageError, match=reason):
        stages.read_stages(write(tmp_path, text))


def test_garbled_and_missing_stages_files_are_refused(tmp_path):
    with pytest.raises(StageError, match="not valid TOML"):
        stages.read_stages(CASES / "garbled_stages.toml")
    with pytest.raises(StageError, match="cannot be read"):
        stages.read_stages(tmp_path / "absent.toml")


def test_design_of_a_stage_adds_and_resizes_its_devices(design, entries):
    built = stages.design_of(design, entries["both"])
    core = built.cells["ota_core"]
    assert core["M31"].total_w == pytest.approx(100.0) and core["M31"].l == 2.0
    assert (core["M7"].w, core["M7"].l, core["M7"].units) == (11.0, design.cells["ota_core"]["M7"].l,
                                                             design.cells["ota_core"]["M7"].units)
    assert "M31" not in design.cells["ota_core"]


@pytest.mark.parametrize("text, error, reason", [
    ('[[stage]]\nname = "a"\n[stage.resize]\nM7 = {w = 200.0}\n', SizingError, "ota_core.M7.w = 200 is outside"),
    ('[[stage]]\nname = "a"\n[stage.resize]\nM99 = {w = 2.0}\n', StageError, "resizes M99, which the sizing lacks"),
    ('[[stage]]\nname = "a"\n[stage.operating]\nvcm = 5.0\n', SizingError, "vcm = 5 is outside"),
])
def test_a_stage_outside_the_kit_and_layout_bounds_is_refused(design, tmp_path, text, error, reason):
    entry = stages.read_stages(write(tmp_path, text))[0]
    with pytest.raises(error, match=reason):
        stages.design_of(design, entry)


def test_engine_refuses_a_stage_without_its_devices(design, tables, limits):
    with pytest.raises(engine.EngineError, match="needs ota_core.M31"):
        engine.Circuit(design, engine.model("table", tables, limits.corners[0]), stage=OutputStage("n", nmos=True))


# nets of the stages

def nets(stage):
    return {connection.name: (connection.drain, connection.gate, connection.source) for connection in staged(stage)}


def test_cascodes_sit_between_their_devices_and_the_outputs():
    both = nets(OutputStage("both", nmos=True, pmos=True))
    assert both["M31"] == ("outp", "vcn", "xp") and both["M32"] == ("outn", "vcn", "xn")
    assert both["M33"] == ("outp", "vcp", "yp") and both["M34"] == ("outn", "vcp", "yn")
    assert both["M4"][0] == both["M5"][0] == "xp" and both["M3"][0] == both["M6"][0] == "xn"
    assert both["M7"][0] == both["M9"][0] == "yp" and both["M8"][0] == both["M10"][0] == "yn"
    assert both["MR7"][0] == "yr" and both["MR8"] == ("vrep", "vcp", "yr")
    assert both["M3"][1:] == ("inp", "p1") and both["M6"][1:] == ("inn", "p2")
    plain = nets(OutputStage("plain"))
    assert plain["M4"][0] == plain["M5"][0] == plain["M7"][0] == plain["M9"][0] == "outp"
    assert not {"M31", "M33", "MR8"} & set(plain)


def test_vcp_sink_follows_the_bias_of_the_stage():
    assert nets(OutputStage("a", pmos=True))["M39"][1] == "na"
    assert nets(OutputStage("a", pmos=True, bias="replica"))["M39"][1] == "vbias"


def instances(text):
    return sorted(re.findall(r"^X\w+ \S+ \S+ \S+ \S+ (\S+ L=\S+ W=\S+ nf=\d+)$", text, re.M))


def test_flat_netlist_of_the_plain_stage_holds_the_devices_of_the_committed_block(design):
    flat = stages.flat_netlist(design, OutputStage("plain"))
    assert instances(flat) == instances(netlist.render_tunable_ota(design))
    assert ".subckt tunable_ota vdd vss inp inn outp outn vcm vg1 iref cmfb vgload" in flat
    assert " m=" not in flat


def test_flat_netlist_repeats_every_unit_of_a_cascode(design, entries):
    built = stages.design_of(design, entries["both"])
    flat = stages.flat_netlist(built, entries["both"].stage)
    units = re.findall(r"^XM31_(\d+) outp vcn xp vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=25 nf=2$", flat, re.M)
    assert units == ["1", "2", "3", "4"]


# picks of the study

def figure_inputs(first, second):
    """Two corners whose gains, offsets and supply currents are given in the order first, second."""
    results = []
    for name, (gain, offset, idd) in (("one", first), ("two", second)):
        sweep = engine.Points("table", engine.Corner(name, "tt", 27), np.array([3.0, 3.0]), np.array([0.1, 5.0]), {},
                              {}, np.zeros(2), np.zeros(2), {
                                  "saturation_margin_mv": np.array([20.0, 10.0]) if name == "one" else
                                  np.array([30.0, -5.0]),
                                  "saturation_device": np.array(["M7", "M33"]),
                                  "saturation_failing": np.array(["", "M33" if name == "two" else ""]),
                                  "vout": np.array([2.15, 2.16])}, ["ok", "ok"])
        estimate = {"gain_db": gain, "offset_mv": offset, "idd_gm_high_ua": idd, "gm_low_us": 5.0,
                    "gm_high_us": 105.0}
        results.append(engine.CornerResult("table", sweep.corner, sweep, None, {3.0: estimate}))
    return results


@pytest.mark.parametrize("first, second", [
    ((45.0, 2.0, 380.0), (42.0, 2.5, 390.0)),
    ((42.0, 2.5, 390.0), (45.0, 2.0, 380.0)),
])
def test_study_takes_the_least_gain_and_margin_and_the_greatest_offset_and_current(design, first, second):
    entry = stages.Entry(OutputStage("x"), "", {}, {}, {})
    found = stages.figures(entry, figure_inputs(first, second), design, 2.15, ROW)
    assert found.gain_db == 42.0 and found.offset_mv == 2.5 and found.idd_ua == 390.0
    assert found.gain_at == ("two, 3 V" if first[0] == 45.0 else "one, 3 V")
    assert found.saturation_mv == -5.0 and found.saturation_at.startswith("two, 3 V, M33")
    assert found.failing == ("M33",) and not found.headroom
    assert found.cm_error_mv == pytest.approx(10.0) and found.cm_at == "one, 3 V, k 5"


@pytest.mark.parametrize("first, second, worst, place", [
    ([2.15, 2.19], [2.12, 2.14], 40.0, "one, 3 V, k 5"),
    ([2.12, 2.14], [2.15, 2.19], 40.0, "two, 3 V, k 5"),
    ([2.15, 2.19], [2.10, 2.14], -50.0, "two, 3 V, k 0.1"),
])
def test_study_takes_the_greatest_common_mode_error_with_its_sign(design, first, second, worst, place):
    results = figure_inputs((45.0, 2.0, 380.0), (42.0, 2.5, 390.0))
    for result, vout in zip(results, (first, second)):
        result.sweep.columns["vout"] = np.array(vout)
    found = stages.figures(stages.Entry(OutputStage("x"), "", {}, {}, {}), results, design, 2.15, ROW)
    assert found.cm_error_mv == pytest.approx(worst) and found.cm_at == place


def test_study_of_gains_that_are_not_numbers_reads_no_gain(design):
    entry = stages.Entry(OutputStage("x"), "", {}, {}, {})
    found = stages.figures(entry, figure_inputs((math.nan, 2.0, 380.0), (math.nan, 2.5, 390.0)), design, 2.15, ROW)
    assert math.isnan(found.gain_db) and not found.meets_gain


@pytest.mark.parametrize("step, holds", [(0.01, True), (-0.01, False), (math.nan, False), (None, False)])
def test_gain_just_past_and_just_short_of_the_row(design, limits, step, holds):
    row = limits.rows["dc_gain"]
    gain = None if step is None else row.bound + step
    entry = stages.Entry(OutputStage("x"), "", {}, {}, {})
    found = stages.figures(entry, figure_inputs((gain, 2.0, 380.0), (gain, 2.5, 390.0)), design, 2.15, row)
    assert found.meets_gain == holds


# ngspice figures of a stage

def test_least_headroom_in_both_orders_and_without_the_triode_devices():
    names = ["@m.xdut.xm7_1.mpfet", "@m.xdut.xm33_1.mpfet", "@m.xdut.xmt_1.mnfet"]
    vectors = {f"{names[0]}[vds]": np.array([-0.5]), f"{names[0]}[vdsat]": np.array([-0.4]),
               f"{names[1]}[vds]": np.array([-0.3]), f"{names[1]}[vdsat]": np.array([-0.15]),
               f"{names[2]}[vds]": np.array([0.01]), f"{names[2]}[vdsat]": np.array([0.5])}
    assert stages.least_headroom(vectors, names) == (pytest.approx(0.1), "M7_1")
    assert stages.least_headroom(vectors, list(reversed(names))) == (pytest.approx(0.1), "M7_1")
    vectors[f"{names[1]}[vdsat]"] = np.array([-0.25])
    assert stages.least_headroom(vectors, names) == (pytest.approx(0.05), "M33_1")


def test_least_headroom_of_a_missing_device_fails():
    with pytest.raises(StageError, match="lacks @m.xdut.xm7_1.mpfet"):
        stages.least_headroom({}, ["@m.xdut.xm7_1.mpfet"])


@pytest.mark.parametrize("output, reason", [
    ("a_db = 41.2\na_db = 40.0\n", "2 times"),
    ("gm_gain_us = 7.5\n", "0 times"),
    ("a_db = failed\n", "not a number"),
])
def test_a_figure_printed_twice_missing_or_garbled_fails(output, reason):
    with pytest.raises(StageError, match=reason):
        stages.printed(output, "a_db")


def test_cascoded_stage_against_the_gain_bench_at_tt(design, tables, limits, entries, tmp_path):
    entry = entries["both"]
    built = stages.design_of(design, entry)
    found = stages.check(built, entry, tmp_path, corners=(("tt", "tt", 27),))
    estimate = engine.analyse(built, tables, limits, "table", stage=entry.stage)[0].estimates[3.0]
    (_, gain, gm), = found
    assert gm == pytest.approx(engine.GAIN_GM_US, rel=0.005)
    assert abs(gain - estimate["gain_db"]) <= 1.5
    assert gain > 40.0


# the command

def test_stages_command_fails_on_one_line_for_an_unknown_stage(tmp_path):
    run = subprocess.run([sys.executable, "-m", "lofts", "stages", str(SIZING), "--output", str(tmp_path),
                          "--check", "absent"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 2
    assert run.stderr.strip().splitlines() == [f"lofts: no stage 'absent' in {stages.STAGES}"]
    assert not (tmp_path / "stages.csv").exists()
