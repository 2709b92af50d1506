#!/usr/bin/env python3
"""Draws the README's plots from the typical-corner runs of make plots.

Reads the run folders that signoff sim leaves under build/signoff and writes PNG files
to doc/plots.
"""
import glob
import math
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff"
PLOTS = ROOT / "doc" / "plots"
sys.path.insert(0, str(ROOT / "measure"))

import sinefit  # noqa: E402


def response_plot():
    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    for bench, colour in (("lfp", "tab:blue"), ("ap", "tab:red")):
        runs = sorted(glob.glob(str(RUNS / f"dawrel.sim.{bench}" / "spec" / bench / "tt*" / "response.txt")))
        if not runs:
            raise SystemExit(f"no {bench} run at tt: run make plots")
        for index, path in enumerate(runs):
            data = np.loadtxt(path)
            label = f"{bench.upper()} band" if index == 0 else None
            axis.semilogx(data[:, 0], data[:, 1], color=colour, linewidth=1, label=label)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Differential gain (dB)")
    axis.set_ylim(0, 45)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(loc="lower center")
    axis.set_title("LNA at tt, 0 and 70 C, 1.62 and 1.98 V (extracted core)", fontsize=9)
    figure.tight_layout()
    figure.savefig(PLOTS / "lna_response.png")


def channel_plot():
    path = RUNS / "dawrel.sim.channel" / "spec" / "channel" / "tt" / "channel_codes.txt"
    samples = sinefit.read_wrdata(path, 1.8, before=1.152e-3)
    times = np.array([time for time, _ in samples])
    codes = np.array([code for _, code in samples])
    fit = sinefit.fit_sine(times, codes, 1e3, 51.25e-6, 102.4)
    fine = np.linspace(times[0], times[-1], 400)
    angle = 2 * math.pi * 1e3 * (fine - 51.25e-6)
    curve = fit.offset + fit.amplitude * np.sin(angle + fit.phase)

    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    axis.plot(fine * 1e3, curve, color="tab:gray", linewidth=1, label="fitted sine")
    axis.plot(times * 1e3, codes, "o", color="tab:blue", markersize=4, label="codes at their hold edges")
    axis.set_xlabel("Time (ms)")
    axis.set_ylabel("Code")
    axis.set_ylim(0, 255)
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="lower left", fontsize=8)
    axis.set_title(f"Channel at tt, 4 mV at 1 kHz: amplitude ratio {fit.amplitude_ratio:.3f}, "
                   f"residual {fit.residual_lsb:.2f} LSB (extracted LNA core)", fontsize=9)
    figure.tight_layout()
    figure.savefig(PLOTS / "channel_codes.png")


def main():
    PLOTS.mkdir(parents=True, exist_ok=True)
    response_plot()
    channel_plot()


if __name__ == "__main__":
    main()
