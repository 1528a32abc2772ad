#!/usr/bin/env python3
"""Draws the datasheet's plots from the tables of the last `make signoff` run (extracted top, model)."""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))

import measure  # noqa: E402

RUN = os.path.join(ROOT, "build", "signoff", "krestel_bias", "spec")
CORNERS = ("tt", "slow_cold", "fast_hot")


def sweep(corner, name="trim_sweep"):
    return measure.read_table(os.path.join(RUN, "trim", corner, f"{name}.dat"))


def trimmed_current():
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    for corner in CORNERS:
        columns = sweep(corner)
        for k in range(4):
            axes.plot(columns["temp"], columns[f"iout{k}"] * 1e6, color=f"C{CORNERS.index(corner)}",
                      label=corner if k == 0 else None)
    axes.axhspan(9.4, 10.6, color="0.9", zorder=0)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("output current (uA)")
    axes.set_title("trimmed outputs at the model's codes, extracted top, corner supply")
    axes.legend()
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", "trimmed_current.png"))


def untrimmed_against_trimmed():
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    for corner in CORNERS:
        colour = f"C{CORNERS.index(corner)}"
        before, after = sweep(corner, "untrimmed_sweep"), sweep(corner)
        axes.plot(before["temp"], before["iout0"] * 1e6, color=colour, linestyle="--", label=f"{corner}, centred")
        axes.plot(after["temp"], after["iout0"] * 1e6, color=colour, label=f"{corner}, trimmed")
    axes.axhspan(9.4, 10.6, color="0.9", zorder=0)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("iout0 (uA)")
    axes.set_title("before trim (codes 16/16) and after, extracted top, corner supply")
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", "untrimmed_trimmed.png"))


def model_against_transistors():
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    for corner in CORNERS:
        columns = sweep(corner)
        error = (columns["model"] / columns["iout0"] - 1) * 100
        axes.plot(columns["temp"], error, marker="o", markersize=3, label=corner)
    axes.axhspan(-1, 1, color="0.9", zorder=0)
    axes.set_ylim(-1.2, 1.2)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("model / transistors - 1 (%)")
    axes.set_title("model against the extracted top, trimmed codes, corner supply")
    axes.legend()
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", "model_agreement.png"))


def startup():
    figure, panels = plt.subplots(1, 2, figsize=(7, 3.4), dpi=100, sharey=True)
    for corner in CORNERS:
        columns = measure.read_table(os.path.join(RUN, "startup", corner, "startup.dat"))
        time = columns["time"]
        for axes, prefix, scale, stop in ((panels[0], "f", 1e6, 60e-6), (panels[1], "s", 1e3, 1.2e-3)):
            shown = time <= stop
            axes.plot(time[shown] * scale, columns[f"{prefix}out0"][shown] * 1e6, label=corner)
    panels[0].set_xlabel("time (us), 10 us ramp")
    panels[1].set_xlabel("time (ms), 1 ms ramp")
    panels[0].set_ylabel("iout0 (uA)")
    panels[0].legend()
    figure.suptitle("start-up from 0 V, extracted top, centred codes", fontsize=10)
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", "startup.png"))


if __name__ == "__main__":
    trimmed_current()
    untrimmed_against_trimmed()
    model_against_transistors()
    startup()
