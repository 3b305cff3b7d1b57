import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lofts import engine, layout, sizing  # noqa: E402
from lofts.devices import Tables  # noqa: E402

SIZING = ROOT / "design" / "sizing.toml"
CASES = ROOT / "tests" / "cases"
TABLES = ROOT / "build" / "tables"
LIMITS = ROOT / engine.LIMITS


def _section(text, table):
    header = re.search(rf"^\[{re.escape(table)}\][ \t]*$", text, re.M)
    assert header, f"[{table}] is not in the committed sizing"
    following = re.compile(r"^\[", re.M).search(text, header.end())
    end = following.start() if following else len(text)
    return header.start(), header.end(), end


def set_value(text, table, key, value):
    _, start, end = _section(text, table)
    body, count = re.subn(rf"^{key} = .*$", f"{key} = {value}", text[start:end], flags=re.M)
    if count == 0:
        body = f"\n{key} = {value}" + body
    return text[:start] + body + text[end:]


def drop_key(text, table, key):
    _, start, end = _section(text, table)
    body, count = re.subn(rf"^{key} = .*\n", "", text[start:end], flags=re.M)
    assert count == 1, f"{table}.{key} is not in the committed sizing"
    return text[:start] + body + text[end:]


def drop_table(text, table):
    header, _, end = _section(text, table)
    return text[:header] + text[end:]


@pytest.fixture
def sizing_text():
    return SIZING.read_text()


@pytest.fixture(scope="session")
def design():
    return sizing.load(SIZING)


@pytest.fixture(scope="session")
def written(design, tmp_path_factory):
    folder = tmp_path_factory.mktemp("run")
    layout.write_layout(design, folder, run=True)
    return folder


@pytest.fixture(scope="session")
def tables():
    assert (TABLES / "index.json").is_file(), "build/tables is missing; run make tables first"
    return Tables(TABLES)


@pytest.fixture(scope="session")
def limits():
    return engine.read_limits(LIMITS)


@pytest.fixture
def bench_outside_signoff(monkeypatch):
    """A bench post script run by a test reads no folder of a sign-off run."""
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)


def printed(output, name):
    """The one value that a deck printed as 'name = value'."""
    found = re.findall(rf"^{name} = (\S+)$", output, re.M)
    assert len(found) == 1, f"{name} printed {len(found)} times"
    return float(found[0])


# control side of a behavioural stand-in of tunable_ota: v(kk) is the ictrl current over the iref current
STAND_IN_CONTROL = (
    ".subckt tunable_ota vdd vss inp inn outp outn vcm ictrl iref cmfb vgload",
    "rref iref vss 1meg",
    "vsense ictrl sink 0",
    "rsink sink vss 1k",
    "rcmfb cmfb vss 1meg",
    "bratio kk 0 v = i(vsense) / i(rref)",
)
