#!/usr/bin/env python3
"""Known-answer tests of the click analysis."""
import math
import sys
import tempfile
from pathlib import Path

import numpy as np

from runner import run_script, run_tests

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "clicks.py"

# the largest change over 2.5 us of a 20 kHz Butterworth low-pass's response to a 1 V step
STEP_RESPONSE_V = 0.1426498
# 2 V peak at 1 kHz changes by at most 4 sin(pi 1 kHz 2.5 us), times the filter's 0.999997
TONE_STEP_MV = 31.4155

WINDOWS = [(10e-6, 250e-6, 1), (400e-6, 750e-6, 2), (900e-6, 1250e-6, 3), (1400e-6, 1750e-6, 4)]
STEPS = [(100e-6, 0.5), (500e-6, -1.0), (950e-6, 0.3), (1100e-6, 0.6), (1450e-6, 0.6), (1600e-6, 0.3)]


def record(end=1.755e-3, steps=STEPS, seed=3):
    """Output steps with 5 ns edges, a 2 V tone and the window labels on an uneven grid."""
    generator = np.random.default_rng(seed)
    intervals = generator.uniform(5e-9, 20e-9, int(end / 5e-9) + 10)
    time = np.concatenate(([0.0], np.cumsum(intervals)))
    time = np.append(time[time < end - 1e-12], end)
    output = np.zeros_like(time)
    for start, size in steps:
        output += size * np.clip((time - start) / 5e-9, 0, 1)
    tone = 2.0 * np.sin(2 * math.pi * 1e3 * time - 0.3)
    windows = np.zeros_like(time)
    for start, stop, label in WINDOWS:
        windows[(time >= start) & (time <= stop)] = label
    return time, output, tone, windows


def write(path, time, output, tone, windows):
    np.savetxt(path, np.column_stack((time, output, time, tone, time, windows)), fmt="%.12e")


def run(columns=None, text=None):
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "enable_mute_wave.txt"
        if text is not None:
            path.write_text(text)
        else:
            write(path, *columns)
        return run_script(SCRIPT, path)


def close(found, wanted, tolerance):
    return found is not None and math.isclose(found, wanted, rel_tol=tolerance)


def test_known_steps():
    # each window reports its largest step, wherever it stands in the window
    status, figures, output = run(record())
    assert status == 0, output
    wanted = {"enable": 0.5, "mute": 1.0, "release": 0.6, "disable": 0.6}
    for name, size in wanted.items():
        found = figures.get(f"{name}_step_mv")
        assert close(found, 1e3 * size * STEP_RESPONSE_V, 0.003), f"{name}: {found}"
    assert 1100 < figures["release_step_at_us"] < 1115, figures
    assert 1450 < figures["disable_step_at_us"] < 1465, figures


def test_tone_floor():
    status, figures, output = run(record())
    assert status == 0, output
    assert close(figures.get("tone_step_mv"), TONE_STEP_MV, 0.002), figures


def test_truncated_fails():
    # a record that stops inside the last window gives no figure
    status, figures, output = run(record(end=1.6e-3))
    assert status != 0 and not figures, output


def test_missing_window_fails():
    time, output, tone, windows = record()
    windows[windows == 3] = 0
    status, figures, text = run((time, output, tone, windows))
    assert status != 0 and not figures, text


def test_garbled_fails():
    time, output, tone, windows = record()
    status, figures, text = run(text="\n".join(f"{t:.9e} {v:.6e}" for t, v in zip(time, output)))
    assert status != 0 and not figures, text
    output = output.copy()
    output[5000] = np.nan
    status, figures, text = run((time, output, tone, windows))
    assert status != 0 and not figures, text


def main():
    return run_tests(globals())


if __name__ == "__main__":
    sys.exit(main())
