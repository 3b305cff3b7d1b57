import math
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, set_value
from lofts import engine, proof, spice
from lofts.devices import Tables

TABLES = ROOT / "build" / "tables"
LIMITS = ROOT / "signoff" / "tunable_ota.limits.toml"
PENDING = ROOT / "signoff" / "pending"

# second simulations: a factor of 2 or a swapped sense must fail
IREF_TOLERANCE = 0.08
S_TOLERANCE = 0.05
IDD_TOLERANCE = 0.05
# rounding of the error printed in a pending row
ROW_ROUNDING = 0.002


@pytest.fixture(scope="module")
def tables():
    assert (TABLES / "index.json").is_file(), "build/tables is missing; run make tables first"
    return Tables(TABLES)


@pytest.fixture(scope="module")
def proven(design, tables, tmp_path_factory):
    limits = engine.read_limits(LIMITS)
    return proof.prove(design, tables, limits, tmp_path_factory.mktemp("proof"))


def comparison(proven, corner, mode):
    comparisons, _ = proven
    found = [entry for entry in comparisons if entry.corner.name == corner and entry.mode == mode]
    assert len(found) == 1
    return found[0]


# the proof

@pytest.mark.parametrize("corner", [corner.name for corner in proof.CORNERS])
def test_table_mode_is_within_15_percent_of_ngspice(proven, design, corner):
    entry = comparison(proven, corner, "table")
    assert entry.compared.sum() >= proof.LEAST_POINTS
    assert entry.predicted_us[entry.compared].min() >= 10.0
    assert entry.k[-1] == design.control["k_fs"]
    assert all(state == "ok" for state in entry.status)
    outside = proof.missed(entry.error) & entry.compared
    assert not outside.any(), [(k, error) for k, error in zip(entry.k[outside], entry.error[outside])]


@pytest.mark.xfail(strict=True, reason="listed misses, rows lofts:square_law:CORNER_POINT of signoff/pending")
@pytest.mark.parametrize("corner", [corner.name for corner in proof.CORNERS])
def test_square_law_mode_is_within_15_percent_of_ngspice(proven, corner):
    entry = comparison(proven, corner, "square_law")
    assert not (proof.missed(entry.error) & entry.compared).any()


def test_every_square_law_miss_is_listed_with_its_error(proven):
    comparisons, _ = proven
    found = dict(proof.square_law_rows(comparisons))
    listed = proof.pending_rows(PENDING)
    assert sorted(listed) == sorted(found)
    for key, reason in found.items():
        error = float(reason.split("Gm ")[1].split(" %")[0]) / 100
        assert listed[key] == pytest.approx(error, abs=ROW_ROUNDING), key


def test_sweep_reaches_full_scale_from_the_lowest_gm(design, tables):
    corner = proof.CORNERS[0]
    k = proof.sweep(design, tables, corner, 10e-6)
    assert len(k) == proof.POINTS
    assert np.allclose(np.diff(k), np.diff(k).mean())
    assert k[-1] == design.control["k_fs"]
    lowest = [engine.operating_points(design, tables, corner, proof.VDD, k[:1], mode).columns["gm_us"][0]
              for mode in engine.MODES]
    assert max(lowest) == pytest.approx(10.0, abs=0.05)
    assert min(lowest) < 10.0


def test_sweep_refuses_a_gm_never_reached(design, tables):
    with pytest.raises(proof.ProofError, match="never reaches 1000 uS"):
        proof.sweep(design, tables, proof.CORNERS[0], 1e-3)


# second simulations

def second(proven, corner, vdd=proof.VDD):
    _, figures = proven
    found = [entry for entry in figures if entry["corner"] == corner and entry["vdd"] == vdd]
    assert len(found) == 1
    return found[0]


# the proof corners at 3.3 V, then every corner of the limits at both supplies
SECOND = [(corner.name, proof.VDD) for corner in proof.CORNERS]
SECOND += [(corner.name, vdd) for corner in engine.read_limits(LIMITS).corners for vdd in (3.0, 3.3)
           if (corner.name, vdd) not in SECOND]


@pytest.mark.parametrize("corner, vdd", SECOND)
def test_reference_current_matches_ngspice(proven, corner, vdd):
    engine_value, simulated = second(proven, corner, vdd)["iref_ua"]
    assert simulated > 0
    assert engine_value == pytest.approx(simulated, rel=IREF_TOLERANCE)


@pytest.mark.parametrize("corner, vdd", SECOND)
def test_overdrive_sum_matches_ngspice(proven, corner, vdd):
    engine_value, simulated = second(proven, corner, vdd)["s_v"]
    assert 0.5 < simulated < 1.2
    assert engine_value == pytest.approx(simulated, rel=S_TOLERANCE)


def test_every_corner_and_supply_has_one_second_simulation(proven, design):
    _, figures = proven
    assert sorted((entry["corner"], entry["vdd"]) for entry in figures) == sorted(SECOND)
    for entry in figures:
        assert design.control["k_min"] <= entry["k_s"] <= design.control["k_fs"]


def test_supply_current_at_full_scale_matches_ngspice(proven, design):
    entry = second(proven, "tt")
    assert entry["k_idd"] == design.control["k_fs"]
    engine_value, simulated = entry["idd_ua"]
    assert engine_value == pytest.approx(simulated, rel=IDD_TOLERANCE)


@pytest.mark.parametrize("corner", [corner.name for corner in proof.CORNERS])
def test_loop_leaves_square_law_at_full_scale_as_predicted(proven, corner):
    entry = second(proven, corner)
    i11, i12 = entry["i11_ua"][1], entry["i12_ua"][1]
    assert entry["loop_open"] == (i12 < engine.LOOP_OPEN * i11)
    assert entry["i12_ua"][0] == pytest.approx(i12, rel=0.05)
    assert entry["i11_ua"][0] == pytest.approx(i11, rel=0.05)


@pytest.fixture(scope="module")
def low_end(design, tables, tmp_path_factory):
    found = {}
    for corner in proof.CORNERS:
        k = [0.0, design.control["k_min"]]
        simulated = proof.simulate(design, corner, proof.VDD, k, tmp_path_factory.mktemp(f"low_{corner.name}"))
        predicted = engine.operating_points(design, tables, corner, proof.VDD, k, beyond=True)
        found[corner.name] = (predicted.columns["gm_us"], simulated.gm * 1e6)
    return found


@pytest.mark.parametrize("corner", [corner.name for corner in proof.CORNERS])
def test_gm_changes_sign_below_k_min_in_ngspice_as_predicted(low_end, corner):
    predicted, simulated = low_end[corner]
    assert simulated[0] < 0 < simulated[1] < 10.0
    assert predicted == pytest.approx(simulated, abs=0.2)


# the comparison itself

def test_miss_just_past_the_limit_in_both_senses():
    error = np.array([0.1499, 0.1501, -0.1499, -0.1501, 0.0])
    assert proof.missed(error).tolist() == [False, True, False, True, False]


def test_point_without_a_figure_is_a_miss():
    assert proof.missed([math.nan]).tolist() == [True]
    assert math.isnan(proof.errors([50.0], [0.0])[0])
    assert math.isnan(proof.errors([50.0], [-50.0])[0])
    assert math.isnan(proof.errors([math.nan], [50.0])[0])
    assert proof.errors([57.5], [50.0])[0] == pytest.approx(0.15)


def test_worst_picks_the_largest_error_in_both_orders():
    assert proof.worst([0.1, -0.2]) == 1
    assert proof.worst([-0.2, 0.1]) == 0
    assert proof.worst([0.02, 0.01]) == 0
    assert proof.worst([0.01, 0.02]) == 1
    assert proof.worst([0.3, math.nan]) == 1
    with pytest.raises(proof.ProofError, match="no points"):
        proof.worst([])


def test_deck_refuses_uneven_or_missing_ratios(design):
    corner = proof.CORNERS[0]
    for k in ([], [1.0, 2.0, 4.0], [1.0, math.nan]):
        with pytest.raises(proof.ProofError):
            proof.deck(design, corner, proof.VDD, k)


def vectors(count):
    names = ["v(k)", "v(diff)", "i(vshort)", "i(viref)", "i(vsupply)"] + proof.PROBES
    found = {name: np.zeros(2 * count) for name in names}
    found["v(k)"] = np.tile(np.arange(count, dtype=float), 2)
    found["v(diff)"] = np.repeat([0.0, proof.STEP], count)
    return found


def test_read_takes_gm_from_the_step_and_idd_from_vdd():
    found = vectors(2)
    found["i(vshort)"] = np.array([1e-9, 2e-9, 31e-9, 62e-9])
    found["i(vsupply)"] = np.array([-100e-6, -200e-6, -100e-6, -200e-6])
    found[proof._device("xm3_1", "vgs")] = np.array([1.5, 1.4, 1.5, 1.4])
    found[proof._device("xm3_1", "vth")] = np.full(4, 1.0)
    found[proof._device("xm5_1", "vgs")] = np.array([1.2, 1.3, 1.2, 1.3])
    found[proof._device("xm5_1", "vth")] = np.full(4, 1.0)
    simulated = proof.read(found, 2)
    assert simulated.gm.tolist() == pytest.approx([60e-6, 120e-6])
    assert simulated.idd.tolist() == pytest.approx([100e-6, 200e-6])
    assert simulated.s.tolist() == pytest.approx([0.7, 0.7])


def test_read_refuses_a_missing_vector_or_a_short_sweep():
    found = vectors(3)
    del found["i(viref)"]
    with pytest.raises(proof.ProofError, match="lacks i\\(viref\\)"):
        proof.read(found, 3)
    with pytest.raises(proof.ProofError, match="4 expected"):
        proof.read(vectors(3), 2)
    found = vectors(2)
    found["v(k)"] = np.array([0.0, 1.0, 0.0, 1.5])
    with pytest.raises(proof.ProofError, match="different control ratios"):
        proof.read(found, 2)


def test_read_refuses_steps_in_the_wrong_order():
    found = vectors(2)
    found["v(diff)"] = np.array([proof.STEP, proof.STEP, 0.0, 0.0])
    with pytest.raises(proof.ProofError, match="differential input"):
        proof.read(found, 2)
    found["v(diff)"] = np.array([0.0, 0.0, 2 * proof.STEP, 2 * proof.STEP])
    with pytest.raises(proof.ProofError, match="differential input"):
        proof.read(found, 2)


def test_simulation_of_a_missing_netlist_fails(design, tmp_path):
    with pytest.raises(spice.SpiceError):
        proof.simulate(design, proof.CORNERS[0], proof.VDD, [1.0, 2.0], tmp_path, netlist=tmp_path / "none.spice")


def test_simulation_of_a_broken_block_fails(design, tmp_path):
    netlist = tmp_path / "tunable_ota.spice"
    text = (ROOT / "netlist" / "tunable_ota.spice").read_text()
    netlist.write_text(text.replace(".subckt bias_ref", ".subckt bias_ref_renamed"))
    with pytest.raises(spice.SpiceError):
        proof.simulate(design, proof.CORNERS[0], proof.VDD, [1.0, 2.0], tmp_path, netlist=netlist)


# the pending list

PENDING_TEXT = """tunable_ota:spec:gm_min                 no gm bench on the whole block yet
lofts:square_law:tt_k1.00               square-law Gm +20.0 % from ngspice (60.0 against 50.0 uS)
lofts:bench:*                           benches of the specification not built yet
"""


def test_pending_rows_are_rewritten_and_the_rest_kept(tmp_path):
    path = tmp_path / "pending"
    path.write_text(PENDING_TEXT)
    proof.rewrite_pending(path, [("lofts:square_law:ss_k2.00", "square-law Gm -16.0 % from ngspice (x)")])
    lines = path.read_text().splitlines()
    assert lines[0].startswith("tunable_ota:spec:gm_min ")
    assert lines[1].startswith("lofts:bench:* ")
    assert lines[2] == "lofts:square_law:ss_k2.00".ljust(proof.ROW_WIDTH) + "square-law Gm -16.0 % from ngspice (x)"
    assert proof.pending_rows(path) == {"lofts:square_law:ss_k2.00": pytest.approx(-0.16)}


def test_garbled_pending_list_is_refused_and_kept(tmp_path):
    path = tmp_path / "pending"
    garbled = PENDING_TEXT + "   \tlofts:square_law:\n"
    path.write_text(garbled.replace("lofts:bench:*", " lofts:bench:*"))
    before = path.read_text()
    with pytest.raises(proof.ProofError, match="unparsed line"):
        proof.rewrite_pending(path, [])
    assert path.read_text() == before


def test_wildcard_square_law_row_names_no_point(tmp_path):
    path = tmp_path / "pending"
    path.write_text("lofts:square_law:*                      misses stay listed\n")
    with pytest.raises(proof.ProofError, match="names no point"):
        proof.pending_rows(path)


def test_command_reports_a_bad_sizing_in_one_line(sizing_text, tmp_path):
    bad = tmp_path / "sizing.toml"
    bad.write_text(set_value(sizing_text, "gm_control.M11", "l", '"long"'))
    result = subprocess.run([sys.executable, "-m", "lofts", "proof", str(bad), "--output", str(tmp_path / "out")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert result.stdout == ""
    assert result.stderr.count("\n") == 1
    assert result.stderr.startswith("lofts: gm_control.M11.l")
    assert not (tmp_path / "out").exists()


def test_command_refuses_missing_tables(tmp_path):
    result = subprocess.run([sys.executable, "-m", "lofts", "proof", "design/sizing.toml", "--tables",
                             str(tmp_path / "none"), "--output", str(tmp_path / "out")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert result.stderr.startswith("lofts: ")
    assert result.stderr.count("\n") == 1


def test_points_and_plot_are_written(proven, tmp_path):
    comparisons, _ = proven
    proof.write_points(comparisons, tmp_path / "points.csv")
    rows = (tmp_path / "points.csv").read_text().splitlines()
    assert rows[0].startswith("corner,mode,vdd,k,engine_us,ngspice_us,error_pct")
    assert len(rows) == 1 + sum(len(comparison.k) for comparison in comparisons)
    path = proof.plot(comparisons, tmp_path)
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


class Predicted:
    def __init__(self, gm_us, status=None):
        count = len(gm_us)
        self.columns = {name: np.ones(count) for name in ("iref_ua", "s_v", "idd_ua", "i11_ua", "i12_ua")}
        self.columns["gm_us"] = np.asarray(gm_us, dtype=float)
        self.columns["loop_open"] = np.zeros(count, dtype=bool)
        self.status = status or ["ok"] * count


def simulated_points(count):
    ones = np.ones(count)
    return proof.Simulated(k=np.arange(count, dtype=float), gm=50e-6 * ones, iref=ones, idd=ones, s=ones,
                           i11=ones, i12=ones)


def test_comparison_needs_nine_points_at_or_above_the_lowest_gm():
    corner = proof.CORNERS[0]
    enough = [9.9] + [10.0] * 9
    short = [9.9, 9.9] + [10.0] * 8
    compared = proof.compare(corner, simulated_points(10), {"table": Predicted(enough)}, 10e-6)
    assert compared[0].compared.sum() == 9
    with pytest.raises(proof.ProofError, match="8 points"):
        proof.compare(corner, simulated_points(10), {"table": Predicted(short)}, 10e-6)


def test_a_point_on_the_crossing_within_the_solver_settling_is_compared():
    corner = proof.CORNERS[0]
    inside = [10.0 * (1 - 0.5 * proof.REACHED)] + [10.0] * 9
    outside = [10.0 * (1 - 2 * proof.REACHED)] + [10.0] * 9
    assert proof.compare(corner, simulated_points(10), {"table": Predicted(inside)}, 10e-6)[0].compared.all()
    compared = proof.compare(corner, simulated_points(10), {"table": Predicted(outside)}, 10e-6)[0].compared
    assert compared.tolist() == [False] + [True] * 9


def test_second_simulation_refuses_unsolved_engine_points():
    with pytest.raises(proof.ProofError, match="not solved"):
        proof.second(proof.CORNERS[0], proof.VDD, simulated_points(2), Predicted([50.0, 60.0], ["ok", "no solution"]),
                     55e-6)
