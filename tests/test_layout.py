import subprocess
import sys
from collections import Counter

import klayout.db as db
import pytest

from conftest import CASES, ROOT, set_value
from lofts import layout, sizing
from lofts.layout import LayoutError
from lofts.topology import OTA_CORE_PORTS

QUAD = ["M3", "M4", "M5", "M6"]
CMFB_PAIRS = ["M21", "M22", "M23", "M24"]


def changed(text, changes):
    for device, values in changes.items():
        for key, value in values.items():
            text = set_value(text, f"ota_core.{device}", key, value)
    return sizing.parse(text)


def placed(drawing, device):
    return [unit for unit in drawing.instances if unit.device == device]


def rows_of(group):
    rows = {}
    for row in group.rows:
        for unit in row.units:
            rows.setdefault(unit.y, []).append(unit)
    return [sorted(rows[y], key=lambda unit: unit.x) for y in sorted(rows)]


def centroid(units):
    return sum(unit.x for unit in units) / len(units), sum(unit.y for unit in units) / len(units)


def assert_sizes(drawing, design):
    for name, device in design.cells["ota_core"].items():
        units = placed(drawing, name)
        assert len(units) == device.units, name
        for unit in units:
            assert (unit.kind.type, unit.kind.w, unit.kind.l, unit.kind.nf) == \
                (device.type, device.w, device.l, device.nf), unit.name


def assert_common_centroid(drawing):
    points = [centroid(placed(drawing, name)) for name in QUAD]
    for x, y in points:
        assert abs(x - points[0][0]) <= layout.GRID
        assert abs(y - points[0][1]) <= layout.GRID


def assert_end_dummies(group):
    for row in rows_of(group):
        assert row[0].device == "dummy" and row[-1].device == "dummy", group.name


@pytest.fixture(scope="module")
def built(design, tmp_path_factory):
    folder = tmp_path_factory.mktemp("build")
    groups, drawing = layout.build(design, folder)
    return {group.name: group for group in groups}, drawing, drawing.shapes


# committed sizing

def test_units_and_sizes_match_sizing(built, design):
    _, drawing, _ = built
    assert_sizes(drawing, design)


def test_instance_names_are_unique(built):
    _, drawing, _ = built
    names = [unit.name for unit in drawing.instances]
    assert len(names) == len(set(names))


def test_quad_is_common_centroid(built):
    _, drawing, _ = built
    assert_common_centroid(drawing)


def test_quad_ring_holds_dummies_and_opposite_replicas(built):
    groups, _, _ = built
    rows = [[unit.device for unit in row] for row in rows_of(groups["quad"])]
    ring = rows[0] + rows[-1] + [row[0] for row in rows[1:-1]] + [row[-1] for row in rows[1:-1]]
    assert sorted(name for name in ring if name != "dummy") == ["MR3", "MR5"]
    assert {name for row in rows[1:-1] for name in row[1:-1]} == set(QUAD)
    places = {name: (index, row.index(name)) for index, row in enumerate(rows) for name in row if name in ("MR3", "MR5")}
    (row, column), (other_row, other_column) = places["MR3"], places["MR5"]
    assert (row + other_row, column + other_column) == (len(rows) - 1, len(rows[0]) - 1)


@pytest.mark.parametrize("group", ["tails", "loads"])
def test_rows_end_in_dummies(built, group):
    groups, _, _ = built
    assert_end_dummies(groups[group])


@pytest.mark.parametrize("pair", [("M1", "M2"), ("M7", "M8"), ("M9", "M10"), ("M25", "M26")])
def test_matched_pairs_share_centroid(built, pair):
    _, drawing, _ = built
    first, second = (centroid(placed(drawing, name)) for name in pair)
    assert abs(first[0] - second[0]) <= layout.GRID and abs(first[1] - second[1]) <= layout.GRID


def test_symmetric_keeps_counts_and_centres_even_devices():
    for counts in ({"A": 8, "B": 8, "C": 1, "D": 1}, {"A": 1, "B": 8, "C": 8}, {"A": 14, "B": 14, "C": 4}):
        sequence = layout.symmetric(counts)
        assert Counter(sequence) == counts
        middle = (len(sequence) - 1) / 2
        for name, count in counts.items():
            if count % 2 == 0:
                assert sum(index for index, item in enumerate(sequence) if item == name) / count == middle


def test_rings_enclose_instances(built):
    groups, drawing, shapes = built
    for group in groups.values():
        ring = group.ring
        assert ring, group.name
        hole = layout.Rect(ring.x0 + layout.RING_WIDTH, ring.y0 + layout.RING_WIDTH,
                           ring.x1 - layout.RING_WIDTH, ring.y1 - layout.RING_WIDTH)
        for row in group.rows:
            for unit in row.units:
                shape = shapes[unit.kind]
                assert hole.x0 <= unit.x and unit.x + shape.width <= hole.x1, unit.name
                assert hole.y0 <= unit.y and unit.y + shape.height <= hole.y1, unit.name


def test_pmos_rings_sit_in_nwell(built):
    groups, drawing, _ = built
    wells = [rect for layer, rect in drawing.paint if layer == "nwell"]
    for group in groups.values():
        if group.type != "pfet":
            continue
        ring = group.ring
        assert any(well.x0 < ring.x0 and well.y0 < ring.y0 and ring.x1 < well.x1 and ring.y1 < well.y1
                   for well in wells), group.name


def test_every_port_has_one_label(built):
    _, drawing, _ = built
    assert Counter(name for name, _ in drawing.labels) == Counter(OTA_CORE_PORTS)


def test_committed_cmfb_pairs_build(built, design):
    _, drawing, _ = built
    widths = {design.cells["ota_core"][name].w for name in CMFB_PAIRS}
    assert len(widths) == 1
    assert {unit.kind.w for name in CMFB_PAIRS for unit in placed(drawing, name)} == widths


# parametric redraw

def test_new_sizes_are_drawn(sizing_text, tmp_path):
    quad = {"w": "8.0", "l": "10.0", "nf": "2", "units": "2"}
    replica = {"w": "8.0", "l": "10.0", "nf": "2"}
    tails = {"l": "3.0"}
    design = changed(sizing_text, {**{name: quad for name in QUAD},
                                   **{name: replica for name in ["MR3", "MR5"]},
                                   **{name: tails for name in ["M1", "M2", "MR1", "MR2"]}})
    groups, drawing = layout.build(design, tmp_path)
    assert_sizes(drawing, design)
    assert_common_centroid(drawing)

    script = layout.write_tcl(groups, drawing, "ota_core", "ota_core.gds")
    for name in QUAD:
        assert script.count(f"nfet_g5v0d10v5 x{name.lower()}_") == 2
        assert f"nfet_g5v0d10v5 x{name.lower()}_2 w 8 l 10 nf 2 " in script
    tail = design.cells["ota_core"]["M1"]
    assert f"nfet_g5v0d10v5 xm1_{tail.units} w {tail.w:g} l 3 nf {tail.nf} " in script


def test_fractional_width_builds(sizing_text, tmp_path):
    # 3.72 um is the least width the too-narrow message asks of the CMFB pairs
    design = changed(sizing_text, {name: {"w": "3.72"} for name in CMFB_PAIRS})
    _, drawing = layout.build(design, tmp_path)
    assert_sizes(drawing, design)


@pytest.mark.parametrize("counts, most", [
    ({"A": 14, "B": 14, "C": 4, "D": 1}, 10),
    ({"A": 14, "B": 14, "C": 4, "D": 1}, 33),
    ({"A": 8, "B": 8, "C": 2}, 7),
    ({"A": 2, "B": 2, "C": 3}, 2),
])
def test_split_rows_pads_palindromes_into_equal_rows(counts, most):
    rows = layout.split_rows(layout.symmetric(counts), most)
    flat = [name for row in rows for name in row]
    assert flat == flat[::-1]
    assert len({len(row) for row in rows}) == 1 and len(rows[0]) <= most + 1
    assert Counter(name for name in flat if name != "dummy") == counts
    assert flat.count("dummy") < 2 * len(rows)


def test_quad_pattern_keeps_units():
    for units in range(2, 65, 2):
        pattern = layout.common_centroid(QUAD, units)
        assert Counter(name for row in pattern for name in row) == {name: units for name in QUAD}, units


# bad input

@pytest.mark.parametrize("changes, match", [
    pytest.param({name: {"units": "3"} for name in QUAD}, r"M3", id="quad-units-odd"),
    pytest.param({"M6": {"units": "2"}}, r"M3 to M6", id="quad-units-unequal"),
    pytest.param({"M6": {"w": "10.0"}}, r"M3, M4, M5, M6", id="quad-w-unequal"),
    pytest.param({"MR3": {"units": "2"}}, r"ota_core.MR3.units must be 1", id="replica-units"),
    pytest.param({"MR5": {"l": "10.0"}}, r"the input quad and its replicas", id="replica-l-unequal"),
    pytest.param({"M1": {"l": "3.0"}, "M2": {"l": "3.0"}}, r"M1 and M2 and MR1 and MR2",
                 id="tails-apart-from-replicas"),
    pytest.param({name: {"w": "3.0"} for name in CMFB_PAIRS}, r"M21, M22, M23, M24 is too narrow",
                 id="cmfb-pairs-narrow"),
])
def test_bad_layout_input_is_named(sizing_text, tmp_path, changes, match):
    with pytest.raises(LayoutError, match=match):
        layout.build(changed(sizing_text, changes), tmp_path)


# writing the GDS

def test_run_writes_gds(written):
    gds = written / "gds" / "ota_core.gds"
    target = db.Layout()
    target.read(str(gds))
    assert target.has_cell("ota_core")
    assert not list(written.rglob("*.partial"))


def test_magic_failure_writes_no_gds(design, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    with pytest.raises(LayoutError, match="magicrc"):
        layout.write_layout(design, tmp_path / "build", run=True)
    assert not list(tmp_path.rglob("*.gds*"))


def test_magic_failure_in_last_run_writes_no_gds(design, built, tmp_path, monkeypatch):
    # shapes come from the committed build, so that only the last Magic run meets the empty start-up file
    _, _, shapes = built
    monkeypatch.setattr(layout, "probe", lambda kinds, folder: {kind: shapes[kind] for kind in kinds})
    rcfile = tmp_path / "pdk" / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    rcfile.parent.mkdir(parents=True)
    rcfile.write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    with pytest.raises(LayoutError, match=r"Magic failed on ota_core\.tcl"):
        layout.write_layout(design, tmp_path / "build", run=True)
    assert not list(tmp_path.rglob("*.gds*"))


# command line

def odd_quad(text, folder):
    for name in QUAD:
        text = set_value(text, f"ota_core.{name}", "units", "3")
    path = folder / "sizing.toml"
    path.write_text(text)
    return path


@pytest.mark.parametrize("bad", [
    pytest.param(odd_quad, id="quad-units-odd"),
    pytest.param(lambda text, folder: CASES / "garbled_sizing.toml", id="garbled-toml"),
])
def test_command_line_reports_one_line(sizing_text, tmp_path, bad):
    result = subprocess.run(
        [sys.executable, "-m", "lofts", "layout", str(bad(sizing_text, tmp_path)), "--build", str(tmp_path / "build")],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert result.returncode == 2
    assert result.stdout == ""
    assert result.stderr.count("\n") == 1
    assert result.stderr.startswith("lofts: ")
