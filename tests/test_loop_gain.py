#!/usr/bin/env python3
"""Known-answer tests of the switching loop-gain measure and script."""
import cmath
import contextlib
import io
import math
import shutil
import sys
import tempfile
from pathlib import Path

from runner import run_tests

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
import loop_gain  # noqa: E402
from model.analysis import MeasurementError  # noqa: E402
from model.margin import crossover  # noqa: E402
from test_measures import expect, run  # noqa: E402

FREQUENCY_TOLERANCE = 0.005
MARGIN_TOLERANCE_DEG = 0.5


def double_integrator(crossing_khz, zero_khz, allpass_khz=None):
    """T = fc fz (1 + s/fz) / s^2, with s in kHz, times an optional all-pass lag."""
    def gain(khz):
        s = 1j * khz
        value = crossing_khz * zero_khz * (1 + s / zero_khz) / s ** 2
        if allpass_khz:
            value *= (1 - s / allpass_khz) / (1 + s / allpass_khz)
        return value
    return gain


def exact_answer(crossing_khz, zero_khz, allpass_khz=None):
    # solve |T| = 1 for f^2, which the all-pass leaves alone, then add the phases
    square = (crossing_khz ** 2 + math.sqrt(crossing_khz ** 4 + 4 * crossing_khz ** 2 * zero_khz ** 2)) / 2
    frequency = math.sqrt(square)
    margin = math.degrees(math.atan(frequency / zero_khz))
    if allpass_khz:
        margin -= 2 * math.degrees(math.atan(frequency / allpass_khz))
    return frequency, margin


def sweep(gain, frequencies=None):
    return {khz: gain(khz) for khz in frequencies or loop_gain.FREQUENCIES_KHZ["idle"]}


def check_answer(found, wanted):
    (frequency, margin), (exact_frequency, exact_margin) = found, wanted
    print(f"  crossover {frequency:.2f} kHz against {exact_frequency:.2f}, "
          f"margin {margin:.2f} deg against {exact_margin:.2f}")
    assert math.isclose(frequency, exact_frequency, rel_tol=FREQUENCY_TOLERANCE), (frequency, exact_frequency)
    assert abs(margin - exact_margin) < MARGIN_TOLERANCE_DEG, (margin, exact_margin)


def must_fail(points):
    try:
        answer = crossover(points)
    except MeasurementError as problem:
        print(f"  refused: {problem}")
        return
    raise AssertionError(f"crossover gave {answer}")


# crossover and margin

def test_crossover_two_integrators_and_zero():
    # fc 120 kHz and fz 30 kHz cross at 123.49 kHz with 76.35 deg
    for shape in [(120, 30), (60, 20), (200, 40)]:
        check_answer(crossover(sweep(double_integrator(*shape))), exact_answer(*shape))


def test_crossover_negative_margin_below_minus_180():
    # an all-pass at 20 kHz starts the phase at -184.6 deg and leaves -93.56 deg of margin
    shape = (120, 50, 20)
    check_answer(crossover(sweep(double_integrator(*shape))), exact_answer(*shape))


def test_crossover_either_order():
    points = sweep(double_integrator(120, 30))
    forward = crossover(points)
    backward = crossover(dict(reversed(list(points.items()))))
    assert forward == backward, (forward, backward)
    check_answer(backward, exact_answer(120, 30))


def test_crossover_never_below_0_db_fails():
    must_fail(sweep(double_integrator(1000, 30)))


def test_crossover_never_above_0_db_fails():
    must_fail(sweep(lambda khz: 0.5 / (1 + 1j * khz / 10)))


def test_crossover_garbled_points_fail():
    points = sweep(double_integrator(120, 30))
    must_fail({130: points[130]})
    must_fail(points | {60: complex(math.nan, 0)})
    must_fail(points | {60: 0})


# the bench's phasor measure

def test_bench_phasors():
    # -4 at +30 deg from 2 V and 0.5 V peak at 160 kHz, with a 400 kHz carrier and 2 V of DC on out
    gain = -4 * cmath.exp(1j * math.pi / 6)
    expect("loop_gain_known.cir", "loop_gain.sp",
           {"inj_khz": (160.0, 1e-6), "vin_dc_v": (0.5, 1e-6), "out_pk_v": (2.0, 0.001),
            "fb_pk_v": (0.5, 0.001), "loop_gain_re": (gain.real, 0.001), "loop_gain_im": (gain.imag, 0.001)})


def test_bench_sign():
    # swapped feedback taps must read as +4 at +30 deg
    swap = lambda text: text.replace("bfbp fbp", "bfbp fbx").replace("bfbn fbn", "bfbn fbp").replace(
        "bfbp fbx", "bfbp fbn")
    gain = 4 * cmath.exp(1j * math.pi / 6)
    expect("loop_gain_known.cir", "loop_gain.sp",
           {"loop_gain_re": (gain.real, 0.001), "loop_gain_im": (gain.imag, 0.001)}, swap)


def test_bench_truncated_fails():
    figures, _ = run("loop_gain_known.cir", "loop_gain.sp", lambda text: text.replace("tran 5n 200u", "tran 5n 190u"))
    assert "loop_gain_re" not in figures, figures


def test_bench_cut_injection_period_fails():
    # 15.2 periods of 160 kHz
    edit = lambda text: text.replace("window_end 0 200u", "window_end 0 195u").replace("tran 5n 200u", "tran 5n 195u")
    figures, _ = run("loop_gain_known.cir", "loop_gain.sp", edit)
    assert "loop_gain_re" not in figures, figures


def test_bench_cut_clock_period_fails():
    # 17 periods of 160 kHz, 42.5 of the clock
    edit = lambda text: text.replace("window_end 0 200u", "window_end 0 206.25u").replace(
        "tran 5n 200u", "tran 5n 206.25u")
    figures, _ = run("loop_gain_known.cir", "loop_gain.sp", edit)
    assert "loop_gain_re" not in figures, figures


def test_bench_window_holds_whole_periods():
    # the bench's own window rule at every frequency of the sweep
    for khz in sorted(set().union(*loop_gain.FREQUENCIES_KHZ.values())):
        window = 1e-3 if khz < 4.5 else (200e-6 if khz < 25 else 100e-6)
        for frequency in (khz * 1e3, 400e3):
            periods = frequency * window
            assert abs(periods - round(periods)) < 1e-9, (khz, frequency, periods)
        assert abs(khz - 200) > 20, khz
    text = (ROOT / "benches" / "loop_gain.sp").read_text()
    assert ".param window={inj_hz < 4.5k ? 1m : (inj_hz < 25k ? 200u : 100u)}" in text


# the script's reading and failing

SHAPES = {"idle": (120, 30), "dc_0.5v": (90, 25)}


def log_text(khz, vin_dc, gain):
    return (f"progress: whole amplifier with a differential injection\n"
            f"inj_khz = {khz:g}\nvin_dc_v = {float(vin_dc):g}\nout_pk_v = 0.3\nfb_pk_v = 0.2\n"
            f"loop_gain_re = {gain.real:.8g}\nloop_gain_im = {gain.imag:.8g}\n"
            f"loop_gain_db = {20 * math.log10(abs(gain)):.6g}\n")


def write_runs(runs, corner="tt", skip=()):
    for name, vin_dc in loop_gain.INPUTS.items():
        gain = double_integrator(*SHAPES[name])
        for khz in loop_gain.FREQUENCIES_KHZ[name]:
            if (khz, name) in skip:
                continue
            folder = loop_gain.point_folder(runs, corner, name, khz)
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "run.log").write_text(log_text(khz, vin_dc, gain(khz)))


def point_log(runs, khz, name, corner="tt"):
    return loop_gain.point_folder(runs, corner, name, khz) / "run.log"


def gather(runs, corners=("tt",)):
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        status = loop_gain.main(["--gather", "--runs", str(runs), *corners])
    return status, output.getvalue()


def printed(output):
    figures = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        try:
            figures[name] = float(value)
        except ValueError:
            pass
    return figures


def gathered_fails(change):
    with tempfile.TemporaryDirectory() as folder:
        runs = Path(folder)
        write_runs(runs)
        change(runs)
        status, output = gather(runs)
    reasons = [line for line in output.splitlines() if line.startswith("loop_gain: ")]
    print("  " + (reasons[-1] if reasons else "no reason printed"))
    assert status != 0, output
    assert "loop_gain: FAILED" in output, output


def test_script_known_sweeps():
    with tempfile.TemporaryDirectory() as folder:
        write_runs(Path(folder))
        status, output = gather(Path(folder))
    assert status == 0, output
    figures = printed(output)
    for name, shape in SHAPES.items():
        frequency, margin = exact_answer(*shape)
        check_answer((figures[f"tt {name} crossover_khz"], figures[f"tt {name} phase_margin_deg"]),
                     (frequency, margin))
        for khz in loop_gain.REPORTED_KHZ[name]:
            level = 20 * math.log10(abs(double_integrator(*shape)(khz)))
            assert abs(figures[f"tt {name} gain_{khz}khz_db"] - level) < 0.06, (name, khz)
    assert figures["tt crossover_khz"] == figures["tt idle crossover_khz"]
    assert figures["tt phase_margin_deg"] == figures["tt idle phase_margin_deg"]


def test_script_reads_only_its_points():
    # a stale 200 kHz run and an earlier folder beside the corner's own must change nothing
    with tempfile.TemporaryDirectory() as folder:
        runs = Path(folder)
        write_runs(runs)
        _, clean = gather(runs)
        stale = loop_gain.point_folder(runs, "tt", "idle", 200)
        stale.mkdir(parents=True)
        (stale / "run.log").write_text(log_text(200, "0.0", complex(50, 0)))
        shutil.copytree(runs / "tt", runs / "tt_old")
        status, output = gather(runs)
    assert status == 0 and output == clean, output


def test_script_missing_point_fails():
    gathered_fails(lambda runs: shutil.rmtree(point_log(runs, 60, "idle").parent))


def test_script_missing_corner_fails():
    with tempfile.TemporaryDirectory() as folder:
        write_runs(Path(folder))
        status, output = gather(Path(folder), ("tt", "ss_hot"))
    assert status != 0 and "ss_hot idle: no complete result" in output, output


def test_script_stopped_run_fails():
    gathered_fails(lambda runs: shutil.copy(CASES / "loop_gain_stopped.log", point_log(runs, 130, "dc_0.5v")))


def test_script_garbled_figure_fails():
    def garble(runs):
        log = point_log(runs, 160, "idle")
        log.write_text(log.read_text().replace("loop_gain_im = ", "loop_gain_im = x"))
    gathered_fails(garble)


def test_script_nan_figure_fails():
    def spoil(runs):
        log = point_log(runs, 15, "idle")
        log.write_text(log.read_text().replace("loop_gain_re = ", "loop_gain_re = nan\nold_re = "))
    gathered_fails(spoil)


def test_script_ngspice_error_fails():
    def spoil(runs):
        log = point_log(runs, 5, "dc_0.5v")
        log.write_text("Error: measure  out_c  avg(AVG) : out of interval\n" + log.read_text())
    gathered_fails(spoil)


def test_script_wrong_input_fails():
    # the idle run's log in the 0.5 V folder
    def swap(runs):
        shutil.copy(point_log(runs, 100, "idle"), point_log(runs, 100, "dc_0.5v"))
    gathered_fails(swap)


def test_script_wrong_frequency_fails():
    def swap(runs):
        shutil.copy(point_log(runs, 130, "idle"), point_log(runs, 160, "idle"))
    gathered_fails(swap)


def test_script_no_crossover_fails():
    def lift(runs):
        gain = double_integrator(1000, 30)
        for khz in loop_gain.FREQUENCIES_KHZ["dc_0.5v"]:
            point_log(runs, khz, "dc_0.5v").write_text(log_text(khz, "0.5", gain(khz)))
    gathered_fails(lift)


def test_script_failed_simulation_fails():
    # complete logs from a signoff run that exited with an error
    with fake_simulation(lambda runs, corner, cores: (write_runs(runs, corner), 1)[1]) as runs:
        status, output = run_script()
    assert status != 0 and "signoff sim exited with status 1" in output, output


def test_script_empties_its_run_folder():
    # an earlier complete run must not stand in for a point that the new run lacks
    def partial(runs, corner, cores):
        write_runs(runs, corner, skip=[(30, "idle")])
        return 0
    with fake_simulation(partial) as runs:
        write_runs(runs)
        status, output = run_script()
    assert status != 0 and "no complete result at 30 kHz" in output, output


@contextlib.contextmanager
def fake_simulation(simulate):
    saved = loop_gain.RUNS, loop_gain.simulate
    with tempfile.TemporaryDirectory() as folder:
        loop_gain.RUNS, loop_gain.simulate = Path(folder) / "loop_gain", simulate
        loop_gain.RUNS.mkdir()
        try:
            yield loop_gain.RUNS
        finally:
            loop_gain.RUNS, loop_gain.simulate = saved


def run_script():
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        status = loop_gain.main(["tt"])
    return status, output.getvalue()


def main():
    return run_tests(globals())


if __name__ == "__main__":
    sys.exit(main())
