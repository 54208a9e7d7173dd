#!/usr/bin/env python3
"""Plot the loop bench's runs: control voltage, ring supply, phase error and output against time."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def wave(path):
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, comments="#")
    return {name: data[:, index] for index, name in enumerate(names)}


def envelope(time, signal, width):
    """Lowest and highest value in each bin of the given width, so a gated clock shows as dark."""
    bins = np.floor((time - time[0]) / width).astype(int)
    count = bins[-1] + 1
    low = np.full(count, np.inf)
    high = np.full(count, -np.inf)
    np.minimum.at(low, bins, signal)
    np.maximum.at(high, bins, signal)
    return low, high, time[0] + (np.arange(count) + 0.5) * width


def phase(path):
    data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    return data[:, 0], data[:, 1]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the loop bench's run folder (holding settle_b, step_s and run_t)")
    parser.add_argument("png")
    parser.add_argument("--title", default="")
    arguments = parser.parse_args()
    folder = Path(arguments.run)

    runs = [("settle_b", "settling run: N = 8 to 16 by preset, logic in the loop", ""),
            ("step_s", "settling deck: N = 12, reference 1 ns late", ""),
            ("run_t", "whole transistor loop from lock, N = 16, ten cycles", "xdut.")]
    figure, axes = plt.subplots(4, len(runs), figsize=(14, 8.5), sharex="col", dpi=90)
    for column, (run, caption, prefix) in enumerate(runs):
        signals = wave(folder / run / "wave.txt")
        time = signals["time"] * 1e6
        step = max(1, len(time) // 20000)
        axes[0, column].plot(time[::step], signals[f"v({prefix}vctrl)"][::step], lw=0.8, label="vctrl")
        axes[0, column].plot(time[::step], signals[f"v({prefix}vc1)"][::step], lw=0.8, label="vc1")
        axes[0, column].axhspan(0.40, 0.60, color="0.92", zorder=0)
        axes[0, column].set_ylabel("V")
        axes[0, column].legend(loc="upper right", fontsize=8)
        axes[0, column].set_title(caption, fontsize=9)
        axes[1, column].plot(time[::step], signals[f"v({prefix}vring)"][::step], lw=0.6, color="C2")
        axes[1, column].set_ylabel("vring (V)")
        edges, error = phase(folder / run / "phase.csv")
        axes[2, column].plot(edges * 1e6, error, ".-", ms=2, lw=0.6, color="C3")
        axes[2, column].axhline(0, color="0.5", lw=0.5)
        axes[2, column].set_ylabel("fb - ref (ps)")
        if "v(clk_out)" in signals:
            low, high, middle = envelope(signals["time"], signals["v(clk_out)"], 2e-9)
            axes[3, column].fill_between(middle * 1e6, low, high, color="C0", lw=0)
            axes[3, column].set_ylabel("clk_out (V)")
        else:
            axes[3, column].plot(time[::step], signals["v(late)"][::step], lw=0.8, color="C0", label="late")
            axes[3, column].set_ylabel("V")
        if "v(out_en)" in signals:
            axes[3, column].plot(time[::step], signals["v(out_en)"][::step], lw=0.8, color="C1", label="out_en")
        axes[3, column].legend(loc="upper right", fontsize=8)
        axes[3, column].set_xlabel("time (us)")
        for row in range(4):
            axes[row, column].grid(True, lw=0.3)
    if arguments.title:
        figure.suptitle(arguments.title, fontsize=11)
    figure.tight_layout()
    figure.savefig(arguments.png)


if __name__ == "__main__":
    main()
