import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lofts import layout, sizing  # noqa: E402

SIZING = ROOT / "design" / "sizing.toml"
CASES = ROOT / "tests" / "cases"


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
