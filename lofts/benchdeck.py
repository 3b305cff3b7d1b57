"""Bench decks of benches/ run outside the sign-off, put together as the sign-off puts them together."""

from pathlib import Path

from lofts import kit

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
NETLIST = ROOT / "netlist" / "tunable_ota.spice"


class DeckError(RuntimeError):
    pass


def _read(name):
    path = BENCHES / f"{name}.sp"
    try:
        return path, path.read_text()
    except OSError as error:
        raise DeckError(f"{path}: {error}") from None


def compose(name, params, replaced=None, process="tt", temperature=27, netlist=NETLIST):
    """Deck text with the models and cells ahead of the bench and the row values behind it."""
    path, text = _read(name)
    for old, new in (replaced or {}).items():
        if old not in text:
            raise DeckError(f"{path} has no {old!r} to replace")
        text = text.replace(old, new)
    lines = text.rstrip().splitlines()
    if len(lines) < 2 or lines[-1].strip().lower() != ".end":
        raise DeckError(f"{path} does not end with .end")
    values = [f".param {key}={value}" for key, value in params.items()]
    return "\n".join([lines[0], kit.section(process), f".include {netlist}", f".temp {temperature}",
                      *lines[1:-1], *values, ".end"]) + "\n"


def control_block(name):
    path, text = _read(name)
    if ".control" not in text or ".endc" not in text:
        raise DeckError(f"{path} has no control block")
    return text[text.index(".control"):text.index(".endc") + len(".endc")]
