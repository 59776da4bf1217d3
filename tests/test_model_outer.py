#!/usr/bin/env python3
# Known-answer tests of the model's outer loop gain by injection
import cmath
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import outer  # noqa: E402
from model.analysis import MeasurementError  # noqa: E402
from model.loop import Loop  # noqa: E402
from tests.runner import run_tests  # noqa: E402

RATE = 200e6
CLOCK_HZ = 400e3


def typical_loop():
    """The loop at tt from the model's last recorded parameters, with flat 2 ns bridge edges."""
    return Loop(vdd=5.0, r_in=50.08e3, r_fb=200.1e3, c1=40e-12, r2=150.1e3, r_z=150.4e3,
                c_f=0.3851e-12, c2=21.82e-12, ota1_gain=10 ** (120 / 20), ota1_gbw_hz=18.67e6,
                ota2_gain=10 ** (123.8 / 20), ota2_gbw_hz=20.46e6, carrier_vpp=0.9598,
                carrier_centre=-4.261e-3, carrier_peak_delay=1253e-9, cmp_rise=31.11e-9,
                cmp_fall=27.18e-9, edge_current=np.array([-0.6, 0.0, 0.6]),
                edge_rise=np.full(3, 2e-9), edge_fall=np.full(3, 2e-9), ron_p=0.4772,
                ron_n=0.2717)


def analytic(loop, frequency):
    """Modulator gain vdd/Vpp, ideal first integrator, ideal second with its zero."""
    s = 2j * math.pi * frequency
    modulator = loop.vdd / loop.carrier_vpp
    return (modulator / (s * loop.r_fb * loop.c1)
            * (1 + s * loop.r_z * loop.c2) / (s * loop.r2 * loop.c2))


def records(gain, frequency, duration=100e-6, ripple=True):
    """Output and injection records of a loop with a known return ratio, and switching ripple."""
    time = (np.arange(int(round(duration * RATE))) + 0.5) / RATE
    injected = 0.25 * np.sin(2 * math.pi * frequency * time)
    # fb = inj / (1 + T) and out = fb - inj, as phasors of the sine
    out_phasor = 0.25 * (1 / (1 + gain) - 1)
    out = np.abs(out_phasor) * np.sin(2 * math.pi * frequency * time + cmath.phase(out_phasor))
    if ripple:
        out += 2.0 * np.sign(np.sin(2 * math.pi * CLOCK_HZ * time + 0.4))
    return out, injected


def test_known_return_ratio():
    for gain, frequency in ((40 * cmath.exp(-2.6j), 30e3), (0.8 * cmath.exp(-2.1j), 160e3)):
        out, injected = records(gain, frequency)
        measured = outer.injection_gain(out, injected, RATE, frequency, CLOCK_HZ)
        assert abs(measured / gain - 1) < 1e-3, (measured, gain)


def test_sign_and_factor_of_two_show():
    gain = 3 * cmath.exp(-2.3j)
    out, injected = records(gain, 100e3)
    measured = outer.injection_gain(out, injected, RATE, 100e3, CLOCK_HZ)
    assert abs(measured - gain) < 0.01 * abs(gain), measured
    assert abs(measured + gain) > abs(gain), measured
    assert abs(abs(measured) - 2 * abs(gain)) > 0.5 * abs(gain), measured


def test_loop_against_analytic_gain():
    loop = typical_loop()
    for frequency in (1e3, 3e3, 5e3, 15e3):
        measured = outer.measure_point(loop, frequency, peak=1.0)
        expected = analytic(loop, frequency)
        level = 20 * math.log10(abs(measured) / abs(expected))
        phase = math.degrees(cmath.phase(measured / expected))
        print(f"  {frequency / 1e3:g} kHz: {20 * math.log10(abs(measured)):.2f} dB against "
              f"{20 * math.log10(abs(expected)):.2f} dB, phase off by {phase:.2f} deg", flush=True)
        assert abs(level) < 1.0, (frequency, level)
        assert abs(phase) < 3.0, (frequency, phase)


def test_unwrapped_phases():
    points = {1e3: cmath.rect(100, math.radians(179.0)), 3e3: cmath.rect(30, math.radians(-170.0)),
              100e3: cmath.rect(1.2, math.radians(-120.0))}
    phases = outer.unwrapped_phases(points)
    assert abs(phases[1e3] + 181.0) < 1e-9, phases
    assert abs(phases[3e3] + 170.0) < 1e-9, phases
    assert abs(phases[100e3] + 120.0) < 1e-9, phases


def test_report_lines():
    points = {100e3: cmath.rect(2.0, math.radians(-120.0)), 200e3: cmath.rect(0.5, math.radians(-130.0))}
    lines = outer.report(points, 150e3, 55.0)
    assert "outer_gain_100khz_db = 6.02" in lines, lines
    assert "outer_phase_200khz_deg = -130.00" in lines, lines
    assert lines[-2:] == ["outer_crossover_khz = 150.00", "outer_pm_deg = 55.00"], lines


def expect_failure(*arguments):
    try:
        outer.injection_gain(*arguments)
    except MeasurementError:
        return
    raise AssertionError("injection_gain accepted a bad record")


def test_truncated_record_fails():
    out, injected = records(2.0, 30e3)
    cut = out.size - 1234
    expect_failure(out[:cut], injected[:cut], RATE, 30e3, CLOCK_HZ)
    expect_failure(out[:-1], injected, RATE, 30e3, CLOCK_HZ)
    expect_failure(out[:10], injected[:10], RATE, 30e3, CLOCK_HZ)


def test_garbled_record_fails():
    out, injected = records(2.0, 30e3)
    garbled = out.copy()
    garbled[500] = np.nan
    expect_failure(garbled, injected, RATE, 30e3, CLOCK_HZ)
    expect_failure(np.array([]), np.array([]), RATE, 30e3, CLOCK_HZ)
    expect_failure(out, np.zeros_like(injected), RATE, 30e3, CLOCK_HZ)
    expect_failure(out, injected, RATE, 0.0, CLOCK_HZ)


if __name__ == "__main__":
    sys.exit(run_tests(dict(globals())))
