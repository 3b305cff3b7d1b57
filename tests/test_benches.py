import importlib.util
import math
import re

import numpy as np
import pytest
from scipy.optimize import brentq

from conftest import ROOT, SIZING, STAND_IN_CONTROL, printed
from lofts import engine, sizing, spice
from lofts import noise_share
from lofts.benchdeck import DeckError, compose, control_block
from lofts.topology import TUNABLE_OTA_PORT_TABLE

BENCHES = ROOT / "benches"
NETLIST = ROOT / "netlist" / "tunable_ota.spice"
DECKS = ("gm", "hd3", "gain", "cmfb", "noise", "mc")
# control range of the decks, held equal to the sizing below
K_MIN, K_FS = (sizing.load(SIZING).control[key] for key in ("k_min", "k_fs"))
MIDDLE = round(0.5 * (K_MIN + K_FS), 3)
PROBE = "vinject vgload cmfb dc 0 ac 1\niinject 0 vgload dc 0 ac 0\n"


def module(name):
    spec = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
    loaded = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loaded)
    return loaded


fft = module("hd3_fft")
loop = module("cmfb_loop")


@pytest.fixture(autouse=True)
def no_signoff_folder(bench_outside_signoff):
    pass


# deck values

@pytest.mark.parametrize("name", DECKS)
def test_deck_values_follow_the_sizing(name):
    design = sizing.load(SIZING)
    text = (BENCHES / f"{name}.sp").read_text()
    found = re.search(r"^\.param kmin=(\S+) kfs=(\S+) vcm=(\S+)$", text, re.M)
    assert found, f"benches/{name}.sp lacks its control range"
    assert float(found.group(1)) == design.control["k_min"]
    assert float(found.group(2)) == design.control["k_fs"]
    assert float(found.group(3)) == design.operating["vcm"]


def test_port_tables_give_the_common_mode_of_the_sizing():
    vcm = f"{sizing.load(SIZING).operating['vcm']:g} V"
    described = {name: text for name, _, text in TUNABLE_OTA_PORT_TABLE}
    for port in ("inp", "inn", "vcm"):
        assert vcm in described[port], f"port {port} does not give vcm = {vcm}"
    rows = re.findall(r"^   \* - (inp, inn|vcm)\n     - input\n     - (.*)$", (ROOT / "doc" / "tunable_ota.rst").read_text(),
                      re.M)
    assert len(rows) == 2 and all(vcm in text for _, text in rows), "doc/tunable_ota.rst does not give vcm"


def test_gain_deck_reads_at_the_engine_gain_point():
    text = (BENCHES / "gain.sp").read_text()
    found = re.findall(r"^\.param gmgain=(\S+)$", text, re.M)
    assert len(found) == 1, "benches/gain.sp lacks its gain point"
    assert float(found[0]) == pytest.approx(1e-6 * engine.GAIN_GM_US, rel=1e-12)
    assert re.search(r"^\.csparam gmgain=\{gmgain\}$", text, re.M)


# hd3 post script

def sine_record(periods=16, samples=128, third_dbc=-60.0, sign=1.0, frequency=1e6, span=None):
    count = periods * samples
    span = periods / frequency if span is None else span
    time = np.linspace(0.0, span, count + 1) + 4e-6
    phase = 2 * np.pi * frequency * (time - 4e-6)
    third = sign * 10 ** (third_dbc / 20) * 3e-6
    values = 3e-6 * np.sin(phase) + third * np.sin(3 * phase) + 1e-7 * np.cos(2 * phase) + 2e-6
    return time, values


def write_record(path, time, values, header="time i(vshort)"):
    lines = [f" {header}"] + [f" {t:.8e} {v:.8e}" for t, v in zip(time, values)]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_third_harmonic_of_a_synthetic_sine(sign):
    hd3, amplitude = fft.hd3_dbc(*sine_record(third_dbc=-52.0, sign=sign))
    assert hd3 == pytest.approx(-52.0, abs=0.1)
    assert amplitude == pytest.approx(3e-6, rel=1e-6)


def test_record_read_back_from_a_file(tmp_path):
    path = write_record(tmp_path / "hd3_record.txt", *sine_record(third_dbc=-55.0))
    hd3, _ = fft.hd3_dbc(*fft.read_record(path))
    assert hd3 == pytest.approx(-55.0, abs=0.1)


def test_record_of_a_part_period_is_refused():
    with pytest.raises(fft.RecordError, match="whole number"):
        fft.hd3_dbc(*sine_record(span=15.5e-6))


@pytest.mark.parametrize("steps, accepted", [(0.5e-3, True), (2e-3, False)])
def test_record_length_just_inside_and_just_past_its_tolerance(steps, accepted):
    step = 1e-6 / 128
    time, values = sine_record(span=16e-6 + steps * step)
    if accepted:
        fft.hd3_dbc(time, values)
    else:
        with pytest.raises(fft.RecordError, match="whole number"):
            fft.hd3_dbc(time, values)


def test_records_too_short_or_too_coarse_are_refused():
    with pytest.raises(fft.RecordError, match="at least"):
        fft.hd3_dbc(*sine_record(periods=3))
    with pytest.raises(fft.RecordError, match="third harmonic"):
        fft.hd3_dbc(*sine_record(samples=4))


def test_uneven_grid_is_refused():
    time, values = sine_record()
    time[100] += 0.3 * (time[1] - time[0])
    with pytest.raises(fft.RecordError, match="uniform"):
        fft.hd3_dbc(time, values)


@pytest.mark.parametrize("content, reason", [
    (None, "no record"),
    ("", "empty"),
    (" time v(outp)\n 0 1\n", "lacks"),
    (" time i(vshort)\n 0 1\n 1e-9 x\n", "not a number"),
    (" time i(vshort)\n 0 1 2\n", "fields"),
])
def test_missing_or_garbled_record_fails(tmp_path, capsys, content, reason):
    path = tmp_path / "hd3_record.txt"
    if content is not None:
        path.write_text(content)
    with pytest.raises(fft.RecordError, match=reason):
        fft.read_record(path)
    assert fft.main(["--record", str(path)]) == 1
    assert "hd3_dbc" not in capsys.readouterr().out


def test_post_script_reads_the_run_folder(tmp_path, monkeypatch, capsys):
    write_record(tmp_path / "hd3_record.txt", *sine_record(third_dbc=-51.0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert fft.main([]) == 0
    out = capsys.readouterr().out
    assert printed(out, "hd3_dbc") == pytest.approx(-51.0, abs=0.1)
    assert printed(out, "iout_peak_ua") == pytest.approx(6.0, rel=1e-3)


def test_post_script_without_a_folder_fails(capsys):
    assert fft.main([]) == 2


# cmfb post script on a synthetic loop

def synthetic_loop(gain_low, gain_high):
    """Two poles at 1 kHz and 5 MHz, a driver of 1 kohm into 3.18 pF at vgload, gain set by k."""
    return "\n".join([
        "* synthetic common-mode loop",
        ".csparam kmin=0.12",
        ".csparam kfs=5.65",
        "vk k 0 0.12",
        f"bfirst 0 n1 i = (v(k) < 1 ? {gain_low:g} : {gain_high:g}) * 1m * v(vgload)",
        "rfirst n1 0 1k",
        "cfirst n1 0 159.155n",
        "bsecond 0 n2 i = 1m * v(n1)",
        "rsecond n2 0 1k",
        "csecond n2 0 31.831p",
        "edrive nd 0 n2 0 -1",
        "rdrive nd cmfb 1k",
        "cgate vgload 0 3.1831p",
    ])


def analytic_loop(gain):
    def value(frequency):
        s = 2j * np.pi * frequency
        return gain / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 5e6)) * (1 + s / (2 * np.pi * 50e6)))

    unity = brentq(lambda frequency: abs(value(frequency)) - 1.0, 1e3, 1e9)
    return 20 * math.log10(gain), unity, 180.0 + math.degrees(np.angle(value(unity)))


def probe_and_control():
    text = (BENCHES / "cmfb.sp").read_text()
    return text[text.index("* probe"):text.index(".endc") + len(".endc")]


def run_synthetic(folder, gain_low, gain_high):
    deck = synthetic_loop(gain_low, gain_high) + "\n" + probe_and_control() + "\n.end\n"
    spice.run(deck, folder, name="loop")
    return folder


@pytest.mark.parametrize("gains", [(1000.0, 300.0), (300.0, 1000.0)])
def test_loop_reduction_against_a_known_three_pole_loop(tmp_path, capsys, gains):
    folder = run_synthetic(tmp_path, *gains)
    assert loop.main(["--folder", str(folder)]) == 0
    out = capsys.readouterr().out
    for end, gain in zip(loop.ENDS, gains):
        low, unity, margin = analytic_loop(gain)
        assert printed(out, f"gain_{end}_db") == pytest.approx(low, abs=0.05)
        assert printed(out, f"ugf_{end}_mhz") == pytest.approx(unity / 1e6, rel=0.01)
        assert printed(out, f"pm_{end}_deg") == pytest.approx(margin, abs=0.5)
    assert printed(out, "pm_deg") == pytest.approx(analytic_loop(1000.0)[2], abs=0.5)


@pytest.mark.parametrize("found, end", [
    ({"kmin": (30.0, 1e6, 70.0), "kfs": (25.0, 2e6, 80.0)}, "kmin"),
    ({"kmin": (30.0, 1e6, 80.0), "kfs": (25.0, 2e6, 70.0)}, "kfs"),
])
def test_worst_end_is_the_least_margin(found, end):
    assert loop.worst(found) == end
    assert loop.worst(dict(reversed(list(found.items())))) == end


def test_missing_or_garbled_loop_run_fails(tmp_path, capsys):
    folder = run_synthetic(tmp_path, 1000.0, 300.0)
    (folder / "cmfb_kfs_current.raw").unlink()
    assert loop.main(["--folder", str(folder)]) == 1
    (folder / "cmfb_kfs_current.raw").write_bytes(b"Title: garbled\nNo binary section\n")
    assert loop.main(["--folder", str(folder)]) == 1
    assert "pm_deg" not in capsys.readouterr().out
    assert loop.main([]) == 2


def test_positive_feedback_fails(tmp_path, capsys):
    folder = run_synthetic(tmp_path, -1000.0, 300.0)
    assert loop.main(["--folder", str(folder)]) == 1
    assert "not negative feedback" in capsys.readouterr().err


# second simulations on the schematic, tt, 3.0 V

def test_hd3_against_the_fourier_of_ngspice(tmp_path, capsys):
    deck = compose("hd3", {"vdd": 3.0}, {"wrdata hd3_record.txt i(vshort)\n":
                                         "wrdata hd3_record.txt i(vshort)\nfourier 1meg i(vshort)\n"})
    output = spice.run(deck, tmp_path)
    rows = re.findall(r"^\s*3\s+3e\+06\s+\S+\s+\S+\s+(\S+)\s", output, re.M)
    assert len(rows) == 1, "no third harmonic in the fourier table"
    assert fft.main(["--record", str(tmp_path / "hd3_record.txt")]) == 0
    hd3 = printed(capsys.readouterr().out, "hd3_dbc")
    assert hd3 == pytest.approx(20 * math.log10(float(rows[0])), abs=0.2)
    assert hd3 < -40.0


def test_loop_gain_against_a_loop_broken_by_inductor_and_capacitor(tmp_path, capsys):
    spice.run(compose("cmfb", {"vdd": 3.0, "cload": "1p"}), tmp_path / "probe")
    assert loop.main(["--folder", str(tmp_path / "probe")]) == 0
    out = capsys.readouterr().out

    broken = "lbreak cmfb vgload 1e9\ncinject vgload drive 1e3\nvdrive drive 0 dc 0 ac 1\n"
    control = ".control\nset filetype=binary\nac dec 20 1 1g\nwrite broken.raw v(cmfb) v(vgload)\n.endc"
    spice.run(compose("cmfb", {"vdd": 3.0, "cload": "1p"}, {PROBE: broken, control_block("cmfb"): control}),
              tmp_path / "broken")
    vectors = spice.read_raw(tmp_path / "broken" / "broken.raw", "complex")
    low, unity, margin = loop.margins(vectors["frequency"].real, -vectors["v(cmfb)"] / vectors["v(vgload)"])

    # the broken loop leaves cmfb without the trim gates, so only its margin may read higher
    assert printed(out, "gain_kmin_db") == pytest.approx(low, abs=0.1)
    assert printed(out, "ugf_kmin_mhz") == pytest.approx(unity / 1e6, rel=0.05)
    assert 0.0 <= margin - printed(out, "pm_kmin_deg") <= 10.0


def core_units(devices):
    text = NETLIST.read_text()
    start = text.index(".subckt ota_core")
    core = text[start:text.index(".ends", start)]
    found = re.findall(r"^XM(\d+)_(\d+) \S+ \S+ \S+ \S+ (sky130\S+)", core, re.M)
    return {device: [f"@m.xdut.xcore.xm{device}_{unit}.m{model}[gm]" for name, unit, model in found
                     if name == device] for device in devices}


def test_noise_against_the_thermal_noise_of_the_signal_devices(tmp_path):
    units = core_units(("3", "4", "5", "6", "7", "8", "9", "10"))
    vectors = [name for names in units.values() for name in names]
    before = "noise v(nout) vdiff dec 10 10k 1meg\n"
    extra = f"save {' '.join(vectors)}\nop\nset filetype=binary\nwrite gm.raw\ndelete all\n"
    output = spice.run(compose("noise", {"vdd": 3.0}, {before: extra + before}), tmp_path)
    points = spice.read_raw(tmp_path / "gm.raw")
    total = sum(float(points[name.lower()][0]) for name in vectors)

    # every input, load and trim device reaches Iout whole; 4kT (2/3) gm each
    gm = printed(output, "gm_55_us") * 1e-6
    hand = math.sqrt(4 * 1.380649e-23 * 300.15 * (2 / 3) * total) / gm * 1e9
    ratio = printed(output, "vn_100k_nv") / hand
    # the kit's thermal noise model reads about 1.2 times the long-channel figure here
    assert 1.0 < ratio < 1.5


# deck assembly

def test_deck_assembly_refuses_a_missing_line_or_deck():
    with pytest.raises(DeckError, match="no 'nothing"):
        compose("gm", {"vdd": 3.0}, {"nothing like this\n": ""})
    with pytest.raises(DeckError, match="nokit"):
        compose("nokit", {"vdd": 3.0})


def test_row_values_come_after_the_bench():
    deck = compose("gm", {"vdd": 3.0})
    assert deck.index(".param vdd=3.3") < deck.index(".param vdd=3.0") < deck.index(".end\n")
    assert control_block("gm").startswith(".control") and control_block("gm").endswith(".endc")


# noise by device

def noise_plot(m3=(3e-12, 1e-12), m7=(2e-12, 0.5e-12), whole=None, gain=27.5e-6):
    thermal3, flicker3 = m3
    thermal7, flicker7 = m7
    first = "onoise.m.xdut.xcore.xm3_1.msky130_fd_pr__nfet_g5v0d10v5"
    second = "onoise.m.xdut.xcore.xm7_1.msky130_fd_pr__pfet_g5v0d10v5"
    total3 = math.hypot(thermal3, flicker3)
    total7 = math.hypot(thermal7, flicker7)
    whole = math.hypot(total3, total7) if whole is None else whole

    def at_100k(value):
        return np.array([0.0, value, 0.0])

    return {
        "frequency": np.array([1e4, 1e5, 1e6]),
        "onoise_spectrum": at_100k(whole),
        "inoise_spectrum": at_100k(whole / gain),
        first: at_100k(total3), first + ".id": at_100k(thermal3), first + ".1overf": at_100k(flicker3),
        second: at_100k(total7), second + ".id": at_100k(thermal7), second + ".1overf": at_100k(flicker7),
    }


@pytest.mark.parametrize("m3, m7, first", [((3e-12, 1e-12), (2e-12, 0.5e-12), "m3"),
                                           ((2e-12, 0.5e-12), (3e-12, 1e-12), "m7")])
def test_noise_shares_add_up_and_rank_in_both_orders(m3, m7, first):
    devices, whole, gain = noise_share.shares(noise_plot(m3, m7))
    assert gain == pytest.approx(27.5e-6)
    assert devices[("core", "m3")]["total"] == pytest.approx(m3[0] ** 2 + m3[1] ** 2)
    assert devices[("core", "m3")]["1overf"] == pytest.approx(m3[1] ** 2)
    assert sum(entry["total"] for entry in devices.values()) == pytest.approx(whole)
    assert noise_share.ranked(devices)[0][0] == ("core", first)


def test_a_negative_density_counts_against_the_whole():
    plot = noise_plot()
    name = "onoise.m.xdut.xcore.xm7_1.msky130_fd_pr__pfet_g5v0d10v5"
    plot[name] = -plot[name]
    plot["onoise_spectrum"] = np.array([0.0, math.sqrt(3e-12 ** 2 + 1e-12 ** 2 - plot[name][1] ** 2), 0.0])
    devices, _, _ = noise_share.shares(plot)
    assert devices[("core", "m7")]["total"] < 0


@pytest.mark.parametrize("change, reason", [
    (lambda plot: plot.pop("onoise_spectrum"), "lacks onoise_spectrum"),
    (lambda plot: plot.update(frequency=np.array([1e4, 1.1e5, 1e6])), "no point"),
    (lambda plot: plot.update(onoise_spectrum=np.array([0.0, math.sqrt(1.012) * plot["onoise_spectrum"][1], 0.0])),
     "add up"),
    (lambda plot: plot.update({"onoise.m.xdut.xcore.xm3_1.msky130_fd_pr__nfet_g5v0d10v5.id":
                               np.array([0.0, math.nan, 0.0])}), "nan"),
    (lambda plot: [plot.pop(name) for name in list(plot) if name.startswith("onoise.")], "no device"),
])
def test_noise_plot_that_cannot_be_listed_fails(change, reason):
    plot = noise_plot()
    change(plot)
    with pytest.raises(noise_share.NoiseError, match=reason):
        noise_share.shares(plot)


def test_noise_sum_just_inside_its_tolerance():
    plot = noise_plot()
    plot["onoise_spectrum"] = plot["onoise_spectrum"] * math.sqrt(1.009)
    noise_share.shares(plot)


def test_noise_listing_of_the_schematic(tmp_path):
    assert noise_share.main(["--folder", str(tmp_path / "run"), "--output", str(tmp_path / "list.txt")]) == 0
    text = (tmp_path / "list.txt").read_text()
    shares = dict(re.findall(r"^core\s+(M[3-6])\s+(\S+)", text, re.M))
    assert set(shares) == {"M3", "M4", "M5", "M6"} and sum(map(float, shares.values())) > 50.0
    assert re.search(r"^reference\s+MT\s", text, re.M)


# decks on a behavioural stand-in of the block

def stand_in(gm, supply, cubic="0"):
    """tunable_ota with Gm and supply current set by k, read from the ictrl current over the iref current."""
    return "\n".join([
        *STAND_IN_CONTROL,
        "rvcm vcm vss 1meg",
        "routp outp vss 1meg",
        "routn outn vss 1meg",
        f"bout outn outp i = 0.5 * (({gm}) * (v(inp) - v(inn)) + ({cubic}) * (v(inp) - v(inn)) ^ 3)",
        f"bsupply vdd vss i = {supply}",
        ".ends",
    ])


def run_on_stand_in(name, folder, circuit, params=None):
    text = (BENCHES / f"{name}.sp").read_text().rstrip()
    assert text.endswith(".end")
    values = [f".param {key}={value}" for key, value in (params or {}).items()]
    spice.run("\n".join([text[:-len(".end")], circuit, *values, ".end"]) + "\n", folder, name=name)
    return (folder / f"{name}.out").read_text()


@pytest.mark.parametrize("shape, best", [
    ("20u * v(kk)", K_FS),
    ("130u - 20u * v(kk)", K_MIN),
    (f"100u - 10u * (v(kk) - {MIDDLE}) ^ 2", MIDDLE),
])
def test_gm_deck_reads_the_greatest_gm_and_its_supply_current(tmp_path, shape, best):
    output = run_on_stand_in("gm", tmp_path, stand_in(shape, "100u + 10u * v(kk)"), {"vdd": 3.3})
    points = np.linspace(K_MIN, K_FS, 11)

    def gm(k):
        return eval(shape.replace("v(kk)", "k").replace("u", "e-6").replace("^", "**"))

    values = [gm(k) for k in points]
    top = points[int(np.argmax(values))]
    assert top == pytest.approx(best, abs=0.3)
    assert printed(output, "gm_max_us") == pytest.approx(1e6 * max(values), rel=1e-4)
    assert printed(output, "gm_min_us") == pytest.approx(1e6 * min(values), rel=1e-4)
    assert printed(output, "k_gm_max") == pytest.approx(top, rel=1e-6)
    # stand-in current, iref and ictrl all come from vdd
    idd = 100e-6 + 10e-6 * top + 3.3e-6 * (1 + top)
    assert printed(output, "idd_ua") == pytest.approx(1e6 * idd, rel=1e-3)


def test_hd3_deck_finds_55_us_and_reads_a_known_cubic(tmp_path, capsys):
    cubic = 5.5e-5
    output = run_on_stand_in("hd3", tmp_path, stand_in("20u * v(kk)", "100u", f"{cubic:g}"), {"vdd": 3.3})
    gm = printed(output, "gm_55_us") * 1e-6
    assert gm == pytest.approx(55e-6, rel=0.005)
    assert printed(output, "k_55") == pytest.approx(gm / 20e-6, rel=1e-3)
    assert fft.main(["--record", str(tmp_path / "hd3_record.txt")]) == 0
    # v = A sin: third harmonic c A^3 / 4 over g A + 3 c A^3 / 4
    amplitude = 0.1
    expected = 20 * math.log10(cubic * amplitude ** 3 / 4 / (gm * amplitude + 0.75 * cubic * amplitude ** 3))
    assert printed(capsys.readouterr().out, "hd3_dbc") == pytest.approx(expected, abs=0.1)


def test_hd3_deck_fails_when_55_us_is_out_of_range(tmp_path):
    with pytest.raises(spice.SpiceError):
        run_on_stand_in("hd3", tmp_path, stand_in("5u * v(kk)", "100u"), {"vdd": 3.3})
    assert "k_55 = failed" in (tmp_path / "hd3.out").read_text()
    assert not (tmp_path / "hd3_record.txt").exists()


def test_noise_deck_refuses_a_grid_without_100_khz(tmp_path):
    text = (BENCHES / "noise.sp").read_text().replace("dec 10 10k 1meg", "dec 10 20k 1meg")
    deck = text.rstrip()[:-len(".end")] + stand_in("20u * v(kk)", "100u") + "\n.param vdd=3.3\n.end\n"
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tmp_path, name="noise")
    assert "vn_100k_nv = failed" in (tmp_path / "noise.out").read_text()
