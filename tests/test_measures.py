#!/usr/bin/env python3
"""Known-answer tests of the measures in the whole-amplifier benches."""
import math
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from runner import run_tests

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from figures import parse_figures  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def control_block(bench):
    text = (ROOT / "benches" / bench).read_text()
    match = re.search(r"^\.control\n.*?^\.endc\n", text, re.S | re.M)
    if not match:
        raise ValueError(f"{bench}: no control block")
    return match.group(0)


def run(case, bench, edit=None):
    """Run a bench's own control block on a circuit with a known answer."""
    deck = (CASES / case).read_text() + "\n" + control_block(bench) + ".end\n"
    if edit:
        deck = edit(deck)
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "deck.sp"
        path.write_text(deck)
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder,
                                capture_output=True, text=True, timeout=600)
    figures = parse_figures(result.stdout)
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if "error" in line.lower()]
    return figures, errors


def expect(case, bench, wanted, edit=None):
    # every wanted figure within its relative tolerance, and no ngspice error
    figures, errors = run(case, bench, edit)
    assert not errors, errors
    for name, (value, tolerance) in wanted.items():
        found = figures.get(name)
        assert found is not None and math.isclose(found, value, rel_tol=tolerance), \
            f"{name}: {found} against {value}"


def stopped_early(case, bench, full, short, figure):
    # a run that ends before the measuring window must give no figure
    figures, _ = run(case, bench, lambda text: text.replace(full, short))
    assert figure not in figures, figures


def test_tone_power():
    # 2 V peak across 8 ohm and 40 uH at 1 kHz carries 0.24988 A
    expect("tone_known.cir", "tone.sp", {"pout_mw": (249.75, 0.002), "t_unmute_us": (72.5025, 0.0001)})


def test_tone_late_unmute_fails():
    # unmute less than 20 us before the window must give no power
    stopped_early("tone_known.cir", "tone.sp", "pwl(0 0 72.5u 0 72.505u", "pwl(0 0 82u 0 82.005u", "pout_mw")


def test_tone_truncated_fails():
    stopped_early("tone_known.cir", "tone.sp", "tran 5n 0.6m", "tran 5n 0.35m", "pout_mw")


def test_loop_gain_and_frequency():
    expect("loop_known.cir", "loop.sp", {"gain_vv": (4.0, 0.002), "fsw_khz": (400.0, 0.001)})


def test_loop_sequencer_steps():
    # each step rises through dvdd/2 2.5 ns after it starts
    expect("loop_known.cir", "loop.sp", {"t_ready_us": (7.0025, 0.0001), "t_bias_us": (17.5025, 0.0001),
                                         "t_switch_us": (42.5025, 0.0001), "t_unmute_us": (75.0025, 0.0001)})


def test_loop_late_unmute_fails():
    # unmute less than 25 us before the first window must give no gain
    stopped_early("loop_known.cir", "loop.sp", "pwl(0 0 75u 0 75.005u", "pwl(0 0 80u 0 80.005u", "gain_vv")


def test_loop_missing_step_fails():
    # an en_switch that never rises must give no figure at all
    stopped_early("loop_known.cir", "loop.sp", "pwl(0 0 42.5u 0 42.505u 1.8)", "0", "t_unmute_us")


def test_loop_gain_sign():
    # the same waveforms on swapped outputs must read as a gain of -4
    swap = lambda text: text.replace("boutp outp 0", "boutp outx 0").replace(
        "boutn outn 0", "boutn outp 0").replace("boutp outx 0", "boutp outn 0")
    expect("loop_known.cir", "loop.sp", {"gain_vv": (-4.0, 0.002)}, swap)


def test_loop_truncated_fails():
    stopped_early("loop_known.cir", "loop.sp", "tran 5n 175u", "tran 5n 165u", "gain_vv")


def test_efficiency():
    # 0.5 W in the load against 4.998 V x 0.1 A plus 1.799 V x 1 mA
    expect("efficiency_known.cir", "efficiency.sp",
           {"load_mw": (500.0, 0.001), "efficiency_pct": (100 * 0.5 / 0.501599, 0.001)})


def test_idle_current():
    expect("idle_known.cir", "idle.sp", {"idle_ma": (1.2, 0.005)})


def test_offset():
    # 10 mV of output less the 8 mV that the integrator's change accounts for
    expect("offset_known.cir", "offset.sp", {"offset_mv": (2.0, 0.005)})


def test_offset_truncated_fails():
    stopped_early("offset_known.cir", "offset.sp", "tran 5n 55.5u", "tran 5n 54u", "offset_mv")


def test_psrr():
    # 10 uV across the speaker against 0.1 V of ripple is 80 dB
    expect("psrr_known.cir", "psrr.sp", {"psrr_db": (80.0, 0.001), "cm_diff_1k_mv": (3.0, 0.001)})


def test_psrr_truncated_fails():
    stopped_early("psrr_known.cir", "psrr.sp", "tran 5n 3.1m", "tran 5n 1.6m", "psrr_db")


STABILITY_LOOPS = {"1": "int1", "2": "int2", "3": "int1_cm", "4": "int2_cm", "5": "vcm_buffer"}


def two_pole_answer(gain, first_pole, second_pole):
    # solve (1 + f^2/fa^2)(1 + f^2/fb^2) = k^2 for f^2, then add both pole phases
    a, b = first_pole ** 2, second_pole ** 2
    linear = 1 / a + 1 / b
    square = (-linear + math.sqrt(linear ** 2 - 4 * (1 - gain ** 2) / (a * b))) * a * b / 2
    crossover = math.sqrt(square)
    margin = 180 - math.degrees(math.atan(crossover / first_pole) + math.atan(crossover / second_pole))
    return crossover, margin


def stability_parameters():
    text = (CASES / "stability_known.cir").read_text()
    return {name: float(value) for name, value in re.findall(r"\b(k\d|fa\d|fb\d)=(\S+)", text)}


def test_stability_margins():
    # each loop's margin within 0.1 %, and its crossover within 0.3 %
    parameters = stability_parameters()
    wanted = {}
    for number, name in STABILITY_LOOPS.items():
        crossover, margin = two_pole_answer(parameters[f"k{number}"], parameters[f"fa{number}"],
                                            parameters[f"fb{number}"])
        print(f"  {name}: {crossover / 1e6:.4f} MHz, {margin:.3f} deg expected")
        wanted[f"{name}_pm_deg"] = (margin, 0.001)
        wanted[f"{name}_ugf_mhz"] = (crossover / 1e6, 0.003)
    expect("stability_known.cir", "stability.sp", wanted)


def test_stability_no_crossing_prints_no_margin():
    # drop one loop's gain to 0.5 at a time, so that it never reaches 0 dB
    parameters = stability_parameters()
    for number, name in STABILITY_LOOPS.items():
        gain = f"k{number}={parameters[f'k{number}']:g} "
        figures, errors = run("stability_known.cir", "stability.sp",
                              lambda text: text.replace(gain, f"k{number}=0.5 "))
        assert f"{name}_pm_deg" not in figures and f"{name}_ugf_mhz" not in figures, (name, figures)
        others = [f"{other}_pm_deg" for other in STABILITY_LOOPS.values() if other != name]
        assert all(other in figures for other in others), (name, figures)
        assert all(f"ugf{number}" in line or f"ph{number}" in line for line in errors), errors
        print(f"  {name}: no margin printed")


def main():
    return run_tests(globals())


if __name__ == "__main__":
    sys.exit(main())
