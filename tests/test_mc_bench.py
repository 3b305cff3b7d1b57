import math
import re
import shutil

import pytest

from conftest import ROOT
from lofts import spice
from lofts.benchdeck import compose
from test_benches import (K_FS, K_MIN, analytic_loop, module, printed, run_on_stand_in, run_synthetic, sine_record,
                          stand_in, write_record)

mc = module("mc_sample")
fft = module("hd3_fft")
loop = module("cmfb_loop")

LIMITS = ROOT / "signoff" / "tunable_ota.limits.toml"

# figures just inside their limits, in the deck's order
INSIDE = {"gm_kmin_us": 9.99, "gm_kfs_us": 100.01, "idd_ua": 399.99, "k_low": 0.5, "offset_low_mv": 0.3,
          "k_mid": 2.75, "offset_mv": -0.4, "k_high": 5.0, "offset_high_mv": 0.2}

# synthetic loops as (gain at kmin, gain at kfs), named by their least margin
LOOPS = {"steady": (1000.0, 300.0), "close": (3000.0, 1000.0), "poor": (5000.0, 300.0)}


def looped_stand_in(gm, supply="100u", offset="0", cubic="0"):
    """stand_in of tests/test_benches.py with an input offset and a common-mode loop from vgload to cmfb."""
    text = stand_in(gm, supply, cubic)
    assert text.count("(v(inp) - v(inn))") == 2 and "rcmfb cmfb vss 1meg\n" in text
    text = text.replace("(v(inp) - v(inn))", f"(v(inp) - v(inn) + ({offset}))")

    # vgload pulls both outputs down and cmfb follows their sum: negative feedback, gain 100
    common = ["gpullp outp vss vgload vss 10u", "gpulln outn vss vgload vss 10u",
              "bsense drive vss v = 5 * (v(outp) + v(outn))", "rdrive drive cmfb 1k", "cgate vgload vss 1p"]
    return text.replace("rcmfb cmfb vss 1meg\n", "").replace(".ends", "\n".join(common) + "\n.ends")


def run_mc(folder, circuit):
    output = run_on_stand_in("mc", folder, circuit, {"vdd": 3.0})
    return output, mc.read_figures(folder / mc.FIGURES)


def sample(folder):
    return mc.main(["--folder", str(folder), "--limits", str(LIMITS)])


# deck on the stand-in

@pytest.mark.parametrize("planted", [1e-3, -1e-3])
def test_servo_finds_the_planted_offset_with_its_sign(tmp_path, planted):
    _, figures = run_mc(tmp_path, looped_stand_in("20u * v(kk)", offset=f"{planted:g}"))
    for name in ("offset_low_mv", "offset_mv", "offset_high_mv"):
        assert figures[name] == pytest.approx(-1e3 * planted, abs=0.02)


def test_servo_steps_to_the_hand_k_of_each_gm(tmp_path):
    output, figures = run_mc(tmp_path, looped_stand_in("20u * v(kk)", offset="1m"))
    for level, gm in (("low", 10e-6), ("mid", 55e-6), ("high", 100e-6)):
        assert figures[f"k_{level}"] == pytest.approx(gm / 20e-6, rel=0.005)
        assert printed(output, f"k_{level}") == figures[f"k_{level}"]


def test_gm_ends_and_supply_current_at_full_scale(tmp_path):
    output, figures = run_mc(tmp_path, looped_stand_in("20u * v(kk)", "100u + 10u * v(kk)"))
    assert figures["gm_kmin_us"] == pytest.approx(20 * K_MIN, rel=1e-4)
    assert figures["gm_kfs_us"] == pytest.approx(20 * K_FS, rel=1e-4)

    # stand-in current, iref and ictrl all come from vdd
    idd = 100e-6 + 10e-6 * K_FS + 3.0e-6 * (1 + K_FS)
    assert figures["idd_ua"] == pytest.approx(1e6 * idd, rel=1e-3)
    assert printed(output, "idd_ua") == figures["idd_ua"]


def test_stand_in_sample_passes_end_to_end(tmp_path, capsys):
    cubic = 5.5e-5
    _, figures = run_mc(tmp_path, looped_stand_in("20u * v(kk)", cubic=f"{cubic:g}"))
    assert sample(tmp_path) == 0
    out = capsys.readouterr().out

    # v = A sin: third harmonic c A^3 / 4 over g A + 3 c A^3 / 4, at the k found for 55 uS
    gm, amplitude = 20e-6 * figures["k_mid"], 0.1
    third = cubic * amplitude ** 3 / 4 / (gm * amplitude + 0.75 * cubic * amplitude ** 3)
    assert printed(out, "hd3_dbc") == pytest.approx(20 * math.log10(third), abs=0.1)
    assert printed(out, "pm_deg") == min(printed(out, "pm_1p_deg"), printed(out, "pm_10p_deg"))
    assert printed(out, "pass") == 1


@pytest.mark.parametrize("gm, level", [("4u * v(kk)", "mid"), ("8u * v(kk)", "high")])
def test_deck_fails_when_a_gm_is_out_of_reach(tmp_path, capsys, gm, level):
    with pytest.raises(spice.SpiceError):
        run_on_stand_in("mc", tmp_path, looped_stand_in(gm), {"vdd": 3.0})
    assert f"k_{level} = failed" in (tmp_path / "mc.out").read_text()
    assert f"k_{level}" not in (tmp_path / mc.FIGURES).read_text()
    assert not (tmp_path / mc.RECORD).exists()

    assert sample(tmp_path) == 1
    assert f"lacks k_{level}" in capsys.readouterr().err


# post script on a synthetic sample

@pytest.fixture(scope="module")
def loops(tmp_path_factory):
    return {name: run_synthetic(tmp_path_factory.mktemp(name), *gains) for name, gains in LOOPS.items()}


def write_sample(folder, loops, figures=INSIDE, hd3=-50.01, one_pf="steady", ten_pf="steady"):
    lines = ["mc sample"] + [f"{name} = {value}" for name, value in figures.items()]
    (folder / mc.FIGURES).write_text("\n".join(lines) + "\n")
    write_record(folder / mc.RECORD, *sine_record(periods=1, samples=128, third_dbc=hd3))
    for load, name in (("1p", one_pf), ("10p", ten_pf)):
        for end in loop.ENDS:
            for injection in ("voltage", "current"):
                shutil.copy(loops[name] / f"cmfb_{end}_{injection}.raw",
                            folder / f"cmfb_{load}_{end}_{injection}.raw")
    return folder


def test_sample_just_inside_every_limit_passes(tmp_path, loops, capsys):
    assert sample(write_sample(tmp_path, loops)) == 0
    out = capsys.readouterr().out
    assert printed(out, "hd3_dbc") == pytest.approx(-50.01, abs=1e-3)
    assert printed(out, "pm_deg") == pytest.approx(analytic_loop(1000.0)[2], abs=0.5)
    assert "misses" not in out
    assert printed(out, "pass") == 1


@pytest.mark.parametrize("change, options, row", [
    ({"gm_kmin_us": 10.01}, {}, "gm_min"),
    ({"gm_kmin_us": -0.01}, {}, "gm_min"),
    ({"gm_kfs_us": 99.99}, {}, "gm_max"),
    ({"idd_ua": 400.01}, {}, "idd_gm_max"),
    ({}, {"hd3": -49.99}, "hd3"),
    ({}, {"one_pf": "poor"}, "cmfb_pm"),
    ({}, {"ten_pf": "poor"}, "cmfb_pm"),
])
def test_sample_past_one_limit_fails(tmp_path, loops, capsys, change, options, row):
    assert sample(write_sample(tmp_path, loops, dict(INSIDE, **change), **options)) == 0
    out = capsys.readouterr().out
    assert f"mc_sample: misses {row}\n" in out
    assert printed(out, "pass") == 0


# a synthetic loop cannot be held to a hundredth of a degree, so the margin's edge is judged directly
@pytest.mark.parametrize("margin, missed", [(55.01, []), (54.99, ["cmfb_pm"])])
def test_loop_margin_at_its_edge(margin, missed):
    figures = {"gm_kmin_us": 9.99, "gm_kfs_us": 100.01, "idd_ua": 399.99, "hd3_dbc": -50.01, "pm_deg": margin}
    assert mc.misses(figures, mc.read_rows(LIMITS)) == missed


@pytest.mark.parametrize("one_pf, ten_pf, lower, higher", [("close", "steady", "1p", "10p"),
                                                         ("steady", "close", "10p", "1p")])
def test_least_margin_of_the_two_loads(tmp_path, loops, capsys, one_pf, ten_pf, lower, higher):
    assert sample(write_sample(tmp_path, loops, one_pf=one_pf, ten_pf=ten_pf)) == 0
    out = capsys.readouterr().out
    assert printed(out, f"pm_{lower}_deg") == pytest.approx(analytic_loop(3000.0)[2], abs=0.5)
    assert printed(out, f"pm_{higher}_deg") == pytest.approx(analytic_loop(1000.0)[2], abs=0.5)
    assert printed(out, "pm_deg") == printed(out, f"pm_{lower}_deg")


def edit_figures(folder, old, new):
    path = folder / mc.FIGURES
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


@pytest.mark.parametrize("change, reason", [
    (lambda folder: (folder / mc.FIGURES).unlink(), "no figures"),
    (lambda folder: edit_figures(folder, "idd_ua = 399.99\n", ""), "lacks idd_ua"),
    (lambda folder: edit_figures(folder, "offset_mv = -0.4", "offset_mv = 1.2.3"), "not a number: '1.2.3'"),
    (lambda folder: edit_figures(folder, "offset_mv = -0.4", "offset_mv = nan"), "offset_mv is nan"),
    (lambda folder: edit_figures(folder, "idd_ua = 399.99\n", "idd_ua = 399.99\nidd_ua = 399.99\n"), "given twice"),
    (lambda folder: edit_figures(folder, "idd_ua = 399.99\n", "idd_ua = 399.99\ngain_db = 40\n"), "not a figure"),
    (lambda folder: (folder / mc.RECORD).unlink(), "hd3: .*no record"),
    (lambda folder: (folder / "cmfb_10p_kfs_current.raw").unlink(), "cmfb: .*cmfb_10p_kfs_current.raw"),
])
def test_missing_or_garbled_sample_fails(tmp_path, loops, capsys, change, reason):
    change(write_sample(tmp_path, loops))
    assert sample(tmp_path) == 1
    out, err = capsys.readouterr()
    assert err.startswith("mc_sample: ")
    assert re.search(reason, err)
    assert "pass" not in out


# the sample against the single benches, schematic, tt, 3.0 V

def schematic_run(name, folder, params=None, replaced=None):
    return spice.run(compose(name, {"vdd": 3.0, **(params or {})}, replaced), folder)


def post(script, folder, capsys, arguments=()):
    assert script.main(["--folder", str(folder), *arguments]) == 0
    return capsys.readouterr().out


def test_sample_against_the_gm_hd3_and_cmfb_benches(tmp_path, capsys):
    sample = schematic_run("mc", tmp_path / "mc")
    sample_post = post(mc, tmp_path / "mc", capsys, ["--limits", str(LIMITS)])
    gm = schematic_run("gm", tmp_path / "gm")
    schematic_run("hd3", tmp_path / "hd3")
    assert fft.main(["--record", str(tmp_path / "hd3" / "hd3_record.txt")]) == 0
    hd3 = printed(capsys.readouterr().out, "hd3_dbc")
    schematic_run("cmfb", tmp_path / "cmfb", {"cload": "1p"})
    margin = printed(post(loop, tmp_path / "cmfb", capsys), "pm_deg")

    for name in ("gm_kmin_us", "gm_kfs_us", "idd_ua"):
        assert printed(sample, name) == pytest.approx(printed(gm, name), rel=1e-4)

    # one period read after one period against 16 after 4 us
    assert printed(sample_post, "hd3_dbc") == pytest.approx(hd3, abs=0.5)
    assert printed(sample_post, "pm_1p_deg") == pytest.approx(margin, abs=0.1)
    assert printed(sample_post, "pass") == 1


def test_servo_against_a_secant_step_of_one_mismatch_sample(tmp_path):
    # the secant step from the last 1 mV step of each search is printed beside the servo's null
    secant = ("  alter vservo dc = 1\n",
              "  dc vdiff 0 1m 1m\n"
              "  let estimate = -1e-3 * i(vshort)[0] / (i(vshort)[1] - i(vshort)[0])\n"
              "  echo \"secant_$level = $&estimate\"\n"
              "  alter vservo dc = 1\n")
    output = schematic_run("mc", tmp_path, {"MC_MM_SWITCH": 1},
                           {".option noinit": ".option noinit seed=7", secant[0]: secant[1]})
    pairs = [("low", "offset_low_mv"), ("mid", "offset_mv"), ("high", "offset_high_mv")]
    nulls = [printed(output, name) for _, name in pairs]
    assert max(abs(value) for value in nulls) > 0.05, "the sample carries no mismatch"
    for (level, name), null in zip(pairs, nulls):
        assert 1e3 * printed(output, f"secant_{level}") == pytest.approx(null, abs=0.02)


def test_post_script_without_a_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert mc.main([]) == 2
    assert "neither --folder nor SIGNOFF_DIR" in capsys.readouterr().err
