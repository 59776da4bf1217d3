#!/usr/bin/env python3
"""Switching loop gain from the injection runs."""
import argparse
import math
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
from figures import parse_figures  # noqa: E402
from model.analysis import MeasurementError  # noqa: E402
from model.margin import crossover  # noqa: E402

CONFIG = "signoff/clusterd.toml"
BENCH = "loop_gain"
CORNERS = ["tt", "ss_hot", "ff_cold"]
RUNS = ROOT / "build" / "loop_gain"

# Keep every frequency clear of 200 kHz, where the carrier folds the injection onto itself.
# The DC input leaves out 1 and 3 kHz, whose 1 ms windows are the longest runs, because it
# is taken for the crossover and the margin.
FREQUENCIES_KHZ = {"idle": [1, 3, 5, 15, 30, 60, 100, 130, 160, 240],
                   "dc_0.5v": [5, 15, 30, 60, 100, 130, 160, 240]}
REPORTED_KHZ = {"idle": [1, 3, 5, 15], "dc_0.5v": [5, 15]}

# Write each input exactly as str(float()) gives it back, because signoff names the run
# folders after the values that it parsed.
INPUTS = {"idle": "0.0", "dc_0.5v": "0.5"}
TITLES = {"idle": "idle", "dc_0.5v": "0.5 V DC input"}
NEEDED = ("inj_khz", "vin_dc_v", "loop_gain_re", "loop_gain_im")


def point_folder(runs, corner, name, khz):
    label = f"{corner} inj_hz={khz}k vin_dc={INPUTS[name]}"
    return runs / corner / name / "spec" / BENCH / re.sub(r"[^\w.+-]", "_", label)


def simulate(runs, corner, cores):
    """Run both inputs at their frequencies at one corner, and return the worst exit status."""
    status = 0
    for name, vin_dc in INPUTS.items():
        folder = runs / corner / name
        command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner,
                   "--at", "inj_hz=" + ",".join(f"{khz}k" for khz in FREQUENCIES_KHZ[name]),
                   "--at", f"vin_dc={vin_dc}",
                   "--out", str(folder.relative_to(ROOT)),
                   "-j", str(cores)]
        print("progress: " + " ".join(command), flush=True)
        status = max(status, subprocess.run(command, cwd=ROOT, check=False).returncode)
    return status


def read_point(log, khz, vin_dc):
    """Complex loop gain of one run, or MeasurementError saying why there is none."""
    if not log.is_file():
        raise MeasurementError(f"{log} is missing")
    text = log.read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if line.lstrip().lower().startswith("error")]
    if errors:
        raise MeasurementError(f"{log}: {errors[0]}")
    figures = parse_figures(text)
    missing = [name for name in NEEDED if name not in figures]
    if missing:
        raise MeasurementError(f"{log} has no {', '.join(missing)}")
    if not all(math.isfinite(figures[name]) for name in NEEDED):
        raise MeasurementError(f"{log} holds a figure that is not finite")
    if not math.isclose(figures["inj_khz"], khz, rel_tol=1e-6):
        raise MeasurementError(f"{log} injected {figures['inj_khz']:g} kHz, not {khz:g} kHz")
    if abs(figures["vin_dc_v"] - float(vin_dc)) > 1e-6:
        raise MeasurementError(f"{log} has {figures['vin_dc_v']:g} V of input, not {vin_dc} V")
    return complex(figures["loop_gain_re"], figures["loop_gain_im"])


def read_sweep(runs, corner, name):
    """Gain at every frequency of one input, and the reasons for each point that has none."""
    points, problems = {}, []
    for khz in FREQUENCIES_KHZ[name]:
        try:
            points[khz] = read_point(point_folder(runs, corner, name, khz) / "run.log", khz,
                                     INPUTS[name])
        except MeasurementError as problem:
            problems.append(f"no complete result at {khz} kHz: {problem}")
    return points, problems


def level_db(gain):
    return 20 * math.log10(abs(gain))


def phase_deg(gain):
    # hold the phase within (-360, 0] deg
    phase = math.degrees(math.atan2(gain.imag, gain.real))
    return phase - 360.0 if phase > 0 else phase


def report(corner, name, points, problems):
    """Print one input's table and figures, and return what failed."""
    print(f"== loop gain at {corner}, {TITLES[name]}")
    print("| f (kHz) | gain (dB) | phase (deg) |")
    print("|---|---|---|")
    for khz in FREQUENCIES_KHZ[name]:
        if khz in points:
            print(f"| {khz:g} | {level_db(points[khz]):.1f} | {phase_deg(points[khz]):.1f} |")
        else:
            print(f"| {khz:g} | missing | missing |")

    failures = [f"{corner} {name}: {problem}" for problem in problems]
    if problems:
        print(f"{corner} {name} crossover_khz = not measured, {len(problems)} points missing")
        return failures

    for khz in REPORTED_KHZ[name]:
        print(f"{corner} {name} gain_{khz}khz_db = {level_db(points[khz]):.1f}")
    try:
        frequency, margin = crossover(points)
    except MeasurementError as problem:
        print(f"{corner} {name} crossover_khz = not found, {problem}")
        return failures + [f"{corner} {name}: no crossover, {problem}"]
    print(f"{corner} {name} crossover_khz = {frequency:.1f}")
    print(f"{corner} {name} phase_margin_deg = {margin:.1f}")
    if name == "idle":
        print(f"{corner} crossover_khz = {frequency:.1f}")
        print(f"{corner} phase_margin_deg = {margin:.1f}")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gather", action="store_true", help="read the runs already in the run folder and run nothing")
    parser.add_argument("--runs", type=Path, help="with --gather, read this run folder in place of build/loop_gain")
    parser.add_argument("-j", type=int, default=2, help="cores for each corner's runs")
    parser.add_argument("corners", nargs="*", default=CORNERS)
    arguments = parser.parse_args(argv)
    if arguments.runs and not arguments.gather:
        parser.error("--runs is read only with --gather")
    runs = arguments.runs.resolve() if arguments.runs else RUNS

    # empty the run folder, so that no earlier run is read
    if not arguments.gather:
        shutil.rmtree(runs, ignore_errors=True)
        runs.mkdir(parents=True)

    # run the corners side by side, each on its own cores
    failures = []
    if not arguments.gather:
        with ThreadPoolExecutor(len(arguments.corners)) as pool:
            statuses = list(pool.map(lambda corner: simulate(runs, corner, arguments.j),
                                     arguments.corners))
        for corner, status in zip(arguments.corners, statuses):
            if status != 0:
                failures.append(f"{corner}: signoff sim exited with status {status}")
    for corner in arguments.corners:
        for name in INPUTS:
            points, problems = read_sweep(runs, corner, name)
            failures += report(corner, name, points, problems)

    if failures:
        print("loop_gain: FAILED")
        for failure in failures:
            print(f"loop_gain: {failure}")
        return 1
    print("loop_gain: every point of every corner measured")
    return 0


if __name__ == "__main__":
    sys.exit(main())
