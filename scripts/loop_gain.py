#!/usr/bin/env python3
"""Switching loop gain from the injection runs."""
import argparse
import math
import subprocess
import sys
from pathlib import Path

from figures import parse_figures

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/clusterd.toml"
CORNERS = ["tt", "ss_hot", "ff_cold"]
FREQUENCIES_KHZ = [1, 3, 5, 15, 30, 60, 100, 150, 200, 300]
REPORTED_KHZ = [1, 3, 5, 15]


def run_folder(corner):
    return ROOT / "build" / f"loop_gain_{corner}"


def simulate(corner, cores):
    """Run every injection frequency at one corner."""
    sweep = ",".join(f"{khz}k" for khz in FREQUENCIES_KHZ)
    command = ["signoff", "sim", CONFIG, "loop_gain", "--corner", corner, "--at", f"inj_hz={sweep}",
               "--out", str(run_folder(corner).relative_to(ROOT)), "-j", str(cores)]
    print("progress: " + " ".join(command), flush=True)
    subprocess.run(command, cwd=ROOT, check=False)


def read_points(corner):
    """Frequency, gain and phase of every complete run at one corner."""
    points = {}
    # gather the make target's folder and any folder of a partial run beside it
    logs = sorted((ROOT / "build").glob(f"loop_gain_{corner}*/spec/loop_gain/{corner}_*/run.log"))
    for log in logs:
        if "inj_pk" in log.parent.name:
            print(f"progress: {log.parent.name} is a linearity check, left out of the table")
            continue
        figures = parse_figures(log.read_text(errors="replace"))
        if not {"inj_khz", "loop_gain_re", "loop_gain_im"} <= figures.keys():
            print(f"progress: {log.parent.name} has no complete result")
            continue
        gain = complex(figures["loop_gain_re"], figures["loop_gain_im"])
        phase = math.degrees(math.atan2(gain.imag, gain.real))
        if phase > 0:
            phase -= 360.0
        points[figures["inj_khz"]] = (20 * math.log10(abs(gain)), phase)
    return dict(sorted(points.items()))


def crossover(points):
    """Unity-gain frequency and phase margin, interpolated on log frequency."""
    items = list(points.items())
    for (f1, (g1, p1)), (f2, (g2, p2)) in zip(items, items[1:]):
        if g1 >= 0 > g2:
            share = g1 / (g1 - g2)
            frequency = math.exp(math.log(f1) + share * (math.log(f2) - math.log(f1)))
            phase = p1 + share * (p2 - p1)
            return frequency, 180.0 + phase
    return None, None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gather", action="store_true", help="read the runs already in build/ and run nothing")
    parser.add_argument("-j", type=int, default=3, help="cores for each corner's runs")
    parser.add_argument("corners", nargs="*", default=CORNERS)
    arguments = parser.parse_args()

    failed = False
    for corner in arguments.corners:
        if not arguments.gather:
            simulate(corner, arguments.j)
        points = read_points(corner)
        print(f"== loop gain at {corner}")
        print("| f (kHz) | gain (dB) | phase (deg) |")
        print("|---|---|---|")
        for khz, (gain, phase) in points.items():
            print(f"| {khz:g} | {gain:.1f} | {phase:.1f} |")
        for khz in REPORTED_KHZ:
            if khz in points:
                print(f"{corner} gain_{khz}khz_db = {points[khz][0]:.1f}")
            else:
                print(f"{corner} gain_{khz}khz_db = not run")
                failed = True
        frequency, margin = crossover(points)
        if frequency is None:
            print(f"{corner} crossover_khz = not found")
            failed = True
        else:
            print(f"{corner} crossover_khz = {frequency:.1f}")
            print(f"{corner} phase_margin_deg = {margin:.1f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
