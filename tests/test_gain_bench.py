import math

import pytest

from conftest import ROOT, SIZING, STAND_IN_CONTROL, printed
from lofts import engine, sizing, spice
from lofts.benchdeck import compose, control_block

DECK = ROOT / "benches" / "gain.sp"
K_MIN, K_FS = (sizing.load(SIZING).control[key] for key in ("k_min", "k_fs"))
TARGET = 1e-6 * engine.GAIN_GM_US


@pytest.fixture(autouse=True)
def no_signoff_folder(bench_outside_signoff):
    pass


def resistance_for(gain_db):
    return 10 ** (gain_db / 20) / TARGET


def stand_in(gm="16u * sqrt(v(kk))", resistance=resistance_for(20.0), offset=0.0, knee=1.0):
    """tunable_ota with Gm set by k and a load from each output to vcm that stiffens past the knee."""
    # a product in place of ^ 2, which fails on a negative base under ngbehavior=hsa
    load = f"v({{side}}, vcm) * (1 + v({{side}}, vcm) * v({{side}}, vcm) / {knee * knee:g}) / {resistance:g}"
    return "\n".join([
        *STAND_IN_CONTROL,
        f"bout outn outp i = 0.5 * ({gm}) * (v(inp) - v(inn) - {offset:g})",
        f"bloadp outp vcm i = {load.format(side='outp')}",
        f"bloadn outn vcm i = {load.format(side='outn')}",
        ".ends",
    ])


def run_bench(folder, circuit, params=None, replaced=None):
    text = DECK.read_text().rstrip()
    for old, new in (replaced or {}).items():
        assert old in text
        text = text.replace(old, new)
    values = [f".param {key}={value}" for key, value in {"vdd": 3.3, **(params or {})}.items()]
    spice.run("\n".join([text[:-len(".end")], circuit, *values, ".end"]) + "\n", folder, name="gain")
    return (folder / "gain.out").read_text()


def failed_run(folder, circuit, params=None, replaced=None):
    with pytest.raises(spice.SpiceError):
        run_bench(folder, circuit, params, replaced)
    output = (folder / "gain.out").read_text()
    assert "a_db = " not in output.replace("a_db = failed", "")
    return output


# gain and k on known stand-ins

@pytest.mark.parametrize("gm, k_of", [
    ("20u * v(kk)", lambda gm: gm / 20e-6),
    ("16u * sqrt(v(kk))", lambda gm: (gm / 16e-6) ** 2),
])
def test_known_gain_and_k(tmp_path, gm, k_of):
    resistance = resistance_for(26.0)
    output = run_bench(tmp_path, stand_in(gm, resistance))
    found = printed(output, "gm_gain_us") * 1e-6
    assert found == pytest.approx(TARGET, rel=0.005)
    assert printed(output, "k_gain") == pytest.approx(k_of(found), rel=1e-3)
    assert printed(output, "a_db") == pytest.approx(20 * math.log10(found * resistance), abs=0.05)
    assert printed(output, "step_uv") == pytest.approx(400.0, rel=1e-6)
    assert abs(printed(output, "vod_null_mv")) < 1e-3


def test_first_crossing_is_taken(tmp_path):
    output = run_bench(tmp_path, stand_in("7.5u + 5u * sin(2 * (v(kk) - 0.5))"))
    assert printed(output, "k_gain") == pytest.approx(0.5, abs=0.005)


@pytest.mark.parametrize("gain_db", [40.3, 39.7])
def test_gain_on_its_side_of_40_db(tmp_path, gain_db):
    output = run_bench(tmp_path, stand_in(resistance=resistance_for(gain_db)))
    read = printed(output, "a_db")
    assert read == pytest.approx(gain_db, abs=0.05)
    assert (read > 40.0) == (gain_db > 40.0)


# step length

@pytest.mark.parametrize("gain, shortened", [(240.0, False), (260.0, True)])
def test_step_is_cut_just_past_100_mv_of_output(tmp_path, gain, shortened):
    output = run_bench(tmp_path, stand_in(resistance=gain / TARGET))
    step = printed(output, "step_uv")
    if shortened:
        assert step * 1e-6 * gain == pytest.approx(0.02, rel=0.02)
    else:
        assert step == pytest.approx(400.0, rel=1e-6)
    found = printed(output, "gm_gain_us") * 1e-6
    assert printed(output, "a_db") == pytest.approx(20 * math.log10(found * gain / TARGET), abs=0.05)


def test_high_gain_on_a_shortened_step(tmp_path):
    resistance = resistance_for(70.0)
    output = run_bench(tmp_path, stand_in(resistance=resistance))
    found = printed(output, "gm_gain_us") * 1e-6
    assert printed(output, "step_uv") < 10.0
    assert printed(output, "a_db") == pytest.approx(20 * math.log10(found * resistance), abs=0.1)


def test_systematic_offset_is_nulled(tmp_path):
    resistance = resistance_for(60.0)
    output = run_bench(tmp_path, stand_in(resistance=resistance, offset=3e-3))
    found = printed(output, "gm_gain_us") * 1e-6
    assert printed(output, "a_db") == pytest.approx(20 * math.log10(found * resistance), abs=0.1)
    assert abs(printed(output, "vod_null_mv")) < 1.0


def test_output_still_past_100_mv_on_the_shortened_step_fails(tmp_path):
    output = failed_run(tmp_path, stand_in(resistance=resistance_for(100.0), knee=0.01))
    assert "a_db = failed" in output
    assert "shortened step" in output


# k search

@pytest.mark.parametrize("gm, reason", [
    (f"7.4u * v(kk) / {K_FS}", "never reaches"),
    (f"7.6u + 1u * (v(kk) - {K_MIN})", "lies above"),
    ("(v(kk) < 1 ? 5u : 10u)", "does not come within"),
])
def test_k_search_fails_with_its_reason(tmp_path, gm, reason):
    output = failed_run(tmp_path, stand_in(gm))
    assert "k_gain = failed" in output
    assert reason in output


@pytest.mark.parametrize("gm", [f"7.6u * v(kk) / {K_FS}", f"7.4u + 1u * (v(kk) - {K_MIN})"])
def test_k_search_just_inside_the_range(tmp_path, gm):
    output = run_bench(tmp_path, stand_in(gm))
    assert printed(output, "gm_gain_us") == pytest.approx(7.5, rel=0.005)
    assert K_MIN < printed(output, "k_gain") < K_FS


# failures

def test_negative_gain_fails(tmp_path):
    output = failed_run(tmp_path, stand_in(resistance=-resistance_for(40.0)))
    assert "a_db = failed" in output
    assert "against the input" in output


@pytest.mark.parametrize("old, new, reason", [
    ("alter rshort = 1e15", "alter rshort = 1m", "still flows through rshort"),
    ("let stop = $vnull + 1.5 * $half", "let stop = $vnull + 2.5 * $half", "not 3"),
    ("let kstop = kfs + 0.5 * kstep", "let kstop = kfs - 0.5 * kstep", "not 22"),
])
def test_deck_guards_fail(tmp_path, old, new, reason):
    output = failed_run(tmp_path, stand_in(), replaced={old: new})
    assert reason in output


def test_missing_block_or_garbled_gain_point_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        run_bench(tmp_path / "missing", "")
    output = failed_run(tmp_path / "zero", stand_in(), {"gmgain": 0})
    assert "k_gain = failed" in output


# second simulation on the schematic, tt, 3.0 V

def test_gain_against_an_ac_analysis_at_1_hz(tmp_path):
    output = spice.run(compose("gain", {"vdd": 3.0}), tmp_path / "bench")
    k = printed(output, "k_gain")

    # same null as the bench, then the outputs opened and 1 V ac on the difference
    control = "\n".join([
        ".control",
        f"alter vk dc = {k}",
        "dc vdiff 0 1m 1m",
        "let gm = 2 * (i(vshort)[1] - i(vshort)[0]) / 1e-3",
        "let vnull = -2 * i(vshort)[0] / gm",
        'set vnull = "$&vnull"',
        "alter vdiff dc = $vnull",
        "alter rshort = 1e15",
        "ac lin 1 1 1",
        "let ac_db = 20 * log10(mag(v(outp) - v(outn)) / mag(v(diff)))",
        "print ac_db",
        ".endc",
    ])
    reference = spice.run(compose("gain", {"vdd": 3.0}, {"vdiff diff 0 0\n": "vdiff diff 0 dc 0 ac 1\n",
                                                          control_block("gain"): control}), tmp_path / "ac")
    assert printed(output, "a_db") == pytest.approx(printed(reference, "ac_db"), abs=0.2)
