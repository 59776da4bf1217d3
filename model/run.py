# clusterd loop model at one corner

import copy
import sys

import numpy as np

from model import analysis, outer
from model.build import describe, idle_noise, loop_from, measure_blocks, supply_conversion
from model.parameters import BenchError, Corner

TONE_HZ = 1e3
TONE_PEAK = 0.5          # differential input, 2 V peak out, 0.25 W into 8 ohm
RIPPLE_PEAK = 0.1        # 200 mVpp on the supply
THD_RIPPLE_HZ = 217.0
SETTLE_PERIODS = 400     # 1 ms of clock periods before any window
THD_PERIODS = 4000       # 10 ms, ten tone periods
PSRR_PERIODS = 2000      # 5 ms, five ripple periods
STEP = 1e-9
LOOP_REJECTION_FLOOR_DB = 200.0   # 10 pV of output for the 100 mV ripple


def distortion(loop, step=STEP, peak=TONE_PEAK):
    """The 1 kHz tone with 217 Hz supply ripple, and its record after settling."""
    result = loop.run(SETTLE_PERIODS + THD_PERIODS, step=step, tone=(peak, TONE_HZ),
                      ripple=(RIPPLE_PEAK, THD_RIPPLE_HZ))
    return result, result.speaker_after(SETTLE_PERIODS)


def main():
    try:
        corner = Corner()
        figures = measure_blocks(corner)
        noise_rms, noise_a_rms = idle_noise(corner)
        rejection, samples = supply_conversion(corner)
    except BenchError as problem:
        print(f"model: {problem}", file=sys.stderr)
        return 1

    loop = loop_from(figures, corner.vdd, rejection)
    print(f"model: parameters at {corner.name}")
    print("\n".join(describe(loop)))
    print(f"model: ota1_psrr over {len(samples)} seeds, {min(samples):.1f} to {max(samples):.1f} dB, "
          f"{rejection:.1f} dB at three sigma")

    try:
        # 1 kHz tone at 0.25 W with 217 Hz ripple, then the same at half the step
        print("model: tone with supply ripple", flush=True)
        result, window = distortion(loop, STEP)
        thdn = analysis.thd_plus_noise(window, result.speaker_rate, TONE_HZ, noise_rms=noise_rms)
        _, window_fine = distortion(loop, STEP / 2)
        thdn_fine = analysis.thd_plus_noise(window_fine, result.speaker_rate, TONE_HZ,
                                            noise_rms=noise_rms)
        harmonics = analysis.harmonics_dbc(window, result.speaker_rate, TONE_HZ, count=9)

        # the same with every bridge edge at its zero-current delay, which removes the
        # dead-time error that flips with the load current
        flat = copy.copy(loop)
        flat.edge_rise = np.full_like(loop.edge_rise, np.interp(0.0, loop.edge_current, loop.edge_rise))
        flat.edge_fall = np.full_like(loop.edge_fall, np.interp(0.0, loop.edge_current, loop.edge_fall))
        _, window_flat = distortion(flat, STEP)
        thdn_flat = analysis.thd_plus_noise(window_flat, result.speaker_rate, TONE_HZ,
                                            noise_rms=noise_rms)
        amplitude = np.sqrt(2) * np.std(window)
        shift = np.nanmax(np.abs(result.centre_shift[SETTLE_PERIODS:]))

        # idle output with 1 kHz ripple
        print("model: idle with 1 kHz supply ripple", flush=True)
        idle = loop.run(SETTLE_PERIODS + PSRR_PERIODS, step=STEP, ripple=(RIPPLE_PEAK, TONE_HZ))
        psrr = analysis.rejection_db(idle.speaker_after(SETTLE_PERIODS), idle.speaker_rate,
                                     TONE_HZ, RIPPLE_PEAK)

        # The same without the supply conversion, which leaves the switching loop's own
        # rejection. Both halves are alike at idle, so the differential output can hold
        # no ripple at all, and the figure is then printed at a stated floor.
        alone = copy.copy(loop)
        alone.supply_conversion = 0.0
        idle_alone = alone.run(SETTLE_PERIODS + PSRR_PERIODS, step=STEP, ripple=(RIPPLE_PEAK, TONE_HZ))
        psrr_loop = analysis.rejection_db(idle_alone.speaker_after(SETTLE_PERIODS),
                                          idle_alone.speaker_rate, TONE_HZ, RIPPLE_PEAK)

        # outer loop gain by injection at idle
        print("model: outer loop gain by injection at idle", flush=True)
        points, crossover_hz, margin = outer.measure(loop, step=STEP)
    except (analysis.MeasurementError, FloatingPointError, RuntimeError) as problem:
        print(f"model: {problem}", file=sys.stderr)
        return 1

    # The halved step must leave the figure where it was
    if abs(thdn_fine - thdn) > 0.1 * thdn:
        print(f"model: THD+N moved from {100 * thdn:.4f} % to {100 * thdn_fine:.4f} % "
              "at half the step", file=sys.stderr)
        return 1

    print(f"pout_mw = {1e3 * amplitude ** 2 / 2 / loop.r_load:.2f}")
    for order in (3, 5, 7, 9):
        print(f"h{order}_dbc = {harmonics[order]:.1f}")
    print(f"pulse_shift_ns = {shift * 1e9:.2f}")
    print(f"thdn_half_step_pct = {100 * thdn_fine:.5f}")
    print(f"thdn_flat_edges_pct = {100 * thdn_flat:.5f}")
    print(f"thdn_pct = {100 * thdn:.5f}")
    print(f"psrr_db = {psrr:.2f}")
    if psrr_loop >= LOOP_REJECTION_FLOOR_DB:
        level = "no 1 kHz at all" if np.isinf(psrr_loop) else f"1 kHz at {psrr_loop:.1f} dB under the ripple"
        print(f"model: without the supply conversion the idle output holds {level}, "
              f"so psrr_loop_db is printed at its {LOOP_REJECTION_FLOOR_DB:.0f} dB floor")
    print(f"psrr_loop_db = {min(psrr_loop, LOOP_REJECTION_FLOOR_DB):.2f}")
    print("\n".join(outer.report(points, crossover_hz, margin)))
    print(f"noise_uv = {noise_a_rms * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
