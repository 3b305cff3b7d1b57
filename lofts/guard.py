"""Guard ring check: every transistor of a cell sits inside a closed ring of its own tap type."""

import argparse
import sys
from pathlib import Path

# sky130 GDS layers
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
NWELL = (64, 20)
NSDM = (93, 44)
PSDM = (94, 20)


class GuardError(ValueError):
    pass


def regions(path, cell):
    import klayout.db as db

    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise GuardError(f"{path} is missing or empty")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GuardError(f"{path} cannot be read ({str(error).splitlines()[0]})") from None
    if not layout.has_cell(cell):
        raise GuardError(f"{path} has no cell {cell}")
    top = layout.cell(cell)

    def region(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()

    return {name: region(layer) for name, layer in
            (("diff", DIFF), ("tap", TAP), ("poly", POLY), ("nwell", NWELL), ("nsdm", NSDM), ("psdm", PSDM))}


def unguarded(layers):
    """Returns the number of NMOS and PMOS gates that no closed ring of the right tap encloses."""
    gates = layers["poly"] & layers["diff"]
    pmos = gates & layers["nwell"]
    nmos = gates - layers["nwell"]
    if gates.is_empty():
        raise GuardError("the cell has no transistor")

    ptap = layers["tap"] & layers["psdm"]
    ntap = layers["tap"] & layers["nsdm"]
    lost_n = nmos.not_inside(ptap.holes())
    lost_p = pmos.not_inside(ntap.holes())
    return lost_n.count(), lost_p.count()


def check(path, cell):
    return unguarded(regions(path, cell))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lofts guard")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--cell", help="cell to check; by default the one named after each file")
    args = parser.parse_args(argv)
    if args.cell and len(args.gds) > 1:
        parser.error("--cell takes one GDS file")
    status = 0
    for path in args.gds:
        cell = args.cell or Path(path).stem
        try:
            lost_n, lost_p = check(path, cell)
        except GuardError as error:
            print(f"check-guard: {error}", file=sys.stderr)
            status = max(status, 2)
            continue
        if lost_n or lost_p:
            print(f"check-guard: {cell}: no closed guard ring around {lost_n} NMOS and {lost_p} PMOS gates")
            status = max(status, 1)
        else:
            print(f"check-guard: {cell}: every gate is inside a closed guard ring of its own tap")
    return status


if __name__ == "__main__":
    sys.exit(main())
