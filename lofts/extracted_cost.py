"""Size of the extracted netlists and the ngspice processor time they cost against the schematic."""

import argparse
import re
import statistics
import sys
import textwrap
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from lofts import check, engine, proof, sizing, spice

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED_DIR = ROOT / "build" / "extracted"
SCHEMATIC = ROOT / "netlist" / "tunable_ota.spice"
BENCH_DIR = Path("build/bench")
OUTPUT = BENCH_DIR / "extracted_cost.txt"

CELLS = ("ota_core", "gm_control", "bias_ref", "tunable_ota")
# control nets of each cell; in the flat block ota_core's vg1 is the port ictrl
CONTROL_NETS = {
    "ota_core": ("vg1", "vg2"),
    "gm_control": ("vg1", "vg2"),
    "bias_ref": (),
    "tunable_ota": ("ictrl", "vg2"),
}
BUSIEST = 6

# control ratio and supply of the start-up bench
CORNER = proof.CORNERS[0]
VDD = 3.0
K = 1.8

# extresist names the pieces of a split net NET.n0, NET.t3 and so on
PIECE = re.compile(r"\.[nt][0-9]+$")
DEVICES = "xmdqj"
NODES = {"r": 2, "c": 2, "d": 2, "q": 3, "j": 3, "m": 4}


class CostError(RuntimeError):
    pass


@dataclass
class Counts:
    cell: str
    resistors: int
    capacitors: int
    devices: int
    by_net: Counter
    nets: dict = field(default_factory=dict)
    matched: dict = field(default_factory=dict)


def net_of(node):
    return PIECE.sub("", node.lower()).rstrip("#")


def _statements(path):
    statements = []
    for line in path.read_text().splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)
    return statements


def subcircuit(path, cell):
    """Ports and element lines, split into words, of the .subckt of cell in path."""
    path = Path(path)
    if not path.is_file():
        raise CostError(f"{path} is missing; make extracted writes the extracted netlists")
    ports, body = None, []
    for statement in _statements(path):
        words = statement.split()
        keyword = words[0].lower()
        if ports is None:
            if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
                ports = [word for word in words[2:] if "=" not in word]
        elif keyword == ".ends":
            return ports, body
        else:
            body.append(words)
    if ports is None:
        raise CostError(f"{path} holds no .subckt {cell}")
    raise CostError(f"{path}: .subckt {cell} has no .ends")


def _nodes(words):
    kind = words[0][0].lower()
    if kind == "x":
        plain = [word for word in words[1:] if "=" not in word]
        return plain[:-1]
    return words[1:1 + NODES.get(kind, 0)]


def resolve(name, names):
    """Nets of the flat netlist that a net name stands for: itself, or else the port of that name of any subcell."""
    name = name.lower()
    if name in names:
        return [name]
    return sorted(net for net in names if net.endswith("." + name))


def count(path, cell, nets=()):
    """Resistors, capacitors and devices of cell, and the resistors that touch each of nets."""
    ports, body = subcircuit(path, cell)
    resistors = capacitors = devices = 0
    by_net = Counter()
    names = {net_of(port) for port in ports}
    for words in body:
        kind = words[0][0].lower()
        touched = {net_of(node) for node in _nodes(words)}
        names |= touched
        if kind == "r":
            resistors += 1
            by_net.update(touched)
        elif kind == "c":
            capacitors += 1
        elif kind in DEVICES:
            devices += 1

    counts = Counts(cell, resistors, capacitors, devices, by_net)
    for name in nets:
        matched = resolve(name, names)
        if not matched:
            raise CostError(f"{path}: .subckt {cell} has no net {name}")
        counts.matched[name] = matched
        counts.nets[name] = sum(by_net[net] for net in matched)
    return counts


# simulation

@dataclass
class Cost:
    view: str
    read: float
    op: float
    transient: float
    points: int
    gm: float
    hd3: float


def core_in_schematic(schematic, core, path):
    """The schematic block with its ota_core replaced by the extracted one."""
    lines = Path(schematic).read_text().splitlines()
    start = next((index for index, line in enumerate(lines)
                  if line.split()[:2] == [".subckt", "ota_core"]), None)
    if start is None:
        raise CostError(f"{schematic} holds no .subckt ota_core")
    end = next((index for index in range(start, len(lines)) if lines[index].startswith(".ends")), None)
    if end is None:
        raise CostError(f"{schematic}: .subckt ota_core has no .ends")
    kept = lines[:start] + [f".include {Path(core).resolve()}"] + lines[end + 1:]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(kept) + "\n")
    return path


def _transient():
    period = 1.0 / check.FREQUENCY
    step = period / check.SAMPLES
    stop = (check.SETTLING + check.PERIODS) * period
    amplitude = 0.5 * engine.AMPLITUDE_PP
    replaced = {"vdiff diff 0 0": f"vdiff diff 0 dc 0 sin(0 {amplitude:g} {check.FREQUENCY:g})"}
    control = ["set filetype=binary", "save v(diff) i(vshort)", f"tran {step:.9e} {stop:.9e} 0 {step:.9e}",
               "write tran.raw"]
    return replaced, control


def _timed(deck, folder, name):
    start = check.children_seconds()
    spice.run(deck, folder, name=name)
    return check.children_seconds() - start


def measure(design, view, netlist_path, folder, repeats=1):
    folder = Path(folder)
    replaced, control = _transient()
    decks = {
        "read": check.bench(design, CORNER, VDD, K, f"{view}, deck read only", {}, ["quit"], netlist_path),
        "op": check.bench(design, CORNER, VDD, K, f"{view}, operating point", {}, ["op"], netlist_path),
        "transient": check.bench(design, CORNER, VDD, K, f"{view}, hd3 transient", replaced, control, netlist_path),
    }
    seconds = {name: statistics.median(_timed(deck, folder / name, name) for _ in range(repeats))
               for name, deck in decks.items()}

    vectors = spice.read_raw(folder / "transient" / "tran.raw")
    missing = [name for name in ("time", "v(diff)", "i(vshort)") if name not in vectors]
    if missing:
        raise CostError(f"{folder / 'transient' / 'tran.raw'} lacks {', '.join(missing)}")
    hd3, ratio = check.harmonics(vectors["time"], vectors["i(vshort)"], vectors["v(diff)"])
    # Iout is twice the current of the source between the outputs
    return Cost(view, seconds["read"], seconds["op"], seconds["transient"], len(vectors["time"]),
                2.0 * abs(ratio), hd3)


# report

def _table(header, rows):
    widths = [max(len(str(row[index])) for row in [header] + rows) for index in range(len(header))]
    lines = []
    for row in [header] + rows:
        cells = [str(cell).ljust(width) if index == 0 else str(cell).rjust(width)
                 for index, (cell, width) in enumerate(zip(row, widths))]
        lines.append("  ".join(cells).rstrip())
    return lines


def size_table(counts):
    rows = []
    for item in counts:
        control = [f"{item.nets[name]} ({name})" for name in item.nets]
        rows.append([item.cell, item.resistors, item.capacitors, item.devices, ", ".join(control) or "-"])
    return _table(["cell", "resistors", "capacitors", "devices", "resistors on the control nets"], rows)


def busiest_table(counts, top=BUSIEST):
    rows = [[net, number, f"{100.0 * number / max(counts.resistors, 1):.0f} %"]
            for net, number in counts.by_net.most_common(top)]
    return _table([f"net of {counts.cell}", "resistors", "share"], rows)


def cost_table(costs):
    rows = [[cost.view, f"{cost.read:.2f}", f"{cost.op:.2f}", f"{cost.transient:.2f}", cost.points,
             f"{cost.gm * 1e6:.2f}", f"{cost.hd3:.1f}"] for cost in costs]
    return _table(["view", "read s", "op s", "transient s", "time points", "Gm uS", "HD3 dBc"], rows)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m lofts.extracted_cost", description=__doc__)
    parser.add_argument("sizing", type=Path)
    parser.add_argument("--extracted", type=Path, default=EXTRACTED_DIR)
    parser.add_argument("--schematic", type=Path, default=SCHEMATIC)
    parser.add_argument("--output", type=Path, default=OUTPUT)
    parser.add_argument("--repeats", type=int, default=1, help="ngspice runs of each deck, the median is kept")
    options = parser.parse_args(arguments)
    if options.repeats < 1:
        parser.error("--repeats must be at least 1")

    try:
        design = sizing.load(options.sizing)
        counts = [count(options.extracted / f"{cell}_rc.spice", cell, CONTROL_NETS[cell]) for cell in CELLS]
        core = options.extracted / "ota_core_rc.spice"
        block = options.extracted / "tunable_ota_rc.spice"
        folder = options.output.parent / "extracted_cost"
        views = [
            ("schematic", options.schematic),
            ("extracted ota_core", core_in_schematic(options.schematic, core, folder / "core_extracted.spice")),
            ("extracted tunable_ota", block),
        ]
    except (CostError, sizing.SizingError, OSError) as error:
        print(f"extracted_cost: {error}", file=sys.stderr)
        return 1

    costs, failures = [], []
    for view, netlist_path in views:
        try:
            costs.append(measure(design, view, netlist_path.resolve(), folder / view.replace(" ", "_"),
                                 options.repeats))
        except (spice.SpiceError, check.CheckError, CostError) as error:
            failures.append(f"{view}: {error}")

    runs = "one run each" if options.repeats == 1 else f"median of {options.repeats} runs each"
    block_counts = counts[CELLS.index("tunable_ota")]
    counted = [", ".join(matched) + ("" if matched == [name] else f" for {name}")
               for name, matched in block_counts.matched.items()]
    lines = size_table(counts)
    lines += ["", f"nets counted in the flat tunable_ota: {', '.join(counted)}", ""]
    lines += busiest_table(block_counts)
    note = (f"ngspice core-seconds at {CORNER.process}, {CORNER.temperature} C, {VDD:g} V and k = {K:g}, {runs}, "
            f"with the deck read included in every run. The transient is {check.PERIODS} periods of a "
            f"{engine.AMPLITUDE_PP * 1e3:g} mVpp {check.FREQUENCY / 1e6:g} MHz sine after {check.SETTLING} periods "
            f"of settling, at {check.SAMPLES} steps a period. The view extracted ota_core is the schematic block "
            f"with the extracted ota_core in place of its own.")
    lines += [""] + textwrap.wrap(note, 100) + [""]
    lines += cost_table(costs)
    lines += [f"failed: {failure}" for failure in failures]
    text = "\n".join(lines) + "\n"
    print(text, end="")
    options.output.parent.mkdir(parents=True, exist_ok=True)
    options.output.write_text(text)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
