#!/usr/bin/env python3
"""Draws the datasheet's curves from the files that the benches write in their run folders.

    python3 tools/plots.py RUNS SCHEMATIC_RUNS OUTDIR

RUNS is a signoff run's spec folder on the extracted core (build/signoff/todra/spec after
`signoff run signoff/todra.toml`), SCHEMATIC_RUNS the spec folder of `make schematic`
(build/signoff/todra.schematic/spec): only the schematic names the noise contributors. Every
corner's folder must hold its files, or the script stops.
"""
import os
import sys

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
COLOURS = {"tt": "k", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:green",
           "ff_hot": "tab:orange"}

# settle.sp's rising steps: the references move at ts1 = 50 ns with 100 ps edges, and the
# final value is read 10 us after the step's midpoint
T_STEP = 50.05e-9
T_FINAL = 10e-6
BAND = 0.8e-3
STEPS = (("settle_on.txt", "0.8 Vppd, FF on", "-", 1.0), ("settle_off.txt", "0.8 Vppd, FF off", "--", 1.0),
         ("settle_small.txt", "0.4 Vppd, FF on", "-", 0.5),
         ("settle_small_off.txt", "0.4 Vppd, FF off", "--", 0.5))
GROUPS = ("main pair", "feedforward path", "folding sources", "PMOS cascode loads", "rest")


def columns(path, n):
    """wrdata's columns: each vector as a (scale, value) pair."""
    if not os.path.isfile(path):
        raise SystemExit(f"plots: missing {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * n or len(data) < 10:
        raise SystemExit(f"plots: {path} has {data.shape[1]} columns and {len(data)} rows")
    return data[:, 0], [data[:, 2 * i + 1] for i in range(n)]


def step_error(path):
    t, (vod,) = columns(path, 1)
    if t[-1] < T_STEP + T_FINAL:
        raise SystemExit(f"plots: {path} ends at {t[-1]:.3g} s, before its final value")
    final = np.interp(T_STEP + T_FINAL, t, vod)
    window = (t > T_STEP - 2e-9) & (t < T_STEP + 40e-9)
    return 1e9 * (t[window] - T_STEP), vod[window], final


def settle(runs, out):
    """One panel a corner: the error of the rising 0.8 and 0.4 Vppd steps, pair on and off."""
    fig, axes = plt.subplots(3, 2, figsize=(7.2, 7.6), sharex=True, sharey=True)
    for axis, corner in zip(axes.flat, CORNERS):
        for name, label, style, width in STEPS:
            t, vod, final = step_error(os.path.join(runs, "settle", corner, name))
            colour = "tab:blue" if width == 1.0 else "tab:red"
            axis.semilogy(t, 1e3 * np.abs(vod - final) + 1e-4, style, color=colour, lw=1,
                          label=label)
        axis.axhline(1e3 * BAND, color="grey", lw=0.8)
        axis.set_title(corner, fontsize=9)
        axis.set_ylim(1e-2, 1e3)
        axis.grid(True, lw=0.3)
    for axis in axes[:, 0]:
        axis.set_ylabel("|error| (mV)")
    for axis in axes[-1, :]:
        axis.set_xlabel("time after the step (ns)")
    handles, labels = axes.flat[0].get_legend_handles_labels()
    axes.flat[-1].axis("off")
    axes.flat[-1].legend(handles, labels, loc="center", fontsize=8,
                         title="band +-0.8 mV (grey)", title_fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "plot_settle.png"), dpi=80)


def loop(runs, out):
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
    for corner in CORNERS:
        for name, style in (("loop_on.txt", "-"), ("loop_off.txt", "--")):
            f, (mag, phase) = columns(os.path.join(runs, "loop", corner, name), 2)
            keep = f >= 1e3
            label = f"{corner}, FF {'on' if 'on' in name else 'off'}"
            top.semilogx(f[keep], mag[keep], style, color=COLOURS[corner], lw=1, label=label)
            bottom.semilogx(f[keep], phase[keep], style, color=COLOURS[corner], lw=1)
    top.axhline(0, color="grey", lw=0.8)
    top.set_ylabel("|T| (dB)")
    bottom.set_ylabel("phase of T (deg)")
    bottom.set_xlabel("frequency (Hz)")
    top.set_ylim(-40, 70)
    top.legend(fontsize=6, ncol=2)
    top.grid(True, lw=0.3)
    bottom.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "plot_loop.png"), dpi=80)


def noise(runs, schematic, out):
    """The density at each corner (extracted) and, at the corner of the highest density at
    1 MHz, its contributors by group (schematic, where the devices keep their names)."""
    fig, (left, right) = plt.subplots(1, 2, figsize=(9.6, 4.0), sharey=True)
    at_1m = {}
    for corner in CORNERS:
        f, (density,) = columns(os.path.join(runs, "noise", corner, "noise_density.txt"), 1)
        at_1m[corner] = np.interp(6.0, np.log10(f), density)
        left.loglog(f, 1e9 * density, color=COLOURS[corner], lw=1, label=corner)
    left.plot([1e6], [15], "k+", ms=10)
    left.set_title("extracted core, five corners", fontsize=9)
    worst = max(at_1m, key=at_1m.get)
    f, curves = columns(os.path.join(schematic, "noise", worst, "noise_groups.txt"), 6)
    right.loglog(f, 1e9 * curves[0], "k", lw=1.2, label="total")
    for curve, label in zip(curves[1:], GROUPS):
        right.loglog(f, 1e9 * curve, lw=1, label=label)
    right.plot([1e6], [15], "k+", ms=10)
    right.set_title(f"schematic at {worst}: contributors", fontsize=9)
    left.set_ylabel("input-referred noise (nV/rtHz)")
    for axis in (left, right):
        axis.set_xlabel("frequency (Hz)")
        axis.legend(fontsize=7)
        axis.grid(True, which="both", lw=0.3)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "plot_noise.png"), dpi=80)


def main():
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    runs, schematic, out = sys.argv[1:]
    settle(runs, out)
    loop(runs, out)
    noise(runs, schematic, out)


if __name__ == "__main__":
    main()
