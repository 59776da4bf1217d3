# Modulator study on the loop model

import copy
import sys

import numpy as np

from model import analysis
from model.build import describe, idle_noise, loop_from, measure_blocks, supply_conversion
from model.parameters import BenchError, Corner
from model.run import RIPPLE_PEAK, THD_RIPPLE_HZ, TONE_HZ, TONE_PEAK

SETTLE = 1e-3
WINDOW = 10e-3
SLICE = 125e-9          # speaker record's slice, 20 to the 400 kHz period
STEP = 1e-9
STEP_TIME = 80.1e-6 + 2.5e-9   # on a clock rising edge
STEP_SIZE = 0.1
STEP_PERIODS_AFTER = 120
SETTLED_PERIODS = 20


def ideal(loop):
    """The loop with no comparator delay, bridge edges at zero delay and no on-resistance."""
    study = copy.copy(loop)
    study.cmp_rise = study.cmp_fall = 0.0
    study.edge_rise = np.zeros_like(loop.edge_rise)
    study.edge_fall = np.zeros_like(loop.edge_fall)
    study.ron_p = study.ron_n = 0.0
    return study


def half_pulse(loop):
    study = copy.copy(loop)
    study.half_pulse = True
    return study


def doubled_c1(loop):
    study = copy.copy(loop)
    study.c1 = 2 * loop.c1
    return study


def clocked(loop, clock_hz):
    """The loop switched at another clock, its carrier peak as far past mid-period as measured."""
    study = copy.copy(loop)
    study.clock_hz = clock_hz
    study.carrier_peak_delay = loop.carrier_peak_delay + 0.5 / clock_hz - 0.5 / loop.clock_hz
    return study


# The 800 kHz case takes half the step, because at 1 ns its THD+N moved by 11 % at tt
# when the step was halved.
CASES = (
    ("two_measured", "two comparators, as measured", lambda loop: loop, STEP),
    ("two_ideal", "two comparators, ideal", ideal, STEP),
    ("half_ideal", "half-pulse, ideal", lambda loop: half_pulse(ideal(loop)), STEP),
    ("half_measured", "half-pulse, as measured", half_pulse, STEP),
    ("ideal_c1_doubled", "ideal, C1 doubled", lambda loop: doubled_c1(ideal(loop)), STEP),
    ("ideal_800khz", "ideal, 800 kHz", lambda loop: clocked(ideal(loop), 800e3), STEP / 2),
)


def slices(loop):
    """Slices of the speaker record in one clock period, each SLICE long."""
    return int(round(1 / (loop.clock_hz * SLICE)))


def tone(loop, noise_rms, step=STEP):
    """THD+N of the 1 kHz tone at 0.25 W with 217 Hz ripple, and the largest pulse-centre shift."""
    settle = int(round(SETTLE * loop.clock_hz))
    periods = settle + int(round(WINDOW * loop.clock_hz))
    result = loop.run(periods, step=step, tone=(TONE_PEAK, TONE_HZ),
                      ripple=(RIPPLE_PEAK, THD_RIPPLE_HZ), slices=slices(loop))
    window = result.speaker_after(settle)
    thdn = analysis.thd_plus_noise(window, result.speaker_rate, TONE_HZ, noise_rms=noise_rms)
    return thdn, analysis.largest_magnitude(result.centre_shift[settle:])


def overshoot(loop):
    """Overshoot of the period-averaged bridge output for a 100 mV input step."""
    before = int(round((STEP_TIME - loop.clock_start) * loop.clock_hz))
    after = int(round(STEP_PERIODS_AFTER * loop.clock_hz / 400e3))
    result = loop.run(before + after, input_step=(STEP_TIME, STEP_SIZE), slices=slices(loop))
    return analysis.overshoot_pct(result.bridge, before, SETTLED_PERIODS)


def main():
    try:
        corner = Corner()
        figures = measure_blocks(corner)
        noise_rms, _ = idle_noise(corner)
        rejection, _ = supply_conversion(corner)
    except BenchError as problem:
        print(f"study: {problem}", file=sys.stderr)
        return 1

    loop = loop_from(figures, corner.vdd, rejection)
    print(f"study: parameters at {corner.name}")
    print("\n".join(describe(loop)))

    rows = []
    for key, title, variant, step in CASES:
        print(f"study: {title}", flush=True)
        study = variant(loop)
        try:
            thdn, shift = tone(study, noise_rms, step)
            thdn_fine, _ = tone(study, noise_rms, step / 2)
            peak = overshoot(study)
        except (analysis.MeasurementError, FloatingPointError, RuntimeError) as problem:
            print(f"study: {title}: {problem}", file=sys.stderr)
            return 1

        # The halved step must leave the figure where it was
        if abs(thdn_fine - thdn) > 0.1 * thdn:
            print(f"study: {title}: THD+N moved from {100 * thdn:.4f} % to "
                  f"{100 * thdn_fine:.4f} % at half the step", file=sys.stderr)
            return 1
        rows.append((key, title, thdn, shift, peak))

    print(f"study: at {corner.name}, 1 kHz at 0.25 W with 200 mVpp of 217 Hz ripple")
    print(f"  {'case':30s} {'THD+N (%)':>10s} {'shift (ns)':>11s} {'overshoot (%)':>14s}")
    for key, title, thdn, shift, peak in rows:
        print(f"  {title:30s} {100 * thdn:10.4f} {shift * 1e9:11.2f} {peak:14.1f}")
    for key, title, thdn, shift, peak in rows:
        print(f"thdn_{key}_pct = {100 * thdn:.5f}")
        print(f"shift_{key}_ns = {shift * 1e9:.2f}")
        print(f"overshoot_{key}_pct = {peak:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
