"""Magic Tcl writer for the cells of tunable_ota and the block itself."""

import argparse
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

from jinja2 import Environment, FileSystemLoader, StrictUndefined

from lofts import floorplan
from lofts.draw import (BUS_GAP, BUS_PITCH, BUS_SPACE, BUS_WIDTH, GROUP_GAP, PIN_LENGTH, RAIL, RING_WIDTH,
                        TRUNK_WIDTH, Drawing, LayoutError, Rect, bounding, bundle_width, bus_width, draw_bus,
                        draw_ring, draw_trunks, magic_command, pin, place_group, probe, ring_tap, wire_rows)
from lofts.sizing import SizingError, load
from lofts.topology import TUNABLE_OTA, TUNABLE_OTA_PORTS

TEMPLATES = Path(__file__).parent / "templates"
CELLS = tuple(floorplan.CELLS)
TOP = "tunable_ota"
COLUMN_GAP = 2000
CELL_GAP = 3000
RAIL_WIDTH = 2000
SPACE = 400


@dataclass
class Cell:
    name: str
    groups: list
    drawing: Drawing
    ports: tuple
    # heights (y0, y1) that the cell's own metal4 lines take
    bands: list = field(default_factory=list)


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


def ordered(nets, ports):
    return [net for net in ports if net in nets] + sorted(set(nets) - set(ports))


def build_cell(design, cell, folder, plans=None, shapes=None):
    plans = plans or floorplan.load()
    if cell not in plans:
        raise LayoutError(f"floorplan file has no {cell}")
    if cell not in design.cells:
        raise LayoutError(f"sizing has no cell {cell}")
    shelves = floorplan.groups_of(plans[cell], design.cells[cell])
    groups = [group for shelf in shelves for group in shelf]
    kinds = {unit.kind for group in groups for row in group.rows for unit in row}
    if shapes is None:
        shapes = probe(kinds, Path(folder) / "probe")
    else:
        shapes = {kind: shapes[kind] for kind in kinds}
    ports = floorplan.CELLS[cell][1]
    missing = [port for port in ports if port not in nets_of(groups)]
    if missing:
        raise LayoutError(f"ports {', '.join(missing)} of {cell} reach no device")
    drawing = Drawing(shapes=shapes)

    # one spine a net on the left, shelves of groups to its right, each group with its own trunks
    spread_nets = [net for net in nets_of(groups) if sum(net in nets_of(shelf) for shelf in shelves) > 1]
    order = list(plans[cell].spines) + [port for port in ports if port not in plans[cell].spines]
    spines = ordered(set(spread_nets) | set(ports), order)
    spine_right = bundle_width(spines)
    y = 0
    placed = []
    for shelf in shelves:
        x = spine_right + COLUMN_GAP
        local = []
        for group in shelf:
            nets = ordered(nets_of([group]), order)
            trunk_right = x + bundle_width(nets)
            box = place_group(group, shapes, drawing, trunk_right + BUS_GAP, y)
            local.append((group, nets, trunk_right))
            x = box.x1 + COLUMN_GAP
        lines = ordered(nets_of(shelf), order)
        band = BUS_SPACE + sum(bus_width(net) + BUS_SPACE for net in lines)
        top = max(max(group.box.y1 for group in shelf), y + band + BUS_PITCH)
        placed.append((y, top, local, lines))
        y = top + GROUP_GAP
    bottom, top = 0, placed[-1][1]

    for group in groups:
        draw_ring(group, drawing)
    spine_x = draw_trunks({}, spines, spine_right, bottom, top, drawing)
    drawing.trunks = {net: [(spine_x[net], bottom, top)] for net in spines}
    bands = []
    for shelf_bottom, shelf_top, local, lines in placed:
        trunk_x = {net: [spine_x[net]] if net in spine_x else [] for net in lines}
        for group, nets, trunk_right in local:
            reach = wire_rows(group, shapes, drawing)
            scratch = Drawing()
            for net, x in draw_trunks(reach, nets, trunk_right, shelf_bottom, shelf_top, scratch).items():
                trunk_x[net].append(x)
            drawing.paint += scratch.paint

        # metal4 lines join each net's trunks in the shelf to its spine, low in the shelf, and the
        # supply lines also take each ring from its right side
        joined = [net for net in lines if len(trunk_x[net]) > 1]
        y = shelf_bottom + BUS_SPACE
        for net in joined:
            centre = y + bus_width(net) // 2
            xs = trunk_x[net] + [ring_tap(group, centre, drawing) for group, _, _ in local
                                 if RAIL[group.type] == net]
            draw_bus(net, xs, centre, drawing, bus_width(net))
            y += bus_width(net) + BUS_SPACE
        bands.append((shelf_bottom, y))

    for port in ports:
        pin(drawing, port, spine_x[port], top)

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
    return Cell(cell, groups, drawing, ports, bands)


def free(taken, y, height):
    """Lowest y at or above the given one where height fits between the taken intervals."""
    for y0, y1 in sorted(taken):
        if y + height <= y0:
            break
        y = max(y, y1)
    return y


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

    # supply rails and the nets between cells as metal4 lines across the cells, clear of the cells' own
    taken = [(y0 + offsets[cell.name][1], y1 + offsets[cell.name][1])
             for cell in cells.values() for y0, y1 in cell.bands]
    shared = [net for net in ("vdd", "vss") if net in members]
    shared += sorted(net for net in members if len(members[net]) > 1 and net not in ("vdd", "vss"))
    y = BUS_PITCH
    for net in shared:
        width = RAIL_WIDTH if net in ("vdd", "vss") else BUS_WIDTH
        y = free(taken, y, width + 2 * SPACE)
        centre = y + SPACE + width // 2
        for x_trunk, y0, y1 in members[net]:
            if not y0 + RING_WIDTH < centre < y1 - PIN_LENGTH:
                raise LayoutError(f"net {net} of {TOP} has no room on a cell's spine at y {centre / 1000:g} um")
        xs = [x_trunk for x_trunk, _, _ in members[net]]
        draw_bus(net, xs, centre, drawing, width)
        # the label spans the line, so that the abstract's pin is the whole rail or bus
        label = (net, Rect(min(xs), centre - width // 2, max(max(xs), min(xs) + PIN_LENGTH),
                           centre - width // 2 + width), "metal4")
        (drawing.labels if net in TUNABLE_OTA_PORTS else drawing.names).append(label)
        taken.append((y, y + width + 2 * SPACE))
        y += width + 2 * SPACE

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
        "names": [(label, tcl_rect(rect), layer) for label, rect, layer in drawing.names],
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


def write_layout(sizing, folder, run=False, plans=None):
    """Writes build/layout/tunable_ota.tcl, and with run the GDS of every cell and of the block."""
    folder = Path(folder)
    work = folder / "layout"
    work.mkdir(parents=True, exist_ok=True)
    top = build_top(sizing, work, plans)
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
    parser.add_argument("--floorplan", default=str(floorplan.FLOORPLANS))
    parser.add_argument("--run", action="store_true", help="run Magic and write build/gds/CELL.gds of every cell")
    args = parser.parse_args(argv)
    try:
        script = write_layout(load(args.sizing), args.build, run=args.run, plans=floorplan.load(args.floorplan))
    except (SizingError, LayoutError) as error:
        print(f"lofts: {error}", file=sys.stderr)
        return 2
    print(script)
    return 0


if __name__ == "__main__":
    sys.exit(main())
