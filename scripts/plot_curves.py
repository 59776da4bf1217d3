#!/usr/bin/env python3
"""Datasheet curves from the runs of make curves."""
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.analysis import three_sigma_db  # noqa: E402
from scripts.psrr_summary import read_sample  # noqa: E402

BUILD = ROOT / "build"
DOC = ROOT / "doc"
SWEEP = re.compile(r"^tt_(?P<name>[a-z_]+?)_(?P<value>[0-9.]+[a-z]*)(_sample_(?P<sample>\d+))?$")
SCALE = {"": 1.0, "k": 1e3, "meg": 1e6}


def value_of(text):
    found = re.fullmatch(r"([0-9.]+)([a-z]*)", text)
    return float(found.group(1)) * SCALE[found.group(2)]


def sweep(folder, figures):
    """Figures of each run of a signoff --at sweep, keyed by the swept value."""
    runs = {}
    for path in sorted(folder.iterdir()):
        found = SWEEP.match(path.name)
        if not found:
            continue
        log = path / "run.log"
        runs.setdefault(value_of(found.group("value")), []).append(
            [read_sample(log, figure) for figure in figures])
    if not runs:
        raise ValueError(f"{folder}: no runs")
    return runs


def style(axes, xlabel, ylabel):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, which="both", alpha=0.3)


def main():
    lines = []

    # THD+N against output power and the spectrum at 0.25 W, model at tt
    curves = np.load(BUILD / "curves" / "spec" / "model_curves" / "tt" / "curves.npz")
    print("plotting THD+N against output power")
    figure, axes = plt.subplots(figsize=(5, 3.4))
    axes.loglog(1e3 * curves["power"], curves["thdn"], "o-")
    axes.axhline(0.05, color="grey", linestyle="--", label="limit")
    style(axes, "output power into 8 ohm (mW)", "THD+N (%)")
    axes.set_title("1 kHz with 200 mVpp ripple at 217 Hz, model, tt", fontsize=9)
    figure.tight_layout()
    figure.savefig(DOC / "thdn_power.png", dpi=100)
    lines += ["THD+N against output power (model, tt, 200 mVpp ripple at 217 Hz)"]
    lines += [f"  {1e3 * p:8.2f} mW  {t:.5f} %" for p, t in zip(curves["power"], curves["thdn"])]

    print("plotting the 1 kHz spectrum")
    figure, axes = plt.subplots(figsize=(5, 3.4))
    inside = curves["frequency"] <= 25e3
    axes.plot(curves["frequency"][inside] / 1e3, curves["level"][inside], linewidth=0.8)
    axes.set_ylim(-140, 5)
    style(axes, "frequency (kHz)", "level (dB against the tone)")
    axes.set_title("1 kHz at 0.25 W, Hann window, model, tt", fontsize=9)
    figure.tight_layout()
    figure.savefig(DOC / "spectrum_1khz.png", dpi=100)

    # efficiency against output power with DC across the load, transistors at tt
    print("plotting efficiency against output power")
    runs = sweep(BUILD / "efficiency_curve" / "spec" / "efficiency", ("load_mw", "efficiency_pct"))
    points = sorted(values[0] for values in runs.values())
    figure, axes = plt.subplots(figsize=(5, 3.4))
    axes.semilogx([p[0] for p in points], [p[1] for p in points], "o-")
    axes.axhline(80, color="grey", linestyle="--", label="limit at 0.5 W")
    style(axes, "DC output power into 8 ohm (mW)", "efficiency (%)")
    axes.set_title("DC across the load, transistors with the extracted core, tt", fontsize=9)
    figure.tight_layout()
    figure.savefig(DOC / "efficiency_power.png", dpi=100)
    lines += ["Efficiency against DC output power (transistors, extracted core, tt)"]
    lines += [f"  {p:8.1f} mW  {e:.1f} %" for p, e in points]

    # PSRR against frequency, three sigma of the small-signal conversion
    print("plotting PSRR against frequency")
    runs = sweep(BUILD / "psrr_curve" / "spec" / "ota1_psrr", ("psrr_pred_db",))
    frequencies = sorted(runs)
    rejection = [three_sigma_db([values[0] for values in runs[f]]) for f in frequencies]
    figure, axes = plt.subplots(figsize=(5, 3.4))
    axes.semilogx(frequencies, rejection, "o-")
    axes.axhline(65, color="grey", linestyle="--")
    style(axes, "ripple frequency (Hz)", "PSRR, 3 sigma (dB)")
    axes.set_title("200 mVpp ripple, ota1_psrr bench, 30 samples, schematic, tt", fontsize=9)
    figure.tight_layout()
    figure.savefig(DOC / "psrr_frequency.png", dpi=100)
    lines += ["PSRR at 3 sigma against ripple frequency (ota1_psrr, 30 samples, schematic, tt)"]
    lines += [f"  {f:8.0f} Hz  {r:.1f} dB  ({len(runs[f])} samples)"
              for f, r in zip(frequencies, rejection)]

    (ROOT / "results" / "curves.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
