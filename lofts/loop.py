"""Loop gain of a double-injection probe and its margins."""

import math

import numpy as np


class LoopError(RuntimeError):
    pass


def middlebrook(voltage_ratio, current_ratio):
    """Loop gain from the voltage and current injection ratios, T = (Tv Ti - 1) / (Tv + Ti + 2)."""
    voltage_ratio, current_ratio = np.asarray(voltage_ratio), np.asarray(current_ratio)
    return (voltage_ratio * current_ratio - 1.0) / (voltage_ratio + current_ratio + 2.0)


def loop_gain(voltage, current):
    """T of the loop from the two injection runs; positive at low frequency for negative feedback."""
    # cmfb drives the probe and vgload is loaded by it; i(vinject) flows from vgload to cmfb
    voltage_ratio = -voltage["v(cmfb)"] / voltage["v(vgload)"]
    current_ratio = current["i(vinject)"] / (1.0 - current["i(vinject)"])
    return middlebrook(voltage_ratio, current_ratio)


def margins(frequency, gain):
    """Low-frequency loop gain in dB, the first unity-gain frequency and the phase margin there."""
    frequency, gain = np.asarray(frequency, dtype=float), np.asarray(gain)
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) >= 90.0:
        raise LoopError(f"the loop gain has a phase of {phase[0]:.0f} deg at {frequency[0]:g} Hz, "
                        "so the loop is not negative feedback")
    below = np.flatnonzero(magnitude < 1.0)
    if magnitude[0] <= 1.0 or len(below) == 0:
        raise LoopError(f"the loop gain does not cross unity between {frequency[0]:g} Hz and {frequency[-1]:g} Hz")
    index = below[0]
    fraction = math.log(magnitude[index - 1]) / (math.log(magnitude[index - 1]) - math.log(magnitude[index]))
    unity = math.exp(math.log(frequency[index - 1]) + fraction * math.log(frequency[index] / frequency[index - 1]))
    at_unity = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    return 20.0 * math.log10(magnitude[0]), unity, 180.0 + at_unity
