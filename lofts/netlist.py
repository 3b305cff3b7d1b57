"""Schematic netlists written from design/sizing.toml."""

import os
import tempfile
from pathlib import Path

import jinja2

from lofts.topology import OTA_CORE, OTA_CORE_PORTS

ROOT = Path(__file__).resolve().parents[1]
TEMPLATES = Path(__file__).resolve().parent / "templates"
NETLIST_DIR = ROOT / "netlist"
DOC_DIR = ROOT / "doc"

# label of the group that each of these devices opens, in topology order
OTA_CORE_GROUPS = {
    "M1": "tails",
    "M3": "input quad",
    "M7": "loads and replica",
    "M21": "cmfb amplifier",
}


def number(value):
    # ten significant digits drop float noise such as 0.42 * 3 = 1.2599999999999998
    return format(float(value), ".10g")


def _environment():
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


def render_ota_core(sizing):
    template = _environment().get_template("ota_core.spice.j2")
    return template.render(
        source=_source_name(sizing.path),
        ports=OTA_CORE_PORTS,
        groups=_groups(OTA_CORE, OTA_CORE_GROUPS, sizing.cells["ota_core"]),
    )


def render_device_table(sizing):
    template = _environment().get_template("ota_core_devices.rst.j2")
    devices = sizing.cells["ota_core"]
    return template.render(
        source=_source_name(sizing.path),
        devices=[(connection, devices[connection.name]) for connection in OTA_CORE],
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
    netlist_text = render_ota_core(sizing)
    table_text = render_device_table(sizing)
    return [write_atomic(Path(netlist_dir) / "ota_core.spice", netlist_text),
            write_atomic(Path(doc_dir) / "ota_core_devices.rst", table_text)]
