#!/usr/bin/env python3
"""Model THD+N against the transistors' at tt and at the model's worst corner."""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.analysis import MeasurementError, worst_corner  # noqa: E402

SUMMARY = re.compile(r"^(?P<bench>model|thd) (?P<corner>[a-z_]+)(?: periods=[0-9.]+)?: (?P<figures>.*)$")


def read_summary(path, bench):
    """thdn_pct of each corner from the summary lines of a signoff sim record."""
    figures = {}
    for line in Path(path).read_text().splitlines():
        found = SUMMARY.match(line)
        if not found or found.group("bench") != bench:
            continue
        values = dict(item.split("=", 1) for item in found.group("figures").split(", "))
        if "thdn_pct" not in values:
            raise MeasurementError(f"{path}: no thdn_pct at {found.group('corner')}")
        figures[found.group("corner")] = float(values["thdn_pct"])
    if not figures:
        raise MeasurementError(f"{path}: no {bench} results")
    return figures


def main():
    try:
        model = read_summary(ROOT / "results" / "model.txt", "model")
        transistors = read_summary(ROOT / "results" / "thd.txt", "thd")
        worst, _ = worst_corner(model)
    except (OSError, MeasurementError, ValueError) as problem:
        print(f"compare_thd: {problem}", file=sys.stderr)
        return 1

    print("corner   model THD+N  transistor THD+N  model against transistors")
    for corner in dict.fromkeys(["tt", worst]):
        if corner not in transistors:
            print(f"compare_thd: make thd has no run at {corner}", file=sys.stderr)
            return 1
        difference = 100 * (model[corner] / transistors[corner] - 1)
        print(f"{corner:8s} {model[corner]:9.4f} %  {transistors[corner]:12.4f} %  {difference:+8.1f} %")
    print(f"worst model corner: {worst}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
