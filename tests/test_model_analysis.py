#!/usr/bin/env python3
# Known-answer tests of the model's THD+N, PSRR and step measures
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import analysis  # noqa: E402
from tests.runner import run_tests  # noqa: E402

RATE = 8e6
TONE_PEAK = 2.0
HARMONICS_DBC = {3: -60.0, 5: -70.0, 7: -80.0, 19: -75.0}
NOISE_RMS = 1e-4


def tone(duration=10e-3, seed=3):
    """A 1 kHz tone with known harmonics, white noise in the band and ripple above it."""
    time = np.arange(int(round(duration * RATE))) / RATE
    signal = 0.2 + TONE_PEAK * np.sin(2 * math.pi * 1e3 * time + 0.3)
    for order, level in HARMONICS_DBC.items():
        signal += TONE_PEAK * 10 ** (level / 20) * np.sin(2 * math.pi * order * 1e3 * time + order)

    # Noise made from bin-centred tones inside 20 Hz to 20 kHz, between the harmonics
    generator = np.random.default_rng(seed)
    frequencies = np.arange(150, 20e3, 1e3)
    amplitudes = np.full(frequencies.size, NOISE_RMS * math.sqrt(2 / frequencies.size))
    for frequency, amplitude in zip(frequencies, amplitudes):
        signal += amplitude * np.sin(2 * math.pi * frequency * time + generator.uniform(0, 6.3))

    # switching ripple and a tone above the band, neither of which counts
    signal += 0.5 * np.sin(2 * math.pi * 400e3 * time) + 0.02 * np.sin(2 * math.pi * 30e3 * time)
    return signal


def expected_thdn(noise_rms=NOISE_RMS):
    harmonics = sum((TONE_PEAK * 10 ** (level / 20)) ** 2 / 2 for level in HARMONICS_DBC.values())
    return math.sqrt(harmonics + noise_rms ** 2) / (TONE_PEAK / math.sqrt(2))


def test_thdn_of_known_tone():
    measured = analysis.thd_plus_noise(tone(), RATE, 1e3)
    assert abs(measured / expected_thdn() - 1) < 0.01, (measured, expected_thdn())


def test_thdn_catches_a_doubled_harmonic():
    signal = tone() + TONE_PEAK * 10 ** (-60 / 20) * np.sin(2 * math.pi * 3e3 * np.arange(80000) / RATE + 3)
    measured = analysis.thd_plus_noise(signal, RATE, 1e3)
    assert measured > 1.5 * expected_thdn(), measured


def test_thdn_adds_noise_estimate_in_power():
    extra = 2e-3
    measured = analysis.thd_plus_noise(tone(), RATE, 1e3, noise_rms=extra)
    combined = math.sqrt(expected_thdn() ** 2 + (extra / (TONE_PEAK / math.sqrt(2))) ** 2)
    assert abs(measured / combined - 1) < 0.01, (measured, combined)


def test_harmonic_levels():
    levels = analysis.harmonics_dbc(tone(), RATE, 1e3, count=19)
    for order, level in HARMONICS_DBC.items():
        assert abs(levels[order] - level) < 0.2, (order, levels[order])
    assert levels[2] < -100, levels[2]


def test_rejection_of_known_ripple():
    time = np.arange(int(5e-3 * RATE)) / RATE
    output = 1e-5 * np.sin(2 * math.pi * 1e3 * time + 1.0) + 0.3 * np.sin(2 * math.pi * 400e3 * time)
    measured = analysis.rejection_db(output, RATE, 1e3, 0.1)
    assert abs(measured - 80.0) < 0.05, measured


def test_rejection_catches_double_output():
    time = np.arange(int(5e-3 * RATE)) / RATE
    output = 2e-5 * np.sin(2 * math.pi * 1e3 * time)
    assert abs(analysis.rejection_db(output, RATE, 1e3, 0.1) - 74.0) < 0.05


def test_three_sigma_rejection():
    # four samples at 80 dB convert 1e-4 each, so three sigma is 3e-4 (70.5 dB)
    measured = analysis.three_sigma_db([80.0, 80.0, 80.0, 80.0])
    assert abs(measured - (80 - 20 * math.log10(3))) < 1e-9, measured


def test_worst_corner_in_either_order():
    ordered = {"tt": 0.017, "ss_hot": 0.024, "ff_cold": 0.012}
    reversed_order = dict(reversed(list(ordered.items())))
    assert analysis.worst_corner(ordered) == ("ss_hot", 0.024)
    assert analysis.worst_corner(reversed_order) == ("ss_hot", 0.024)
    rejection = {"tt": 77.7, "ss_hot": 71.0, "ff_cold": 80.0}
    assert analysis.worst_corner(rejection, larger_is_worse=False) == ("ss_hot", 71.0)
    assert analysis.worst_corner(dict(reversed(list(rejection.items()))),
                                 larger_is_worse=False) == ("ss_hot", 71.0)


def test_step_error():
    reference = np.concatenate([np.zeros(8), np.full(24, 0.4)])
    candidate = reference.copy()
    candidate[8] = 0.2
    expected = 100 * math.sqrt(0.2 ** 2 / 32) / 0.4
    assert abs(analysis.step_error_pct(reference, candidate, 0.4) - expected) < 1e-9
    assert abs(analysis.step_error_pct(reference, -candidate, 0.4)) > 100


def expect_failure(function, *arguments, **keywords):
    try:
        function(*arguments, **keywords)
    except analysis.MeasurementError:
        return
    raise AssertionError(f"{function.__name__} accepted a bad record")


def test_truncated_record_fails():
    signal = tone()
    expect_failure(analysis.thd_plus_noise, signal[: signal.size - 1234], RATE, 1e3)
    expect_failure(analysis.thd_plus_noise, signal[: int(1.5e-3 * RATE)], RATE, 1e3)
    expect_failure(analysis.rejection_db, signal[: signal.size - 1234], RATE, 1e3, 0.1)


def test_garbled_record_fails():
    signal = tone()
    signal[1000] = np.nan
    expect_failure(analysis.thd_plus_noise, signal, RATE, 1e3)
    expect_failure(analysis.thd_plus_noise, np.array([]), RATE, 1e3)
    expect_failure(analysis.rejection_db, signal, RATE, 1e3, 0.1)
    expect_failure(analysis.step_error_pct, np.zeros(10), np.zeros(11), 0.1)
    expect_failure(analysis.worst_corner, {"tt": float("nan"), "ss_hot": 1.0})
    expect_failure(analysis.worst_corner, {})


if __name__ == "__main__":
    sys.exit(run_tests(globals()))
