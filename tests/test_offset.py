import math
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, SIZING
from lofts import engine, kit, offset, proof, sizing
from lofts.devices import Mismatch, Tables
from lofts.tables import TableError

TABLES = ROOT / "build" / "tables"
LIMITS = ROOT / "signoff" / "tunable_ota.limits.toml"

TT = engine.Corner("tt", "tt", 27)
VDD = 3.0


def _mid_range_ratio():
    design = sizing.load(SIZING)
    return proof.ratio_at(design, Tables(ROOT / "build" / "tables", design.kit), TT, VDD, 55e-6)


# mid-range Gm at tt, 3.0 V, as the engine finds it
K = round(_mid_range_ratio(), 3)
SEED = 7001


@pytest.fixture(scope="module")
def tables():
    assert (TABLES / "index.json").is_file(), "build/tables is missing; run make tables first"
    return Tables(TABLES)


def write_raw(path, rows, names=("v(diff)", "i(vshort)"), cut=0):
    rows = np.asarray(rows, dtype="<f8")
    header = ["Title: test", "Date: none", "Plotname: DC transfer characteristic", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    body = rows.tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body[:len(body) - cut])


def planted(folder, seed, rest=-1e-9, slope=27e-6, null_current=None, null_input=None):
    """Raw files of one sample whose short current is rest + slope V(diff)."""
    write_raw(folder / f"zero_{seed}.raw", [[0.0, rest], [offset.STEP, rest + slope * offset.STEP]])
    estimate = -rest / slope
    write_raw(folder / f"null_{seed}.raw", [[estimate if null_input is None else null_input,
                                             0.0 if null_current is None else null_current]])
    return estimate


# deck

def test_deck_drives_the_block_as_the_proof_does(design):
    text = offset.deck(design, TT, VDD, 1.5, [11, 12])
    lines = text.splitlines()
    assert lines[0].startswith("* tunable_ota input offset at tt_mm, 27 C") and "lofts.offset" in lines[0]
    assert lines[1].startswith("* section tt_mm of ")
    for line in ("vsupply vdd 0 3", f"vcommon vcm 0 {design.operating['vcm']:g}", "einp inp vcm diff 0 0.5", "einn inn vcm diff 0 -0.5",
                 "vshort outp outn 0", "vloop cmfb vgload 0", "viref vdd irefsink 0",
                 "bctrl vdd ictrl i = 1.5 * i(viref)", ".temp 27",
                 "xdut vdd vss inp inn outp outn vcm ictrl irefsink cmfb vgload tunable_ota",
                 "foreach seed 11 12", "  setseed $seed", "  mc_source", "  dc vdiff 0 0.001 0.001"):
        assert line in lines, line
    assert f".include {offset.NETLIST}" in lines


def test_deck_takes_the_mismatch_section_of_its_process(design):
    text = offset.deck(design, engine.Corner("ff_cold", "ff", -40), 3.3, 1.1, [5])
    assert "* section ff_mm of " in text and ".temp -40" in text and "foreach seed 5\n" in text


def test_unknown_kit_and_process_are_refused():
    with pytest.raises(kit.KitError, match="nokit"):
        offset.mismatch_section("tt", "nokit")
    with pytest.raises(kit.KitError, match="xx_mm"):
        offset.mismatch_section("xx")


def test_deck_without_seeds_is_refused(design):
    with pytest.raises(offset.OffsetError, match="at least one seed"):
        offset.deck(design, TT, VDD, 1.5, [])


# reading a sample

def test_sample_follows_the_hand_figure(tmp_path):
    # 1 nA at rest over 27 uA/V of short current, so 37.04 uV, and a null left at 2.7 pA
    estimate = planted(tmp_path, 5, null_current=2.7e-12)
    found, gm, correction = offset.read_sample(tmp_path, 5)
    assert estimate == pytest.approx(1e-9 / 27e-6)
    assert found == pytest.approx(estimate - 2.7e-12 / 27e-6, rel=1e-12)
    assert gm == pytest.approx(2 * 27e-6)
    assert correction == pytest.approx(-1e-7)


@pytest.mark.parametrize("share, fails", [(0.99, False), (1.01, True)])
def test_secant_error_just_past_its_limit_fails(tmp_path, share, fails):
    slope = 27e-6
    planted(tmp_path, 5, slope=slope, null_current=-share * offset.LINEAR_LIMIT * offset.STEP * slope)
    if fails:
        with pytest.raises(offset.OffsetError, match="secant step leaves"):
            offset.read_sample(tmp_path, 5)
    else:
        offset.read_sample(tmp_path, 5)


def test_missing_sample_fails(tmp_path):
    planted(tmp_path, 5)
    (tmp_path / "null_5.raw").unlink()
    with pytest.raises(offset.OffsetError, match="seed 5"):
        offset.read_sample(tmp_path, 5)


def test_garbled_sample_fails(tmp_path):
    planted(tmp_path, 5)
    write_raw(tmp_path / "zero_5.raw", [[0.0, 1e-9], [offset.STEP, 2e-9]], cut=3)
    with pytest.raises(offset.OffsetError, match="seed 5"):
        offset.read_sample(tmp_path, 5)


@pytest.mark.parametrize("damage", ["one point", "no current", "other step", "stale null", "falling"])
def test_damaged_sample_fails(tmp_path, damage):
    planted(tmp_path, 5)
    if damage == "one point":
        write_raw(tmp_path / "zero_5.raw", [[0.0, 1e-9]])
    elif damage == "no current":
        write_raw(tmp_path / "zero_5.raw", [[0.0, 1e-9], [offset.STEP, 2e-9]], names=("v(diff)", "i(vother)"))
    elif damage == "other step":
        write_raw(tmp_path / "zero_5.raw", [[0.0, -1e-9], [2 * offset.STEP, 5e-8]])
    elif damage == "stale null":
        planted(tmp_path, 5, null_input=1e-3)
    else:
        planted(tmp_path, 5, slope=-27e-6)
    with pytest.raises(offset.OffsetError, match="seed 5"):
        offset.read_sample(tmp_path, 5)


# sigma

def test_sigma_follows_the_hand_figure():
    # mean 2.5, squares 2.25 + 0.25 + 0.25 + 2.25 = 5 over 3
    assert offset.sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(math.sqrt(5.0 / 3.0), rel=1e-12)
    run = offset.OffsetRun(TT, VDD, K, (1, 2, 3), np.array([-2.0, 0.0, 5.0]), np.zeros(3), np.zeros(3), 0.0)
    assert run.sigma_mv == pytest.approx(math.sqrt((3.0 ** 2 + 1.0 ** 2 + 4.0 ** 2) / 2))
    assert run.mean_mv == pytest.approx(1.0)


@pytest.mark.parametrize("values", [[1.0], [], [1.0, float("nan")]])
def test_sigma_of_too_few_or_unknown_samples_fails(values):
    with pytest.raises(offset.OffsetError):
        offset.sigma(values)


def test_fewer_than_two_samples_are_refused(design, tmp_path):
    with pytest.raises(offset.OffsetError, match="at least 2"):
        offset.simulate(design, TT, VDD, K, 1, SEED, tmp_path)


# short Monte Carlo

@pytest.fixture(scope="module")
def short(design, tmp_path_factory):
    return offset.simulate(design, TT, VDD, K, 4, SEED, tmp_path_factory.mktemp("offset"), batch=3)


def test_short_monte_carlo_reads_every_sample(short):
    assert short.seeds == (SEED, SEED + 1, SEED + 2, SEED + 3)
    assert np.all(np.isfinite(short.offsets_mv)) and np.all(np.abs(short.offsets_mv) < 20.0)
    assert len(set(np.round(short.offsets_mv, 6))) == 4
    # Gm of a sample moves a few percent with the mismatch of its tail mirrors
    assert np.mean(short.gm_us) == pytest.approx(55.0, rel=0.05)
    assert short.gm_us == pytest.approx(55.0, rel=0.1)
    assert np.all(np.abs(short.correction_mv) <= offset.LINEAR_LIMIT * offset.STEP * 1e3)
    assert short.sigma_mv > 0 and short.core_seconds > 0


def test_a_sample_does_not_depend_on_its_batch(design, short, tmp_path):
    again = offset.simulate(design, TT, VDD, K, 2, SEED + 2, tmp_path, batch=2)
    assert again.offsets_mv == pytest.approx(short.offsets_mv[2:], abs=1e-9)


def test_planted_gate_shift_moves_every_sample_by_the_engine_figure(design, tables, short, tmp_path):
    # 2 mV in series with the gates of M3, against gm3 / Gm of the engine at the same k
    text, gate, _ = offset.shifted_netlist(offset.NETLIST.read_text(), "M3", "shifted")
    netlist = tmp_path / "tunable_ota_shifted.spice"
    netlist.write_text(text.replace(".ends ota_core", f"vplant shifted {gate} 2m\n.ends ota_core", 1))
    moved = offset.simulate(design, TT, VDD, K, 2, SEED, tmp_path / "run", netlist)
    found = (moved.offsets_mv - short.offsets_mv[:2]) / 2.0

    limits = engine.read_limits(LIMITS)
    points = engine.operating_points(design, tables, TT, VDD, [K], gm_min_us=limits.rows["gm_min"].bound)
    gm3 = float(points.points["M3"]["point"].gm[0])
    expected = -gm3 / (points.columns["gm_us"][0] * 1e-6)
    # each sample has its own Gm, a few percent from the engine's
    assert found == pytest.approx([expected, expected], rel=0.06)


def test_failed_batch_names_its_seeds(design, tmp_path):
    netlist = tmp_path / "broken.spice"
    netlist.write_text(".subckt tunable_ota a b\n.ends tunable_ota\n")
    with pytest.raises(offset.OffsetError, match=f"seeds {SEED} to {SEED + 1}"):
        offset.simulate(design, TT, VDD, K, 2, SEED, tmp_path / "run", netlist)


# the corrected model

def test_offset_model_follows_the_hand_figure(design, tables):
    points = engine.operating_points(design, tables, TT, VDD, [K])
    circuit = engine.Circuit(design, engine.model("table", tables, TT))
    # 10 mV um at gm/ID 2 falling to 6 mV um at gm/ID 10 for the nfet, a flat 20 mV um for the pfet
    mismatch = {"nfet": Mismatch("nfet", 99.0, 99.0, (2.0, 10.0), (10.0, 6.0)),
                "pfet": Mismatch("pfet", 99.0, 99.0, (2.0, 10.0), (20.0, 20.0))}
    squares = 0.0
    for name in ("M3", "M5", "M7", "M9"):
        device = design.cells["ota_core"][name]
        point = points.points[name]["point"]
        gm, current = float(point.gm[0]), float(point.id[0])
        figure = 20.0 if device.type == "pfet" else 10.0 - 4.0 * (gm / current - 2.0) / 8.0
        squares += (gm * figure * 1e-3 / math.sqrt(device.total_w * device.l)) ** 2
    hand = math.sqrt(squares) / (points.columns["gm_us"][0] * 1e-6)

    found = float(engine.offset_sigma(points.points, circuit, mismatch)[0])
    assert found == pytest.approx(hand, rel=1e-9)
    terms = engine.offset_terms(points.points, circuit, mismatch)
    assert list(terms) == ["M3", "M5", "M7", "M9"]
    assert math.sqrt(sum(float(term[0]) ** 2 for term in terms.values())) == pytest.approx(found, rel=1e-12)


def test_offset_model_takes_no_square_law_figure(design, tables):
    points = engine.operating_points(design, tables, TT, VDD, [K])
    circuit = engine.Circuit(design, engine.model("table", tables, TT))
    curve = ((2.0, 10.0), (12.0, 12.0))
    first = {type: Mismatch(type, 10.0, 0.1, *curve) for type in ("nfet", "pfet")}
    second = {type: Mismatch(type, 40.0, 5.0, *curve) for type in ("nfet", "pfet")}
    assert engine.offset_sigma(points.points, circuit, first) == engine.offset_sigma(points.points, circuit, second)


def test_offset_model_without_a_current_table_fails(design, tables):
    points = engine.operating_points(design, tables, TT, VDD, [K])
    circuit = engine.Circuit(design, engine.model("table", tables, TT))
    mismatch = {type: Mismatch(type, 12.0, 0.1) for type in ("nfet", "pfet")}
    with pytest.raises(TableError, match="no current mismatch"):
        engine.offset_sigma(points.points, circuit, mismatch)


# the term study

def test_kit_threshold_sigma_is_the_kits_figure():
    # models_global.spice of sky130A: 8.2 mV um for the 5 V nfet, 12 mV um for the 5 V pfet
    assert offset.kit_threshold_sigma("nfet") == pytest.approx(8.2e-3)
    assert offset.kit_threshold_sigma("pfet") == pytest.approx(12.0e-3)
    with pytest.raises(kit.KitError, match="nokit"):
        offset.kit_threshold_sigma("nfet", "nokit")


def test_kit_without_the_figure_fails(tmp_path, monkeypatch):
    library = tmp_path / "combined" / "sky130.lib.spice"
    (tmp_path / "combined" / "continuous").mkdir(parents=True)
    library.write_text("* empty\n")
    (library.parent / "continuous" / "models_global.spice").write_text(".param\n+ sw_mm_cmim = 4.7e-3\n")
    monkeypatch.setattr(kit, "library", lambda name: library)
    with pytest.raises(offset.OffsetError, match="0 times"):
        offset.kit_threshold_sigma("nfet")


def test_shifted_netlist_moves_every_unit_of_one_device():
    count = sizing.load(SIZING).cells["ota_core"]["M9"].units
    text, gate, units = offset.shifted_netlist(offset.NETLIST.read_text(), "M9", "shifted")
    assert gate == "vgload" and units == [f"xm9_{unit}" for unit in range(1, count + 1)]
    assert all(f"XM9_{unit} outp shifted vdd vdd" in text for unit in range(1, count + 1))
    assert "XM10_1 outn vgload vdd vdd" in text
    with pytest.raises(offset.OffsetError, match="M99"):
        offset.shifted_netlist(offset.NETLIST.read_text(), "M99", "shifted")


def test_sensitivity_deck_shifts_gate_then_threshold(design):
    text = offset.sensitivity_deck(design, TT, VDD, K, "M3")
    assert "* section tt of " in text and "tt_mm" not in text
    assert "vshift shifted inp 0\n.ends ota_core" in text
    order = [text.index(line) for line in ("write rest.raw", "alter v.xdut.xcore.vshift dc = 0.001",
                                           "write gate.raw", "alter v.xdut.xcore.vshift dc = 0\n",
                                           "write threshold.raw")]
    assert order == sorted(order)
    for unit in range(1, 5):
        path = f"@m.xdut.xcore.xm3_{unit}.msky130_fd_pr__nfet_g5v0d10v5[delvto]"
        assert f"alter {path} = nominal{unit - 1} + 0.001" in text


def test_trim_sensitivity_follows_the_engine(design, tables, tmp_path):
    found = offset.sensitivity(design, TT, VDD, K, "M9", tmp_path)
    points = engine.operating_points(design, tables, TT, VDD, [K])
    gain = float(points.points["M9"]["point"].gm[0]) / (points.columns["gm_us"][0] * 1e-6)
    assert abs(found.gate) == pytest.approx(gain, rel=0.03)
    assert found.gm == pytest.approx(points.columns["gm_us"][0] * 1e-6, rel=0.03)
    # the kit's threshold shift moves the current a few percent more than the same gate shift
    assert 1.0 < abs(found.threshold / found.gate) < 1.1


def test_spread_deck_repeats_every_unit(design):
    device = design.cells["ota_core"]["M7"]
    text, names = offset.spread_deck(device, 1.5, 1.0, 0.0, TT, 3, 17)
    assert len(names) == 3 * device.units and ".option seed=17" in text and "* section tt_mm of " in text
    assert text.count(f" d g s b sky130_fd_pr__pfet_g5v0d10v5 L={device.l:g} W={device.w:g} nf=1") == 3 * device.units
    assert "vg g 0 -1.5" in text and "vd d 0 -1" in text


# command line

@pytest.mark.parametrize("arguments, message", [
    (["--corner", "nocorner"], "corner 'nocorner' is not in"),
    (["--vdd", "2.5"], "vdd = 2.5 V is not a supply"),
])
def test_command_refuses_unknown_corner_and_supply(arguments, message):
    result = subprocess.run([sys.executable, "-m", "lofts", "offset", "design/sizing.toml", *arguments],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert message in result.stderr
