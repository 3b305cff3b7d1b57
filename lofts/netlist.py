"""Schematic netlists written from design/sizing.toml."""

import os
import tempfile
from pathlib import Path

import jinja2

from lofts.topology import (BIAS_REF, BIAS_REF_PORTS, GM_CONTROL, GM_CONTROL_PORTS, OTA_CORE, OTA_CORE_PORTS,
                            TUNABLE_OTA, TUNABLE_OTA_PORTS)

ROOT = Path(__file__).resolve().parents[1]
TEMPLATES = Path(__file__).resolve().parent / "templates"
NETLIST_DIR = ROOT / "netlist"
DOC_DIR = ROOT / "doc"

# label of the group that each of these devices opens, in topology order
GROUPS = {
    "ota_core": {"M1": "tails", "M3": "input quad", "M7": "loads and replica", "M21": "cmfb amplifier"},
    "gm_control": {"M11": "translinear loop", "M16": "copy of I12 into the second tail"},
    "bias_ref": {"MA": "beta multiplier", "MS1": "start-up", "MPA": "outputs"},
}

CELLS = {
    "ota_core": (OTA_CORE, OTA_CORE_PORTS),
    "gm_control": (GM_CONTROL, GM_CONTROL_PORTS),
    "bias_ref": (BIAS_REF, BIAS_REF_PORTS),
}


def number(value):
    # ten significant digits drop float noise such as 0.42 * 3 = 1.2599999999999998
    return format(float(value), ".10g")


def environment():
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        trim_blocks=True,
        lstrip_blocks=True,
        keep_trailing_newline=True,
        autoescape=False,
    )
    environment.filters["number"] = number
    return environment


def _source_name(path):
    path = Path(path)
    try:
        return path.resolve().relative_to(ROOT).as_posix()
    except ValueError:
        return path.as_posix()


def _groups(connections, labels, devices):
    groups = []
    for connection in connections:
        if connection.name in labels:
            groups.append((labels[connection.name], []))
        groups[-1][1].append((connection, devices[connection.name]))
    return groups


def _cell(sizing, cell):
    connections, ports = CELLS[cell]
    return {"name": cell, "ports": ports, "groups": _groups(connections, GROUPS[cell], sizing.cells[cell])}


def render_cell(sizing, cell):
    """One cell's subcircuit, in a file of its own."""
    template = environment().get_template("cell.spice.j2")
    return template.render(source=_source_name(sizing.path), cell=_cell(sizing, cell))


def render_tunable_ota(sizing):
    """The block with its three cells, so that one include simulates it."""
    template = environment().get_template("tunable_ota.spice.j2")
    return template.render(
        source=_source_name(sizing.path),
        cells=[_cell(sizing, cell) for cell in CELLS],
        ports=TUNABLE_OTA_PORTS,
        instances=TUNABLE_OTA,
    )


def render_device_table(sizing, cell):
    template = environment().get_template("devices.rst.j2")
    devices = sizing.cells[cell]
    return template.render(
        source=_source_name(sizing.path),
        devices=[(connection, devices[connection.name]) for connection in CELLS[cell][0]],
    )


def write_atomic(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise
    return path


def write_netlists(sizing, netlist_dir=NETLIST_DIR, doc_dir=DOC_DIR):
    texts = {Path(netlist_dir) / f"{cell}.spice": render_cell(sizing, cell) for cell in CELLS}
    texts[Path(netlist_dir) / "tunable_ota.spice"] = render_tunable_ota(sizing)
    texts.update({Path(doc_dir) / f"{cell}_devices.rst": render_device_table(sizing, cell) for cell in CELLS})
    return [write_atomic(path, text) for path, text in texts.items()]
