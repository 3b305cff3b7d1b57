import csv

import pytest

from lofts import mc_summary

HEADER = "row,where,value,unit,netlist"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")


def line(row, corner, value, samples=40):
    statistic, unit = ("mean", "") if row == "yield" else ("sigma", "mV")
    return f'{row},"{corner} vdd=3.0, {statistic} of {samples} samples",{value},{unit},layout'


def values(changed=(), dropped=(), extra=()):
    """Text of a values.csv of every row at every corner, offsets 1.0 mV and yields 1.0 of 40."""
    changed = dict(changed)
    lines = [HEADER]
    for row in mc_summary.ROWS:
        for corner in CORNERS:
            if (row, corner) not in dropped:
                lines.append(changed.get((row, corner), line(row, corner, 1.0)))
    return "\n".join(lines + list(extra)) + "\n"


def summarise(tmp_path, capsys, text):
    source = tmp_path / "values.csv"
    if text is not None:
        source.write_text(text)
    code = mc_summary.main([str(source), "--output", str(tmp_path / "mc")])
    output = capsys.readouterr()
    if code != 0:
        return code, output.err, None
    with open(tmp_path / "mc" / "mc_summary.csv", newline="") as stream:
        figures = {(entry["row"], entry["corner"]): entry for entry in csv.DictReader(stream)}
    return code, output.out, figures


def test_bounds_by_hand(tmp_path, capsys):
    text = values({("yield", "ss_cold"): line("yield", "ss_cold", 0.9)},
                  extra=['gain,"tt vdd=3.0, mean of 40 samples",61.2,dB,layout'])
    code, out, figures = summarise(tmp_path, capsys, text)
    assert code == 0 and len(figures) == 20

    sigma = figures[("offset_gm_high", "tt")]
    assert (sigma["samples"], sigma["statistic"], sigma["unit"]) == ("40", "sigma", "mV")
    assert float(sigma["lower_95"]) == pytest.approx(0.819, abs=5e-4)
    assert float(sigma["upper_95"]) == pytest.approx(1.284, abs=5e-4)

    some = figures[("yield", "ss_cold")]
    assert float(some["value"]) == 0.9
    assert float(some["lower_95"]) == pytest.approx(0.763, abs=5e-4)
    assert float(some["upper_95"]) == pytest.approx(0.972, abs=5e-4)
    every = figures[("yield", "tt")]
    assert float(every["upper_95"]) == 1.0
    assert float(every["lower_95"]) == pytest.approx(0.912, abs=5e-4)

    first = (tmp_path / "mc" / "mc_summary.txt").read_text()
    assert first == out
    assert "lofts.mc_summary" in first.splitlines()[0] and str(tmp_path / "values.csv") in first.splitlines()[0]


@pytest.mark.parametrize("value, passes", [(0.9125, False), (0.9 + 0.9e-9, True), (0.9 + 1.1e-9, False)])
def test_yield_is_a_whole_count(tmp_path, capsys, value, passes):
    code, message, _ = summarise(tmp_path, capsys, values({("yield", "ff_hot"): line("yield", "ff_hot", value)}))
    assert (code == 0) == passes
    if not passes:
        assert "not a whole number of passes out of 40" in message


TWICE = line("offset", "ss_hot", 2.0)


@pytest.mark.parametrize("text, reason", [
    (None, "cannot be read"),
    ("", "is empty"),
    (values().replace(HEADER, "row,where,value,unit"), "line 1: the header is"),
    (values({("offset", "tt"): line("offset", "tt", "0.8x3")}), "line 2: value '0.8x3' is not a finite number"),
    (values({("offset", "tt"): line("offset", "tt", "nan")}), "line 2: value 'nan' is not a finite number"),
    (values({("offset", "ff_cold"): line("offset", "ff_cold", -0.1)}), "line 5: value '-0.1' is negative"),
    (values({("yield", "tt"): line("yield", "tt", 1.05)}), "line 17: yield '1.05' is above 1"),
    (values({("offset", "tt"): 'offset,"tt at 3 V",1.0,mV,layout'}), "line 2: where 'tt at 3 V' is not"),
    (values(extra=[TWICE]), "line 22: offset at ss_hot vdd=3 is given twice"),
    (values(dropped=[("offset_gm_low", corner) for corner in CORNERS]), "no offset_gm_low row"),
])
def test_bad_values_fail_and_write_nothing(tmp_path, capsys, text, reason):
    code, message, _ = summarise(tmp_path, capsys, text)
    assert code == 1
    assert message.count("\n") == 1 and str(tmp_path / "values.csv") in message and reason in message
    assert not (tmp_path / "mc").exists()


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_corners_keep_their_own_figures(tmp_path, capsys, order):
    figure = {"tt": (0.5, 0.95), "ss_hot": (2.0, 0.75)}
    text = "\n".join([HEADER] + [line(row, corner, figure[corner][row == "yield"])
                                 for row in mc_summary.ROWS for corner in order]) + "\n"
    _, _, figures = summarise(tmp_path, capsys, text)
    assert [key[1] for key in figures][:2] == list(order)
    for corner, (sigma, share) in figure.items():
        assert float(figures[("offset", corner)]["value"]) == sigma
        assert float(figures[("offset", corner)]["upper_95"]) == pytest.approx(sigma * 1.2840355)
        assert float(figures[("yield", corner)]["value"]) == share
        assert float(figures[("yield", corner)]["lower_95"]) < share < float(figures[("yield", corner)]["upper_95"])
