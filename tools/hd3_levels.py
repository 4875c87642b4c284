#!/usr/bin/env python3
# Static third harmonic from held input levels

import math
import os
import sys
from pathlib import Path

import numpy as np

FIRST_EDGE = 300e-9
PERIOD = 1e-6
AMPLITUDE = 0.1
DEGREE = 5
# level k of the 100-step sine, and the rising edge that ends its last cycle, as tools/hd3_decks.py writes them
TIGHT = ([-25, -15, -10, -5, 0, 5, 10, 15, 25], [13 + 2 * j for j in range(9)])
PROBE = ([-25 + 2.5 * j for j in range(21)], [14 + j for j in range(21)])


class LevelError(ValueError):
    """A record that does not hold the levels."""


def third_harmonic_db(inputs, outputs, amplitude=AMPLITUDE, degree=DEGREE):
    """HD3 (dBc) of a sine of this input amplitude through the polynomial fitted to the levels."""
    inputs, outputs = np.asarray(inputs, dtype=float), np.asarray(outputs, dtype=float)
    if inputs.size != outputs.size or inputs.size < degree + 2 or not np.all(np.isfinite(outputs)):
        raise LevelError(f"{outputs.size} outputs for {inputs.size} levels do not fit degree {degree}")
    curve = np.polynomial.Polynomial.fit(inputs, outputs, degree)
    angle = 2 * np.pi * np.arange(1024) / 1024
    spectrum = np.abs(np.fft.rfft(curve(amplitude * np.sin(angle))))
    return 20 * math.log10(spectrum[3] / spectrum[1])


def cubic(inputs, values):
    """First- and third-order coefficients of a degree-5 fit."""
    coefficients = np.polynomial.Polynomial.fit(inputs, values, DEGREE).convert().coef
    return coefficients[1], coefficients[3]


def read(path, columns):
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise LevelError(f"{path}: {error}") from None
    if table.shape[1] < 2 * columns:
        raise LevelError(f"{path}: {table.shape[1]} columns, not {2 * columns}")
    return table[:, 0], [table[:, 2 * k + 1] for k in range(columns)]


def crossing(time, signal, level, after, falling):
    """First time after this instant that the signal crosses the level in one direction."""
    start = np.searchsorted(time, after)
    above = signal[start:] >= level
    changes = np.flatnonzero(above[:-1] & ~above[1:]) if falling else np.flatnonzero(~above[:-1] & above[1:])
    if changes.size == 0:
        raise LevelError(f"no {'falling' if falling else 'rising'} crossing after {after * 1e6:.3f} us")
    k = start + changes[0]
    return time[k] + (level - signal[k]) / (signal[k + 1] - signal[k]) * (time[k + 1] - time[k])


def edge(n):
    return FIRST_EDGE + (n - 1) * PERIOD


def sample_ends(time, output, clock, vdd, ends):
    """Output at the rising clk edges that end the levels."""
    return np.array([np.interp(crossing(time, clock, vdd / 2, edge(n) - 20e-9, False), time, output)
                     for n in ends])


def tight(folder, vdd):
    levels, ends = TIGHT
    time, (output, clock) = read(folder / "sine.txt", 2)
    if time[-1] < edge(ends[-1]):
        raise LevelError(f"record ends at {time[-1] * 1e6:.2f} us, before edge {ends[-1]}")
    inputs = AMPLITUDE * np.sin(2 * np.pi * np.array(levels) / 100)
    outputs = sample_ends(time, output, clock, vdd, ends)
    print(f"{len(levels)} levels, gain at zero {cubic(inputs, outputs)[0]:.6f}")
    print(f"hd3_db = {third_harmonic_db(inputs, outputs):.2f}")


def probe(folder, vdd):
    """Where the cubic term of the output sits: the x error stored in phase 1, or the step of x when p1e opens."""
    levels, ends = PROBE
    time, (output, clock, x, p1e, p2, _, _) = read(folder / "probe.txt", 7)
    if time[-1] < edge(ends[-1]):
        raise LevelError(f"record ends at {time[-1] * 1e6:.2f} us, before edge {ends[-1]}")
    inputs = AMPLITUDE * np.sin(2 * np.pi * np.array(levels) / 100)
    rows = []
    for n in ends:
        opening = crossing(time, p1e, vdd / 2, edge(n - 1), True)
        closing = crossing(time, p2, vdd / 2, opening, False)
        sample = crossing(time, clock, vdd / 2, edge(n) - 20e-9, False)
        at = lambda signal, when: float(np.interp(when, time, signal))  # noqa: E731
        rows.append((at(output, sample), at(x, sample), at(x, opening - 3e-9), at(x, opening + 2e-9),
                     closing - opening))
    vout2, vx2, vx1, vx_open, gap = np.array(rows).T
    print(f"{len(levels)} levels, p1e falls {1e9 * gap.mean():.2f} ns before p2 rises")
    for name, values in (("output", vout2), ("x_stored", vx2 - vx1), ("x_step", vx_open - vx1)):
        linear, third = cubic(inputs, values)
        print(f"{name}_c1 = {linear:.6g}")
        print(f"{name}_c3 = {third:.6g}")
    print(f"hd3_db = {third_harmonic_db(inputs, vout2):.2f}")


def main(kind):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        {"tight": tight, "probe": probe}[kind](folder, vdd)
    except LevelError as error:
        print(f"levels: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in ("tight", "probe"):
        raise SystemExit("usage: hd3_levels.py tight|probe")
    sys.exit(main(sys.argv[1]))
