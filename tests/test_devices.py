import json

import numpy as np
import pytest
from scipy import stats

from conftest import ROOT
from lofts import MODELS, devices, kit, spice, tables
from lofts.tables import BSIM_NAMES, QUANTITIES, SIGN, TableError

TABLES = ROOT / "build" / "tables"


@pytest.fixture(scope="session")
def built():
    assert (TABLES / "index.json").is_file(), "build/tables is missing; run make tables first"
    return devices.Tables(TABLES)


def fresh_op(folder, type, process, temperature, points, length, width, nf=1):
    """BSIM operating points of one device per (VGS, VDS, VSB) magnitude triple."""
    sign = SIGN[type]
    lines = [f"* fresh operating points of {MODELS[type]}", kit.section(process), f".temp {temperature}"]
    for index, (gate, drain, bulk) in enumerate(points):
        lines += [f"vg{index} g{index} 0 {sign * gate}", f"vd{index} d{index} 0 {sign * drain}",
                  f"vb{index} b{index} 0 {-sign * bulk}",
                  f"x{index} d{index} g{index} 0 b{index} {MODELS[type]} l={length:g} w={width:g} nf={nf}"]
    lines += [".control", "set filetype=binary"]
    lines += [f"save {tables.device_path(f'x{index}', type)}[{BSIM_NAMES[quantity]}]"
              for index in range(len(points)) for quantity in QUANTITIES]
    lines += ["op", "write op.raw", ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", folder, name="op")
    vectors = spice.read_raw(folder / "op.raw")
    return {quantity: np.array([vectors[f"{tables.device_path(f'x{index}', type)}[{BSIM_NAMES[quantity]}]"
                                         .lower()][0] for index in range(len(points))])
            for quantity in QUANTITIES}


# second simulation

@pytest.mark.parametrize("type, process, temperature, length, point", [
    ("nfet", "ss", -40, 20.0, (1.137, 1.234, 0.37)),
    ("pfet", "ff", 125, 15.0, (1.363, 0.87, 0.62)),
])
def test_off_grid_point_matches_ngspice(built, tmp_path, type, process, temperature, length, point):
    for value, grid in zip(point, (tables.VGS, tables.VDS, tables.VSB)):
        assert np.min(abs(grid - value)) > 0.005
    truth = fresh_op(tmp_path, type, process, temperature, [point], length, tables.WIDTH)
    found = built.op(type, process, temperature, *point, length, tables.WIDTH)
    for quantity in ("id", "gm", "vth", "gds", "gmb", "vdsat", "cgg"):
        assert float(getattr(found, quantity)) == pytest.approx(truth[quantity][0], rel=0.01), quantity


MIDPOINTS = [(gate, drain, bulk) for gate in (0.6125, 0.9125, 1.2125, 1.8125, 2.675)
             for drain in (0.0875, 0.45, 1.25, 2.65) for bulk in (0.125, 0.625, 1.375)]


@pytest.mark.parametrize("type, process, temperature, length", [
    ("nfet", "ss", -40, 20.0), ("nfet", "ff", -40, 2.0), ("pfet", "tt", 27, 0.5), ("pfet", "ss", 125, 8.0),
])
def test_cell_midpoints_stay_close(built, tmp_path, type, process, temperature, length):
    points = np.array(MIDPOINTS)
    truth = fresh_op(tmp_path, type, process, temperature, points, length, tables.WIDTH)
    found = built.op(type, process, temperature, points[:, 0], points[:, 1], points[:, 2], length, tables.WIDTH)
    conducting = truth["id"] > 1e-9 * tables.WIDTH
    for quantity, bound in (("id", 0.03), ("gm", 0.05), ("gds", 0.05), ("vth", 0.001)):
        error = abs(getattr(found, quantity)[conducting] / truth[quantity][conducting] - 1)
        assert error.max() < bound, f"{quantity} off by {error.max():.2%} at {points[conducting][error.argmax()]}"


def test_split_fingers_match_the_table_width(built, tmp_path):
    point = (1.2, 1.5, 0.3)
    truth = fresh_op(tmp_path, "nfet", "tt", 27, [point], 2.0, 4 * tables.WIDTH, nf=4)
    found = built.op("nfet", "tt", 27, *point, 2.0, 4 * tables.WIDTH)
    assert float(found.id) == pytest.approx(truth["id"][0], rel=0.01)
    assert float(found.gm) == pytest.approx(truth["gm"][0], rel=0.01)


# hand calculations

def test_noise_takes_the_ratio_of_the_nearest_point_above():
    values = np.array([-1.0, 0.0, 2.0, 4.0])[:, None, None]
    current = np.array([1.0, 2.0, 4.0, 8.0])[:, None, None]
    filled = devices._fill_noise(values, current)
    assert filled[:, 0, 0].tolist() == [0.5, 1.0, 2.0, 4.0]
    assert values[0, 0, 0] == -1.0


def test_noise_up_to_the_top_of_the_grid_fails():
    values = np.array([1.0, 2.0, 0.0, -1.0])[:, None, None]
    with pytest.raises(TableError, match="up to the top of the VGS grid"):
        devices._fill_noise(values, np.ones_like(values))


def raw_entries(type, process, temperature):
    with np.load(TABLES / f"{tables.table_name(type, process, temperature)}.npz") as data:
        return {name: data[name] for name in data.files}


def test_beta_eff_from_two_table_entries(built):
    entries = raw_entries("nfet", "tt", 27)
    length, gate, drain, bulk = 2.0, 1.2, 1.5, 0.25
    indices = (list(entries["lengths"]).index(length), int(np.argmin(abs(entries["vgs"] - gate))),
               int(np.argmin(abs(entries["vds"] - drain))), int(np.argmin(abs(entries["vsb"] - bulk))))
    current, gm = float(entries["id"][indices]), float(entries["gm"][indices])
    hand = gm ** 2 / (2 * current)
    width = 3 * tables.WIDTH
    found = built.device("nfet", "tt", 27).beta_eff(gate, drain, bulk, length, width)
    assert float(found) == pytest.approx(3 * hand, rel=1e-5)


def test_gm_agrees_with_the_current_slope(built):
    entries = raw_entries("pfet", "ss", 125)
    position, drain, bulk = list(entries["lengths"]).index(4.0), int(np.argmin(abs(entries["vds"] - 1.5))), 0
    row = int(np.argmin(abs(entries["vgs"] - 1.6)))
    step = entries["vgs"][row + 1] - entries["vgs"][row - 1]
    slope = (entries["id"][position, row + 1, drain, bulk] - entries["id"][position, row - 1, drain, bulk]) / step
    assert entries["gm"][position, row, drain, bulk] == pytest.approx(slope, rel=0.02)


def test_width_scales_currents_not_voltages(built):
    device = built.device("pfet", "tt", 27)
    one = device.op(1.4, 1.0, 0.2, 4.0, 6.0)
    three = device.op(1.4, 1.0, 0.2, 4.0, 18.0)
    assert float(three.id) == pytest.approx(3 * float(one.id), rel=1e-9)
    assert float(three.cgg) == pytest.approx(3 * float(one.cgg), rel=1e-9)
    assert float(three.vth) == pytest.approx(float(one.vth), rel=1e-9)
    assert float(three.vdsat) == pytest.approx(float(one.vdsat), rel=1e-9)


def test_small_drain_voltage_matches_ngspice(built, tmp_path):
    points = [(0.8, 0.0125, 0.3), (2.5, 0.0125, 0.3)]
    truth = fresh_op(tmp_path, "nfet", "tt", 27, points, 2.0, tables.WIDTH)
    for index, point in enumerate(points):
        found = built.op("nfet", "tt", 27, *point, 2.0, tables.WIDTH)
        assert float(found.id) == pytest.approx(truth["id"][index], rel=0.01)
    assert float(built.op("nfet", "tt", 27, 1.5, 0.0, 0.3, 2.0, 6.0).id) == 0.0


def test_square_law_passes_through_its_points(built):
    for type in MODELS:
        device = built.device(type, "tt", 27)
        fit = device.square_law()
        threshold = float(device.op(1.5, devices.VDS_REF, 0.0, devices.L_REF, 6.0).vth)
        for overdrive in devices.FIT_OVERDRIVES:
            gate = threshold + overdrive
            table = float(device.op(gate, devices.VDS_REF, 0.0, devices.L_REF, 6.0).id)
            assert fit.current(gate, 6.0, devices.L_REF) == pytest.approx(table, rel=1e-9)
        assert abs(fit.vth - threshold) < 0.15
    # KP of the nfet near 86 uA/V^2 and about three times the pfet's (hand figures from the kit at tt)
    nfet, pfet = built.square_law("nfet", "tt", 27), built.square_law("pfet", "tt", 27)
    assert 60e-6 < nfet.kp < 120e-6
    assert 2.0 < nfet.kp / pfet.kp < 4.5


# mismatch against a direct pair measurement

DIRECT_SEED = 4201
DIRECT_PAIRS = 200


def test_a_vt_of_the_nfet_matches_a_direct_pair_measurement(built, tmp_path):
    width = length = 5.0
    current = 8e-6
    model = MODELS["nfet"]
    lines = [f"* {DIRECT_PAIRS} diode pairs of {model} at equal currents", f".option seed={DIRECT_SEED}",
             kit.section("tt_mm"), ".temp 27"]
    for index in range(DIRECT_PAIRS):
        for side in "ab":
            lines += [f"i{side}{index} 0 g{side}{index} {current}",
                      f"x{side}{index} g{side}{index} g{side}{index} 0 0 {model} l={length:g} w={width:g} nf=1"]
    lines += [".control", "set filetype=binary", "op", "write op.raw", ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", tmp_path, name="pairs")
    vectors = spice.read_raw(tmp_path / "op.raw")
    offsets = np.array([vectors[f"v(ga{index})"][0] - vectors[f"v(gb{index})"][0] for index in range(DIRECT_PAIRS)])

    direct = np.std(offsets, ddof=1) * 1e3 * np.sqrt(width * length)
    table = built.mismatch("nfet").a_vt_mv_um
    entries = json.loads((TABLES / "mismatch.json").read_text())["types"]["nfet"]["areas"].values()
    freedom = sum(entry["pairs"] - 1 for entry in entries)
    low, high = np.sqrt(stats.f.ppf([0.0005, 0.9995], DIRECT_PAIRS - 1, freedom))
    assert low < direct / table < high, f"direct {direct:.2f} mV um against table {table:.2f} mV um"


def test_mismatch_sigma_follows_area(built):
    mismatch = built.mismatch("pfet")
    assert mismatch.sigma_vt(4.0, 1.0) == pytest.approx(mismatch.a_vt_mv_um * 1e-3 / 2)
    assert mismatch.sigma_vt(1.0, 4.0) == mismatch.sigma_vt(4.0, 1.0)


def test_current_mismatch_follows_area_and_gm_id():
    # 20 mV um at gm/ID 2 falling to 16 mV um at 10: 18 mV um at 6, over 2 um
    mismatch = devices.Mismatch("pfet", 20.0, 0.1, (2.0, 10.0), (20.0, 16.0))
    assert mismatch.sigma_current(4.0, 1.0, 6.0) == pytest.approx(9e-3)
    assert mismatch.sigma_current(4.0, 1.0, 1.0) == pytest.approx(10e-3)
    assert mismatch.sigma_current(1.0, 4.0, 30.0) == pytest.approx(8e-3)


def test_built_current_mismatch_lies_near_the_kit():
    # the kit varies the threshold alone, 11.6 mV um (nfet) and 17.0 mV um (pfet) for a pair, and the
    # current moves a few percent more than that at moderate inversion
    built = devices.Tables(TABLES)
    for type, kit_pair in (("nfet", 11.6), ("pfet", 17.0)):
        mismatch = built.mismatch(type)
        figure = mismatch.sigma_current(1.0, 1.0, 6.0) * 1e3
        assert 0.95 * kit_pair < figure < 1.15 * kit_pair, (type, figure)


# bad input

@pytest.fixture
def copy(tmp_path):
    folder = tmp_path / "tables"
    folder.mkdir()
    for path in TABLES.iterdir():
        if path.suffix in (".npz", ".json"):
            (folder / path.name).symlink_to(path)
    return folder


def replace(folder, name, data):
    target = folder / name
    target.unlink()
    if isinstance(data, bytes):
        target.write_bytes(data)
    else:
        target.write_text(data)


def test_empty_folder_is_refused(tmp_path):
    with pytest.raises(TableError, match="run make tables"):
        devices.Tables(tmp_path)


def test_garbled_index_is_refused(copy):
    replace(copy, "index.json", "{kit: sky130A")
    with pytest.raises(TableError, match="garbled"):
        devices.Tables(copy)


def test_made_up_kit_is_refused(copy):
    with pytest.raises(TableError, match="nokit"):
        devices.Tables(copy, kit="nokit")


def test_missing_corner_is_refused(copy):
    (copy / "nfet_ss_-40C.npz").unlink()
    with pytest.raises(TableError, match="nfet_ss_-40C.npz is missing"):
        devices.Tables(copy).device("nfet", "ss", -40)


@pytest.mark.parametrize("process, temperature, message", [
    ("hh", 27, "corner 'hh' is not one of the swept corners"),
    ("tt", 85, "temperature 85 C is not one of the swept temperatures"),
])
def test_unswept_corner_is_refused(built, process, temperature, message):
    with pytest.raises(TableError, match=message):
        built.device("nfet", process, temperature)


def test_truncated_table_is_refused(copy):
    data = (TABLES / "pfet_tt_27C.npz").read_bytes()
    replace(copy, "pfet_tt_27C.npz", data[: len(data) // 2])
    with pytest.raises(TableError, match="pfet_tt_27C.npz is unreadable"):
        devices.Tables(copy).device("pfet", "tt", 27)


def test_garbled_table_is_refused(copy):
    replace(copy, "pfet_tt_27C.npz", b"PK\x03\x04 this is not a table" * 10)
    with pytest.raises(TableError, match="unreadable"):
        devices.Tables(copy).device("pfet", "tt", 27)


def test_table_without_a_quantity_is_refused(copy, tmp_path):
    entries = raw_entries("nfet", "tt", 27)
    del entries["gds"]
    partial = tmp_path / "partial.npz"
    np.savez(partial, **entries)
    replace(copy, "nfet_tt_27C.npz", partial.read_bytes())
    with pytest.raises(TableError, match="gds missing"):
        devices.Tables(copy).device("nfet", "tt", 27)


def test_table_of_another_device_is_refused(copy):
    replace(copy, "nfet_tt_27C.npz", (TABLES / "pfet_tt_27C.npz").read_bytes())
    with pytest.raises(TableError, match="holds type 'pfet', not 'nfet'"):
        devices.Tables(copy).device("nfet", "tt", 27)


@pytest.mark.parametrize("point, name", [
    ((3.35, 1.0, 0.0), "VGS = 3.35 V"),
    ((1.0, -0.05, 0.0), "VDS = -0.05 V"),
    ((1.0, 1.0, 2.1), "VSB = 2.1 V"),
])
def test_query_outside_the_grid_is_refused(built, point, name):
    with pytest.raises(TableError, match=f"{name} is outside the swept grid"):
        built.op("nfet", "tt", 27, *point, 2.0, 6.0)


def test_length_outside_the_swept_set_is_refused(built):
    with pytest.raises(TableError, match="L = 7 um is not a swept length"):
        built.op("pfet", "tt", 27, 1.5, 1.0, 0.0, 7.0, 6.0)


def test_missing_mismatch_table_is_refused(copy):
    (copy / "mismatch.json").unlink()
    with pytest.raises(TableError, match="mismatch table .* is missing"):
        devices.Tables(copy).mismatch("nfet")


@pytest.mark.parametrize("curve", ['[12.0]', '[12.0, "x"]', '[12.0, -1.0]'])
def test_garbled_current_mismatch_is_refused(copy, curve):
    entry = ('{"a_vt_mv_um": 12.0, "a_beta_pct_um": 0.1, "current_a_mv_um": ' + curve + '}')
    replace(copy, "mismatch.json", '{"gm_id": [2.0, 10.0], "types": {"nfet": ' + entry + '}}')
    with pytest.raises(TableError, match="mismatch table"):
        devices.Tables(copy).mismatch("nfet")


def test_garbled_mismatch_table_is_refused(copy):
    replace(copy, "mismatch.json", '{"types": {"nfet": {"a_vt_mv_um": "twelve"}}}')
    with pytest.raises(TableError, match="no usable entry for 'nfet'"):
        devices.Tables(copy).mismatch("nfet")


def test_index_names_every_table_and_picture():
    index = json.loads((TABLES / "index.json").read_text())
    assert len(index["tables"]) == len(MODELS) * len(tables.PROCESSES) * len(tables.TEMPERATURES)
    assert index["ngspice"].startswith("ngspice-45")
    for name in index["tables"]:
        picture = (TABLES / name).with_suffix(".png")
        assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n", picture

