#!/usr/bin/env python3
"""Plot the todra_ctrl transistor-level run (wrdata of tests/ctrl_netlist.sp) as a PNG.

Usage: plot_ctrl.py DATA.txt OUT.png
"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

SIGNALS = ["clk", "en", "rst_n", "pd", "hold", "ready"]


def main(data_path, out_path):
    data = np.loadtxt(data_path)
    if data.ndim != 2 or data.shape[1] != 2 * len(SIGNALS):
        raise SystemExit(f"{data_path}: expected {2 * len(SIGNALS)} columns")
    time_ns = data[:, 0] * 1e9
    vdd = data[:, 1].max()

    figure, axes = plt.subplots(len(SIGNALS), 1, sharex=True, figsize=(7, 4.2))
    for index, (axis, name) in enumerate(zip(axes, SIGNALS)):
        axis.plot(time_ns, data[:, 2 * index + 1], linewidth=0.6 if name == "clk" else 1.2)
        axis.set_ylim(-0.15 * vdd, 1.15 * vdd)
        axis.set_yticks([])
        axis.set_ylabel(name, rotation=0, ha="right", va="center")
        for edge in (220, 700, 780, 1100, 1600):
            axis.axvline(edge, color="0.8", linewidth=0.5, zorder=0)
    axes[-1].set_xlabel("time (ns)")
    axes[0].set_title(f"todra_ctrl netlist on transistor cells, tt, {vdd:.2f} V, 25 MHz", fontsize=9)
    figure.tight_layout(h_pad=0.1)
    figure.savefig(out_path, dpi=110)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2])
