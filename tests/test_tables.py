import stat

import numpy as np
import pytest

from lofts import kit, spice, tables
from lofts.tables import LENGTHS, QUANTITIES, VDS, VGS, VSB, WIDTH, TableError


def write_raw(path, names, rows, flags="real", points=None, cut=0):
    rows = np.asarray(rows, dtype="<f8")
    header = ["Title: test", "Date: none", "Plotname: DC transfer characteristic", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows) if points is None else points}",
              "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    body = rows.tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body[:len(body) - cut])
    return path


def square_law_table(least=1e-12):
    """A table that passes the checks, ID at VGS = 0 set to least per um."""
    shape = (len(LENGTHS), len(VGS), len(VDS), len(VSB))
    gate = VGS[None, :, None, None]
    drain = VDS[None, None, :, None]
    current = 1e-5 * (gate + 0.1) ** 2 * np.tanh(drain / 0.1) + 1e-20
    current = np.broadcast_to(current, shape).copy()
    current[:, 0, :, :] = least * WIDTH
    table = {quantity: np.ones(shape) for quantity in QUANTITIES}
    table["id"] = current
    return table


# raw files

def test_raw_reads_vectors_by_lower_case_name(tmp_path):
    path = write_raw(tmp_path / "a.raw", ["v(v-sweep)", "i(@m.x1.mdev[id])"], [[0.0, 1e-6], [0.5, 2e-6]])
    vectors = spice.read_raw(path)
    assert list(vectors) == ["v(v-sweep)", "@m.x1.mdev[id]"]
    assert vectors["@m.x1.mdev[id]"].tolist() == [1e-6, 2e-6]


@pytest.mark.parametrize("damage", ["truncated", "no binary", "complex", "count", "nan", "variable line"])
def test_raw_damage_is_refused(tmp_path, damage):
    names, rows = ["v(g)", "v(d)"], [[0.0, 1.0], [0.5, 1.5]]
    path = tmp_path / "a.raw"
    if damage == "truncated":
        write_raw(path, names, rows, cut=8)
    elif damage == "no binary":
        path.write_text("Title: x\nFlags: real\nNo. Variables: 2\nNo. Points: 2\nVariables:\n")
    elif damage == "complex":
        write_raw(path, names, rows, flags="complex")
    elif damage == "count":
        write_raw(path, names, rows, points=3)
    elif damage == "nan":
        write_raw(path, names, [[0.0, float("nan")], [0.5, 1.5]])
    else:
        write_raw(path, names, rows)
        path.write_bytes(path.read_bytes().replace(b"\t1\tv(d)\tvoltage", b"v(d) voltage"))
    with pytest.raises(spice.SpiceError, match="a.raw"):
        spice.read_raw(path)


def test_raw_missing_file_is_refused(tmp_path):
    with pytest.raises(spice.SpiceError, match="cannot be read"):
        spice.read_raw(tmp_path / "absent.raw")


# kit

def test_section_includes_are_absolute():
    text = kit.section("tt")
    includes = [line.split()[1] for line in text.splitlines() if line.startswith(".include")]
    assert includes and all(path.startswith("/") for path in includes)
    assert any("parameters_fet_tt" in path for path in includes)


def test_made_up_kit_is_refused():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.section("tt", kit="nokit")


def test_missing_section_is_refused():
    with pytest.raises(kit.KitError, match="section 'xx'"):
        kit.section("xx")


def test_missing_library_is_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="not found"):
        kit.library()


# table checks

def test_good_table_passes():
    tables.check_table(square_law_table(), "good")


def test_weak_inversion_just_inside_passes():
    tables.check_table(square_law_table(least=0.99e-9), "inside")


@pytest.mark.parametrize("position", [0, -1])
def test_weak_inversion_just_past_fails_at_either_end(position):
    table = square_law_table(least=0.5e-9)
    column = int(np.argmin(abs(VDS - tables.WEAK_VDS)))
    table["id"][position, 0, column, 0] = 1.01e-9 * WIDTH
    with pytest.raises(TableError, match="weak inversion not resolved, ID at VGS = 0 is 1.01 nA"):
        tables.check_table(table, "past")


def test_negative_gm_above_noise_fails():
    table = square_law_table()
    table["gm"][3, 40, 20, 2] = -1e-9
    with pytest.raises(TableError, match="gm is not positive at 1 points"):
        tables.check_table(table, "negative")


def test_negative_gmb_in_noise_passes():
    table = square_law_table()
    table["id"][3, 0, 20, 2] = 0.5 * tables.NOISE_FLOOR * WIDTH
    table["gmb"][3, 0, 20, 2] = -1e-25
    tables.check_table(table, "noise")


@pytest.mark.parametrize("damage", ["missing", "shape", "nan", "zero current"])
def test_damaged_table_fails(damage):
    table = square_law_table()
    if damage == "missing":
        del table["cgg"]
    elif damage == "shape":
        table["vth"] = table["vth"][:, :-1]
    elif damage == "nan":
        table["vdsat"][0, 0, 0, 0] = np.nan
    else:
        table["id"][2, 10, 5, 1] = 0.0
    with pytest.raises(TableError, match="table damaged"):
        tables.check_table(table, "damaged")


# square-law fit and pair figures

def test_square_law_fit_recovers_threshold_and_beta():
    vgs = tables.PAIR_VGS
    threshold = np.array([0.80, 0.83])
    beta = np.array([100e-6, 104e-6])
    current = 0.5 * beta[:, None] * np.clip(vgs[None, :] - threshold[:, None], 0, None) ** 2
    found_threshold, found_beta = tables.square_law_fit(vgs, current)
    assert found_threshold == pytest.approx(threshold, abs=1e-9)
    assert found_beta == pytest.approx(beta, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_pair_statistics_follow_the_hand_figure(order):
    vgs = tables.PAIR_VGS
    offsets = order * np.array([-3e-3, 1e-3, 2e-3, 4e-3, -4e-3])
    first = 0.5 * 50e-6 * np.clip(vgs[None, :] - (0.8 + offsets[:, None]), 0, None) ** 2
    second = 0.5 * 50e-6 * np.clip(vgs[None, :] - 0.8, 0, None) ** 2
    second = np.repeat(second, len(offsets), axis=0)
    result = tables.pair_statistics(vgs, first, second, width=4.0, length=4.0)
    hand = np.std(offsets, ddof=1) * 1e3 * 4.0
    assert result["a_vt_mv_um"] == pytest.approx(hand, rel=1e-6)
    assert result["a_beta_pct_um"] == pytest.approx(0.0, abs=1e-6)
    assert result["pairs"] == len(offsets)


@pytest.mark.parametrize("order", [1, -1])
def test_pair_beta_figure_follows_the_hand_figure(order):
    vgs = tables.PAIR_VGS
    ratios = 1 + order * np.array([0.01, -0.02, 0.005, 0.0, 0.015])
    first = 0.5 * 50e-6 * ratios[:, None] * np.clip(vgs[None, :] - 0.8, 0, None) ** 2
    second = np.repeat(0.5 * 50e-6 * np.clip(vgs[None, :] - 0.8, 0, None) ** 2, len(ratios), axis=0)
    result = tables.pair_statistics(vgs, first, second, width=9.0, length=1.0)
    relative = (ratios - 1) / ((ratios + 1) / 2)
    assert result["a_beta_pct_um"] == pytest.approx(np.std(relative, ddof=1) * 100 * 3.0, rel=1e-6)
    assert result["a_vt_mv_um"] == pytest.approx(0.0, abs=1e-6)


def test_pooled_mismatch_is_order_free():
    small = {"a_vt_mv_um": 13.0, "a_beta_pct_um": 0.2}
    large = {"a_vt_mv_um": 11.0, "a_beta_pct_um": 0.4}
    assert tables.pooled([small, large]) == tables.pooled([large, small])
    assert tables.pooled([small, large])[0] == pytest.approx(np.sqrt((13.0 ** 2 + 11.0 ** 2) / 2))


def square_law_pairs(offsets, beta=50e-6, threshold=0.8):
    vgs = tables.PAIR_VGS
    overdrive = np.clip(vgs[None, :] - (threshold + np.asarray(offsets)[:, None]), 0, None)
    current = 0.5 * beta * overdrive ** 2 + 1e-15
    gm = beta * overdrive + 1e-12
    return current, gm


@pytest.mark.parametrize("order", [1, -1])
def test_current_mismatch_follows_the_hand_figure(order):
    # with square law (Ia - Ib) over the mean gm is the threshold difference at every VGS
    offsets = order * np.array([-3e-3, 1e-3, 2e-3, 4e-3, -4e-3])
    first, first_gm = square_law_pairs(offsets)
    second, second_gm = square_law_pairs(np.zeros(len(offsets)))
    figure = tables.current_mismatch(tables.PAIR_VGS, first, second, first_gm, second_gm, width=4.0, length=4.0)
    assert len(figure) == len(tables.MISMATCH_GM_ID)
    assert figure == pytest.approx(np.full(len(figure), np.std(offsets, ddof=1) * 1e3 * 4.0), rel=1e-3)


def test_current_mismatch_needs_gm_id_falling_above_its_peak():
    first, first_gm = square_law_pairs([1e-3, -1e-3, 2e-3])
    second, second_gm = square_law_pairs([0.0, 0.0, 0.0])
    first_gm[:, -5] *= 1.5
    second_gm[:, -5] *= 1.5
    with pytest.raises(TableError, match="does not fall"):
        tables.current_mismatch(tables.PAIR_VGS, first, second, first_gm, second_gm, 2.0, 2.0)


def test_current_mismatch_needs_current_above_the_floor():
    first, first_gm = square_law_pairs([1e-3, -1e-3], beta=1e-18)
    second, second_gm = square_law_pairs([0.0, 0.0], beta=1e-18)
    with pytest.raises(TableError, match="floor"):
        tables.current_mismatch(tables.PAIR_VGS, first, second, first_gm, second_gm, 2.0, 2.0)


def test_pooled_current_mismatch_is_order_free():
    small = {"current_a_mv_um": [13.0, 12.0]}
    large = {"current_a_mv_um": [11.0, 12.0]}
    assert tables.pooled_current([small, large]) == tables.pooled_current([large, small])
    assert tables.pooled_current([small, large]) == pytest.approx([np.sqrt((13.0 ** 2 + 11.0 ** 2) / 2), 12.0])


def test_area_figures_fit_the_first_run_and_join_every_run():
    vgs = tables.PAIR_VGS
    runs = []
    for run, offsets in ((1, [6e-3, -6e-3]), (0, [1e-3, -1e-3, 2e-3])):
        first, first_gm = square_law_pairs(offsets)
        second, second_gm = square_law_pairs(np.zeros(len(offsets)))
        runs.append((tables.Pairs("nfet", "small", run), (vgs, first, second, first_gm, second_gm)))
    result = tables.area_figures(runs, 2.0, 2.0)
    assert result["seed"] == tables.PAIR_SEEDS[("nfet", "small")]
    assert result["current_seeds"] == [3101, 3101 + tables.PAIR_SEED_STEP]
    assert result["pairs"] == 3 and result["current_pairs"] == 5
    assert result["a_vt_mv_um"] == pytest.approx(np.std([1e-3, -1e-3, 2e-3], ddof=1) * 1e3 * 2.0, rel=1e-6)
    joined = np.std([1e-3, -1e-3, 2e-3, 6e-3, -6e-3], ddof=1) * 1e3 * 2.0
    assert result["current_a_mv_um"][0] == pytest.approx(joined, rel=1e-3)


# the build

def fake_ngspice(folder, body):
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n"
                    "if [ \"$1\" = --version ]; then echo '** ngspice-45 : Circuit level simulation program'; exit 0; fi\n"
                    + body + "\n")
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return str(path)


@pytest.mark.parametrize("body", ["exit 1", "echo 'Error: no such model'", "exit 0"])
def test_failed_ngspice_run_fails_make_tables(tmp_path, body):
    output = tmp_path / "tables"
    output.mkdir()
    for stale in ("index.json", "mismatch.json", "nfet_tt_27C.npz"):
        (output / stale).write_text("from an earlier build")
    ngspice = fake_ngspice(tmp_path, body)
    with pytest.raises(TableError, match="make tables failed"):
        tables.build(output, jobs=2, ngspice=ngspice, pictures=False)
    assert not list(output.glob("*.npz")) and not list(output.glob("*.json"))


def test_failed_ngspice_run_exits_nonzero(tmp_path, capsys):
    ngspice = fake_ngspice(tmp_path, "exit 1")
    code = tables.main(["--output", str(tmp_path / "tables"), "--ngspice", ngspice, "--jobs", "2"])
    assert code == 1
    assert "make tables failed" in capsys.readouterr().err


def test_made_up_kit_stops_make_tables(tmp_path, capsys):
    code = tables.main(["--output", str(tmp_path / "tables"), "--kit", "nokit"])
    assert code == 1
    assert "kit 'nokit' is not supported" in capsys.readouterr().err
    assert not (tmp_path / "tables" / "index.json").exists()


def test_missing_ngspice_fails(tmp_path):
    with pytest.raises(TableError, match="not found"):
        tables.build(tmp_path, jobs=1, ngspice=str(tmp_path / "absent"), pictures=False)


def test_sweep_deck_covers_the_grid():
    deck = tables.sweep_deck(tables.Sweep("pfet", "ss", -40), "* library")
    assert deck.count("\ndc vg ") == len(VSB) * len(tables.VGS_RANGES) * len(tables.VDS_RANGES)
    assert ".temp -40" in deck
    assert "l=20 w=6 nf=1" in deck
    assert "dc vg -0.5 -2 -0.025 vd -1.7 -3.3 -0.2" in deck

