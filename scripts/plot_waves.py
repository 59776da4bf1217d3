#!/usr/bin/env python3
"""Plot the carrier, the second integrator and the bridge over two periods."""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

RUN = "build/signoff/clusterd.sim.waves/spec/waves/tt/waves.txt"
OUT = "doc/waves_tt.png"


def load(path):
    # wrdata writes a time column before every vector
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 10:
        sys.exit(f"{path}: expected 5 vectors, found {data.shape}")
    time = data[:, 0]
    return time, data[:, 1::2]


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else RUN
    out = sys.argv[2] if len(sys.argv) > 2 else OUT
    print(f"reading {path}")
    time, waves = load(path)
    t_us = (time - time[0]) * 1e6
    window = t_us <= 5.0

    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    top.plot(t_us[window], waves[window, 0], label="carrier")
    top.plot(t_us[window], waves[window, 1], label="int2p")
    top.plot(t_us[window], waves[window, 2], label="int2n")
    top.set_ylabel("V")
    top.legend(loc="upper right", fontsize=8)
    bottom.plot(t_us[window], waves[window, 3], label="outp")
    bottom.plot(t_us[window], waves[window, 4], label="outn", linestyle="--")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="upper right", fontsize=8)
    fig.suptitle("clusterd at tt, 0.25 V DC input (bench waves)", fontsize=10)
    fig.tight_layout()
    fig.savefig(out, dpi=80)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
