#!/usr/bin/env python3
"""Draws the datasheet's curves from the files that the benches write in their run folders.

    python3 tools/plots.py RUNS OUTDIR

RUNS is a signoff run's spec folder (build/signoff/todra/spec after `signoff run
signoff/todra.toml`). Every corner's folder must hold its files, or the script stops.
"""
import os
import sys

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
COLOURS = {"tt": "k", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:green"}

# settle.sp's rising step: the references move at ts1 = 50 ns with 100 ps edges, and the
# final value is read 10 us after the step's midpoint
T_STEP = 50.05e-9
T_FINAL = 10e-6
BAND = 0.8e-3


def columns(path, n):
    """wrdata's columns: each vector as a (scale, value) pair."""
    if not os.path.isfile(path):
        raise SystemExit(f"plots: missing {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * n or len(data) < 10:
        raise SystemExit(f"plots: {path} has {data.shape[1]} columns and {len(data)} rows")
    return [data[:, 2 * i] for i in range(n)][0], [data[:, 2 * i + 1] for i in range(n)]


def step_error(path):
    t, (vod,) = columns(path, 1)
    if t[-1] < T_STEP + T_FINAL:
        raise SystemExit(f"plots: {path} ends at {t[-1]:.3g} s, before its final value")
    final = np.interp(T_STEP + T_FINAL, t, vod)
    window = (t > T_STEP - 2e-9) & (t < T_STEP + 40e-9)
    return 1e9 * (t[window] - T_STEP), vod[window], final


def settle(runs, out):
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 6.0), sharex=True)
    for corner in CORNERS:
        for name, style in (("settle_on.txt", "-"), ("settle_off.txt", "--")):
            t, vod, final = step_error(os.path.join(runs, "settle", corner, name))
            label = f"{corner}, FF {'on' if 'on' in name else 'off'}"
            top.plot(t, vod, style, color=COLOURS[corner], lw=1, label=label)
            bottom.semilogy(t, 1e3 * np.abs(vod - final) + 1e-4, style, color=COLOURS[corner], lw=1)
    bottom.axhline(1e3 * BAND, color="grey", lw=0.8)
    top.set_ylabel("differential output (V)")
    bottom.set_ylabel("|error| (mV)")
    bottom.set_xlabel("time after the step (ns)")
    bottom.set_ylim(1e-2, 1e3)
    top.legend(fontsize=7, ncol=2)
    top.grid(True, lw=0.3)
    bottom.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "plot_settle.png"), dpi=90)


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
    top.legend(fontsize=7, ncol=2)
    top.grid(True, lw=0.3)
    bottom.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "plot_loop.png"), dpi=90)


def noise(runs, out):
    fig, axis = plt.subplots(figsize=(6.4, 4.0))
    for corner in CORNERS:
        f, (density,) = columns(os.path.join(runs, "noise", corner, "noise_density.txt"), 1)
        axis.loglog(f, 1e9 * density, color=COLOURS[corner], lw=1, label=corner)
    axis.plot([1e6], [15], "k+", ms=10)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred noise (nV/rtHz)")
    axis.legend(fontsize=8)
    axis.grid(True, which="both", lw=0.3)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "plot_noise.png"), dpi=90)


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    runs, out = sys.argv[1:]
    settle(runs, out)
    loop(runs, out)
    noise(runs, out)


if __name__ == "__main__":
    main()
