"""Running ngspice in a folder of its own and reading its raw files."""

import os
import subprocess
from pathlib import Path

import numpy as np

from lofts import kit

NGSPICE = "ngspice"


class SpiceError(RuntimeError):
    pass


def run(deck, folder, name="run", ngspice=NGSPICE):
    """Run one deck with one thread in folder and return its printed output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(kit.SPICEINIT)
    source = folder / f"{name}.sp"
    source.write_text(deck)

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run([ngspice, "-b", source.name], cwd=folder, env=environment,
                                stdin=subprocess.DEVNULL, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise SpiceError(f"{ngspice} not found: {error}") from error

    output = result.stdout + result.stderr
    (folder / f"{name}.out").write_text(output)
    failed = [line for line in output.splitlines()
              if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line.lower()]
    if result.returncode != 0 or failed:
        reason = failed[0] if failed else f"exit status {result.returncode}"
        raise SpiceError(f"ngspice failed in {folder}: {reason}")
    return output


def _plain(name):
    # ngspice wraps device quantities as i(@m...[id]) or v(@m...[vth])
    if name[:3] in ("i(@", "v(@") and name.endswith(")"):
        return name[2:-1]
    return name


def read_raw(path, kind="real"):
    """Vectors of a binary raw file of one real or complex plot, by lower-case name."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise SpiceError(f"raw file {path} cannot be read: {error}") from error

    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SpiceError(f"raw file {path} has no binary section")
    header = data[:marker].decode("ascii", errors="replace").splitlines()

    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit():
                raise SpiceError(f"raw file {path}: unparsed variable line {line!r}")
            names.append(_plain(parts[1].lower()))
        elif line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()

    if kind not in ("real", "complex"):
        raise SpiceError(f"raw file {path}: {kind!r} is neither real nor complex")
    if fields.get("Flags", "").split()[:1] != [kind]:
        raise SpiceError(f"raw file {path}: a {kind} plot is expected, flags are {fields.get('Flags')!r}")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise SpiceError(f"raw file {path}: header lacks variable or point count") from error
    if len(names) != count:
        raise SpiceError(f"raw file {path}: {len(names)} variables listed, {count} announced")

    body = data[marker + len(b"Binary:\n"):]
    width = 8 if kind == "real" else 16
    if len(body) != width * count * points:
        raise SpiceError(f"raw file {path}: {len(body)} bytes of data, {width * count * points} expected")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count, width // 8)
    if not np.all(np.isfinite(values)):
        raise SpiceError(f"raw file {path}: data holds values that are not finite")
    values = values[..., 0] if kind == "real" else values[..., 0] + 1j * values[..., 1]
    return {name: values[:, index].copy() for index, name in enumerate(names)}
