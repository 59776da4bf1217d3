# THD+N against output power and the 1 kHz spectrum, from the loop model

import sys

import numpy as np

from model import analysis
from model.build import describe, idle_noise, loop_from, measure_blocks
from model.parameters import BenchError, Corner
from model.run import TONE_HZ, distortion

# differential input peaks, 0.4 mW to 0.36 W into 8 ohm
INPUT_PEAKS = (0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.55, 0.6)


def main():
    try:
        corner = Corner()
        figures = measure_blocks(corner)
        noise_rms, _ = idle_noise(corner)
    except BenchError as problem:
        print(f"curves: {problem}", file=sys.stderr)
        return 1

    loop = loop_from(figures, corner.vdd)
    print(f"curves: parameters at {corner.name}, without the supply conversion")
    print("\n".join(describe(loop)))

    power = []
    thdn = []
    spectrum = None
    for peak in INPUT_PEAKS:
        print(f"curves: tone of {peak} V peak with supply ripple", flush=True)
        try:
            result, window = distortion(loop, peak=peak)
            value = analysis.thd_plus_noise(window, result.speaker_rate, TONE_HZ, noise_rms=noise_rms)
        except (analysis.MeasurementError, FloatingPointError, RuntimeError) as problem:
            print(f"curves: {problem}", file=sys.stderr)
            return 1
        watts = np.var(window) / loop.r_load
        power.append(watts)
        thdn.append(100 * value)
        print(f"thdn_pct_at_{int(round(peak * 1e3))}mv = {100 * value:.5f}")
        print(f"pout_mw_at_{int(round(peak * 1e3))}mv = {1e3 * watts:.2f}")
        if peak == 0.5:
            magnitude = np.abs(np.fft.rfft(window * np.hanning(window.size)))
            frequency = np.fft.rfftfreq(window.size, 1 / result.speaker_rate)
            spectrum = (frequency, 20 * np.log10(magnitude / magnitude.max() + 1e-300))

    np.savez(corner.folder / "curves.npz", power=np.array(power), thdn=np.array(thdn),
             frequency=spectrum[0], level=spectrum[1])
    print(f"curves: wrote {corner.folder / 'curves.npz'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
