"""Drawing routines of the layout writer: unit devices, arrays, rings, tracks, trunks and pins."""

import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from lofts import MODELS

GRID = 5

# routing rules in nm, with margin over the kit's minimum
TRACK_WIDTH = 400
TRACK_PITCH = 800
VIA1 = 260
VIA1_PAD = 400
VIA2 = 280
VIA2_PAD = 420
VIA3 = 320
VIA3_PAD = 460
TRUNK_WIDTH = 500
TRUNK_PITCH = 1100
BUS_WIDTH = 500
BUS_PITCH = 1100
JOG_WIDTH = 400
STRIPE_MARGIN = 60
TRACK_WIDEST = 2000
CUT_PITCH = 600
SUPPLIES = ("vdd", "vss")
SUPPLY_TRUNK_WIDTH = 1500
SUPPLY_BUS_WIDTH = 1000
BUS_SPACE = 600

# placement rules in nm
UNIT_GAP = 700
ROW_GAP = 700
RING_GAP = 1200
RING_WIDTH = 1000
CONTACT_WIDTH = 170
CONTACT_END = 700
CONTACT_OUTER = 200
CONTACT_INNER = 630
NWELL_MARGIN = 1000
GROUP_GAP = 2000
TAP_WIDTH = 600
TAP_GAP = 800
BUS_GAP = 3000
PIN_LENGTH = 2000

RAIL = {"nfet": "vss", "pfet": "vdd"}
RING_LAYERS = {
    "nfet": ("mvpsubdiff", "mvpsubdiffcont"),
    "pfet": ("mvnsubdiff", "mvnsubdiffcont"),
}


class LayoutError(ValueError):
    pass


def snap(value):
    return int(round(value / GRID)) * GRID


@dataclass(frozen=True)
class Rect:
    x0: int
    y0: int
    x1: int
    y1: int

    def moved(self, dx, dy):
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    @property
    def xc(self):
        return (self.x0 + self.x1) // 2

    @property
    def yc(self):
        return (self.y0 + self.y1) // 2

    @property
    def area(self):
        return (self.x1 - self.x0) * (self.y1 - self.y0)


def around(x, y, size):
    half = size // 2
    return Rect(snap(x) - half, snap(y) - half, snap(x) - half + size, snap(y) - half + size)


def bounding(rects):
    rects = list(rects)
    return Rect(min(r.x0 for r in rects), min(r.y0 for r in rects), max(r.x1 for r in rects), max(r.y1 for r in rects))


@dataclass(frozen=True)
class UnitKind:
    type: str
    w: float
    l: float
    nf: int

    @property
    def key(self):
        return f"{self.type}_w{self.w:g}_l{self.l:g}_nf{self.nf}".replace(".", "p")

    def gencell(self):
        return (f"magic::gencell sky130::{MODELS[self.type]} {{NAME}} w {self.w:g} l {self.l:g} "
                f"nf {self.nf} guard 0 topc 1 botc 0")


@dataclass
class Shape:
    """Geometry of one generated device, relative to the lower-left of its box."""
    width: int
    height: int
    diffusion: Rect
    stripes: list
    gates: list


@dataclass
class Unit:
    device: str
    kind: UnitKind
    drain: str
    gate: str
    source: str
    x: int = 0
    y: int = 0
    name: str = ""


@dataclass
class Row:
    units: list
    tracks: dict = field(default_factory=dict)
    channel: dict = field(default_factory=dict)
    # metal1 reach of the stripes below the diffusion, for tracks that do not fit over it
    drop: int = 0
    widths: dict = field(default_factory=dict)


@dataclass
class Group:
    name: str
    type: str
    rows: list
    box: Rect = None
    ring: Rect = None
    straps: list = field(default_factory=list)


@dataclass
class Drawing:
    instances: list = field(default_factory=list)
    paint: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    # labels of inner nets, which are not ports
    names: list = field(default_factory=list)
    shapes: dict = field(default_factory=dict)
    # metal3 trunk of every net: (x, y0, y1)
    trunks: dict = field(default_factory=dict)
    box: Rect = None


# device shapes

def parse_mag(text):
    rects = {}
    layer = None
    scale = 10
    for line in text.splitlines():
        if line.startswith("magscale "):
            numerator, denominator = (int(value) for value in line.split()[1:3])
            scale = 10 * numerator // denominator
            continue
        match = re.match(r"<< (\S+) >>", line)
        if match:
            layer = match.group(1)
            continue
        if line.startswith("rect ") and layer:
            x0, y0, x1, y1 = (int(value) * scale for value in line.split()[1:5])
            rects.setdefault(layer, []).append(Rect(x0, y0, x1, y1))
    return rects


def merge(rects):
    groups = []
    for rect in rects:
        touching = [group for group in groups if any(
            rect.x0 <= other.x1 and other.x0 <= rect.x1 and rect.y0 <= other.y1 and other.y0 <= rect.y1
            for other in group)]
        merged = [rect]
        for group in touching:
            merged.extend(group)
            groups.remove(group)
        groups.append(merged)
    return [bounding(group) for group in groups]


def shape_from_mag(text, kind):
    rects = parse_mag(text)
    channel = rects.get("mvnmos" if kind.type == "nfet" else "mvpmos")
    metal = rects.get("metal1")
    if not channel or not metal:
        raise LayoutError(f"generated {kind.key} has no channel or metal1")
    box = bounding(rect for layer, items in rects.items() if layer != "checkpaint" for rect in items)
    diffusion = bounding(channel)
    pieces = merge(metal)
    stripes = sorted((r for r in pieces if r.y0 < diffusion.yc < r.y1), key=lambda r: r.x0)
    gates = sorted((r for r in pieces if r.y0 > diffusion.y1), key=lambda r: r.x0)
    if len(stripes) != kind.nf + 1 or len(gates) != kind.nf:
        raise LayoutError(f"generated {kind.key} has {len(stripes)} contact stripes and {len(gates)} gate pads")
    moved = lambda rect: rect.moved(-box.x0, -box.y0)
    return Shape(
        width=box.x1 - box.x0,
        height=box.y1 - box.y0,
        diffusion=moved(diffusion),
        stripes=[moved(rect) for rect in stripes],
        gates=[moved(rect) for rect in gates],
    )


def magic_command(script, folder):
    rcfile = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
    if not rcfile.is_file():
        raise LayoutError(f"Magic start-up file {rcfile} is missing")
    if shutil.which("magic") is None:
        raise LayoutError("magic is not on PATH")
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
        cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (Path(folder) / f"{Path(script).stem}.log").write_text(log)
    if result.returncode != 0 or "LOFTS DONE" not in log:
        raise LayoutError(f"Magic failed on {script}, see {Path(folder) / (Path(script).stem + '.log')}")
    return log


def probe(kinds, folder):
    """Draws each kind of unit once in Magic and reads back its geometry."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kinds = sorted(set(kinds), key=lambda kind: kind.key)

    lines = []
    for kind in kinds:
        lines += [f"load {kind.key} -force", "box 0 0 0 0",
                  kind.gencell().replace("{NAME}", "device"),
                  "select top cell", "expand", f"flatten -nolabels flat_{kind.key}",
                  f"load flat_{kind.key}", f"save flat_{kind.key}"]
    lines += ['puts "LOFTS DONE"', "quit -noprompt"]
    script = folder / "probe.tcl"
    script.write_text("\n".join(lines) + "\n")
    for stale in folder.glob("*.mag"):
        stale.unlink()
    magic_command(script.name, folder)

    shapes = {}
    for kind in kinds:
        mag = folder / f"flat_{kind.key}.mag"
        if not mag.is_file():
            raise LayoutError(f"Magic wrote no {mag.name}")
        shapes[kind] = shape_from_mag(mag.read_text(), kind)
    return shapes


# placement patterns

def spread(counts):
    """Interleaves units so that every device is spread evenly along the sequence."""
    total = sum(counts.values())
    placed = {name: 0 for name in counts}
    sequence = []
    for position in range(total):
        best = max(counts, key=lambda name: ((position + 0.5) * counts[name] / total - placed[name], counts[name]))
        placed[best] += 1
        sequence.append(best)
    return sequence


def common_centroid(names, units, rows=None):
    """Point-symmetric array of devices, each with the same even number of units."""
    if units % 2:
        raise LayoutError(f"the common-centroid group {names[0]} to {names[-1]} needs an even number of units, "
                          f"not {units}")
    count = len(names)
    if rows is None:
        rows = max(2, int(round((units * count) ** 0.5 / 2)) * 2)
    rows = max(2, rows - rows % 2)
    while (units * count) % rows:
        rows -= 2
    columns = units * count // rows
    sequence = [names[index % count] for index in range(units * count // 2)]
    half = [sequence[start:start + columns] for start in range(0, len(sequence), columns)]
    if columns % count == 0:
        half = [row[2 * index % count:] + row[:2 * index % count] for index, row in enumerate(half)]
    return half + [list(reversed(row)) for row in reversed(half)]


def symmetric(counts):
    """Palindrome of the units: even counts are centred exactly, odd leftovers sit in the middle."""
    half = spread({name: count // 2 for name, count in counts.items() if count // 2})
    middle = spread({name: count % 2 for name, count in counts.items() if count % 2})
    return half + middle + list(reversed(half))


def split_rows(sequence, most, filler="dummy"):
    """Equal rows in raster order, so that a palindrome becomes a point-symmetric array.

    Fillers go to the centre of the palindrome where the units do not divide
    into rows of at most `most`, so that it stays a palindrome.
    """
    total = len(sequence)
    count = -(-total // most)
    if total % 2 and count % 2 == 0:
        count += 1
    per_row = -(-total // count)
    pad = per_row * count - total
    if total % 2 and pad % 2:
        per_row += 1
        pad += count
    middle = total // 2
    if total % 2:
        sequence = sequence[:middle] + [filler] * (pad // 2) + [sequence[middle]] + [filler] * (pad // 2) \
            + sequence[middle + 1:]
    else:
        sequence = sequence[:middle] + [filler] * pad + sequence[middle:]
    return [sequence[start:start + per_row] for start in range(0, len(sequence), per_row)]


def dummy(kind):
    rail = RAIL[kind.type]
    return Unit("dummy", kind, rail, rail, rail)


def row_width(units, shapes):
    return sum(shapes[unit.kind].width for unit in units) + UNIT_GAP * (len(units) - 1)


# placement of a group inside its ring

def terminals(unit, shape):
    nets = []
    for index, stripe in enumerate(shape.stripes):
        nets.append((unit.source if index % 2 == 0 else unit.drain, stripe))
    return nets


def row_nets(units, shapes):
    nets = []
    for unit in units:
        for net, _ in terminals(unit, shapes[unit.kind]):
            if net not in nets:
                nets.append(net)
    return nets


def place_group(group, shapes, drawing, x_left, y_bottom):
    """Places the rows of a group with their tracks; the group's box starts at (x_left, y_bottom)."""
    margin = NWELL_MARGIN if group.type == "pfet" else 0
    ring_x0 = x_left + margin
    ring_y0 = y_bottom + margin
    inner_x0 = ring_x0 + RING_WIDTH + RING_GAP
    y = ring_y0 + RING_WIDTH + RING_GAP
    widest = max(row_width(units, shapes) for units in group.rows)
    for position, units in enumerate(group.rows):
        nets = row_nets(units, shapes)
        gates = []
        for unit in units:
            if unit.gate not in gates:
                gates.append(unit.gate)
        span = TRACK_PITCH * (len(nets) - 1) + TRACK_WIDTH
        if position:
            group.straps.append((y, y + TAP_WIDTH))
            y += TAP_WIDTH + TAP_GAP
        usable = min(shapes[unit.kind].diffusion.y1 - shapes[unit.kind].diffusion.y0 for unit in units) \
            - 2 * STRIPE_MARGIN
        drop = 0 if span <= usable else span + ROW_GAP
        x = inner_x0 + (widest - row_width(units, shapes)) // 2
        for unit in units:
            unit.x, unit.y = x, y + drop
            x += shapes[unit.kind].width + UNIT_GAP
        # the rail track takes the height over the diffusion that the other tracks leave
        widths = {net: TRACK_WIDTH for net in nets}
        if drop:
            middle = y + span // 2
        else:
            middle = y + shapes[units[0].kind].diffusion.yc
            rail = RAIL[group.type]
            if rail in widths:
                spare = usable - (len(nets) - 1) * TRACK_PITCH
                widths[rail] = max(TRACK_WIDTH, min(TRACK_WIDEST, spare // (2 * GRID) * 2 * GRID))
        total = sum(widths.values()) + (len(nets) - 1) * (TRACK_PITCH - TRACK_WIDTH)
        row_tracks = {}
        bottom = snap(middle - total / 2)
        for net in nets:
            row_tracks[net] = bottom + widths[net] // 2
            bottom += widths[net] + TRACK_PITCH - TRACK_WIDTH
        gate_bottom = y + drop + max(max(pad.y1 for pad in shapes[unit.kind].gates) for unit in units) + ROW_GAP
        row_channel = {net: gate_bottom + TRACK_WIDTH // 2 + index * TRACK_PITCH for index, net in enumerate(gates)}
        group.rows[position] = Row(units, row_tracks, row_channel, drop, widths)
        y = gate_bottom + TRACK_PITCH * len(gates) + TAP_GAP

    width = max(max(unit.x + shapes[unit.kind].width for unit in row.units) for row in group.rows)
    inner = Rect(inner_x0 - RING_GAP, ring_y0 + RING_WIDTH, width + RING_GAP, y - TAP_GAP + RING_GAP)
    group.ring = Rect(inner.x0 - RING_WIDTH, inner.y0 - RING_WIDTH, inner.x1 + RING_WIDTH, inner.y1 + RING_WIDTH)
    ring = group.ring
    group.box = Rect(ring.x0 - margin, ring.y0 - margin, ring.x1 + margin, ring.y1 + margin)
    if group.type == "pfet":
        drawing.paint.append(("nwell", group.box))
    return group.box


def draw_ring(group, drawing):
    diffusion, contact = RING_LAYERS[group.type]
    ring = group.ring
    inner = Rect(ring.x0 + RING_WIDTH, ring.y0 + RING_WIDTH, ring.x1 - RING_WIDTH, ring.y1 - RING_WIDTH)
    sides = [Rect(ring.x0, ring.y0, ring.x1, inner.y0), Rect(ring.x0, inner.y1, ring.x1, ring.y1),
             Rect(ring.x0, inner.y0, inner.x0, inner.y1), Rect(inner.x1, inner.y0, ring.x1, inner.y1)]
    for side in sides:
        for layer in (diffusion, "locali", "metal1"):
            drawing.paint.append((layer, side))
    # tap straps between rows keep every diffusion within the kit's latch-up distance of a tap
    for y0, y1 in group.straps:
        strap = Rect(inner.x0, y0, inner.x1, y1)
        drawing.paint += [(diffusion, strap), ("locali", strap)]
        middle = (y0 + y1) // 2
        drawing.paint.append((contact, Rect(inner.x0 + CONTACT_END, middle - CONTACT_WIDTH // 2,
                                            inner.x1 - CONTACT_END, middle - CONTACT_WIDTH // 2 + CONTACT_WIDTH)))

    # tap contacts on the outer half, metal contacts on the inner half, so the two never stack
    for layer, offset in ((contact, CONTACT_OUTER), ("mcon", CONTACT_INNER)):
        drawing.paint += [
            (layer, Rect(ring.x0 + CONTACT_END, ring.y0 + offset, ring.x1 - CONTACT_END, ring.y0 + offset + CONTACT_WIDTH)),
            (layer, Rect(ring.x0 + CONTACT_END, ring.y1 - offset - CONTACT_WIDTH, ring.x1 - CONTACT_END, ring.y1 - offset)),
            (layer, Rect(ring.x0 + offset, ring.y0 + CONTACT_END, ring.x0 + offset + CONTACT_WIDTH, ring.y1 - CONTACT_END)),
            (layer, Rect(ring.x1 - offset - CONTACT_WIDTH, ring.y0 + CONTACT_END, ring.x1 - offset, ring.y1 - CONTACT_END)),
        ]


# wiring

def cuts(height):
    """Offsets of a column of cuts that fits a wire of the given height."""
    count = max(1, (height - VIA3_PAD) // CUT_PITCH + 1)
    return [(index - (count - 1) / 2) * CUT_PITCH for index in range(count)]


def via(drawing, layers, size, pad, x, y, height=0):
    below, cut, above = layers
    for offset in cuts(height):
        drawing.paint.append((below, around(x, y + offset, pad)))
        drawing.paint.append((above, around(x, y + offset, pad)))
        drawing.paint.append((cut, around(x, y + offset, size)))


def via1(drawing, x, y, height=0):
    via(drawing, ("metal1", "via1", "metal2"), VIA1, VIA1_PAD, x, y, height)


def via2(drawing, x, y, height=0):
    via(drawing, ("metal2", "via2", "metal3"), VIA2, VIA2_PAD, x, y, height)


def via3(drawing, x, y, height=0):
    via(drawing, ("metal3", "via3", "metal4"), VIA3, VIA3_PAD, x, y, height)


def wire_rows(group, shapes, drawing):
    """Stripes to their tracks and gates to their channel; returns each net's track ends as (y, x)."""
    reach = {}
    for row in group.rows:
        ends = {}
        for unit in row.units:
            shape = shapes[unit.kind]
            for net, stripe in terminals(unit, shape):
                x = unit.x + stripe.xc
                y = row.tracks[net]
                if row.drop:
                    drawing.paint.append(("metal1", Rect(unit.x + stripe.x0, y - VIA1_PAD // 2,
                                                         unit.x + stripe.x1, unit.y + stripe.yc)))
                via1(drawing, x, y, row.widths[net])
                ends.setdefault(("track", net), []).append(x)
            pads = [pad.moved(unit.x, unit.y) for pad in shape.gates]
            bar = Rect(pads[0].x0, pads[0].y0, pads[-1].x1, pads[0].y1)
            drawing.paint.append(("metal1", bar))
            x = snap(bar.xc)
            y_track = row.channel[unit.gate]
            drawing.paint.append(("metal1", Rect(x - JOG_WIDTH // 2, bar.y0, x + JOG_WIDTH // 2, y_track)))
            via1(drawing, x, y_track)
            ends.setdefault(("channel", unit.gate), []).append(x)
        for (where, net), xs in ends.items():
            if where == "track":
                reach.setdefault(net, []).append((row.tracks[net], max(xs), row.widths[net]))
            else:
                reach.setdefault(net, []).append((row.channel[net], max(xs), TRACK_WIDTH))

    rail = RAIL[group.type]
    ring = group.ring
    y = ring.y0 + RING_WIDTH // 2
    x = ring.x0 + RING_WIDTH // 2
    drawing.paint.append(("via1", around(x + VIA1_PAD, y, VIA1)))
    drawing.paint.append(("metal2", around(x + VIA1_PAD, y, VIA1_PAD)))
    reach.setdefault(rail, []).append((y, x + VIA1_PAD, TRACK_WIDTH))
    return reach


def ring_tap(group, y, drawing):
    """Rail of a group taken from the right side of its ring up to a metal-4 line at y."""
    x = group.ring.x1 - RING_WIDTH // 2
    via1(drawing, x, y + 2 * CUT_PITCH)
    drawing.paint.append(("metal2", Rect(x - VIA1_PAD // 2, y + CUT_PITCH, x + VIA1_PAD // 2, y + 2 * CUT_PITCH)))
    via2(drawing, x, y + CUT_PITCH)
    drawing.paint.append(("metal3", Rect(x - VIA3_PAD // 2, y, x + VIA3_PAD // 2, y + CUT_PITCH)))
    return x


def trunk_width(net):
    return SUPPLY_TRUNK_WIDTH if net in SUPPLIES else TRUNK_WIDTH


def bundle_width(nets):
    return sum(trunk_width(net) + TRUNK_PITCH - TRUNK_WIDTH for net in nets)


def bus_width(net):
    return SUPPLY_BUS_WIDTH if net in SUPPLIES else BUS_WIDTH


def draw_trunks(reach, nets, x_right, bottom, top, drawing):
    """One metal3 trunk a net left of x_right, each track run to it in metal2; returns the trunk x of each net."""
    trunk_x = {}
    x = x_right
    for net in reversed(nets):
        trunk_x[net] = x - trunk_width(net) // 2
        x -= trunk_width(net) + TRUNK_PITCH - TRUNK_WIDTH
    for net in nets:
        x = trunk_x[net]
        half = trunk_width(net) // 2
        drawing.paint.append(("metal3", Rect(x - half, bottom, x + half, top)))
        drawing.trunks.setdefault(net, []).append((x, bottom, top))
        for y, x_end, width in reach.get(net, []):
            drawing.paint.append(("metal2", Rect(x - VIA2_PAD // 2, y - width // 2, x_end, y - width // 2 + width)))
            via2(drawing, x, y, width)
    return trunk_x


def draw_bus(net, xs, y, drawing, width=BUS_WIDTH):
    """Metal4 line at y joining the metal3 trunks at xs."""
    xs = sorted(xs)
    drawing.paint.append(("metal4", Rect(xs[0] - VIA3_PAD // 2, y - width // 2, xs[-1] + VIA3_PAD // 2,
                                         y - width // 2 + width)))
    for x in xs:
        via3(drawing, x, y, width)


def pin(drawing, name, x, top, layer="metal3"):
    half = trunk_width(name) // 2
    rect = Rect(x - half, top - PIN_LENGTH, x + half, top)
    drawing.labels.append((name, rect, layer))
    return rect
