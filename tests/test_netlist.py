import os
import re
import subprocess
import sys

import pytest

from conftest import ROOT, SIZING, set_value
from lofts import MODELS, netlist, sizing
from lofts.cli import main
from lofts.topology import OTA_CORE, OTA_CORE_PORTS

COMMITTED = ROOT / "netlist" / "ota_core.spice"


def instances(text):
    units = {}
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        name, drain, gate, source, bulk, model, *parameters = line.split()
        device, k = re.fullmatch(r"X(\w+?)_(\d+)", name).groups()
        values = dict(parameter.split("=") for parameter in parameters)
        units.setdefault(device, []).append({
            "k": int(k),
            "nets": (drain, gate, source, bulk),
            "model": model,
            "l": float(values["L"]),
            "w": float(values["W"]),
            "nf": int(values["nf"]),
            "keys": sorted(values),
        })
    return units


@pytest.fixture(scope="module")
def written(design, tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlist")
    path, table = netlist.write_netlists(design, folder, folder)
    assert (path, table) == (folder / "ota_core.spice", folder / "ota_core_devices.rst")
    return path.read_text()


# the gate map of equations 1 to 4 and Iout = (I3 + I6) - (I4 + I5)
INPUT_QUAD = {
    "M3": ("outn", "inp", "p1", "vss"),
    "M4": ("outp", "inn", "p1", "vss"),
    "M5": ("outp", "inp", "p2", "vss"),
    "M6": ("outn", "inn", "p2", "vss"),
}


@pytest.mark.parametrize("device", sorted(INPUT_QUAD))
def test_input_quad_nets(written, device):
    units = instances(written)[device]
    assert units
    for unit in units:
        assert unit["nets"] == INPUT_QUAD[device]


def test_every_device_follows_topology(written):
    units = instances(written)
    assert set(units) == {connection.name for connection in OTA_CORE}
    for connection in OTA_CORE:
        expected = (connection.drain, connection.gate, connection.source, connection.bulk)
        for unit in units[connection.name]:
            assert unit["nets"] == expected
            assert unit["model"] == MODELS[connection.type]


def test_units_and_sizes_match_sizing(written, design):
    units = instances(written)
    for name, device in design.cells["ota_core"].items():
        assert [unit["k"] for unit in units[name]] == list(range(1, device.units + 1)), name
        for unit in units[name]:
            assert unit["keys"] == ["L", "W", "nf"]
            assert unit["l"] == pytest.approx(device.l, abs=1e-9)
            assert unit["w"] == pytest.approx(device.w * device.nf, abs=1e-9)
            assert unit["nf"] == device.nf


def test_uneven_sizes_are_written(sizing_text, tmp_path):
    text = set_value(sizing_text, "ota_core.M1", "w", "0.42")
    text = set_value(text, "ota_core.M1", "nf", "3")
    text = set_value(text, "ota_core.M1", "l", "0.505")
    rendered = netlist.render_ota_core(sizing.parse(text))
    assert "XM1_8 p1 vg1 vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.505 W=1.26 nf=3\n" in rendered


def test_no_multiplier(written):
    assert not re.search(r"(?i)\bm\s*=", written)


def test_ports_and_subcircuit(written):
    lines = written.splitlines()
    assert lines.count(".subckt ota_core " + " ".join(OTA_CORE_PORTS)) == 1
    assert lines[-1] == ".ends ota_core"


def test_groups_are_labelled(written):
    labels = [line for line in written.splitlines()[1:] if line.startswith("*")]
    assert labels == ["* tails", "* input quad", "* loads and replica", "* cmfb amplifier"]


def test_title_names_generator(written):
    title = written.splitlines()[0]
    assert title.startswith("* ota_core")
    assert "lofts.netlist" in title
    assert "design/sizing.toml" in title


def test_committed_netlist_is_current(design):
    assert COMMITTED.read_text() == netlist.render_ota_core(design)


def test_rendering_is_repeatable(design):
    assert netlist.render_ota_core(design) == netlist.render_ota_core(sizing.load(SIZING))


# failed builds

def test_failed_sizing_leaves_netlist(sizing_text, tmp_path):
    folder = tmp_path / "netlist"
    folder.mkdir()
    (folder / "ota_core.spice").write_text("previous\n")
    bad = tmp_path / "sizing.toml"
    bad.write_text(set_value(sizing_text, "ota_core.M3", "l", "0.495"))

    assert main(["netlist", str(bad), "--output", str(folder), "--doc", str(folder)]) == 2
    assert os.listdir(folder) == ["ota_core.spice"]
    assert (folder / "ota_core.spice").read_text() == "previous\n"


def test_failed_write_leaves_no_temporary(design, tmp_path, monkeypatch):
    (tmp_path / "ota_core.spice").write_text("previous\n")

    def refuse(source, target):
        raise OSError("refused")

    monkeypatch.setattr(netlist.os, "replace", refuse)
    with pytest.raises(OSError, match="refused"):
        netlist.write_netlists(design, tmp_path, tmp_path)
    assert os.listdir(tmp_path) == ["ota_core.spice"]
    assert (tmp_path / "ota_core.spice").read_text() == "previous\n"


def test_command_line_reports_one_line(sizing_text, tmp_path):
    bad = tmp_path / "sizing.toml"
    bad.write_text(set_value(sizing_text, "ota_core.M3", "w", '"wide"'))
    folder = tmp_path / "netlist"

    result = subprocess.run(
        [sys.executable, "-m", "lofts", "netlist", str(bad), "--output", str(folder), "--doc", str(folder)],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert result.returncode == 2
    assert result.stdout == ""
    assert result.stderr.count("\n") == 1
    assert result.stderr.startswith("lofts: ota_core.M3.w: 'wide' is not a number")
    assert not folder.exists()


def test_command_line_writes_netlist(tmp_path):
    result = subprocess.run(
        [sys.executable, "-m", "lofts", "netlist", "design/sizing.toml", "--output", str(tmp_path),
         "--doc", str(tmp_path)],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "ota_core.spice").read_text() == COMMITTED.read_text()
    assert (tmp_path / "ota_core_devices.rst").read_text() == (ROOT / "doc" / "ota_core_devices.rst").read_text()
