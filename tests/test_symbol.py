import math
import os
import re
import shutil
import subprocess

import pytest

from conftest import ROOT, SIZING
from lofts import kit, sizing, spice

XSCHEM = ROOT / "xschem"
SYMBOL = XSCHEM / "tunable_ota.sym"
TESTBENCH = XSCHEM / "tunable_ota_gm_tb.sch"
NETLIST = ROOT / "netlist" / "tunable_ota.spice"
SIGNOFF = ROOT / "signoff" / "tunable_ota.toml"


class FigureError(ValueError):
    pass


def printed_figure(output, name):
    """The one value printed as name = value or name=value."""
    found = re.findall(rf"(?<![\w.]){re.escape(name)}[ \t]*=[ \t]*([^\s,]*)", output)
    if len(found) != 1:
        raise FigureError(f"{name} printed {len(found)} times, expected once")
    try:
        value = float(found[0])
    except ValueError:
        raise FigureError(f"{name} is garbled: {found[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise FigureError(f"{name} is not finite: {found[0]!r}")
    return value


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} not found on PATH")
    return path


def subcircuit_ports():
    found = re.findall(r"^\.subckt\s+tunable_ota\s+(.+)$", NETLIST.read_text(), re.M | re.I)
    assert len(found) == 1, f"{NETLIST} holds {len(found)} .subckt tunable_ota lines"
    return found[0].split()


def symbol_pins():
    pins = []
    for line in SYMBOL.read_text().splitlines():
        if line.startswith("B 5 "):
            name = re.search(r"\bname=(\S+?)[\s}]", line)
            assert name, f"pin without a name in {SYMBOL}: {line!r}"
            pins.append(name.group(1))
    return pins


def netlist_testbench(folder):
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True)
    out = folder / "xschem"
    out.mkdir()

    # xschem without a ~/.xschem folder sometimes exits 1 and writes nothing
    command = [tool("xschem"), "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEM / "xschemrc"),
               "--tcl", "set undo_type memory", "-o", str(out), str(TESTBENCH)]
    result = subprocess.run(command, cwd=folder, env=dict(os.environ, HOME=str(home)),
                            stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)
    netlist = out / "tunable_ota_gm_tb.spice"
    assert result.returncode == 0 and netlist.is_file(), \
        f"xschem failed with status {result.returncode}:\n{result.stdout}{result.stderr}"
    return netlist.read_text()


def bench_gm(folder):
    command = [tool("signoff"), "sim", str(SIGNOFF), "gm", "--corner", "tt", "--schematic",
               "--at", "vdd=3.0", "--out", str(folder), "-j", "1"]
    result = subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True,
                            text=True, timeout=600)
    output = result.stdout + result.stderr
    assert result.returncode == 0, f"signoff sim gm failed with status {result.returncode}:\n{output}"
    return printed_figure(output, "gm_mid_us")


# symbol and testbench

def test_symbol_pins_follow_the_subcircuit():
    assert symbol_pins() == subcircuit_ports()


def test_testbench_values_follow_the_sizing():
    design = sizing.load(SIZING)
    found = re.search(r"\.param vdd=(\S+) vcm=(\S+) kmin=(\S+) kfs=(\S+)$", TESTBENCH.read_text(), re.M)
    assert found, f"{TESTBENCH.name} lacks its supply, common mode and control range"
    assert float(found.group(1)) == 3.0
    assert float(found.group(2)) == design.operating["vcm"]
    assert float(found.group(3)) == design.control["k_min"]
    assert float(found.group(4)) == design.control["k_fs"]


# testbench against the gm bench

def test_testbench_gm_matches_the_gm_bench(tmp_path):
    netlist = netlist_testbench(tmp_path)
    nets = ["irefsink" if port == "iref" else port for port in subcircuit_ports()]
    call = [line for line in netlist.splitlines() if line.lower().startswith("xdut ")]
    assert call == [" ".join(["xdut", *nets, "tunable_ota"])]
    assert not re.search(r"^\.subckt", netlist, re.M | re.I), "xschem wrote a subcircuit of its own"

    deck = ("* tunable_ota gm testbench of xschem at tt, 3.0 V, 27 C\n" + kit.section("tt")
            + f".include {NETLIST}\n" + netlist)
    gm_us = printed_figure(spice.run(deck, tmp_path / "ngspice", "gm_tb"), "gm_us")
    gm_mid_us = bench_gm(tmp_path / "gm")
    print(f"testbench gm_us = {gm_us:.4f}, gm bench gm_mid_us = {gm_mid_us:.4f}")
    assert gm_us == pytest.approx(gm_mid_us, rel=0.01)


# figure reader

def test_reader_takes_both_forms():
    assert printed_figure("No. of Data Rows : 2\ngm_us = 9.301328e+01\n", "gm_us") == pytest.approx(93.01328)
    assert printed_figure("gm tt vdd=3.0: gm_min_us=3.268, gm_mid_us=93.013, k_mid=2.785\n",
                          "gm_mid_us") == pytest.approx(93.013)


@pytest.mark.parametrize("output, message", [
    ("No. of Data Rows : 2\n", "printed 0 times"),
    ("gm_us = 9.3e+01\ngm_us = 9.4e+01\n", "printed 2 times"),
    ("gm_us = \n", "garbled"),
    ("gm_us = 9.3e+0x1\n", "garbled"),
    ("gm_us = nan\n", "not finite"),
])
def test_reader_refuses_a_missing_or_garbled_gm(output, message):
    with pytest.raises(FigureError, match=message):
        printed_figure(output, "gm_us")
