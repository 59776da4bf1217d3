# Loop model against the transistors for a 100 mV input step

import sys

import numpy as np

from model import analysis
from model.build import describe, loop_from, measure_blocks
from model.parameters import BenchError, Corner

EDGE_MIDDLE = 2.5e-9           # the bench's input step is 5 ns long
STEP_SIZE = 0.1
SOURCE_RESISTANCE = 200.0      # the bench's 100 ohm a side, in series with Rin


def read_step(path, before):
    """Period start times and switching-averaged outputs that the step bench wrote."""
    try:
        data = np.loadtxt(path, comments="*", ndmin=2)
    except (OSError, ValueError) as problem:
        raise BenchError(f"{path}: {problem}") from None
    if data.shape[1] != 2 or data.shape[0] <= before + 8:
        raise BenchError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path} holds values that are not finite")
    return data[:, 0] * 1e-6, data[:, 1]


def main():
    try:
        corner = Corner()
        bench = corner.deck("benches/step.sp",
                            figures=("step_out_mv", "step_periods", "step_before", "step_time_us"))
        before = int(bench["step_before"])
        step_time = bench["step_time_us"] * 1e-6 + EDGE_MIDDLE
        start, transistor = read_step(corner.folder / "step" / "step.dat", before)
        figures = measure_blocks(corner)
    except BenchError as problem:
        print(f"agreement: {problem}", file=sys.stderr)
        return 1

    loop = loop_from(figures, corner.vdd)
    loop.r_in += SOURCE_RESISTANCE
    print(f"agreement: parameters at {corner.name}")
    print("\n".join(describe(loop)))

    # Run the model to the end of the bench's last period and take the same periods
    first = int(round((start[0] - loop.clock_start) * loop.clock_hz))
    if np.max(np.abs(loop.clock_start + (first + np.arange(start.size)) / loop.clock_hz - start)) > 50e-9:
        print("agreement: the bench's periods do not start on the model's clock edges",
              file=sys.stderr)
        return 1
    try:
        result = loop.run(first + start.size, input_step=(step_time, STEP_SIZE))
    except (FloatingPointError, RuntimeError) as problem:
        print(f"agreement: {problem}", file=sys.stderr)
        return 1
    model = result.bridge[first:]

    # Compare the responses about their own levels before the step, because
    # the offset is not part of the step
    transistor_step = transistor - np.mean(transistor[:before])
    model_step = model - np.mean(model[:before])
    settled = np.mean(transistor_step[-8:])
    try:
        error = analysis.step_error_pct(transistor_step, model_step, settled)
    except analysis.MeasurementError as problem:
        print(f"agreement: {problem}", file=sys.stderr)
        return 1

    print("agreement: period start (us), transistors (mV), model (mV)")
    for time, measured, modelled in zip(start, transistor_step, model_step):
        print(f"  {time * 1e6:8.3f} {measured * 1e3:9.2f} {modelled * 1e3:9.2f}")
    print(f"transistor_step_mv = {settled * 1e3:.2f}")
    print(f"model_step_mv = {np.mean(model_step[-8:]) * 1e3:.2f}")
    print(f"step_error_pct = {error:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
