#!/usr/bin/env python3
"""Supply rejection over mismatch samples."""
import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.analysis import three_sigma_db  # noqa: E402

SAMPLE = re.compile(r"_sample_(\d+)$")


def read_sample(log, figure, required=True):
    # take the last value printed under the name
    pattern = re.compile(rf"^{re.escape(figure)} = (\S+)\s*$")
    values = [found.group(1) for found in map(pattern.match, log.read_text().splitlines()) if found]
    if not values:
        if not required:
            return None
        raise ValueError(f"{log}: no {figure}")
    try:
        value = float(values[-1])
    except ValueError:
        raise ValueError(f"{log}: {figure} reads '{values[-1]}'") from None
    if not math.isfinite(value):
        raise ValueError(f"{log}: {figure} reads {value}")
    return value


def read_run(folder, bench, figure, floor=None):
    """Each sample's figure and floor, keyed by sample number, from a signoff --samples run."""
    runs = Path(folder) / "spec" / bench
    samples = {}
    for path in runs.glob("*_sample_*"):
        found = SAMPLE.search(path.name)
        if found and path.is_dir():
            log = path / "run.log"
            samples[int(found.group(1))] = (read_sample(log, figure),
                                             read_sample(log, floor, False) if floor else None)
    if len(samples) < 2:
        raise ValueError(f"{runs}: {len(samples)} samples, at least 2 needed")
    missing = sorted(set(range(min(samples), max(samples) + 1)) - set(samples))
    if missing:
        raise ValueError(f"{runs}: samples {missing} missing")
    return samples


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the --out folder of a signoff sim --samples run")
    parser.add_argument("--bench", default="psrr")
    parser.add_argument("--figure", default="psrr_db")
    parser.add_argument("--floor", default="floor_db", help="the figure of the measure's floor, if printed")
    args = parser.parse_args(argv)

    print(f"reading {args.figure} of {args.bench} from {args.folder}")
    try:
        samples = read_run(args.folder, args.bench, args.figure, args.floor)
    except (OSError, ValueError) as problem:
        print(f"psrr_summary: {problem}", file=sys.stderr)
        return 1

    # print each sample, then the spread
    # A sample within 6 dB of its floor is marked, because its figure is then only a lower bound.
    for number in sorted(samples):
        value, floor = samples[number]
        row = f"sample {number:3d}  {value:7.1f} dB"
        if floor is not None:
            row += f"  floor {floor:7.1f} dB" + ("  at the floor" if value > floor - 6 else "")
        print(row)
    values = [value for value, _ in samples.values()]
    print(f"worst sample    {min(values):7.1f} dB")
    print(f"3 sigma         {three_sigma_db(values):7.1f} dB over {len(values)} samples")
    return 0


if __name__ == "__main__":
    sys.exit(main())
