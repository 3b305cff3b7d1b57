import os
import re
import subprocess
import sys

import pytest

from conftest import ROOT, SIZING, set_value
from lofts import MODELS, netlist, sizing
from lofts.cli import main
from lofts.topology import (BIAS_REF, BIAS_REF_PORTS, GM_CONTROL, GM_CONTROL_PORTS, OTA_CORE, OTA_CORE_PORTS,
                            TUNABLE_OTA, TUNABLE_OTA_PORTS)

WRITTEN = ("ota_core.spice", "gm_control.spice", "bias_ref.spice", "tunable_ota.spice",
           "ota_core_devices.rst", "gm_control_devices.rst", "bias_ref_devices.rst")
CELLS = {"ota_core": (OTA_CORE, OTA_CORE_PORTS), "gm_control": (GM_CONTROL, GM_CONTROL_PORTS),
         "bias_ref": (BIAS_REF, BIAS_REF_PORTS)}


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
def folder(design, tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlist")
    paths = netlist.write_netlists(design, folder, folder)
    assert paths == [folder / name for name in WRITTEN]
    return folder


@pytest.fixture(scope="module")
def written(folder):
    return (folder / "ota_core.spice").read_text()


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
    rendered = netlist.render_cell(sizing.parse(text), "ota_core")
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


@pytest.mark.parametrize("name", WRITTEN)
def test_committed_files_are_current(folder, name):
    committed = ROOT / ("netlist" if name.endswith(".spice") else "doc") / name
    assert committed.read_text() == (folder / name).read_text()


def test_rendering_is_repeatable(design):
    assert netlist.render_tunable_ota(design) == netlist.render_tunable_ota(sizing.load(SIZING))


# gm_control, bias_ref and the block

@pytest.mark.parametrize("cell", ["gm_control", "bias_ref"])
def test_control_and_reference_follow_topology(folder, design, cell):
    text = (folder / f"{cell}.spice").read_text()
    connections, ports = CELLS[cell]
    lines = text.splitlines()
    assert lines[0].startswith(f"* {cell}, written by lofts.netlist from design/sizing.toml")
    assert lines.count(f".subckt {cell} " + " ".join(ports)) == 1
    assert lines[-1] == f".ends {cell}"
    assert not re.search(r"(?i)\bm\s*=", text)

    units = instances(text)
    assert set(units) == {connection.name for connection in connections}
    for connection in connections:
        device = design.cells[cell][connection.name]
        assert [unit["k"] for unit in units[connection.name]] == list(range(1, device.units + 1))
        for unit in units[connection.name]:
            assert unit["nets"] == (connection.drain, connection.gate, connection.source, connection.bulk)
            assert unit["model"] == MODELS[connection.type]
            assert unit["w"] == pytest.approx(device.w * device.nf, abs=1e-9)
            assert unit["l"] == pytest.approx(device.l, abs=1e-9)


def test_loop_diodes_and_tails_share_one_unit(folder, design):
    loop = instances((folder / "gm_control.spice").read_text())
    tails = instances((folder / "ota_core.spice").read_text())
    for name in ("M11", "M12", "M13", "M14", "M15"):
        assert {key: loop[name][0][key] for key in ("w", "l", "nf")} == \
            {key: tails["M1"][0][key] for key in ("w", "l", "nf")}


def subcircuits(text):
    found = re.findall(r"^\.subckt (\w+) .*?^\.ends \1$", text, re.M | re.S)
    bodies = re.findall(r"^(\.subckt \w+ .*?^\.ends \w+)$", text, re.M | re.S)
    return dict(zip(found, bodies))


def test_block_holds_each_cell_as_written_alone(folder):
    block = subcircuits((folder / "tunable_ota.spice").read_text())
    assert list(block) == ["ota_core", "gm_control", "bias_ref", "tunable_ota"]
    for cell in CELLS:
        alone = subcircuits((folder / f"{cell}.spice").read_text())
        assert block[cell] == alone[cell]


def test_block_instances_join_the_cells(folder):
    lines = subcircuits((folder / "tunable_ota.spice").read_text())["tunable_ota"].splitlines()
    assert lines[0] == ".subckt tunable_ota " + " ".join(TUNABLE_OTA_PORTS)
    placed = {line.split()[0]: line.split()[1:] for line in lines[1:-1]}
    assert list(placed) == [instance.name for instance in TUNABLE_OTA]
    ports = {"ota_core": OTA_CORE_PORTS, "gm_control": GM_CONTROL_PORTS, "bias_ref": BIAS_REF_PORTS}
    joined = {}
    for instance in TUNABLE_OTA:
        *nets, cell = placed[instance.name]
        assert cell == instance.cell
        assert len(nets) == len(ports[cell])
        for port, net in zip(ports[cell], nets):
            joined.setdefault(net, set()).add(f"{instance.name}.{port}")

    # the control current drives both VG1 nodes, and the loop gates the second tail
    assert joined["ictrl"] == {"xcore.vg1", "xcontrol.vg1"}
    assert joined["vg2"] == {"xcore.vg2", "xcontrol.vg2"}
    assert joined["ia"] == {"xcontrol.ia", "xreference.ia"}
    assert joined["ib"] == {"xcontrol.ib", "xreference.ib"}
    assert joined["iref"] == {"xreference.iref"}
    for net in set(joined) - {"ictrl", "vg2", "ia", "ib", "iref", "vdd", "vss"}:
        assert joined[net] == {f"xcore.{net}"}, net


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
    for name in WRITTEN:
        committed = ROOT / ("netlist" if name.endswith(".spice") else "doc") / name
        assert (tmp_path / name).read_text() == committed.read_text(), name
