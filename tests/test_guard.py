import random

import klayout.db as db
import pytest

from conftest import ROOT
from lofts import guard
from lofts.guard import DIFF, NSDM, NWELL, POLY, PSDM, TAP


def draw(path, shapes, cell="top"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.Box(*box))
    layout.write(str(path))
    return path


def transistor(x, well=False):
    shapes = [(DIFF, (x, 0, x + 2000, 1000)), (POLY, (x + 750, -300, x + 1250, 1300))]
    if well:
        shapes.append((NWELL, (x - 4000, -4500, x + 6000, 5500)))
    return shapes


def ring(x, implant, gap=0):
    # a 0.5 um frame around the transistor at x, its bottom side drawn in two halves `gap` apart
    x0, y0, x1, y1 = x - 2000, -2500, x + 4000, 3500
    middle = (x0 + x1) // 2
    sides = [(x0, y1 - 500, x1, y1), (x0, y0 + 500, x0 + 500, y1 - 500), (x1 - 500, y0 + 500, x1, y1 - 500),
             (x0, y0, middle, y0 + 500), (middle + gap, y0, x1, y0 + 500)]
    return [(layer, side) for side in sides for layer in (TAP, implant)]


def run(capsys, path, cell="top"):
    code = guard.main([str(path), "--cell", cell])
    output = capsys.readouterr()
    return code, output.out + output.err


# rings around one transistor

@pytest.mark.parametrize("shapes, expected", [
    pytest.param(transistor(0) + ring(0, PSDM), 0, id="nmos-ptap"),
    pytest.param(transistor(0) + ring(0, PSDM, gap=1), 1, id="nmos-ptap-gap"),
    pytest.param(transistor(0) + ring(0, NSDM), 1, id="nmos-ntap"),
    pytest.param(transistor(0, well=True) + ring(0, NSDM), 0, id="pmos-ntap"),
    pytest.param(transistor(0, well=True) + ring(0, PSDM), 1, id="pmos-ptap"),
])
def test_ring_type_and_closure(tmp_path, capsys, shapes, expected):
    code, message = run(capsys, draw(tmp_path / "cell.gds", shapes))
    assert code == expected, message


@pytest.mark.parametrize("unguarded_first", [True, False])
def test_one_unguarded_gate_is_counted(tmp_path, capsys, unguarded_first):
    guarded = transistor(0) + ring(0, PSDM)
    unguarded = transistor(20000)
    shapes = unguarded + guarded if unguarded_first else guarded + unguarded
    code, message = run(capsys, draw(tmp_path / "cell.gds", shapes))
    assert code == 1
    assert "around 1 NMOS and 0 PMOS gates" in message


# unreadable input

def test_missing_file(tmp_path, capsys):
    code, message = run(capsys, tmp_path / "absent.gds")
    assert code == 2
    assert "absent.gds is missing or empty" in message


def test_empty_file(tmp_path, capsys):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    code, message = run(capsys, path)
    assert code == 2
    assert "empty.gds is missing or empty" in message


def test_garbled_file(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(130).randbytes(4096))
    code, message = run(capsys, path)
    assert code == 2
    assert "garbled.gds cannot be read" in message


def test_missing_cell(tmp_path, capsys):
    path = draw(tmp_path / "cell.gds", transistor(0) + ring(0, PSDM))
    code, message = run(capsys, path, cell="ota_core")
    assert code == 2
    assert "has no cell ota_core" in message


def test_cell_without_transistor_fails(tmp_path, capsys):
    code, message = run(capsys, draw(tmp_path / "cell.gds", ring(0, PSDM)))
    assert code != 0
    assert "no transistor" in message


# committed layout

def test_committed_layout_is_guarded(written):
    assert guard.check(written / "gds" / "ota_core.gds", "ota_core") == (0, 0)


# built layouts

NEW_CELLS = ["gm_control", "bias_ref", "tunable_ota"]


def built(cell):
    path = ROOT / "build" / "gds" / f"{cell}.gds"
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing, run make layout")
    return path


def cut_ring(source, cell, target):
    """Cuts the left side of the ring whose hole holds the most gates; returns the gates left open."""
    layout = db.Layout()
    layout.read(str(source))
    top = layout.cell(cell)
    top.flatten(True)

    def region(layer):
        return db.Region(top.shapes(layout.layer(*layer))).merged()

    tap = region(TAP)
    gates = region(POLY) & region(DIFF)
    holes = [(ring, db.Polygon(list(ring.each_point_hole(index))))
             for ring in tap.each() for index in range(ring.holes())]
    ring, hole = max(holes, key=lambda pair: gates.inside(db.Region(pair[1])).count())

    # 0.35 um is just over the 0.34 um contact pitch of an mv tap row
    half = round(0.175 / layout.dbu)
    middle = hole.bbox().center().y
    cut = db.Region(db.Box(ring.bbox().left, middle - half, hole.bbox().left, middle + half))
    for layer in (TAP, DIFF):
        shapes = top.shapes(layout.layer(*layer))
        remaining = db.Region(shapes) - cut
        shapes.clear()
        shapes.insert(remaining)
    layout.write(str(target))

    count = gates.inside(db.Region(hole)).count()
    ptap = not (db.Region(ring) & region(PSDM)).is_empty()
    return (count, 0) if ptap else (0, count)


@pytest.mark.parametrize("cell", NEW_CELLS)
def test_built_cell_is_guarded(capsys, cell):
    code, message = run(capsys, built(cell), cell)
    assert code == 0, message


@pytest.mark.parametrize("cell", NEW_CELLS)
def test_gap_in_built_ring_is_found(tmp_path, capsys, cell):
    lost_n, lost_p = cut_ring(built(cell), cell, tmp_path / "cut.gds")
    assert lost_n + lost_p > 0
    code, message = run(capsys, tmp_path / "cut.gds", cell)
    assert code == 1, message
    assert f"around {lost_n} NMOS and {lost_p} PMOS gates" in message


@pytest.mark.parametrize("bad_first", [True, False])
def test_one_bad_file_of_several_fails_the_run(tmp_path, capsys, bad_first):
    good = draw(tmp_path / "good.gds", transistor(0) + ring(0, PSDM), cell="good")
    bad = draw(tmp_path / "bad.gds", transistor(0) + ring(0, PSDM, gap=1), cell="bad")
    files = [bad, good] if bad_first else [good, bad]
    code = guard.main([str(path) for path in files])
    output = capsys.readouterr().out
    assert code == 1
    assert "bad: no closed guard ring around 1 NMOS" in output and "good: every gate" in output


def test_missing_file_of_several_is_an_error(tmp_path, capsys):
    good = draw(tmp_path / "good.gds", transistor(0) + ring(0, PSDM), cell="good")
    assert guard.main([str(good), str(tmp_path / "absent.gds")]) == 2
