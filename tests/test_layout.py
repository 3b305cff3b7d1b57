import subprocess
import sys
import tomllib
from collections import Counter

import klayout.db as db
import pytest

from conftest import CASES, ROOT, set_value
from lofts import draw, floorplan, layout, sizing
from lofts.draw import LayoutError
from lofts.topology import BIAS_REF_PORTS, GM_CONTROL_PORTS, OTA_CORE_PORTS, TUNABLE_OTA, TUNABLE_OTA_PORTS

QUAD = ["M3", "M4", "M5", "M6"]
LOOP = ["M11", "M12", "M13", "M14"]
CMFB_PAIRS = ["M21", "M22", "M23", "M24"]
PORTS = {"ota_core": OTA_CORE_PORTS, "gm_control": GM_CONTROL_PORTS, "bias_ref": BIAS_REF_PORTS}
FLOORPLAN = floorplan.FLOORPLANS.read_text()


def changed(text, changes, cell="ota_core"):
    for device, values in changes.items():
        for key, value in values.items():
            text = set_value(text, f"{cell}.{device}", key, value)
    return sizing.parse(text)


def placed(drawing, device):
    return [unit for unit in drawing.instances if unit.device == device]


def rows_of(group):
    return [sorted(row.units, key=lambda unit: unit.x) for row in group.rows]


def centroid(units):
    return sum(unit.x for unit in units) / len(units), sum(unit.y for unit in units) / len(units)


def assert_same_centroid(drawing, names):
    points = [centroid(placed(drawing, name)) for name in names]
    for x, y in points:
        assert abs(x - points[0][0]) <= draw.GRID and abs(y - points[0][1]) <= draw.GRID, names


def split_of(cell):
    plan = floorplan.load().get(cell)
    return {device for entries in plan.groups.values() for entry in entries if entry.split
            for device in entry.devices}


def assert_sizes(drawing, design, cell):
    split = split_of(cell)
    for name, device in design.cells[cell].items():
        units = placed(drawing, name)
        fingers = device.nf if name in split else 1
        assert len(units) == device.units * fingers, name
        for unit in units:
            assert (unit.kind.type, unit.kind.w, unit.kind.l, unit.kind.nf * fingers) == \
                (device.type, device.w, device.l, device.nf), unit.name


@pytest.fixture(scope="module")
def top(design, tmp_path_factory):
    return layout.build_top(design, tmp_path_factory.mktemp("build"))


@pytest.fixture(scope="module")
def built(top):
    def cell(name):
        return {group.name: group for group in top.cells[name].groups}, top.cells[name].drawing
    return cell


# committed sizing

@pytest.mark.parametrize("cell", list(PORTS))
def test_units_and_sizes_match_sizing(built, design, cell):
    _, drawing = built(cell)
    assert_sizes(drawing, design, cell)


@pytest.mark.parametrize("cell", list(PORTS))
def test_instance_names_are_unique(built, cell):
    _, drawing = built(cell)
    names = [unit.name for unit in drawing.instances]
    assert len(names) == len(set(names))


@pytest.mark.parametrize("cell, names", [("ota_core", QUAD), ("gm_control", LOOP)])
def test_common_centroid_groups(built, cell, names):
    _, drawing = built(cell)
    assert_same_centroid(drawing, names)


def test_quad_replicas_take_opposite_corners(built):
    groups, _ = built("ota_core")
    rows = [[unit.device for unit in row] for row in rows_of(groups["quad"])]
    assert rows[0][0] == "MR3" and rows[-1][-1] == "MR5"
    assert {name for row in rows for name in row[1:-1]} == set(QUAD)


def test_quad_ends_and_spread_are_shared_by_both_outputs(built):
    groups, drawing = built("ota_core")
    rows = [[unit.device for unit in row][1:-1] for row in rows_of(groups["quad"])]
    ends = Counter(row[0] for row in rows) + Counter(row[-1] for row in rows)
    outputs = {"M3": "outn", "M6": "outn", "M4": "outp", "M5": "outp"}
    assert Counter(outputs[name] for name in ends.elements()) == {"outn": 2, "outp": 2}
    centre = centroid([unit for name in QUAD for unit in placed(drawing, name)])[0]
    spread = {name: sum((unit.x - centre) ** 2 for unit in placed(drawing, name)) for name in QUAD}
    assert spread["M3"] + spread["M6"] == pytest.approx(spread["M4"] + spread["M5"], rel=1e-6)


@pytest.mark.parametrize("cell, names", [("gm_control", ["M11", "M15"]), ("ota_core", ["M9", "M10", "M27"])])
def test_devices_share_the_array_centroid(built, cell, names):
    _, drawing = built(cell)
    assert_same_centroid(drawing, names)


def test_iref_copy_sits_over_its_diode(built):
    _, drawing = built("bias_ref")
    assert centroid(placed(drawing, "MI"))[0] == pytest.approx(centroid(placed(drawing, "MA"))[0], abs=draw.GRID)


def test_a_supply_spine_parts_inputs_from_outputs(built):
    _, drawing = built("ota_core")
    x = {net: drawing.trunks[net][0][0] for net in ("inp", "inn", "vss", "outp", "outn")}
    assert max(x["inp"], x["inn"]) < x["vss"] < min(x["outp"], x["outn"])


def test_rails_are_wide_and_every_ring_is_tapped_at_both_sides(built):
    groups, drawing = built("ota_core")
    tails = groups["tails"].rows[0]
    assert tails.widths["vss"] >= 1500 and tails.widths["p1"] == draw.TRACK_WIDTH
    cuts = [rect for layer, rect in drawing.paint if layer == "via2"]
    for group in groups.values():
        right = group.ring.x1 - draw.RING_WIDTH
        assert any(right <= cut.x0 and cut.x1 <= group.ring.x1 for cut in cuts), group.name


@pytest.mark.parametrize("cell, group", [("ota_core", "tails"), ("ota_core", "loads"), ("ota_core", "trim"),
                                         ("gm_control", "loop"), ("gm_control", "copy"),
                                         ("bias_ref", "multiplier"), ("bias_ref", "mirrors")])
def test_matched_rows_end_in_dummies(built, cell, group):
    groups, _ = built(cell)
    rows = rows_of(groups[group])
    if group == "mirrors":
        rows = rows[:1]
    for row in rows:
        assert row[0].device == "dummy" and row[-1].device == "dummy", group


@pytest.mark.parametrize("cell, pair", [("ota_core", ("M1", "M2")), ("ota_core", ("M7", "M8")),
                                        ("ota_core", ("M9", "M10")), ("ota_core", ("M25", "M26")),
                                        ("gm_control", ("M16", "M17")), ("bias_ref", ("MA", "MB")),
                                        ("bias_ref", ("MP1", "MP2")), ("bias_ref", ("MPA", "MPB"))])
def test_matched_devices_share_centroid(built, cell, pair):
    _, drawing = built(cell)
    assert_same_centroid(drawing, pair)


def test_reference_pair_is_interdigitated_in_its_ratio(built, design):
    groups, _ = built("bias_ref")
    row = [unit.device for unit in rows_of(groups["multiplier"])[0]]
    ratio = design.cells["bias_ref"]["MB"].units
    assert row == ["dummy"] + ["MB"] * (ratio // 2) + ["MA"] + ["MB"] * (ratio - ratio // 2) + ["dummy"]


@pytest.mark.parametrize("cell", list(PORTS))
def test_rings_enclose_instances(built, cell):
    groups, drawing = built(cell)
    for group in groups.values():
        ring = group.ring
        hole = draw.Rect(ring.x0 + draw.RING_WIDTH, ring.y0 + draw.RING_WIDTH,
                         ring.x1 - draw.RING_WIDTH, ring.y1 - draw.RING_WIDTH)
        for row in group.rows:
            for unit in row.units:
                shape = drawing.shapes[unit.kind]
                assert hole.x0 <= unit.x and unit.x + shape.width <= hole.x1, unit.name
                assert hole.y0 <= unit.y and unit.y + shape.height <= hole.y1, unit.name


@pytest.mark.parametrize("cell", list(PORTS))
def test_pmos_rings_sit_in_nwell(built, cell):
    groups, drawing = built(cell)
    wells = [rect for layer, rect in drawing.paint if layer == "nwell"]
    for group in groups.values():
        if group.type == "pfet":
            ring = group.ring
            assert any(well.x0 < ring.x0 and well.y0 < ring.y0 and ring.x1 < well.x1 and ring.y1 < well.y1
                       for well in wells), group.name


@pytest.mark.parametrize("cell", list(PORTS))
def test_every_port_has_one_pin(built, cell):
    _, drawing = built(cell)
    assert Counter(name for name, _, _ in drawing.labels) == Counter(PORTS[cell])


def test_block_pins_and_cells(top):
    assert Counter(name for name, _, _ in top.drawing.labels) == Counter(TUNABLE_OTA_PORTS)
    boxes = [top.cells[cell].drawing.box.moved(x, y) for cell, x, y in top.places]
    for first, second in zip(boxes, boxes[1:]):
        assert first.x1 < second.x0
    assert {cell for cell, _, _ in top.places} == {instance.cell for instance in TUNABLE_OTA}


def test_block_joins_the_nets_between_cells(top):
    lines = [rect for layer, rect in top.drawing.paint if layer == "metal4" and rect.x1 - rect.x0 > 10000]
    spines = {}
    for cell, x, _ in top.places:
        for port, [(x_spine, _, _)] in top.cells[cell].drawing.trunks.items():
            if port in PORTS[cell]:
                spines[(cell, port)] = x_spine + x
    for net in ("ictrl", "vg2", "ia", "ib", "vdd", "vss"):
        members = [spines[(instance.cell, port)] for instance in TUNABLE_OTA
                   for port, name in zip(PORTS[instance.cell], instance.nets) if name == net]
        assert len(members) >= 2, net
        assert any(line.x0 <= min(members) and max(members) <= line.x1 for line in lines), net


def test_narrow_row_takes_its_tracks_below_the_devices(built, design):
    groups, drawing = built("bias_ref")
    row = next(row for row in groups["mirrors"].rows if row.units[0].device == "MS2")
    shape = drawing.shapes[row.units[0].kind]
    assert row.drop > 0
    assert max(row.tracks.values()) < row.units[0].y + shape.diffusion.y0


# read back from the GDS

def gates(path, cell):
    target = db.Layout()
    target.read(str(path))
    top = target.cell(cell)
    region = lambda layer: db.Region(top.begin_shapes_rec(target.layer(*layer))).merged()
    channels = region((66, 20)) & region((65, 20))
    wells = region((64, 20))
    found = Counter()
    for polygon in channels.each():
        box = polygon.bbox()
        kind = "pfet" if not (db.Region(polygon) & wells).is_empty() else "nfet"
        found[(kind, round(box.height() * target.dbu, 3), round(box.width() * target.dbu, 3))] += 1
    return found


@pytest.mark.parametrize("cell", list(PORTS) + ["tunable_ota"])
def test_gds_holds_the_sized_devices(written, built, design, cell):
    expected = Counter()
    for name in (PORTS if cell == "tunable_ota" else [cell]):
        for device in design.cells[name].values():
            expected[(device.type, device.w, device.l)] += device.units * device.nf
        for unit in built(name)[1].instances:
            if unit.device == "dummy":
                expected[(unit.kind.type, unit.kind.w, unit.kind.l)] += unit.kind.nf
    assert gates(written / "gds" / f"{cell}.gds", cell) == expected


def test_run_writes_every_gds(written):
    for cell in list(PORTS) + ["tunable_ota"]:
        target = db.Layout()
        target.read(str(written / "gds" / f"{cell}.gds"))
        assert target.has_cell(cell)
    assert not list(written.rglob("*.partial"))


# parametric redraw

def test_new_sizes_are_drawn(sizing_text, tmp_path):
    quad = {"w": "8.0", "l": "10.0", "nf": "2", "units": "2"}
    replica = {"w": "8.0", "l": "10.0", "nf": "2"}
    tails = {"l": "3.0"}
    design = changed(sizing_text, {**{name: quad for name in QUAD},
                                   **{name: replica for name in ["MR3", "MR5"]},
                                   **{name: tails for name in ["M1", "M2", "MR1", "MR2"]}})
    cell = layout.build_cell(design, "ota_core", tmp_path)
    assert_sizes(cell.drawing, design, "ota_core")
    assert_same_centroid(cell.drawing, QUAD)

    script = layout.write_tcl([cell], {"ota_core": "ota_core.gds"})
    for name in QUAD:
        assert script.count(f"nfet_g5v0d10v5 x{name.lower()}_") == 2
        assert f"nfet_g5v0d10v5 x{name.lower()}_2 w 8 l 10 nf 2 " in script
    tail = design.cells["ota_core"]["M1"]
    assert f"nfet_g5v0d10v5 xm1_{tail.units} w {tail.w:g} l 3 nf {tail.nf} " in script


def test_loop_redraws_with_more_units(sizing_text, tmp_path):
    design = changed(sizing_text, {name: {"units": "2"} for name in LOOP + ["M15"]}, cell="gm_control")
    cell = layout.build_cell(design, "gm_control", tmp_path)
    assert_sizes(cell.drawing, design, "gm_control")
    assert_same_centroid(cell.drawing, LOOP)


def test_narrow_cmfb_pairs_build(sizing_text, tmp_path):
    design = changed(sizing_text, {name: {"w": "3.0"} for name in CMFB_PAIRS})
    cell = layout.build_cell(design, "ota_core", tmp_path)
    assert_sizes(cell.drawing, design, "ota_core")


@pytest.mark.parametrize("counts, most", [
    ({"A": 14, "B": 14, "C": 4, "D": 1}, 10),
    ({"A": 14, "B": 14, "C": 4, "D": 1}, 33),
    ({"A": 8, "B": 8, "C": 2}, 7),
    ({"A": 2, "B": 2, "C": 3}, 2),
])
def test_split_rows_pads_palindromes_into_equal_rows(counts, most):
    rows = draw.split_rows(draw.symmetric(counts), most)
    flat = [name for row in rows for name in row]
    assert flat == flat[::-1]
    assert len({len(row) for row in rows}) == 1 and len(rows[0]) <= most + 1
    assert Counter(name for name in flat if name != "dummy") == counts
    assert flat.count("dummy") < 2 * len(rows)


def test_symmetric_keeps_counts_and_centres_even_devices():
    for counts in ({"A": 8, "B": 8, "C": 1, "D": 1}, {"A": 1, "B": 8, "C": 8}, {"A": 14, "B": 14, "C": 4}):
        sequence = draw.symmetric(counts)
        assert Counter(sequence) == counts
        middle = (len(sequence) - 1) / 2
        for name, count in counts.items():
            if count % 2 == 0:
                assert sum(index for index, item in enumerate(sequence) if item == name) / count == middle


@pytest.mark.parametrize("rows", [None, 2, 4])
def test_common_centroid_keeps_units(rows):
    for units in range(2, 33, 2):
        pattern = draw.common_centroid(QUAD, units, rows)
        assert Counter(name for row in pattern for name in row) == {name: units for name in QUAD}, units
        flat = [name for row in pattern for name in row]
        assert flat == flat[::-1]


# bad sizing

@pytest.mark.parametrize("changes, match", [
    pytest.param({name: {"units": "3"} for name in QUAD}, r"M3 to M4 .*needs an even number", id="quad-units-odd"),
    pytest.param({"M6": {"units": "2"}}, r"M3 to M4 of ota_core needs the same number", id="quad-units-unequal"),
    pytest.param({"M6": {"w": "10.0"}}, r"M3 and M5 and M6 and M4 and MR3 and MR5", id="quad-w-unequal"),
    pytest.param({"MR3": {"units": "2"}}, r"ota_core.MR3.units must be 1", id="replica-units"),
    pytest.param({"M1": {"l": "3.0"}, "M2": {"l": "3.0"}}, r"M1 and M2 and MR1 and MR2",
                 id="tails-apart-from-replicas"),
    pytest.param({"M21": {"w": "5.0"}}, r"row of cmfb \(M21, M22, M23, M24\) in ota_core must share",
                 id="cmfb-row-widths"),
])
def test_bad_sizing_is_named(sizing_text, tmp_path, changes, match):
    with pytest.raises(LayoutError, match=match):
        layout.build_cell(changed(sizing_text, changes), "ota_core", tmp_path)


# bad floorplan

def plan_of(text):
    return {cell: floorplan.parse(cell, table) for cell, table in tomllib.loads(text).items()}


@pytest.mark.parametrize("old, new, match", [
    pytest.param('[["loads"], ["quad", "cmfb"], ["tails", "trim"]]', '[["loads"], ["quad", "cmfb"], ["tails"]]',
                 r"^floorplan ota_core.groups.trim: is in no shelf$", id="group-not-placed"),
    pytest.param('[["loop"], ["copy"]]', '[["loop"], ["copy"], ["mirror"]]',
                 r"^floorplan gm_control.shelves: group mirror is not defined$", id="missing-group"),
    pytest.param('devices = ["M9", "M27", "M10"]', 'devices = ["M9", "M10"]',
                 r"^floorplan ota_core: device M27 is in no group$", id="device-in-no-group"),
    pytest.param('devices = ["M16", "M17"]', 'devices = ["M16", "M17", "M18"]',
                 r"^floorplan gm_control.groups.copy\[0\].devices: unknown device M18$", id="unknown-device"),
    pytest.param('[["multiplier"], ["startup"], ["mirrors"]]', '[["multiplier"], ["startup"], ["mirrors", "startup"]]',
                 r"^floorplan bias_ref.shelves: group startup is listed twice$", id="group-twice"),
    pytest.param('devices = ["M9", "M27", "M10"]', 'devices = ["M9", "M27", "M10", "M30"]',
                 r"^floorplan ota_core.groups.\w+: device M30 is listed twice$", id="device-twice"),
    pytest.param('per_row = 17', 'per_row = 0',
                 r"^floorplan ota_core.groups.loads\[0\].per_row: must be a whole number of at least 1, not 0$",
                 id="count-past-limit"),
    pytest.param('per_row = 17', 'per_row = "seventeen"',
                 r"^floorplan ota_core.groups.loads\[0\].per_row: must be a whole number", id="garbled-count"),
    pytest.param('pattern = "common_centroid", devices = ["M11"', 'pattern = "centroid", devices = ["M11"',
                 r"^floorplan gm_control.groups.loop\[0\].pattern: must be one of", id="garbled-pattern"),
    pytest.param('split = true}', 'split = "yes"}',
                 r"^floorplan gm_control.groups.\w+\[\d\].split: must be true or false", id="garbled-flag"),
    pytest.param('spines = ["inp", "inn", "vss"', 'spines = ["inp", "inn", "vsss"',
                 r"^floorplan ota_core.spines: unknown net vsss$", id="unknown-spine"),
])
def test_bad_floorplan_is_named_in_one_line(old, new, match):
    assert old in FLOORPLAN
    with pytest.raises(LayoutError, match=match) as error:
        plan_of(FLOORPLAN.replace(old, new, 1))
    assert "\n" not in str(error.value)


def test_least_per_row_is_accepted():
    plans = plan_of(FLOORPLAN.replace("per_row = 17", "per_row = 1", 1))
    assert plans["ota_core"].groups["loads"][0].per_row == 1


def test_unknown_corner_device_is_named():
    with pytest.raises(LayoutError, match=r"^floorplan ota_core.groups.quad\[0\].ends: unknown device MR9$"):
        plan_of(FLOORPLAN.replace('ends = ["MR3", "MR5"]', 'ends = ["MR3", "MR9"]', 1))


@pytest.mark.parametrize("taken", [[(0, 1000), (3000, 5000)], [(3000, 5000), (0, 1000)]])
def test_block_lines_take_the_lowest_free_height(taken):
    assert layout.free(taken, 0, 2000) == 1000
    assert layout.free(taken, 0, 2001) == 5000
    assert layout.free(taken, 6000, 500) == 6000


def test_floorplan_file_missing_or_not_toml(tmp_path):
    with pytest.raises(LayoutError, match="is missing"):
        floorplan.load(tmp_path / "absent.toml")
    with pytest.raises(LayoutError, match="is not TOML"):
        floorplan.load(CASES / "garbled_floorplan.toml")
    lacking = tmp_path / "lacking.toml"
    lacking.write_text(FLOORPLAN.split("[gm_control]")[0])
    with pytest.raises(LayoutError, match="has no gm_control"):
        floorplan.load(lacking)


# writing the GDS

def test_magic_failure_writes_no_gds(design, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    with pytest.raises(LayoutError, match="magicrc"):
        layout.write_layout(design, tmp_path / "build", run=True)
    assert not list(tmp_path.rglob("*.gds*"))


def test_magic_failure_in_last_run_writes_no_gds(design, top, tmp_path, monkeypatch):
    # shapes come from the committed build, so that only the last Magic run meets the empty start-up file
    shapes = {}
    for cell in top.cells.values():
        shapes |= cell.drawing.shapes
    monkeypatch.setattr(layout, "probe", lambda kinds, folder: {kind: shapes[kind] for kind in kinds})
    rcfile = tmp_path / "pdk" / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    rcfile.parent.mkdir(parents=True)
    rcfile.write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    with pytest.raises(LayoutError, match=r"Magic failed on tunable_ota\.tcl"):
        layout.write_layout(design, tmp_path / "build", run=True)
    assert not list(tmp_path.rglob("*.gds*"))


# command line

def odd_quad(text, folder):
    for name in QUAD:
        text = set_value(text, f"ota_core.{name}", "units", "3")
    path = folder / "sizing.toml"
    path.write_text(text)
    return path


def run_layout(sizing_path, folder, *extra):
    return subprocess.run(
        [sys.executable, "-m", "lofts", "layout", str(sizing_path), "--build", str(folder / "build"), *extra],
        cwd=ROOT, capture_output=True, text=True,
    )


@pytest.mark.parametrize("bad", [
    pytest.param(odd_quad, id="quad-units-odd"),
    pytest.param(lambda text, folder: CASES / "garbled_sizing.toml", id="garbled-toml"),
])
def test_command_line_reports_one_line(sizing_text, tmp_path, bad):
    result = run_layout(bad(sizing_text, tmp_path), tmp_path)
    assert result.returncode == 2
    assert result.stdout == ""
    assert result.stderr.count("\n") == 1
    assert result.stderr.startswith("lofts: ")


@pytest.mark.parametrize("plan", ["garbled_floorplan.toml", "absent.toml"])
def test_command_line_refuses_a_bad_floorplan(tmp_path, plan):
    result = run_layout(ROOT / "design" / "sizing.toml", tmp_path, "--floorplan", str(CASES / plan))
    assert result.returncode == 2
    assert result.stderr.count("\n") == 1 and result.stderr.startswith("lofts: floorplan file")
    assert not (tmp_path / "build" / "gds").exists()
