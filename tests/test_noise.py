#!/usr/bin/env python3
"""Known-answer tests of the noise integration."""
import math
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

from model.noise import a_weighted_rms, a_weighting, read_density, rms  # noqa: E402
from runner import run_tests  # noqa: E402


def log_grid(start, stop, per_decade):
    count = round(per_decade * math.log10(stop / start))
    return [start * (stop / start) ** (k / count) for k in range(count + 1)]


def expect_error(function, *arguments):
    try:
        function(*arguments)
    except ValueError:
        return
    raise AssertionError(f"{function.__name__} accepted {arguments!r}")


def test_curve_at_table_points():
    # IEC 61672-1 table values, rounded there to 0.1 dB
    for freq, level in ((100, -19.1), (1000, 0.0), (10000, -2.5), (20, -50.5), (20000, -9.3)):
        got = a_weighting(freq)
        assert abs(got - level) < 0.15, f"{freq} Hz: {got:.2f} dB against {level} dB"
    assert abs(a_weighting(1000)) < 0.1


def test_curve_over_a_list():
    levels = a_weighting([100, 1000])
    assert len(levels) == 2 and abs(levels[1]) < 0.1


def test_flat_density():
    freq = log_grid(20, 20e3, 20)
    got = rms(freq, [100e-9] * len(freq))
    want = 100e-9 * math.sqrt(20e3 - 20)
    assert abs(got / want - 1) < 0.01, f"{got:.4e} V against {want:.4e} V"


def test_power_law_density():
    # 1/f power from 20 Hz to 20 kHz integrates to d^2 f0 ln(1000)
    freq = log_grid(20, 20e3, 20)
    density = [1e-6 * math.sqrt(20 / f) for f in freq]
    got = rms(freq, density)
    want = 1e-6 * math.sqrt(20 * math.log(1000))
    assert abs(got / want - 1) < 0.01, f"{got:.4e} V against {want:.4e} V"


def test_narrow_band_takes_its_weight():
    for centre, level in ((1000, 0.0), (100, -19.1)):
        freq = [centre * 0.999, centre, centre * 1.001]
        density = [1e-6] * 3
        ratio_db = 20 * math.log10(a_weighted_rms(freq, density) / rms(freq, density))
        assert abs(ratio_db - level) < 0.15, f"{centre} Hz: {ratio_db:.2f} dB"


def test_weighting_lowers_flat_noise():
    freq = log_grid(20, 20e3, 20)
    flat = [1e-6] * len(freq)
    assert a_weighted_rms(freq, flat) < rms(freq, flat)


def test_garbled_input_raises():
    freq = log_grid(20, 20e3, 5)
    density = [1e-7] * len(freq)
    expect_error(a_weighted_rms, [], [])
    expect_error(a_weighted_rms, freq[:1], density[:1])
    expect_error(a_weighted_rms, freq, density[:-1])
    expect_error(a_weighted_rms, freq[::-1], density)
    expect_error(a_weighted_rms, [20, 20, 30], [1e-7] * 3)
    expect_error(a_weighted_rms, freq, density[:-1] + [float("nan")])
    expect_error(a_weighted_rms, freq[:-1] + [float("nan")], density)
    expect_error(a_weighted_rms, freq, density[:-1] + [-1e-7])
    expect_error(rms, [0] + freq[1:], density)
    expect_error(a_weighting, float("nan"))
    expect_error(a_weighting, 0)


def test_reads_bench_columns():
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "int1_noise.dat"
        path.write_text(" 2.0000000000e+01  7.7e-07 \n 2.2440369086e+01  7.3e-07 \n\n")
        freq, density = read_density(path)
    assert freq == [20.0, 22.440369086] and density == [7.7e-07, 7.3e-07]


if __name__ == "__main__":
    sys.exit(run_tests(dict(globals())))
