#!/usr/bin/env python3
"""Distortion of the 1 kHz tone run."""
import math
import os
import sys
from pathlib import Path

import numpy as np

TONE_HZ = 1e3
BAND_HZ = (20.0, 20e3)
HARMONICS = range(2, 20)


def read_wave(path):
    """Return time, signal and the intended end of the window from a wrdata file."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: unreadable waveform ({error})") from error
    if data.shape[0] < 1000 or data.shape[1] != 4:
        raise ValueError(f"{path}: expected four columns and at least 1000 rows, got {data.shape}")
    time, signal, window_end = data[:, 0], data[:, 1], data[:, 3]
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: waveform holds values that are not numbers")
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{path}: time runs backwards")

    # drop the repeated time points that ngspice can write at a breakpoint
    keep = np.append(np.diff(time) > 0, True)
    return time[keep], signal[keep], float(window_end[0])


def coefficient(time, signal, frequency):
    """Complex amplitude of one frequency over the whole record, by the trapezoid rule."""
    span = time[-1] - time[0]
    phase = np.exp(-2j * math.pi * frequency * time)
    return 2.0 * np.trapezoid(signal * phase, time) / span


def analyse(time, signal, window_end, periods=None):
    """Figures over the last whole tone periods that end at window_end."""
    if time[-1] < window_end - 1e-9:
        raise ValueError(f"the run stopped at {time[-1]:.6g} s, before its window ended at {window_end:.6g} s")
    if periods is None:
        periods = int(math.floor((window_end - time[0] + 20e-9) * TONE_HZ))
    if periods < 1:
        raise ValueError("the record holds no whole tone period")
    start = window_end - periods / TONE_HZ
    if time[0] > start + 10e-9:
        raise ValueError(f"the record starts at {time[0]:.6g} s, after its window at {start:.6g} s")

    # cut the record at the window, with interpolated end points
    inside = (time > start) & (time < window_end)
    edges = np.interp([start, window_end], time, signal)
    time = np.concatenate(([start], time[inside], [window_end]))
    signal = np.concatenate(([edges[0]], signal[inside], [edges[1]]))
    if np.max(np.diff(time)) > 1e-6:
        raise ValueError("the record has gaps longer than 1 us")

    # bins of one over the window across the audio band
    resolution = 1.0 / (window_end - start)
    low = max(1, math.ceil(BAND_HZ[0] / resolution - 1e-9))
    high = math.floor(BAND_HZ[1] / resolution + 1e-9)
    bins = {k: abs(coefficient(time, signal, k * resolution)) for k in range(low, high + 1)}
    tone_bin = periods
    fundamental = bins[tone_bin]
    if not fundamental > 0:
        raise ValueError("no tone in the record")

    harmonics = {n: bins[n * tone_bin] for n in HARMONICS}
    rest = math.sqrt(sum(value ** 2 for k, value in bins.items() if k != tone_bin))
    distortion = math.sqrt(sum(value ** 2 for value in harmonics.values()))
    figures = {
        "tone_vpk": fundamental,
        "thdn_pct": 100.0 * rest / fundamental,
        "thd_pct": 100.0 * distortion / fundamental,
    }
    for n, value in harmonics.items():
        figures[f"h{n}_dbc"] = 20.0 * math.log10(max(value, 1e-30) / fundamental)
    return figures


def main():
    if len(sys.argv) > 1:
        path = Path(sys.argv[1])
    else:
        path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "thd_wave.txt"
    print(f"progress: reading {path}")
    try:
        time, signal, window_end = read_wave(path)
        figures = analyse(time, signal, window_end)

        # take each period alone to show that the loop had settled
        periods = int(math.floor((window_end - time[0] + 20e-9) * TONE_HZ))
        if periods >= 2:
            first = analyse(time, signal, window_end - (periods - 1) / TONE_HZ, periods=1)
            last = analyse(time, signal, window_end, periods=1)
            figures["thd_first_period_pct"] = first["thd_pct"]
            figures["thd_last_period_pct"] = last["thd_pct"]
    except ValueError as error:
        print(f"thd: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
