"""Noise integration with and without the A-weighting curve."""
import math

# IEC 61672-1 A-weighting poles (Hz) and the offset that puts 1 kHz at 0 dB
POLE_LOW = 20.6
POLE_MID_1 = 107.7
POLE_MID_2 = 737.9
POLE_HIGH = 12194.0
OFFSET_DB = 2.0


def _check(freq_hz, density_v_rthz):
    freq = [float(value) for value in freq_hz]
    density = [float(value) for value in density_v_rthz]
    if len(freq) < 2:
        raise ValueError("need at least two frequency points")
    if len(freq) != len(density):
        raise ValueError(f"{len(freq)} frequencies but {len(density)} densities")
    for value in freq + density:
        if not math.isfinite(value):
            raise ValueError("frequency or density is not a finite number")
    if freq[0] <= 0:
        raise ValueError("frequencies must be above zero")
    if any(later <= earlier for earlier, later in zip(freq, freq[1:])):
        raise ValueError("frequencies must rise strictly")
    if any(value < 0 for value in density):
        raise ValueError("a noise density cannot be negative")
    return freq, density


def a_weighting(freq_hz):
    """A-weighting gain in dB at one frequency, or a list of gains for a sequence."""
    if not isinstance(freq_hz, (int, float)):
        return [a_weighting(value) for value in freq_hz]
    f = float(freq_hz)
    if not math.isfinite(f) or f <= 0:
        raise ValueError(f"no A-weighting at {freq_hz} Hz")
    f2 = f * f
    response = (POLE_HIGH ** 2 * f2 * f2
                / ((f2 + POLE_LOW ** 2)
                   * math.sqrt((f2 + POLE_MID_1 ** 2) * (f2 + POLE_MID_2 ** 2))
                   * (f2 + POLE_HIGH ** 2)))
    return 20 * math.log10(response) + OFFSET_DB


def rms(freq_hz, density_v_rthz):
    """RMS value (V) of a density (V/rtHz) from the first to the last frequency, trapezoid rule in power."""
    freq, density = _check(freq_hz, density_v_rthz)
    power = [value * value for value in density]
    total = sum((freq[k + 1] - freq[k]) * (power[k] + power[k + 1]) / 2 for k in range(len(freq) - 1))
    return math.sqrt(total)


def a_weighted_rms(freq_hz, density_v_rthz):
    """A-weighted RMS value (V) of a density (V/rtHz) over the given frequencies."""
    freq, density = _check(freq_hz, density_v_rthz)
    weighted = [value * 10 ** (a_weighting(f) / 20) for f, value in zip(freq, density)]
    return rms(freq, weighted)


def read_density(path):
    """Read the two columns (Hz, V/rtHz) that the int1_noise bench writes."""
    freq, density = [], []
    with open(path) as data:
        for line in data:
            fields = line.split()
            if not fields or fields[0].startswith("*"):
                continue
            freq.append(float(fields[0]))
            density.append(float(fields[1]))
    return freq, density
