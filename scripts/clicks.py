#!/usr/bin/env python3
"""Clicks of the enable and mute run."""
import math
import os
import sys
from pathlib import Path

import numpy as np

from waveform import load_wave

CORNER_HZ = 20e3
GRID_S = 5e-9
CLOCK_S = 2.5e-6
TRANSITIONS = {1: "enable", 2: "mute", 3: "release", 4: "disable"}


def read_wave(path):
    """Return time, output, tone and window label from a wrdata file."""
    data = load_wave(path)
    return data[:, 0], data[:, 1], data[:, 3], data[:, 5]


def lowpass(time, signal):
    """Second-order Butterworth low-pass at CORNER_HZ, sampled on a GRID_S grid.

    The input is averaged over each grid interval, so that an edge between two
    grid points keeps its area, and the filter is then stepped exactly for an
    input held over each interval.
    """
    count = int(math.floor((time[-1] - time[0]) / GRID_S + 1e-9))
    if count < 2:
        raise ValueError("the record is shorter than two grid steps")
    grid = time[0] + GRID_S * np.arange(count + 1)
    area = np.concatenate(([0.0], np.cumsum(0.5 * (signal[1:] + signal[:-1]) * np.diff(time))))
    held = np.diff(np.interp(grid, time, area)) / GRID_S

    # exact step of x' = A x + B u over one grid interval, by its Taylor series
    omega = 2 * math.pi * CORNER_HZ
    a = np.array([[0.0, 1.0], [-omega ** 2, -math.sqrt(2) * omega]])
    b = np.array([0.0, omega ** 2])
    step = np.eye(2)
    term = np.eye(2)
    integral = np.eye(2) * GRID_S
    term_integral = np.eye(2) * GRID_S
    for k in range(1, 12):
        term = term @ a * GRID_S / k
        step = step + term
        term_integral = term_integral @ a * GRID_S / (k + 1)
        integral = integral + term_integral
    drive = integral @ b

    a11, a12, a21, a22 = step.ravel()
    b1, b2 = drive
    out = np.empty(count + 1)
    x1 = x2 = 0.0
    out[0] = 0.0
    for k, u in enumerate(held, start=1):
        x1, x2 = a11 * x1 + a12 * x2 + b1 * u, a21 * x1 + a22 * x2 + b2 * u
        out[k] = x1
    return grid, out


def clock_steps(grid, filtered):
    """Change of the filtered signal over the clock period that ends at each grid point."""
    lag = int(round(CLOCK_S / GRID_S))
    steps = np.full_like(filtered, np.nan)
    steps[lag:] = np.abs(filtered[lag:] - filtered[:-lag])
    return steps


def analyse(time, output, tone, windows):
    grid, filtered = lowpass(time, output)
    steps = clock_steps(grid, filtered)
    _, tone_filtered = lowpass(time, tone)
    tone_steps = clock_steps(grid, tone_filtered)
    labels = np.rint(np.interp(grid, time, windows)).astype(int)

    figures = {}
    for label, name in TRANSITIONS.items():
        inside = np.flatnonzero(labels == label)
        if inside.size == 0:
            raise ValueError(f"the record holds no {name} window")
        if not np.any(labels[inside[-1] + 1:] != label):
            raise ValueError(f"the run stopped inside the {name} window")
        if np.isnan(steps[inside[0]]):
            raise ValueError(f"the {name} window starts within one clock period of the record's start")
        worst = inside[np.argmax(steps[inside])]
        figures[f"{name}_step_mv"] = 1e3 * steps[worst]
        figures[f"{name}_step_at_us"] = 1e6 * grid[worst]

    # the tone's own step, the floor of a transition made at a zero crossing
    # The enable window is left out, because it holds the filter's start.
    later = np.isin(labels, [2, 3, 4])
    figures["tone_step_mv"] = 1e3 * np.max(tone_steps[later])
    return figures


def main():
    if len(sys.argv) > 1:
        path = Path(sys.argv[1])
    else:
        path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "enable_mute_wave.txt"
    print(f"progress: reading {path}")
    try:
        figures = analyse(*read_wave(path))
    except ValueError as error:
        print(f"clicks: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
