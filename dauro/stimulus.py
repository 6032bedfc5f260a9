"""Light waveforms for the transient benches, written as SPICE include files.

Run as `python3 -m dauro.stimulus build/stimulus`. The files are generated, never committed.
"""

import math
import sys
from pathlib import Path

import numpy as np

from .measure import prbs7

UI = 1e-9
EDGE = 150e-12
SEED = 0x7F

# Threshold step after the data check, whose damping gives the compression loop's margin
# under signal. The record runs three pattern periods past it.
ITH = 10e-6
ITH_STEP = 2e-6
ITH_EDGE = 1e-9
STEP_RECORD = 381e-9


class Pattern:
    """A light pattern from t_on; the data are checked up to `stop` and the record may run on to `end`."""

    def __init__(self, name, low, high, t_on, stop, dark=0.0, end=None):
        self.name, self.low, self.high, self.t_on, self.stop, self.dark = name, low, high, t_on, stop, dark
        self.end = stop if end is None else end

    @property
    def bit_count(self):
        """Whole bits between t_on and the end of the record, so no edge starts at the end."""
        return int(round((self.end - self.t_on) / UI))

    def bits(self):
        return prbs7(self.bit_count, SEED)

    def points(self):
        """PWL corners: dark level, then each bit with a linear edge of EDGE at its start."""
        points = [(0.0, self.dark)]
        level = self.dark
        for index, bit in enumerate(self.bits()):
            start = self.t_on + index * UI
            target = self.high if bit else self.low
            if target != level:
                points += [(start, level), (start + EDGE, target)]
                level = target
        points.append((self.end, level))
        return points


class Sine:
    """The THD tone on a steady mean, from the operating point."""

    def __init__(self, name, mean, amplitude, frequency, stop, end):
        self.name, self.mean, self.amplitude, self.frequency, self.stop, self.end = name, mean, amplitude, frequency, stop, end

    def source(self):
        return [f"vlight light 0 sin({self.mean:.6e} {self.amplitude:.6e} {self.frequency:.6e} 0 0 0)"]


def threshold_step(at):
    return [f".param ith_at={at:.6e} ith_step={ITH_STEP:.6e} ith_edge={ITH_EDGE:.6e}"]


PATTERNS = {
    # light-on from dark to the largest signal; the loop must settle before the check
    "prbs_1p5ma": Pattern("prbs_1p5ma", 0.0, 1.5e-3, t_on=30e-9, stop=1.3e-6, end=1.3e-6 + STEP_RECORD),
    # smallest signal of the function rows, starting at its own mean
    "prbs_10ua": Pattern("prbs_10ua", 0.0, 10e-6, t_on=20e-9, stop=0.45e-6, dark=5e-6),
}


# the eye records' pattern at unit height, scaled by the eye deck's level
EYE_UNIT = Pattern("eye_unit", 0.0, 1.0, t_on=30e-9, stop=1.3e-6)


# The fibre: a Gaussian low-pass, |H(f)| = exp(-ln2 (f/f3)^2 / 2), whose impulse response has
# sigma = sqrt(ln2) / (2 pi f3) and whose step rises from 10% to 90% in 2 x 1.2816 sigma,
# 0.3396 / f3. The filter is made causal by a delay of FIBRE_SPAN sigma.
FIBRE_SPAN = 5.0


def fibre_sigma(bandwidth):
    return math.sqrt(math.log(2)) / (2 * math.pi * bandwidth)


def through_fibre(points, bandwidth, tolerance=1e-3):
    """PWL corners after a Gaussian fibre of -3 dB `bandwidth`, within `tolerance` of the full swing.

    The light is sampled at sigma/16, filtered, delayed and thinned to the corners that linear
    interpolation needs, since every PWL corner is a breakpoint of the transient.
    """
    times, values = (np.array(column, float) for column in zip(*points))
    sigma = fibre_sigma(bandwidth)
    step = sigma / 16
    grid = np.arange(times[0], times[-1] + step / 2, step)
    light = np.interp(grid, times, values)
    taps = np.arange(-int(FIBRE_SPAN * 16), int(FIBRE_SPAN * 16) + 1)
    kernel = np.exp(-0.5 * (taps / 16) ** 2)
    padded = np.concatenate((np.full(len(taps) // 2, light[0]), light, np.full(len(taps) // 2, light[-1])))
    filtered = np.convolve(padded, kernel / kernel.sum(), mode="valid")
    delayed = grid + FIBRE_SPAN * sigma
    keep = delayed <= times[-1]
    grid = np.concatenate(([times[0]], delayed[keep]))
    filtered = np.concatenate(([light[0]], filtered[keep]))
    swing = max(values.max() - values.min(), 1e-30)
    return thin(grid, filtered, tolerance * swing)


def thin(times, values, tolerance):
    """The fewest corners, greedily, with every dropped sample within tolerance of the line between kept ones."""
    kept = [0]
    anchor = 0
    end = 2
    while end < len(times):
        inner = slice(anchor + 1, end)
        slope = (values[end] - values[anchor]) / (times[end] - times[anchor])
        line = values[anchor] + slope * (times[inner] - times[anchor])
        if np.max(np.abs(values[inner] - line)) > tolerance:
            anchor = end - 1
            kept.append(anchor)
        end += 1
    kept.append(len(times) - 1)
    return [(float(times[k]), float(values[k])) for k in kept]


# 50 MHz, 400 uA pp on 200 uA, checked over the last ten periods before the threshold step.
# From the operating point the loop is within 2% of its small step by 0.45 us at tt, and the THD of
# the window ending at 0.7 us was within 0.05 dB of the one ending at 1.2 us at tt and ss_cold.
THD = Sine("thd_400ua", 200e-6, 200e-6, 50e6, stop=0.7e-6, end=0.7e-6 + STEP_RECORD)


# The adaptive records: a unit PRBS7 from its own mean, where the operating point has the
# compression settled, through each fibre. `adapt` rises at ADAPT_AT and is pulsed low for
# ADAPT_PULSE at the end of the data check, which knocks vq part of the way back to its fixed
# value; the recovery's damping gives the loop's margin.
ADAPT_AT = 20e-9
ADAPT_PULSE = 5e-9
ADAPT_UNIT = Pattern("adapt_unit", 0.0, 1.0, t_on=10e-9, stop=1.9e-6, dark=0.5, end=1.9e-6 + STEP_RECORD)
FIBRES = {"none": None, "f400": 400e6, "f700": 700e6}


def write_adapt(folder):
    """The corners as a data file for ngspice's filesource, which, unlike a PWL source, does not
    make each corner a breakpoint; the fibre's thousands of corners would otherwise set the step."""
    points = ADAPT_UNIT.points()
    for name, bandwidth in FIBRES.items():
        light = points if bandwidth is None else through_fibre(points, bandwidth)
        lines = [f"{time:.6e} {value:.6e}" for time, value in light]
        (folder / f"adapt_{name}.txt").write_text("\n".join(lines) + "\n")


def write(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_adapt(folder)
    for pattern in [*PATTERNS.values(), THD, EYE_UNIT]:
        lines = [f"* Generated by dauro.stimulus ({pattern.name}); do not edit."]
        if isinstance(pattern, Sine):
            lines += pattern.source()
        else:
            source = "vunit unit" if pattern is EYE_UNIT else "vlight light"
            lines.append(f"{source} 0 pwl(")
            lines += [f"+ {time:.6e} {value:.6e}" for time, value in pattern.points()]
            lines.append("+ )")
        if pattern.end > pattern.stop:
            lines += threshold_step(pattern.stop)
        (folder / f"{pattern.name}.spice").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    write(sys.argv[1] if len(sys.argv) > 1 else "build/stimulus")
