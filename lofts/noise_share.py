"""Input-referred noise of the tunable_ota schematic at 100 kHz, listed by device, from the noise bench."""

import argparse
import math
import re
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

from lofts import spice
from lofts.benchdeck import DeckError, compose

FREQUENCY = 1e5
OUTPUT = Path("build/bench/noise_by_device.txt")
# the device totals must add up to the output noise
SUM_TOLERANCE = 0.01
# onoise.m.xdut.xcore.xm3_1.msky130_fd_pr__nfet_g5v0d10v5[.id]
GENERATOR = re.compile(r"^onoise\.m\.xdut\.x(\w+?)\.x(\w+?)_\d+\.m[^.]+(?:\.(\w+))?$")
THERMAL = "id"
FLICKER = "1overf"
ANALYSIS = "noise v(nout) vdiff dec 10 10k 1meg\n"


class NoiseError(RuntimeError):
    pass


def power(value):
    """Noise power of a density that ngspice may give with a sign, keeping the sign."""
    return float(value) * abs(float(value))


def shares(vectors, frequency=FREQUENCY):
    """Output noise power at frequency by (cell, device): total, thermal and flicker, and the whole."""
    for name in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if name not in vectors:
            raise NoiseError(f"the noise plot lacks {name}")
    grid = np.asarray(vectors["frequency"]).real
    index = int(np.argmin(np.abs(grid - frequency)))
    if abs(grid[index] / frequency - 1.0) > 1e-6:
        raise NoiseError(f"the noise plot has no point at {frequency:g} Hz")

    devices = defaultdict(lambda: {"total": 0.0, THERMAL: 0.0, FLICKER: 0.0})
    for name, values in vectors.items():
        found = GENERATOR.match(name)
        if not found:
            continue
        value = float(np.real(values[index]))
        if not math.isfinite(value):
            raise NoiseError(f"{name} is {value} at {frequency:g} Hz")
        cell, device, generator = found.groups()
        kind = "total" if generator is None else generator
        if kind in devices[(cell, device)]:
            devices[(cell, device)][kind] += power(value)
    if not devices:
        raise NoiseError("the noise plot holds no device contributions")

    whole = power(np.real(vectors["onoise_spectrum"][index]))
    gain = float(np.real(vectors["onoise_spectrum"][index] / vectors["inoise_spectrum"][index]))
    listed = sum(entry["total"] for entry in devices.values())
    if not whole > 0 or abs(listed / whole - 1.0) > SUM_TOLERANCE:
        raise NoiseError(f"the devices add up to {listed:.4g} V^2/Hz against {whole:.4g} V^2/Hz in all")
    return dict(devices), whole, gain


def ranked(devices):
    """Devices by falling share, then by cell and name."""
    return sorted(devices.items(), key=lambda item: (-abs(item[1]["total"]), item[0]))


def table(devices, whole, gain, title):
    lines = [title, "", f"{'cell':<10} {'device':<8} {'share %':>9} {'thermal %':>10} {'flicker %':>10} "
             f"{'input nV/rtHz':>14}"]
    for (cell, device), entry in ranked(devices):
        density = math.copysign(math.sqrt(abs(entry["total"])), entry["total"]) / gain * 1e9
        lines.append(f"{cell:<10} {device.upper():<8} {100 * entry['total'] / whole:>9.4g} "
                     f"{100 * entry[THERMAL] / whole:>10.4g} {100 * entry[FLICKER] / whole:>10.4g} {density:>14.4g}")
    lines += ["", f"in all: {math.sqrt(whole) / gain * 1e9:.4g} nV/rtHz at the input"]
    return "\n".join(lines) + "\n"


def run(folder, process, temperature, vdd):
    """Noise bench on the schematic with every generator kept, and the plot of its densities."""
    deck = compose("noise", {"vdd": vdd}, {
        ANALYSIS: ANALYSIS.replace("1meg\n", "1meg 1\n"),
        "setplot previous\n": "setplot previous\nset filetype=binary\nwrite noise.raw all\n",
    }, process, temperature)
    spice.run(deck, folder, name="noise")
    return spice.read_raw(Path(folder) / "noise.raw")


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--process", default="tt")
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--vdd", type=float, default=3.0)
    parser.add_argument("--folder", type=Path, default=Path("build/bench/noise"))
    parser.add_argument("--output", type=Path, default=OUTPUT)
    options = parser.parse_args(arguments)
    try:
        vectors = run(options.folder, options.process, options.temp, options.vdd)
        devices, whole, gain = shares(vectors)
    except (NoiseError, DeckError, spice.SpiceError) as error:
        print(f"noise_share: {error}", file=sys.stderr)
        return 1
    title = (f"noise at {FREQUENCY / 1e3:g} kHz by device, schematic, {options.process}, {options.temp:g} C, "
             f"{options.vdd:g} V, Gm 55 uS (written by python3 -m lofts.noise_share)")
    text = table(devices, whole, gain, title)
    options.output.parent.mkdir(parents=True, exist_ok=True)
    options.output.write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
