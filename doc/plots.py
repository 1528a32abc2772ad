#!/usr/bin/env python3
"""Draws doc/trimmed_current.png and doc/startup.png from the tables of the last sign-off run."""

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


def trimmed_current():
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    for corner in CORNERS:
        columns = measure.read_table(os.path.join(RUN, "trim", corner, "trim_sweep.dat"))
        for k in range(4):
            axes.plot(columns["temp"], columns[f"iout{k}"] * 1e6, color=f"C{CORNERS.index(corner)}",
                      label=corner if k == 0 else None)
    axes.axhspan(9.4, 10.6, color="0.9", zorder=0)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("output current (uA)")
    axes.set_title("trimmed outputs, extracted top, corner supply")
    axes.legend()
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", "trimmed_current.png"))


def startup():
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    for corner in CORNERS:
        columns = measure.read_table(os.path.join(RUN, "startup", corner, "startup.dat"))
        early = columns["time"] <= 60e-6
        axes.plot(columns["time"][early] * 1e6, columns["fout0"][early] * 1e6, label=corner)
    axes.set_xlabel("time (us), 10 us supply ramp from 0")
    axes.set_ylabel("iout0 (uA)")
    axes.set_title("start-up, extracted top, centred codes")
    axes.legend()
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", "startup.png"))


if __name__ == "__main__":
    trimmed_current()
    startup()
