import math
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, SIZING
from lofts import engine, gm_spread
from lofts.devices import Tables

from test_offset import write_raw

TABLES = ROOT / "build" / "tables"
LIMITS = ROOT / "signoff" / "tunable_ota.limits.toml"
NAMES = ("v(diff)", "i(vshort)", "i(viref)")

TT = engine.Corner("tt", "tt", 27)
VDD = 3.0
SEED = 8001


@pytest.fixture(scope="module")
def tables():
    assert (TABLES / "index.json").is_file(), "build/tables is missing; run make tables first"
    return Tables(TABLES)


def planted(path, rest=2e-9, gm=100e-6, iref=2.5e-6):
    # Iout = 2 I(vshort), so the short current rises by Gm / 2 a volt
    write_raw(path, [[0.0, rest, iref], [gm_spread.STEP, rest + 0.5 * gm * gm_spread.STEP, iref]], names=NAMES)


# deck and reading

def test_deck_takes_the_mismatch_section_and_one_step_a_seed(design):
    text = gm_spread.deck(design, TT, VDD, 5.65, [11, 12])
    assert "* section tt_mm of " in text
    assert "foreach seed 11 12" in text and "setseed $seed" in text and "mc_source" in text
    assert "bctrl vdd ictrl i = 5.65 * i(viref)" in text
    assert f"dc vdiff 0 {gm_spread.STEP:g} {gm_spread.STEP:g}" in text


def test_deck_without_seeds_or_with_a_negative_ratio_is_refused(design):
    with pytest.raises(gm_spread.SpreadError, match="at least one seed"):
        gm_spread.deck(design, TT, VDD, 1.0, [])
    with pytest.raises(gm_spread.SpreadError, match="not a control ratio"):
        gm_spread.deck(design, TT, VDD, -1.0, [1])


def test_gm_follows_the_hand_figure(tmp_path):
    planted(tmp_path / "gm_1.raw", gm=103.5e-6, iref=2.3e-6)
    gm, iref = gm_spread.read_gm(tmp_path / "gm_1.raw")
    assert gm == pytest.approx(103.5e-6, rel=1e-9)
    assert iref == pytest.approx(2.3e-6)


@pytest.mark.parametrize("damage", ["missing", "one point", "no iref", "wrong step", "falling"])
def test_damaged_sample_fails(tmp_path, damage):
    path = tmp_path / "gm_1.raw"
    if damage == "one point":
        write_raw(path, [[0.0, 1e-9, 2e-6]], names=NAMES)
    elif damage == "no iref":
        write_raw(path, [[0.0, 1e-9], [gm_spread.STEP, 2e-9]])
    elif damage == "wrong step":
        write_raw(path, [[0.0, 1e-9, 2e-6], [2 * gm_spread.STEP, 5e-8, 2e-6]], names=NAMES)
    elif damage == "falling":
        planted(path, gm=-50e-6)
    with pytest.raises(gm_spread.SpreadError):
        gm_spread.read_gm(path)


def test_garbled_sample_fails(tmp_path):
    write_raw(tmp_path / "gm_1.raw", [[0.0, 1e-9, 2e-6], [gm_spread.STEP, 2e-9, 2e-6]], names=NAMES, cut=5)
    with pytest.raises(gm_spread.SpreadError):
        gm_spread.read_gm(tmp_path / "gm_1.raw")


# the run's figures

def run(gm_us):
    return gm_spread.SpreadRun(TT, VDD, 5.65, tuple(range(len(gm_us))), np.asarray(gm_us, dtype=float),
                               np.full(len(gm_us), 2.0), 1.0)


def test_samples_below_a_bound_are_counted_just_inside_and_just_past():
    found = run([99.999, 100.0, 100.001, 104.0])
    assert found.below(100.0) == 1
    assert found.below(100.0011) == 3
    assert found.above(100.0) == 2
    assert found.above(99.9991) == 3


def test_sigma_of_one_sample_fails():
    with pytest.raises(Exception, match="at least two"):
        run([100.0]).sigma_us


def test_cell_sums_take_the_root_sum_of_each_cell_in_both_orders():
    rows = [{"cell": "bias_ref", "term": 3.0}, {"cell": "gm_control", "term": 1.0},
            {"cell": "bias_ref", "term": 4.0}, {"cell": "gm_control", "term": math.nan}]
    assert gm_spread.cell_sums(rows, "term") == {"bias_ref": 5.0, "gm_control": 1.0}
    assert gm_spread.cell_sums(list(reversed(rows)), "term") == {"bias_ref": 5.0, "gm_control": 1.0}


# threshold shifts

def test_shift_deck_raises_the_threshold_magnitude_of_every_unit(design):
    text = gm_spread.shift_deck(design, TT, VDD, 5.65, [("bias_ref", "MB"), ("bias_ref", "MP1")])
    units = design.cells["bias_ref"]["MB"].units
    for unit in range(1, units + 1):
        path = f"@m.xdut.xreference.xmb_{unit}.msky130_fd_pr__nfet_g5v0d10v5[delvto]"
        assert f"alter {path} = nominal{unit - 1} + 0.001" in text
        assert f"alter {path} = nominal{unit - 1} - 0.001" in text
        assert f"alter {path} = nominal{unit - 1}\n" in text
    # a pfet's threshold is negative, so its magnitude rises with a negative delvto
    path = "@m.xdut.xreference.xmp1_1.msky130_fd_pr__pfet_g5v0d10v5[delvto]"
    up = text.index("write bias_ref_MP1_up.raw")
    assert text.rindex(f"alter {path} = nominal0 - 0.001", 0, up) > text.index("write bias_ref_MB_down.raw")


def test_device_without_units_in_the_netlist_fails():
    with pytest.raises(gm_spread.SpreadError, match="bias_ref.MX has no units"):
        gm_spread.units(gm_spread.NETLIST.read_text(), "bias_ref", "MX")


def test_terms_of_a_mirror_and_the_reference_follow_ngspice(design, tables, tmp_path):
    # one device of the tail mirrors and one of the reference, at tt, 3.0 V, K_FS
    limits = engine.read_limits(LIMITS)
    rows, gm_engine, gm_spice = gm_spread.term_table(design, tables, TT, VDD, design.control["k_fs"], tmp_path,
                                                     limits, devices=[("gm_control", "M11"), ("bias_ref", "MA")])
    assert gm_engine == pytest.approx(gm_spice, rel=0.03)
    for row in rows:
        assert row["slope_engine"] == pytest.approx(row["slope_spice"], rel=0.1), row["device"]
        assert row["term_engine_us"] == pytest.approx(row["term_spice_us"], rel=0.1), row["device"]


def test_short_monte_carlo_reads_every_sample(design, tables, tmp_path):
    k = design.control["k_fs"]
    found = gm_spread.simulate(design, TT, VDD, k, 3, SEED, tmp_path, batch=2)
    assert found.seeds == (SEED, SEED + 1, SEED + 2)
    assert len(set(np.round(found.gm_us, 6))) == 3
    points = engine.operating_points(design, tables, TT, VDD, [k])
    # each sample within a few sigma of the engine's spread around its Gm
    assert found.gm_us == pytest.approx(float(points.columns["gm_us"][0]), rel=0.1)
    assert found.iref_ua == pytest.approx(float(points.columns["iref_ua"][0]), rel=0.15)


def test_failed_batch_names_its_seeds(design, tmp_path):
    netlist = tmp_path / "broken.spice"
    netlist.write_text(".subckt tunable_ota a b\n.ends tunable_ota\n")
    with pytest.raises(gm_spread.SpreadError, match=f"seeds {SEED} to {SEED + 1}"):
        gm_spread.simulate(design, TT, VDD, 5.65, 2, SEED, tmp_path / "run", netlist)


@pytest.mark.parametrize("arguments, message", [
    (["--corner", "warm"], "corner 'warm' is not in"),
    (["--k", "99"], "outside the control range"),
])
def test_command_refuses_unknown_corner_and_ratio(arguments, message):
    result = subprocess.run([sys.executable, "-m", "lofts", "gm-spread", str(SIZING), *arguments],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert message in result.stderr
