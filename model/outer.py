# Outer loop gain by injection

import math

import numpy as np

from model.analysis import MeasurementError
from model.margin import crossover

# The loop-gain bench's points
FREQUENCIES_KHZ = (1, 3, 5, 15, 30, 60, 100, 130, 160, 240)
SETTLE = 50e-6    # from the injection's start to the window, as in the loop-gain bench


def injection_peak(frequency):
    """The bench's injection: 1 V below 4.5 kHz, where the output follows it, 0.25 V above."""
    return 1.0 if frequency < 4.5e3 else 0.25


def window_length(frequency):
    """The bench's window, which holds whole periods of the 400 kHz clock and the injection."""
    if frequency < 4.5e3:
        return 1e-3
    return 200e-6 if frequency < 25e3 else 100e-6


def _whole(count, what):
    if count < 1 - 1e-9 or abs(count - round(count)) > 1e-6:
        raise MeasurementError(f"the record holds {count:.4f} periods of {what}, "
                               "not a whole number")


def injection_gain(out, injected, sample_rate, frequency, clock_hz):
    """Return ratio T = -out / fb, with fb = out + injected, from records of sample averages.

    Each sample is the average over 1 / sample_rate. The record must hold
    whole periods of both the injection and the clock, so that the
    switching ripple leaves the phasors.
    """
    out = np.asarray(out, dtype=float)
    injected = np.asarray(injected, dtype=float)
    if out.ndim != 1 or out.size < 2 or out.shape != injected.shape:
        raise MeasurementError("the output and injection records are empty or differ in length")
    if not (np.all(np.isfinite(out)) and np.all(np.isfinite(injected))):
        raise MeasurementError("a record holds values that are not finite")
    if not (frequency > 0 and clock_hz > 0 and sample_rate > 0):
        raise MeasurementError("the frequencies must be positive")
    duration = out.size / sample_rate
    _whole(duration * frequency, f"the {frequency:g} Hz injection")
    _whole(duration * clock_hz, "the clock")

    # Take both phasors over the window
    time = (np.arange(out.size) + 0.5) / sample_rate
    rotation = np.exp(-2j * math.pi * frequency * time)
    out_phasor = np.mean(out * rotation)
    feedback_phasor = np.mean((out + injected) * rotation)
    if abs(np.mean(injected * rotation)) <= 1e-3 * np.max(np.abs(injected)):
        raise MeasurementError(f"the injection holds no {frequency:g} Hz")
    if feedback_phasor == 0:
        raise MeasurementError("the feedback holds nothing at the injection frequency")
    return complex(-out_phasor / feedback_phasor)


def measure_point(loop, frequency, step=1e-9, settle=SETTLE, peak=None):
    """Loop gain at one frequency, injected at idle from the model's first clock edge."""
    steps_per_period = int(round(1 / (loop.clock_hz * step)))
    first = int(math.ceil(settle * loop.clock_hz - 1e-9))
    count = int(round(window_length(frequency) * loop.clock_hz))
    if peak is None:
        peak = injection_peak(frequency)
    result = loop.run(first + count, step=step, slices=steps_per_period,
                      injection=(peak, frequency, loop.clock_start))

    # Rebuild the injection at each step's centre, where the model held it
    out = result.bridge_slices[first * steps_per_period:]
    start_time = loop.clock_start + first / loop.clock_hz
    time = start_time + (np.arange(out.size) + 0.5) * step
    injected = peak * np.sin(2 * math.pi * frequency * (time - loop.clock_start))
    return injection_gain(out, injected, 1 / step, frequency, loop.clock_hz)


def unwrapped_phases(points):
    """Phase of each point in degrees, the lowest within (-360, 0] and the rest unwrapped from it."""
    phases = {}
    previous = None
    for frequency in sorted(points):
        phase = math.degrees(math.atan2(points[frequency].imag, points[frequency].real))
        if previous is None:
            phase = phase - 360.0 if phase > 0 else phase
        else:
            phase += 360.0 * round((previous - phase) / 360.0)
        phases[frequency] = phase
        previous = phase
    return phases


def measure(loop, frequencies_khz=FREQUENCIES_KHZ, step=1e-9):
    """Loop gain at every frequency, with its crossover and phase margin."""
    points = {khz * 1e3: measure_point(loop, khz * 1e3, step) for khz in frequencies_khz}
    frequency, margin = crossover(points)
    return points, frequency, margin


def report(points, frequency, margin):
    """The figures that the model prints."""
    phases = unwrapped_phases(points)
    lines = []
    for hertz in sorted(points):
        label = f"{hertz / 1e3:g}khz"
        lines.append(f"outer_gain_{label}_db = {20 * math.log10(abs(points[hertz])):.2f}")
        lines.append(f"outer_phase_{label}_deg = {phases[hertz]:.2f}")
    lines.append(f"outer_crossover_khz = {frequency / 1e3:.2f}")
    lines.append(f"outer_pm_deg = {margin:.2f}")
    return lines
