# THD+N, PSRR and step error of sampled outputs

import numpy as np


class MeasurementError(ValueError):
    pass


def _check_record(samples, sample_rate, frequency, minimum_periods):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size == 0:
        raise MeasurementError("the record is empty or not one-dimensional")
    if not np.all(np.isfinite(samples)):
        raise MeasurementError("the record holds values that are not finite")
    periods = samples.size * frequency / sample_rate
    if periods < minimum_periods - 1e-9:
        raise MeasurementError(f"the record holds {periods:.3f} periods of {frequency} Hz, "
                               f"fewer than {minimum_periods}")
    if abs(periods - round(periods)) > 1e-6:
        raise MeasurementError(f"the record holds {periods:.4f} periods of {frequency} Hz, "
                               "not a whole number")
    return samples


def _tone(samples, sample_rate, frequency):
    """Least-squares fit of a mean and one sine at a known frequency."""
    time = np.arange(samples.size) / sample_rate
    basis = np.column_stack([np.ones_like(time), np.cos(2 * np.pi * frequency * time),
                             np.sin(2 * np.pi * frequency * time)])
    coefficients, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return basis @ coefficients, np.hypot(coefficients[1], coefficients[2])


def band_rms(samples, sample_rate, low_hz, high_hz):
    """RMS of a record's content from low_hz to high_hz, from its spectrum."""
    spectrum = np.fft.rfft(samples) / samples.size
    frequencies = np.fft.rfftfreq(samples.size, 1 / sample_rate)
    power = 2 * np.abs(spectrum) ** 2
    if samples.size % 2 == 0:
        power[-1] /= 2
    power[0] /= 2
    inside = (frequencies >= low_hz) & (frequencies <= high_hz)
    return np.sqrt(np.sum(power[inside]))


def thd_plus_noise(samples, sample_rate, fundamental_hz, band_hz=(20.0, 20e3), noise_rms=0.0,
                   minimum_periods=2):
    """THD+N as a ratio: everything in the band but the fundamental, over the fundamental.

    The record must hold whole periods of the fundamental. noise_rms, an
    estimate made elsewhere, is added in power.
    """
    samples = _check_record(samples, sample_rate, fundamental_hz, minimum_periods)
    if band_hz[1] > sample_rate / 2:
        raise MeasurementError("the band reaches past half the sample rate")
    fit, amplitude = _tone(samples, sample_rate, fundamental_hz)
    if amplitude <= 0:
        raise MeasurementError("the record holds no fundamental")
    residual = samples - fit
    distortion = band_rms(residual, sample_rate, *band_hz)
    return np.hypot(distortion, noise_rms) / (amplitude / np.sqrt(2))


def harmonics_dbc(samples, sample_rate, fundamental_hz, count=19, minimum_periods=2):
    """Level of harmonics 2 to count against the fundamental, dBc."""
    samples = _check_record(samples, sample_rate, fundamental_hz, minimum_periods)
    time = np.arange(samples.size) / sample_rate
    levels = {}
    _, fundamental = _tone(samples, sample_rate, fundamental_hz)
    for order in range(2, count + 1):
        frequency = order * fundamental_hz
        if frequency >= sample_rate / 2:
            break
        cos_part = 2 * np.mean(samples * np.cos(2 * np.pi * frequency * time))
        sin_part = 2 * np.mean(samples * np.sin(2 * np.pi * frequency * time))
        levels[order] = 20 * np.log10(max(np.hypot(cos_part, sin_part), 1e-30) / fundamental)
    return levels


def rejection_db(samples, sample_rate, ripple_hz, ripple_amplitude, minimum_periods=2):
    """Supply rejection: ripple amplitude over the output's component at the ripple frequency."""
    samples = _check_record(samples, sample_rate, ripple_hz, minimum_periods)
    if ripple_amplitude <= 0:
        raise MeasurementError("the ripple amplitude must be positive")
    _, amplitude = _tone(samples, sample_rate, ripple_hz)
    if amplitude <= 0:
        return np.inf
    return 20 * np.log10(ripple_amplitude / amplitude)


def three_sigma_db(psrr_db):
    """PSRR at three sigma of the linear supply conversion.

    The conversion is linear in the mismatch draws and zero at their mean, so its
    sigma is its RMS over the samples. The dB values themselves are the log of a
    folded distribution, and their mean minus three sigma has no such meaning.
    """
    conversions = np.array([10 ** (-value / 20) for value in psrr_db], dtype=float)
    if conversions.size < 2 or not np.all(np.isfinite(conversions)):
        raise MeasurementError("at least two finite samples are needed")
    return -20 * np.log10(3 * np.sqrt(np.mean(conversions ** 2)))


def step_error_pct(reference, candidate, step_size):
    """RMS difference of two step responses, sampled alike, as a share of the step."""
    reference = np.asarray(reference, dtype=float)
    candidate = np.asarray(candidate, dtype=float)
    if reference.shape != candidate.shape or reference.ndim != 1 or reference.size < 2:
        raise MeasurementError("the two step records differ in length or are too short")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(candidate))):
        raise MeasurementError("a step record holds values that are not finite")
    if step_size == 0 or not np.isfinite(step_size):
        raise MeasurementError("the step size must be finite and not zero")
    return 100 * np.sqrt(np.mean((candidate - reference) ** 2)) / abs(step_size)


def overshoot_pct(response, before, settled_count):
    """Largest excursion past the settled level after a step, as a share of the step.

    The level before the step is the mean of the first `before` samples and
    the settled level the mean of the last `settled_count`.
    """
    response = np.asarray(response, dtype=float)
    if response.ndim != 1 or before < 1 or settled_count < 1 or before + settled_count >= response.size:
        raise MeasurementError("the step record is too short for its levels")
    if not np.all(np.isfinite(response)):
        raise MeasurementError("the step record holds values that are not finite")
    initial = np.mean(response[:before])
    settled = np.mean(response[-settled_count:])
    size = settled - initial
    if size == 0:
        raise MeasurementError("the record holds no step")
    return 100 * np.max((response[before:] - settled) * np.sign(size)) / abs(size)


def largest_magnitude(values):
    """The largest magnitude among the finite values, which must hold at least one."""
    values = np.asarray(values, dtype=float)
    finite = values[np.isfinite(values)]
    if values.ndim != 1 or finite.size == 0:
        raise MeasurementError("no finite value to take the largest of")
    return float(np.max(np.abs(finite)))


def worst_corner(figures, larger_is_worse=True):
    """The corner whose figure is worst, from a mapping of corner to figure."""
    if not figures:
        raise MeasurementError("no corner results")
    for corner, value in figures.items():
        if not np.isfinite(value):
            raise MeasurementError(f"the figure at {corner} is not finite")
    pick = max if larger_is_worse else min
    corner = pick(figures, key=lambda name: figures[name])
    return corner, figures[corner]
