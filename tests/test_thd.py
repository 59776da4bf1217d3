#!/usr/bin/env python3
"""Known-answer tests of the distortion analysis."""
import math
import sys
import tempfile
from pathlib import Path

import numpy as np

from runner import run_script

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "thd.py"

TONE_VPK = 2.0
HARMONICS_DBC = {2: -70.0, 3: -60.0, 5: -80.0, 9: -75.0, 19: -90.0}
NOISE_SEED = 7


def tone_record(start=0.1e-3, end=2.1e-3, window_end=2.1e-3, seed=1):
    """A 1 kHz tone with known harmonics, in-band noise and out-of-band ripple on an uneven grid."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(5e-9, 20e-9, int((end - start) / 5e-9) + 10)
    time = start + np.concatenate(([0.0], np.cumsum(steps)))
    time = np.append(time[time < end - 1e-12], end)
    signal = 0.3 + TONE_VPK * np.sin(2 * math.pi * 1e3 * time + 0.4)
    for n, level in HARMONICS_DBC.items():
        signal += TONE_VPK * 10 ** (level / 20) * np.sin(2 * math.pi * n * 1e3 * time + n)

    # spread the noise over bins between the harmonics, inside 20 Hz to 20 kHz
    noise = np.random.default_rng(NOISE_SEED)
    noise_power = 0.0
    for k in range(1, 41):
        if k % 2 == 0:
            continue
        amplitude = TONE_VPK * 10 ** (-85 / 20) * noise.uniform(0.5, 1.5)
        noise_power += amplitude ** 2
        signal += amplitude * np.sin(2 * math.pi * k * 500 * time + noise.uniform(0, 2 * math.pi))

    # add ripple and a tone above the band, neither of which may count
    signal += 0.5 * np.sin(2 * math.pi * 400e3 * time) + 0.01 * np.sin(2 * math.pi * 25e3 * time)
    return time, signal, window_end, noise_power


def expected(noise_power):
    harmonic_power = sum((TONE_VPK * 10 ** (level / 20)) ** 2 for level in HARMONICS_DBC.values())
    thd = 100 * math.sqrt(harmonic_power) / TONE_VPK
    thdn = 100 * math.sqrt(harmonic_power + noise_power) / TONE_VPK
    return thd, thdn


def write(path, time, signal, window_end):
    window = np.full_like(time, window_end)
    np.savetxt(path, np.column_stack((time, signal, time, window)), fmt="%.12e")


def run(path):
    return run_script(SCRIPT, path)


def test_known_tone(folder):
    time, signal, window_end, noise_power = tone_record()
    path = folder / "known.txt"
    write(path, time, signal, window_end)
    code, figures, output = run(path)
    assert code == 0, output
    thd, thdn = expected(noise_power)
    assert math.isclose(figures["tone_vpk"], TONE_VPK, rel_tol=1e-3), figures
    assert math.isclose(figures["thd_pct"], thd, rel_tol=0.02), (figures["thd_pct"], thd)
    assert math.isclose(figures["thdn_pct"], thdn, rel_tol=0.02), (figures["thdn_pct"], thdn)
    for n in range(2, 20):
        level = HARMONICS_DBC.get(n)
        if level is None:
            assert figures[f"h{n}_dbc"] < -120, (n, figures[f"h{n}_dbc"])
        else:
            assert abs(figures[f"h{n}_dbc"] - level) < 0.2, (n, figures[f"h{n}_dbc"])


def test_record_starts_after_its_window(folder):
    # a record that starts a few ns after 0.1 ms, as ngspice saves it, still reads right
    time, signal, window_end, noise_power = tone_record(start=0.1e-3 + 3e-9)
    path = folder / "late.txt"
    write(path, time, signal, window_end)
    code, figures, output = run(path)
    assert code == 0, output
    thd, _ = expected(noise_power)
    assert math.isclose(figures["thd_pct"], thd, rel_tol=0.02), (figures["thd_pct"], thd)


def test_one_period(folder):
    # the halving check runs one period and must read the same tone
    time, signal, window_end, noise_power = tone_record(end=1.1e-3, window_end=1.1e-3)
    path = folder / "one.txt"
    write(path, time, signal, window_end)
    code, figures, output = run(path)
    assert code == 0, output
    thd, _ = expected(noise_power)
    assert math.isclose(figures["thd_pct"], thd, rel_tol=0.02), (figures["thd_pct"], thd)
    assert "thd_first_period_pct" not in figures


def test_truncated_fails(folder):
    time, signal, window_end, _ = tone_record()
    keep = time < 1.6e-3
    path = folder / "truncated.txt"
    write(path, time[keep], signal[keep], window_end)
    code, figures, output = run(path)
    assert code != 0 and "thd_pct" not in figures, output


def test_garbled_fails(folder):
    time, signal, window_end, _ = tone_record()
    path = folder / "garbled.txt"
    write(path, time, signal, window_end)
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] = "Error: simulation interrupted"
    path.write_text("\n".join(lines) + "\n")
    code, figures, output = run(path)
    assert code != 0 and "thd_pct" not in figures, output


def test_missing_fails(folder):
    code, figures, output = run(folder / "absent.txt")
    assert code != 0 and "thd_pct" not in figures, output


def main():
    tests = [test_known_tone, test_record_starts_after_its_window, test_one_period,
             test_truncated_fails, test_garbled_fails, test_missing_fails]
    passed = failed = 0
    with tempfile.TemporaryDirectory() as name:
        for test in tests:
            print(f"progress: {test.__name__}", flush=True)
            try:
                test(Path(name))
                passed += 1
            except AssertionError as error:
                failed += 1
                print(f"FAIL {test.__name__}: {error}")
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
