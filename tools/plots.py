#!/usr/bin/env python3
"""Plots for the README (doc/plots/*.png), from the run folders of a sign-off run.

    python3 tools/plots.py OUT_FOLDER      # e.g. build/signoff/sahdsm

Reads OUT/spec/whole/tt/whole.txt (the whole modulator at tt) and
OUT/spec/int1_gain/CORNER/int1_gain_curve.txt (int1's summing-node voltage against
its output, one sample a cycle), and writes:

  doc/plots/whole_tt.png       u1 and the bitstream over the measured window, tt
  doc/plots/int1_gain.png      int1 incremental gain against output, each corner

Every plot is of the transistor circuits with int1 from its extracted layout (the
configuration signoff/sahdsm.toml). Fails when a file is missing.
"""

import os
import sys

import numpy as np
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import meas  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("tt", "ss_cold", "ff_hot")


def whole(out, dest):
    tab = meas.read_wrdata(os.path.join(out, "spec", "whole", "tt", "whole.txt"))
    t = tab["time"]
    edges = meas.falling_edges(t, meas.column(tab, "p1"))[20:220]
    u1 = np.array([meas.value_at(t, tab["u1"], e - 0.5e-9) for e in edges])
    bs = np.array([meas.value_at(t, tab["bsig"], e - 0.5e-9) for e in edges]) > 0.9
    n = np.arange(len(edges))
    fig, ax = plt.subplots(2, 1, figsize=(7, 3.6), sharex=True)
    ax[0].step(n, u1, where="post", lw=0.8)
    ax[0].set_ylabel("u1 (V, diff.)")
    ax[1].step(n, bs.astype(int), where="post", lw=0.8, color="k")
    ax[1].set_ylabel("BS")
    ax[1].set_xlabel("cycle after 20 settling cycles")
    fig.suptitle("whole modulator on transistors, tt, x = +0.25 FS "
                 f"(density {bs.mean():.3f}; int1 extracted)", fontsize=9)
    fig.tight_layout()
    fig.savefig(dest, dpi=90)
    plt.close(fig)


def gain(out, dest):
    fig, ax = plt.subplots(figsize=(6, 3.2))
    for c in CORNERS:
        path = os.path.join(out, "spec", "int1_gain", c, "int1_gain_curve.txt")
        data = np.loadtxt(path, skiprows=1)
        vo, vx = data[:, 0], data[:, 1]
        mid = 0.5 * (vo[1:] + vo[:-1])
        g = -np.diff(vo) / np.diff(vx)
        ax.plot(mid, 20 * np.log10(np.abs(g)), marker=".", lw=0.8, label=c)
    ax.axhline(38, color="r", lw=0.8, ls="--", label="row: 38 dB over +-0.3 V")
    ax.axvspan(-0.3, 0.3, color="0.9")
    ax.set_xlabel("differential output (V)")
    ax.set_ylabel("incremental gain (dB)")
    ax.set_title("int1 gain at the summing node, cycle to cycle (extracted int1)", fontsize=9)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(dest, dpi=90)
    plt.close(fig)


def main(argv):
    if len(argv) != 2:
        print("usage: plots.py OUT_FOLDER", file=sys.stderr)
        return 2
    dest = os.path.join(ROOT, "doc", "plots")
    os.makedirs(dest, exist_ok=True)
    try:
        whole(argv[1], os.path.join(dest, "whole_tt.png"))
        gain(argv[1], os.path.join(dest, "int1_gain.png"))
    except (meas.MeasError, OSError) as e:
        print(f"plots: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
