#!/usr/bin/env python3
# Known-answer tests of the modulator study's measures and cases
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import analysis, study  # noqa: E402
from tests.runner import run_tests  # noqa: E402
from tests.test_model_outer import typical_loop  # noqa: E402


def second_order(damping, before=20, count=4000, rate=1e3):
    """Unit step response of a second-order low pass at 10 Hz, after `before` samples at zero."""
    time = np.arange(count) / rate
    natural = 2 * math.pi * 10
    damped = natural * math.sqrt(1 - damping ** 2)
    response = 1 - np.exp(-damping * natural * time) * (
        np.cos(damped * time) + damping / math.sqrt(1 - damping ** 2) * np.sin(damped * time))
    return np.concatenate([np.zeros(before), response])


def test_overshoot_of_known_step():
    expected = 100 * math.exp(-math.pi * 0.5 / math.sqrt(1 - 0.25))
    measured = analysis.overshoot_pct(second_order(0.5), 20, 200)
    assert abs(measured - expected) < 0.2, (measured, expected)
    falling = analysis.overshoot_pct(0.3 - 0.4 * second_order(0.5), 20, 200)
    assert abs(falling - expected) < 0.2, (falling, expected)
    lighter = analysis.overshoot_pct(second_order(0.2), 20, 200)
    assert lighter > 2 * measured, lighter


def expect_failure(function, *arguments):
    try:
        function(*arguments)
    except analysis.MeasurementError:
        return
    raise AssertionError(f"{function.__name__} accepted a bad record")


def test_bad_step_records_fail():
    response = second_order(0.5)
    garbled = response.copy()
    garbled[300] = np.nan
    expect_failure(analysis.overshoot_pct, garbled, 20, 200)
    expect_failure(analysis.overshoot_pct, response[:100], 20, 200)
    expect_failure(analysis.overshoot_pct, np.zeros(400), 20, 200)
    expect_failure(analysis.overshoot_pct, response, 0, 200)


def test_largest_shift_in_either_order():
    shifts = [np.nan, 12e-9, -31e-9, 30e-9]
    assert analysis.largest_magnitude(shifts) == 31e-9
    assert analysis.largest_magnitude(shifts[::-1]) == 31e-9
    assert analysis.largest_magnitude([-5e-9, 7e-9]) == 7e-9
    assert analysis.largest_magnitude([7e-9, -5e-9]) == 7e-9
    expect_failure(analysis.largest_magnitude, [np.nan, np.nan])
    expect_failure(analysis.largest_magnitude, [])


def test_half_pulse_centres_every_pulse():
    loop = typical_loop()
    periods = 200
    for variant, centred in ((lambda base: base, False), (study.half_pulse, True)):
        result = variant(loop).run(periods, dc=0.2)
        shift = analysis.largest_magnitude(result.centre_shift[100:])
        gain = np.mean(result.bridge[100:]) / 0.2
        print(f"  half_pulse={variant(loop).half_pulse}: largest shift {shift * 1e9:.3f} ns, "
              f"gain {gain:.3f}", flush=True)
        if centred:
            assert shift < 1e-12, shift
        else:
            assert shift > 10e-9, shift
        assert abs(gain - loop.r_fb / loop.r_in) < 0.08, gain


def test_cases_change_only_their_part():
    loop = typical_loop()
    ideal = study.ideal(loop)
    assert ideal.cmp_rise == ideal.cmp_fall == ideal.ron_p == ideal.ron_n == 0.0
    assert not np.any(ideal.edge_rise) and not np.any(ideal.edge_fall)
    assert loop.cmp_rise > 0 and np.all(loop.edge_rise > 0) and loop.ron_p > 0
    assert study.doubled_c1(loop).c1 == 2 * loop.c1 and study.doubled_c1(loop).r_fb == loop.r_fb
    fast = study.clocked(loop, 800e3)
    assert fast.clock_hz == 800e3 and loop.clock_hz == 400e3
    assert abs((fast.carrier_peak_delay - 0.5 / 800e3) - (loop.carrier_peak_delay - 0.5 / 400e3)) < 1e-15
    assert study.slices(loop) == 20 and study.slices(fast) == 10
    keys = [key for key, _, _, _ in study.CASES]
    assert len(set(keys)) == len(keys) == 6


def test_fast_clock_switches_twice_as_often():
    loop = study.clocked(study.ideal(typical_loop()), 800e3)
    result = loop.run(400, slices=study.slices(loop), dc=0.2)
    rises = np.count_nonzero(np.diff((result.bridge_slices > 0.5).astype(int)) == 1)
    # Three-level modulation gives two differential pulses a period
    print(f"  {rises} positive bridge pulses in 400 periods of 800 kHz", flush=True)
    assert 790 <= rises <= 800, rises
    assert abs(np.mean(result.bridge[200:]) / 0.2 - loop.r_fb / loop.r_in) < 0.08


if __name__ == "__main__":
    sys.exit(run_tests(dict(globals())))
