"""Model library of the process kit under PDK_ROOT."""

import os
import re
from pathlib import Path

from lofts import KIT

SECTIONS = ("tt", "ss", "ff", "sf", "fs")
MISMATCH = "_mm"


class KitError(ValueError):
    pass


def root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def library(kit=KIT):
    if kit != KIT:
        raise KitError(f"kit {kit!r} is not supported; LOFTS sizes for {KIT} only")
    path = root() / kit / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise KitError(f"model library of {kit} not found at {path}")
    return path


def section(name, kit=KIT):
    """Lines of one .lib section with every include made absolute.

    ngspice reads every section of sky130.lib.spice on a .lib statement, which
    costs about 8 s a run; the section's own lines load in well under 1 s.
    """
    path = library(kit)
    text = path.read_text()
    match = re.search(rf"^\.lib\s+{re.escape(name)}\s*$(.*?)^\.endl\s+{re.escape(name)}\s*$",
                      text, re.M | re.S | re.I)
    if not match:
        raise KitError(f"section {name!r} not found in {path}")

    lines = [f"* section {name} of {path}"]
    for line in match.group(1).splitlines():
        include = re.match(r"^\.include\s+\"?([^\"\s]+)\"?\s*$", line, re.I)
        if include:
            target = (path.parent / include.group(1)).resolve()
            if not target.is_file():
                raise KitError(f"section {name} of {path} includes {target}, which is missing")
            line = f".include {target}"
        lines.append(line)
    return "\n".join(lines) + "\n"


SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""
