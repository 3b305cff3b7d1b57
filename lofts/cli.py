"""Command line of LOFTS."""

import argparse
import sys
from pathlib import Path

from lofts import netlist, sizing


def _shown(path):
    try:
        return path.resolve().relative_to(Path.cwd().resolve())
    except ValueError:
        return path


def _netlist(arguments):
    parser = argparse.ArgumentParser(prog="lofts netlist", description="write the schematic netlists")
    parser.add_argument("sizing", type=Path, help="sizing file, for example design/sizing.toml")
    parser.add_argument("--output", type=Path, default=netlist.NETLIST_DIR, help="netlist folder")
    parser.add_argument("--doc", type=Path, default=netlist.DOC_DIR, help="folder of the device tables")
    options = parser.parse_args(arguments)

    design = sizing.load(options.sizing)
    for path in netlist.write_netlists(design, options.output, options.doc):
        print(f"wrote {_shown(path)}")
    return 0


def _layout(arguments):
    from lofts import layout

    return layout.main(arguments)


def _analyse(arguments):
    from lofts import analyse, engine

    try:
        return analyse.main(arguments)
    except engine.EngineError as error:
        print(f"lofts: {error}", file=sys.stderr)
        return 2


def _proof(arguments):
    from lofts import engine, proof

    try:
        return proof.main(arguments)
    except (engine.EngineError, proof.ProofError) as error:
        print(f"lofts: {error}", file=sys.stderr)
        return 2


def _search(arguments):
    from lofts import engine, search
    from lofts.tables import TableError

    try:
        return search.main(arguments)
    except (engine.EngineError, search.SearchError, TableError) as error:
        print(f"lofts: {error}", file=sys.stderr)
        return 2


def _check(arguments):
    from lofts import check, engine

    try:
        return check.main(arguments)
    except (engine.EngineError, check.CheckError) as error:
        print(f"lofts: {error}", file=sys.stderr)
        return 2


def _offset(arguments):
    from lofts import engine, kit, offset, spice

    try:
        return offset.main(arguments)
    except (engine.EngineError, offset.OffsetError, kit.KitError, spice.SpiceError) as error:
        print(f"lofts: {error}", file=sys.stderr)
        return 2


def _gm_spread(arguments):
    from lofts import engine, gm_spread, kit, offset, spice

    try:
        return gm_spread.main(arguments)
    except (engine.EngineError, gm_spread.SpreadError, offset.OffsetError, kit.KitError,
            spice.SpiceError) as error:
        print(f"lofts: {error}", file=sys.stderr)
        return 2


def _tables(arguments):
    from lofts import tables

    return tables.main(arguments)


def _crossings(arguments):
    from lofts import crossings

    return crossings.main(arguments)


def _datasheet(arguments):
    from lofts import datasheet

    return datasheet.main(arguments)


def _stages(arguments):
    from lofts import engine, stages

    try:
        return stages.main(arguments)
    except (engine.EngineError, stages.StageError) as error:
        print(f"lofts: {error}", file=sys.stderr)
        return 2


COMMANDS = {
    "netlist": _netlist,
    "layout": _layout,
    "tables": _tables,
    "analyse": _analyse,
    "proof": _proof,
    "search": _search,
    "check": _check,
    "offset": _offset,
    "gm-spread": _gm_spread,
    "crossings": _crossings,
    "datasheet": _datasheet,
    "stages": _stages,
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if not argv or argv[0] not in COMMANDS:
        names = ", ".join(COMMANDS)
        print(f"usage: python -m lofts {{{names}}} [SIZING] [options]", file=sys.stderr)
        return 2

    try:
        return COMMANDS[argv[0]](argv[1:]) or 0
    except sizing.SizingError as error:
        print(f"lofts: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"lofts: {error}", file=sys.stderr)
        return 1
