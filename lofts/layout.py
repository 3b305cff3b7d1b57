"""Magic Tcl writer for the cells of tunable_ota and the block itself."""

import argparse
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

from jinja2 import Environment, FileSystemLoader, StrictUndefined

from lofts import floorplan
from lofts.draw import (BUS_GAP, BUS_PITCH, BUS_WIDTH, GRID, GROUP_GAP, PIN_LENGTH, RAIL, RING_WIDTH, TRUNK_PITCH, TRUNK_WIDTH,
                        Drawing, LayoutError, Rect, bounding, common_centroid, draw_bus, draw_ring, draw_trunks,
                        magic_command, pin, place_group, probe, split_rows, symmetric, wire_rows)
from lofts.sizing import SizingError, load
from lofts.topology import TUNABLE_OTA, TUNABLE_OTA_PORTS

__all__ = ["GRID", "RING_WIDTH", "Rect", "LayoutError", "common_centroid", "symmetric", "split_rows"]

TEMPLATES = Path(__file__).parent / "templates"
CELLS = tuple(floorplan.CELLS)
TOP = "tunable_ota"
COLUMN_GAP = 4000
CELL_GAP = 6000
RAIL_WIDTH = 2000


@dataclass
class Cell:
    name: str
    groups: list
    drawing: Drawing
    ports: tuple
    # metal4 lines of the cell run below this height
    bus_top: int = 0


@dataclass
class Top:
    cells: dict
    # (cell, x, y) of every instance
    places: list = field(default_factory=list)
    drawing: Drawing = field(default_factory=Drawing)


def nets_of(groups):
    nets = set()
    for group in groups:
        nets.add(RAIL[group.type])
        for row in group.rows:
            for unit in getattr(row, "units", row):
                nets.update((unit.drain, unit.gate, unit.source))
    return nets


def build_cell(design, cell, folder, plans=None, shapes=None):
    plans = plans or floorplan.load()
    if cell not in plans:
        raise LayoutError(f"floorplan file has no {cell}")
    if cell not in design.cells:
        raise LayoutError(f"sizing has no cell {cell}")
    columns = floorplan.groups_of(plans[cell], design.cells[cell])
    kinds = {unit.kind for column in columns for group in column for row in group.rows for unit in row}
    if shapes is None:
        shapes = probe(kinds, Path(folder) / "probe")
    else:
        shapes = {kind: shapes[kind] for kind in kinds}
    ports = floorplan.CELLS[cell][1]
    drawing = Drawing(shapes=shapes)

    # columns left to right, each with its trunks on its left
    x = 0
    placed = []
    for column in columns:
        nets = [net for net in ports if net in nets_of(column)]
        nets += sorted(nets_of(column) - set(nets))
        trunk_right = x + len(nets) * TRUNK_PITCH
        y = 0
        for group in column:
            box = place_group(group, shapes, drawing, trunk_right + BUS_GAP, y)
            y = box.y1 + GROUP_GAP
        placed.append((column, nets, trunk_right))
        x = max(group.box.x1 for group in column) + COLUMN_GAP
    groups = [group for column in columns for group in column]
    bottom = min(group.box.y0 for group in groups)
    top = max(group.box.y1 for group in groups)

    for group in groups:
        draw_ring(group, drawing)
    trunk_x = {}
    for column, nets, trunk_right in placed:
        reach = {}
        for group in column:
            for net, ends in wire_rows(group, shapes, drawing).items():
                reach.setdefault(net, []).extend(ends)
        for net, x in draw_trunks(reach, nets, trunk_right, bottom, top, drawing).items():
            trunk_x.setdefault(net, []).append(x)

    # metal4 lines join a net's trunks across columns, low in the cell
    shared = [net for net in sorted(trunk_x) if len(trunk_x[net]) > 1]
    for index, net in enumerate(shared):
        draw_bus(net, trunk_x[net], bottom + (index + 1) * BUS_PITCH, drawing)
    bus_top = bottom + (len(shared) + 1) * BUS_PITCH

    missing = [port for port in ports if port not in trunk_x]
    if missing:
        raise LayoutError(f"ports {', '.join(missing)} of {cell} reach no device")
    for port in ports:
        pin(drawing, port, trunk_x[port][0], top)

    counter = {}
    for group in groups:
        for row in group.rows:
            for unit in row.units:
                counter[unit.device] = counter.get(unit.device, 0) + 1
                unit.name = f"x{unit.device.lower()}_{counter[unit.device]}"
                drawing.instances.append(unit)
    drawing.box = bounding([rect for _, rect in drawing.paint]
                           + [Rect(unit.x, unit.y, unit.x + shapes[unit.kind].width, unit.y + shapes[unit.kind].height)
                              for unit in drawing.instances])
    return Cell(cell, groups, drawing, ports, bus_top)


def build(design, folder, cell="ota_core"):
    """Groups and drawing of one cell, as the tests and the guard study read them."""
    built = build_cell(design, cell, folder)
    return built.groups, built.drawing


def build_top(design, folder, plans=None):
    plans = plans or floorplan.load()
    kinds = set()
    for cell in CELLS:
        columns = floorplan.groups_of(plans[cell], design.cells[cell])
        kinds |= {unit.kind for column in columns for group in column for row in group.rows for unit in row}
    shapes = probe(kinds, Path(folder) / "probe")
    cells = {cell: build_cell(design, cell, folder, plans, shapes) for cell in CELLS}

    # cells side by side on one baseline, reference on the left so that ia and ib stay short
    top = Top(cells)
    drawing = top.drawing
    order = ("bias_ref", "gm_control", "ota_core")
    x = 0
    offsets = {}
    for cell in order:
        box = cells[cell].drawing.box
        offsets[cell] = (x - box.x0, -box.y0)
        top.places.append((cell, x - box.x0, -box.y0))
        x += box.x1 - box.x0 + CELL_GAP

    # block nets and the cell ports on them
    members = {}
    for instance in TUNABLE_OTA:
        ports = floorplan.CELLS[instance.cell][1]
        for port, net in zip(ports, instance.nets):
            dx, dy = offsets[instance.cell]
            trunk = cells[instance.cell].drawing.trunks[port][0]
            members.setdefault(net, []).append((trunk[0] + dx, trunk[1] + dy, trunk[2] + dy))

    # supply rails and the nets between cells as metal4 lines across the cells
    band = max(cell.bus_top + offsets[cell.name][1] for cell in cells.values()) + BUS_PITCH
    shared = [net for net in ("vdd", "vss") if net in members]
    shared += sorted(net for net in members if len(members[net]) > 1 and net not in ("vdd", "vss"))
    y = band
    for net in shared:
        width = RAIL_WIDTH if net in ("vdd", "vss") else BUS_WIDTH
        centre = y + width // 2
        for x_trunk, y0, y1 in members[net]:
            if not y0 + RING_WIDTH < centre < y1 - PIN_LENGTH:
                raise LayoutError(f"net {net} of {TOP} has no room on a cell's trunk at y {centre / 1000:g} um")
        xs = [x_trunk for x_trunk, _, _ in members[net]]
        draw_bus(net, xs, centre, drawing, width)
        if net in TUNABLE_OTA_PORTS:
            drawing.labels.append((net, Rect(min(xs), y, min(xs) + PIN_LENGTH, y + width), "metal4"))
        y += width + BUS_PITCH - BUS_WIDTH

    # block ports of one cell are pinned on their own trunk, in the top cell
    for net in TUNABLE_OTA_PORTS:
        if net in shared:
            continue
        if net not in members:
            raise LayoutError(f"port {net} of {TOP} reaches no cell")
        x_trunk, _, y1 = members[net][0]
        rect = Rect(x_trunk - TRUNK_WIDTH // 2, y1 - PIN_LENGTH, x_trunk + TRUNK_WIDTH // 2, y1)
        drawing.paint.append(("metal3", rect))
        drawing.labels.append((net, rect, "metal3"))
    drawing.box = bounding([cell.drawing.box.moved(*offsets[name]) for name, cell in cells.items()])
    return top


def um(value):
    return f"{value / 1000:.3f}um"


def tcl_rect(rect):
    return f"{um(rect.x0)} {um(rect.y0)} {um(rect.x1)} {um(rect.y1)}"


def _cell_data(name, drawing):
    return {
        "name": name,
        "instances": [(unit.name, um(unit.x), um(unit.y), unit.kind.gencell().replace("{NAME}", unit.name))
                      for unit in drawing.instances],
        "paint": [(layer, tcl_rect(rect)) for layer, rect in drawing.paint],
        "labels": [(label, tcl_rect(rect), layer) for label, rect, layer in drawing.labels],
        "children": [],
    }


def write_tcl(cells, gds, top=None):
    """One Magic script for the given cells, and the block when top is given; gds maps a cell to its file."""
    environment = Environment(loader=FileSystemLoader(TEMPLATES), undefined=StrictUndefined,
                              keep_trailing_newline=True)
    template = environment.get_template("layout.tcl.j2")
    data = [_cell_data(cell.name, cell.drawing) for cell in cells]
    if top is not None:
        block = _cell_data(TOP, top.drawing)
        block["children"] = [(cell, um(x), um(y)) for cell, x, y in top.places]
        data.append(block)
    return template.render(cells=data, gds=[(name, str(path)) for name, path in gds.items()])


def write_layout(sizing, folder, run=False, cells=None):
    """Writes build/layout/tunable_ota.tcl, and with run the GDS of every cell and of the block."""
    folder = Path(folder)
    work = folder / "layout"
    work.mkdir(parents=True, exist_ok=True)
    top = build_top(sizing, work)
    built = [top.cells[cell] for cell in CELLS]
    names = list(CELLS) + [TOP]
    finished = {name: (folder / "gds" / f"{name}.gds").resolve() for name in names}
    script = work / f"{TOP}.tcl"
    script.write_text(write_tcl(built, finished, top))
    if run:
        partial = {name: path.with_suffix(".gds.partial") for name, path in finished.items()}
        script.write_text(write_tcl(built, partial, top))
        finished[TOP].parent.mkdir(parents=True, exist_ok=True)
        for stale in work.glob("*.mag"):
            stale.unlink()
        for path in partial.values():
            path.unlink(missing_ok=True)
        try:
            magic_command(script.name, work)
            for name, path in partial.items():
                if not path.is_file():
                    raise LayoutError(f"Magic wrote no {path}")
        except LayoutError:
            for path in partial.values():
                path.unlink(missing_ok=True)
            raise
        for name, path in partial.items():
            os.replace(path, finished[name])
    return script


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lofts layout")
    parser.add_argument("sizing")
    parser.add_argument("--build", default="build")
    parser.add_argument("--run", action="store_true", help="run Magic and write build/gds/CELL.gds of every cell")
    args = parser.parse_args(argv)
    try:
        script = write_layout(load(args.sizing), args.build, run=args.run)
    except (SizingError, LayoutError) as error:
        print(f"lofts: {error}", file=sys.stderr)
        return 2
    print(script)
    return 0


if __name__ == "__main__":
    sys.exit(main())
