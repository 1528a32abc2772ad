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
from datasheet import TRANSITION, required  # noqa: E402

RUN = os.path.join(ROOT, "build", "signoff", "krestel_bias", "spec")
CORNERS = ("tt", "slow_cold", "fast_hot")


def figures(bench, corner, names, folder=None):
    """The named figures that a bench's post printed, each of which must be there."""
    return required(os.path.join(folder or os.path.join(RUN, bench, corner), "post.log"), names)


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
    axes.set_title("trimmed outputs at the model's codes, extracted top, corner supply", fontsize=10)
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
    axes.set_title("before trim (codes 16/16) and after, extracted top, corner supply", fontsize=10)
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
    axes.set_title("model against the extracted top, trimmed codes, corner supply", fontsize=10)
    axes.legend()
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", "model_agreement.png"))


def startup():
    figure, panels = plt.subplots(1, 2, figsize=(7, 3.4), dpi=100, sharey=True)
    for corner in CORNERS:
        columns = measure.read_table(os.path.join(RUN, "startup", corner, "startup.dat"))
        found = figures("startup", corner, ["settle_10us_us", "overshoot_10us_pct", "overshoot_1ms_pct"])
        time = columns["time"]
        for axes, prefix, scale, stop, label in (
                (panels[0], "f", 1e6, 60e-6,
                 f"{corner}: {found['settle_10us_us']:.1f} us, +{found['overshoot_10us_pct']:.2f}%"),
                (panels[1], "s", 1e3, 1.2e-3, f"{corner}: +{found['overshoot_1ms_pct']:.2f}%")):
            shown = time <= stop
            axes.plot(time[shown] * scale, columns[f"{prefix}out0"][shown] * 1e6, label=label)
    panels[0].set_xlabel("time (us), 10 us ramp")
    panels[1].set_xlabel("time (ms), 1 ms ramp")
    panels[0].set_ylabel("iout0 (uA)")
    panels[0].legend(fontsize=7, title="settling from 1.62 V, peak", title_fontsize=7)
    panels[1].legend(fontsize=7, title="peak", title_fontsize=7)
    figure.suptitle("start-up from 0 V, extracted top, centred codes", fontsize=10)
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", "startup.png"))


def dip():
    figure, panels = plt.subplots(1, 2, figsize=(7, 3.4), dpi=100, sharey=True)
    for corner in CORNERS:
        columns = measure.read_table(os.path.join(RUN, "dip", corner, "dip.dat"))
        found = figures("dip", corner, ["restart_a_us", "overshoot_a_pct", "restart_b_us", "overshoot_b_pct"])
        time = columns["time"]
        shown = (time >= 30e-6) & (time <= 110e-6)
        for axes, name in ((panels[0], "a"), (panels[1], "b")):
            axes.plot(time[shown] * 1e6, columns[f"{name}out0"][shown] * 1e6,
                      label=f"{corner}: {found[f'restart_{name}_us']:.1f} us, +{found[f'overshoot_{name}_pct']:.2f}%")
    panels[0].set_xlabel("time (us), dip to 0.8 V from 40 us")
    panels[1].set_xlabel("time (us), dip to 0 V from 40 us")
    panels[0].set_ylabel("iout0 (uA)")
    for axes in panels:
        axes.legend(fontsize=7, title="restart from 1.62 V, peak", title_fontsize=7)
    figure.suptitle("supply dips of 20 us while running, extracted top, trimmed codes", fontsize=10)
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", "dip.png"))


def transition():
    columns = measure.read_table(os.path.join(TRANSITION, "transition.dat"))
    found = figures("transition", "tt", ["kick_end_us", "trip_us", "release_us", "wake_us"], TRANSITION)
    time = (columns["time"] - 100e-6) * 1e6
    shown = (time >= -1) & (time <= 20)
    figure, panels = plt.subplots(3, 1, figsize=(7, 7), dpi=100, sharex=True)
    panels[0].plot(time[shown], columns["out0"][shown] * 1e6, label="iout0")
    panels[0].set_ylabel("uA")
    for name in ("xnode", "vp", "vc", "ga", "gb", "tap"):
        panels[1].plot(time[shown], columns[name][shown], label="x" if name == "xnode" else name)
    panels[1].set_ylabel("V")
    for name in ("sk", "det", "en", "hold", "off0"):
        panels[2].plot(time[shown], columns[name][shown], label=name)
    panels[2].set_ylabel("V")
    panels[2].set_xlabel("time after ena rises (us)")
    for index, (name, label) in enumerate((("kick_end_us", "kick ends"), ("trip_us", "trip"),
                                           ("release_us", "release"), ("wake_us", "within 1%"))):
        for axes in panels:
            axes.axvline(found[name], color="0.6", linestyle=":", linewidth=1)
        panels[0].text(found[name], 0.5 + 3.0 * (index % 2), f" {label}\n {found[name]:.1f} us", fontsize=7)
    for axes in panels:
        axes.legend(fontsize=7, loc="right")
    figure.suptitle("a wake after running, tt, extracted top, trimmed codes (make transition)", fontsize=10)
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", "transition.png"))


def ripple():
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    for corner in CORNERS:
        operating = measure.read_table(os.path.join(RUN, "psrr", corner, "psrr_op.dat"))
        columns = measure.read_table(os.path.join(RUN, "psrr", corner, "psrr.dat"))
        ratio = np.max([columns[f"ripple{k}"] / operating[f"iout{k}"][-1] for k in range(4)], axis=0)
        ratio = ratio / columns["supply"]
        axes.loglog(columns["frequency"], ratio * 100, label=corner)
    axes.axhline(10, color="0.5", linestyle="--", linewidth=1)
    axes.set_xlim(1e4, 1e8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output ripple (%/V)")
    axes.set_title("worst output's ripple per volt on vdd and vdd_su, extracted top", fontsize=10)
    axes.legend()
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", "ripple.png"))


def modes():
    figure, panels = plt.subplots(1, 2, figsize=(7, 3.4), dpi=100)
    for corner in CORNERS:
        columns = measure.read_table(os.path.join(RUN, "standby", corner, "standby.dat"))
        found = figures("standby", corner, ["wake_a_us", "overshoot_a_pct"])
        time = columns["time"]
        shown = (time >= 30e-6) & (time <= 130e-6)
        panels[0].plot(time[shown] * 1e6, columns["aout0"][shown] * 1e6,
                       label=f"{corner}: {found['wake_a_us']:.1f} us, +{found['overshoot_a_pct']:.2f}%")
        columns = measure.read_table(os.path.join(RUN, "enable", corner, "enable.dat"))
        time = columns["time"]
        shown = (time >= 45e-6) & (time <= 70e-6)
        line, = panels[1].plot(time[shown] * 1e6, columns["iout0"][shown] * 1e6)
        panels[1].plot(time[shown] * 1e6, columns["iout1"][shown] * 1e6, color=line.get_color(), linestyle=":")
    panels[0].set_xlabel("time (us), ena low from 40 to 100 us")
    panels[1].set_xlabel("time (us), en0 low from 50 to 60 us")
    panels[0].set_ylabel("output current (uA)")
    panels[0].legend(fontsize=7, title="wake, peak", title_fontsize=7)
    panels[1].set_title("iout0 solid, iout1 dotted", fontsize=8)
    figure.suptitle("standby and wake (iout0), and one output switched, extracted top, trimmed codes", fontsize=10)
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", "modes.png"))


if __name__ == "__main__":
    trimmed_current()
    untrimmed_against_trimmed()
    model_against_transistors()
    startup()
    ripple()
    modes()
    dip()
    transition()
