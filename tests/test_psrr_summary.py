#!/usr/bin/env python3
"""Known-answer tests of the PSRR summary."""
import io
import math
import sys
import tempfile
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import psrr_summary  # noqa: E402

from runner import run_tests

# Conversions of 1e-4, 2e-4 and 2e-4 have an rms of 1.732e-4, so 3 sigma is 5.196e-4.
KNOWN = [80.0, 73.979400086720375, 73.979400086720375]
KNOWN_3SIGMA = -20 * math.log10(3 * math.sqrt((1e-8 + 4e-8 + 4e-8) / 3))


def make_run(folder, logs):
    # write one run.log per sample, in the order given
    for number, text in logs:
        sample = Path(folder) / "spec" / "psrr" / f"tt_sample_{number}"
        sample.mkdir(parents=True)
        (sample / "run.log").write_text(text)


def summarise(logs):
    # run the script on a made-up run and return its exit code and output
    with tempfile.TemporaryDirectory() as folder:
        make_run(folder, logs)
        out, err = io.StringIO(), io.StringIO()
        with redirect_stdout(out), redirect_stderr(err):
            code = psrr_summary.main([folder])
    return code, out.getvalue()


def figure_line(text, label):
    for line in text.splitlines():
        if line.startswith(label):
            return float(line[len(label):].split()[0])
    raise AssertionError(f"no '{label}' line in {text!r}")


def test_known_values():
    logs = [(n + 1, f"noise\npsrr_db = {value}\n") for n, value in enumerate(KNOWN)]
    code, text = summarise(logs)
    assert code == 0, text
    assert abs(figure_line(text, "3 sigma") - KNOWN_3SIGMA) < 0.05, text
    assert abs(figure_line(text, "worst sample") - 74.0) < 0.05, text


def test_order_does_not_matter():
    forward = [(n + 1, f"psrr_db = {value}\n") for n, value in enumerate(KNOWN)]
    backward = [(n + 1, f"psrr_db = {value}\n") for n, value in enumerate(reversed(KNOWN))]
    first, second = summarise(forward), summarise(list(reversed(backward)))
    assert first[0] == second[0] == 0
    for label in ("3 sigma", "worst sample"):
        assert figure_line(first[1], label) == figure_line(second[1], label)


def test_floor_is_shown():
    # mark the sample that stands within 6 dB of its floor
    code, text = summarise([(1, "psrr_db = 80.0\nfloor_db = 90.0\n"),
                            (2, "psrr_db = 72.0\nfloor_db = 74.0\n")])
    assert code == 0, text
    rows = [line for line in text.splitlines() if line.startswith("sample")]
    assert "floor" in rows[0] and "at the floor" not in rows[0], rows
    assert "at the floor" in rows[1], rows


def test_three_sigma_formula():
    assert abs(psrr_summary.three_sigma_db(KNOWN) - KNOWN_3SIGMA) < 1e-9
    assert abs(psrr_summary.three_sigma_db([80.0, 80.0]) - (80 - 20 * math.log10(3))) < 1e-9


def test_garbled_value_fails():
    code, _ = summarise([(1, "psrr_db = 80.0\n"), (2, "psrr_db = nan\n")])
    assert code != 0
    code, _ = summarise([(1, "psrr_db = 80.0\n"), (2, "psrr_db = 7x.1\n")])
    assert code != 0


def test_missing_figure_fails():
    # give a sample the message of a truncated run
    stopped = "psrr: the run stopped at 0.0006 s, before its last window ended\n"
    code, _ = summarise([(1, "psrr_db = 80.0\n"), (2, stopped)])
    assert code != 0


def test_missing_sample_fails():
    code, _ = summarise([(1, "psrr_db = 80.0\n"), (3, "psrr_db = 81.0\n")])
    assert code != 0


def test_other_draw_reads():
    # accept the numbering of a run made with --seed
    code, text = summarise([(70001, "psrr_db = 80.0\n"), (70002, "psrr_db = 81.0\n")])
    assert code == 0, text
    assert "sample 70001" in text, text


def test_missing_folder_fails():
    with tempfile.TemporaryDirectory() as folder:
        with redirect_stdout(io.StringIO()), redirect_stderr(io.StringIO()):
            assert psrr_summary.main([str(Path(folder) / "absent")]) != 0


def main():
    return run_tests(globals())


if __name__ == "__main__":
    sys.exit(main())
