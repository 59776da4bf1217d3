"""Waveforms that the benches write with wrdata."""
import numpy as np


def load_wave(path, columns=6, minimum_rows=1000):
    """Return the rows of a wrdata file whose time rises, with the repeated breakpoint times dropped."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: unreadable waveform ({error})") from error
    if data.shape[0] < minimum_rows or data.shape[1] != columns:
        raise ValueError(f"{path}: expected {columns} columns and at least {minimum_rows} rows, "
                         f"got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: waveform holds values that are not numbers")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{path}: time runs backwards")

    # drop the repeated time points that ngspice can write at a breakpoint
    keep = np.append(np.diff(time) > 0, True)
    return data[keep]
