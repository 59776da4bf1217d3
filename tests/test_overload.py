#!/usr/bin/env python3
"""Known-answer tests of the overload recovery measure."""
import math
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np
from scipy.signal import butter, impulse

from runner import run_tests

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "overload.py"
sys.path.insert(0, str(ROOT / "scripts"))
from figures import parse_figures  # noqa: E402

# windows as the benches write them: 1 idle, 2 drive, 3 recovery, 4 settled, 5 after
IDLE = (35e-6, 40e-6)
DRIVE_END = 240e-6
SETTLE = 440e-6
END = 490e-6
TONE_V = 1.5
AVERAGE_S = 10e-6


def average_settle(size, band):
    """Time after the end of a pulse of size at which its average over the
    preceding four clock periods falls to band."""
    return AVERAGE_S * (1 - band / size)


def low_pass_peak(area):
    """Peak response of a 500 Hz fourth-order Butterworth low-pass to a short pulse of area."""
    numerator, denominator = butter(4, 2 * math.pi * 500, analog=True)
    _, response = impulse((numerator, denominator), T=np.linspace(0, 5e-3, 50001))
    return area * np.max(np.abs(response))


def record(end=END + 1e-6, drive_end=DRIVE_END, settle=SETTLE, settled_end=END, tone=True, level=0.0,
           deviation=None, ripple=0.2, spacing=(5e-9, 20e-9), seed=5):
    """Output, reference and window labels on an uneven time grid.

    The output is the reference (a 1 kHz tone from drive_end, or zero for the DC mode)
    plus the idle level, 400 kHz ripple and deviation(time), held at 4.5 V while driven.
    """
    # 5 to 20 ns steps up to 50 us after the drive, and spacing after that
    generator = np.random.default_rng(seed)
    fine_end = min(end, drive_end + 50e-6)
    fine = np.cumsum(generator.uniform(5e-9, 20e-9, int(fine_end / 5e-9) + 10))
    fine = np.concatenate(([0.0], fine[fine < fine_end]))
    coarse = fine[-1] + np.cumsum(generator.uniform(*spacing, int(end / spacing[0]) + 10))
    time = np.concatenate((fine, coarse))
    time = np.append(time[time < end - 1e-12], end)
    reference = np.zeros_like(time)
    if tone:
        after = time >= drive_end
        reference[after] = TONE_V * np.sin(2 * math.pi * 1e3 * (time[after] - drive_end))
    output = reference + level + ripple * (2 * np.abs((time * 400e3) % 1 - 0.5) - 0.5)
    driven = (time >= IDLE[1]) & (time < drive_end)
    output[driven] = 4.5
    if deviation is not None:
        output += deviation(time)
    windows = np.zeros_like(time)
    windows[time >= IDLE[0]] = 1
    windows[time >= IDLE[1]] = 2
    windows[time >= drive_end] = 3
    windows[time >= settle] = 4
    windows[time >= settled_end] = 5
    return time, output, reference, windows


def write(path, time, output, reference, windows):
    np.savetxt(path, np.column_stack((time, output, time, reference, time, windows)), fmt="%.12e")


def measure(mode, columns=None, text=None):
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "wave.txt"
        if text is not None:
            path.write_text(text)
        elif columns is not None:
            write(path, *columns)
        result = subprocess.run([sys.executable, str(SCRIPT), mode, str(path)], capture_output=True,
                                text=True, timeout=300)
    return result.returncode, parse_figures(result.stdout), result.stdout


def pulse(start, stop, size):
    return lambda time: size * ((time >= start) & (time < stop))


def close(found, wanted, tolerance):
    return found is not None and abs(found - wanted) <= tolerance


def test_tone_recovers_at_known_time():
    # 0.2 V off the ideal for 60 us after the drop, against a band of 1 % of 1.5 V
    wanted = 60 + 1e6 * average_settle(0.2, 0.01 * TONE_V)
    status, figures, output = measure("tone", record(deviation=pulse(DRIVE_END, DRIVE_END + 60e-6, 0.2)))
    assert status == 0, output
    assert close(figures.get("recovery_us"), wanted, 0.1), (figures, wanted)
    assert close(figures.get("envelope_mv"), 1e3 * TONE_V, 1.0), figures


def test_tone_negative_deviation():
    wanted = 60 + 1e6 * average_settle(0.2, 0.01 * TONE_V)
    status, figures, output = measure("tone", record(deviation=pulse(DRIVE_END, DRIVE_END + 60e-6, -0.2)))
    assert status == 0, output
    assert close(figures.get("recovery_us"), wanted, 0.1), (figures, wanted)


def test_tone_idle_level_is_settled():
    # an idle offset of 40 mV, held after the drop, is part of the settled output
    status, figures, output = measure("tone", record(level=0.04))
    assert status == 0, output
    assert close(figures.get("idle_mv"), 40.0, 1.0), figures
    assert close(figures.get("recovery_us"), 0.0, 0.1), figures
    assert close(figures.get("lowfreq_mv"), 0.0, 0.5), figures


def test_tone_last_excursion_counts():
    # the later of two excursions sets the recovery, whether it is the smaller or the larger
    for first, second in ((0.2, 0.1), (0.1, 0.2)):
        early = pulse(DRIVE_END, DRIVE_END + 30e-6, first)
        late = pulse(DRIVE_END + 100e-6, DRIVE_END + 150e-6, second)
        wanted = 150 + 1e6 * average_settle(second, 0.01 * TONE_V)
        status, figures, output = measure("tone", record(deviation=lambda time: early(time) + late(time)))
        assert status == 0, output
        assert close(figures.get("recovery_us"), wanted, 0.1), (first, second, figures, wanted)


def test_tone_low_frequency_component():
    # 10 mV at 100 Hz from the drop, below the band, over a long record
    settle, end = DRIVE_END + 20e-3, DRIVE_END + 25e-3
    component = lambda time: 0.01 * np.sin(2 * math.pi * 100 * (time - DRIVE_END)) * (time >= DRIVE_END)
    status, figures, output = measure("tone", record(end=end + 1e-6, settle=settle, settled_end=end,
                                                     deviation=component, ripple=0, spacing=(0.2e-6, 0.6e-6)))
    assert status == 0, output
    assert close(figures.get("lowfreq_mv"), 10.0, 0.3), figures
    assert close(figures.get("recovery_us"), 0.0, 0.1), figures


def test_tone_largest_low_frequency_in_both_orders():
    # 6 mV then 12 mV at 100 Hz, and the other way round, both read 12 mV
    settle, end = DRIVE_END + 40e-3, DRIVE_END + 45e-3
    for first, second in ((0.006, 0.012), (0.012, 0.006)):
        def component(time, a=first, b=second):
            size = np.where(time < DRIVE_END + 20e-3, a, b)
            return size * np.sin(2 * math.pi * 100 * (time - DRIVE_END)) * (time >= DRIVE_END)
        status, figures, output = measure("tone", record(end=end + 1e-6, settle=settle, settled_end=end,
                                                         deviation=component, ripple=0, spacing=(0.2e-6, 0.6e-6)))
        assert status == 0, output
        assert close(figures.get("lowfreq_mv"), 12.0, 0.5), (first, second, figures)


def test_tone_of_another_frequency_fails():
    # an ideal response at 2 kHz cannot set the 1 kHz envelope
    time, output_v, reference, windows = record()
    after = time >= DRIVE_END
    reference[after] = TONE_V * np.sin(2 * math.pi * 2e3 * (time[after] - DRIVE_END))
    status, figures, output = measure("tone", (time, output_v, reference, windows))
    assert status != 0 and not figures, output


def test_tone_limit_cycle_never_recovers():
    # 100 mV at 1.5 kHz that never dies out gives no recovery figure
    cycle = lambda time: 0.1 * np.sin(2 * math.pi * 1.5e3 * time) * (time >= DRIVE_END)
    status, figures, output = measure("tone", record(deviation=cycle))
    assert status != 0 and "recovery_us" not in figures, output


def test_dc_recovers_at_known_time():
    # 0.3 V off a 30 mV idle level for 40 us after the release, against a 20 mV band
    wanted = 40 + 1e6 * average_settle(0.3, 0.02)
    columns = record(tone=False, level=0.03, deviation=pulse(DRIVE_END, DRIVE_END + 40e-6, 0.3))
    status, figures, output = measure("dc", columns)
    assert status == 0, output
    assert close(figures.get("recovery_us"), wanted, 0.1), (figures, wanted)
    assert close(figures.get("idle_mv"), 30.0, 1.0), figures


def test_dc_low_frequency_of_a_short_transient():
    # 4.5 V held for 15 us after the release peaks about 1 ms later, after the record
    columns = record(tone=False, deviation=pulse(DRIVE_END, DRIVE_END + 15e-6, 4.5))
    status, figures, output = measure("dc", columns)
    assert status == 0, output
    wanted = 1e3 * low_pass_peak(4.5 * 15e-6)
    assert close(figures.get("lowfreq_mv"), wanted, 0.01 * wanted), (figures, wanted)
    assert close(figures.get("recovery_us"), 15 + 1e6 * average_settle(4.5, 0.02), 0.1), figures


def test_dc_low_frequency_step():
    # a 12 mV shift from the release on, held to the end, reads 12 mV once the filter has settled
    settle, end = DRIVE_END + 20e-3, DRIVE_END + 25e-3
    shift = lambda time: 0.012 * (time >= DRIVE_END)
    status, figures, output = measure("dc", record(end=end + 1e-6, settle=settle, settled_end=end, tone=False,
                                                   deviation=shift, ripple=0, spacing=(0.2e-6, 0.6e-6)))
    assert status == 0, output
    # the 4th-order Butterworth step response overshoots by 10.8 %
    assert close(figures.get("lowfreq_mv"), 12.0 * 1.108, 0.2), figures


def test_dc_load_decay_is_not_counted():
    # an output that follows the ideal release, the speaker's own 5 us decay from 4 V,
    # has no low-frequency error, and the figure with the load reads the decay alone
    time, output, reference, windows = record(tone=False, ripple=0)
    after = time >= DRIVE_END
    reference[after] = 4.0 * np.exp(-(time[after] - DRIVE_END) / 5e-6)
    output[after] += reference[after]
    status, figures, text = measure("dc", (time, output, reference, windows))
    assert status == 0, text
    assert close(figures.get("lowfreq_mv"), 0.0, 0.05), figures
    wanted = 1e3 * low_pass_peak(4.0 * 5e-6)
    assert close(figures.get("lowfreq_with_load_mv"), wanted, 0.02 * wanted), (figures, wanted)


def test_dc_never_recovers():
    # an output left 50 mV off its idle level has no recovery
    status, figures, output = measure("dc", record(tone=False, deviation=lambda time: 0.05 * (time >= DRIVE_END)))
    assert status != 0 and "recovery_us" not in figures, output


def test_truncated_fails():
    # a record that stops inside the settled or the recovery window gives no figure
    for end in (470e-6, 400e-6, 100e-6):
        status, figures, output = measure("tone", record(end=end))
        assert status != 0 and not figures, (end, output)
        status, figures, output = measure("dc", record(end=end, tone=False))
        assert status != 0 and not figures, (end, output)


def test_missing_or_garbled_fails():
    status, figures, output = measure("tone")
    assert status != 0 and not figures, output
    time, output_v, reference, windows = record()
    text = "\n".join(f"{t:.9e} {v:.6e} {t:.9e} {r:.6e}" for t, v, r in zip(time, output_v, reference))
    status, figures, output = measure("tone", text=text)
    assert status != 0 and not figures, output
    broken = output_v.copy()
    broken[5000] = np.nan
    status, figures, output = measure("tone", (time, broken, reference, windows))
    assert status != 0 and not figures, output
    status, figures, output = measure("sine", (time, output_v, reference, windows))
    assert status != 0 and not figures, output


def test_missing_window_fails():
    time, output_v, reference, windows = record()
    for label in (1, 2, 3):
        edited = np.where(windows == label, label - 1, windows)
        status, figures, output = measure("tone", (time, output_v, reference, edited))
        assert status != 0 and not figures, (label, output)


def test_falling_labels_fail():
    time, output_v, reference, windows = record()
    edited = windows.copy()
    edited[(time > 300e-6) & (time < 310e-6)] = 2
    status, figures, output = measure("tone", (time, output_v, reference, edited))
    assert status != 0 and not figures, output


def main():
    return run_tests(globals())


if __name__ == "__main__":
    sys.exit(main())
