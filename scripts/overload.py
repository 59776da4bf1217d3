#!/usr/bin/env python3
"""Recovery from overload."""
import os
import sys
from pathlib import Path

import numpy as np
from scipy import signal

from waveform import load_wave

GRID_S = 50e-9
AVERAGE_S = 10e-6
LOW_HZ = 500.0
LOW_TAIL_S = 4e-3
TONE_HZ = 1e3
TONE_BAND = 0.01
DC_BAND_V = 0.02

# window labels that the benches write beside the output, rising through the run
BEFORE, IDLE, DRIVE, RECOVERY, SETTLED, AFTER = range(6)
NAMES = {IDLE: "idle", DRIVE: "drive", RECOVERY: "recovery", SETTLED: "settled", AFTER: "after"}
WAVES = {"tone": "overload_wave.txt", "dc": "overload_dc_wave.txt"}


def read_wave(path):
    """Return time, output, reference and window label from a wrdata file."""
    data = load_wave(path)

    # Labels step from one to the next within 1 ns, and a sample inside a step
    # takes the nearer of the two, which moves a window edge by less than 1 ns.
    labels = np.rint(data[:, 5]).astype(int)
    if labels.min() < BEFORE or labels.max() > AFTER or np.any(np.diff(labels) < 0):
        raise ValueError(f"{path}: window labels do not rise from {BEFORE} to {AFTER}")
    return data[:, 0], data[:, 1], data[:, 3], labels


def integral(time, values, until):
    """Trapezoid integral of values from the start of the record to each time in until."""
    area = np.concatenate(([0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(time))))
    return np.interp(until, time, area)


def resample(time, values, grid):
    """Average over each grid interval, so that an edge between two grid points keeps its area."""
    return np.diff(integral(time, values, grid)) / GRID_S


def spans(labels):
    """First and last grid index of each window."""
    found = {}
    for label, name in NAMES.items():
        inside = np.flatnonzero(labels == label)
        if inside.size == 0:
            if label == AFTER:
                raise ValueError("the run stopped before the end of its settled window")
            raise ValueError(f"the record holds no {name} window")
        found[label] = (inside[0], inside[-1])
    return found


def running_average(values):
    """Average over the AVERAGE_S that ends at each grid point (nan within the first one)."""
    steps = int(round(AVERAGE_S / GRID_S))
    total = np.concatenate(([0.0], np.cumsum(values)))
    average = np.full(values.size, np.nan)
    average[steps - 1:] = (total[steps:] - total[:-steps]) / steps
    return average, steps


def analyse(mode, time, output, reference, labels):
    count = int(np.floor((time[-1] - time[0]) / GRID_S + 1e-9))
    if count < 100:
        raise ValueError("the record is shorter than 100 grid steps")
    grid = time[0] + GRID_S * np.arange(count + 1)
    centres = grid[:-1] + GRID_S / 2
    out = resample(time, output, grid)
    ref = resample(time, reference, grid)
    label = labels[np.clip(np.searchsorted(time, centres), 0, time.size - 1)]
    found = spans(label)
    start = found[RECOVERY][0]
    settled_first, settled_last = found[SETTLED]
    after = slice(start, settled_last + 1)
    figures = {}

    # idle level before the overload, over the samples inside its window only
    inside = np.flatnonzero(labels == IDLE)
    first, last = time[inside[0]], time[inside[-1]]
    if last <= first:
        raise ValueError("the idle window holds a single sample")
    level = (integral(time, output, last) - integral(time, output, first)) / (last - first)
    figures["idle_mv"] = 1e3 * level

    # settled output and its band
    if mode == "tone":
        # fit the ideal tone in the settled window, clear of its own response to the drop
        phase = 2 * np.pi * TONE_HZ * centres[settled_first:settled_last + 1]
        tone = np.column_stack((np.sin(phase), np.cos(phase)))
        settled_ref = ref[settled_first:settled_last + 1]
        (sine, cosine), *_ = np.linalg.lstsq(tone, settled_ref, rcond=None)
        envelope = np.hypot(sine, cosine)
        if np.max(np.abs(settled_ref - tone @ (sine, cosine))) > 0.005 * envelope:
            raise ValueError(f"the ideal response in the settled window is not a {TONE_HZ:g} Hz tone")
        band = TONE_BAND * envelope
        target = ref + level
        figures["envelope_mv"] = 1e3 * envelope
    else:
        band = DC_BAND_V
        target = np.full_like(out, level)

    # deviation averaged over four clock periods that lie wholly after the drop
    # One period removes the switching, but at a 20 ns step the solver's edge error still moves
    # single periods by 10 to 20 mV, so the average spans four. The entry at k ends at grid[k + 1].
    deviation = out - target
    average, steps = running_average(deviation)
    if np.max(np.abs(average[settled_first:settled_last + 1])) > band:
        raise ValueError(f"the output is not within {1e3 * band:.3g} mV of its settled level "
                         "in the settled window")
    first_whole = start + steps - 1
    if first_whole >= settled_first:
        raise ValueError("the recovery window is shorter than the averaging time")
    outside = np.flatnonzero(np.abs(average[first_whole:settled_first]) > band)
    recovered = grid[first_whole + outside[-1] + 2] if outside.size else grid[start]
    figures["recovery_us"] = 1e6 * (recovered - grid[start])

    # largest output below LOW_HZ after the drop, against the ideal response
    # The deviation is taken as zero after the settled window, where it stayed within the band,
    # and the filter runs on for LOW_TAIL_S, because its response to a short transient peaks
    # about 1 ms later, long after the end of the record.
    low = signal.butter(4, LOW_HZ, fs=1 / GRID_S, output="sos")
    tail = np.zeros(int(round(LOW_TAIL_S / GRID_S)))

    def low_peak(values):
        return 1e3 * np.max(np.abs(signal.sosfilt(low, np.concatenate((values[after], tail)))))

    figures["lowfreq_mv"] = low_peak(out - ref - level)

    # The DC release also leaves the speaker's own current decay, which no amplifier can
    # remove; the figure with it is printed for reference.
    if mode == "dc":
        figures["lowfreq_with_load_mv"] = low_peak(deviation)
    return figures


def main():
    if len(sys.argv) < 2 or sys.argv[1] not in WAVES:
        print("usage: overload.py tone|dc [WAVEFORM]")
        return 1
    mode = sys.argv[1]
    if len(sys.argv) > 2:
        path = Path(sys.argv[2])
    else:
        path = Path(os.environ.get("SIGNOFF_DIR", ".")) / WAVES[mode]
    print(f"progress: reading {path}")
    try:
        figures = analyse(mode, *read_wave(path))
    except ValueError as error:
        print(f"overload: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
