#!/usr/bin/env python3
"""Plots of the real-number model's records (`make model-plots`).

  python3 tools/plot_model.py level CSV [CSV ...] --png OUT
      SNDR against input level, one line a CSV written by
      `tools/model_run.py sweep --csv` (columns level_dbfs, sndr_db; its first
      line names the parameter file and seed), with the specification's 80 dB
      at -6 dBFS marked.
  python3 tools/plot_model.py spectrum BITS [--label TEXT] --png OUT
      the output spectrum of a bitstream kept by `tools/model_run.py sndr
      --keep-bits`: the measured record of tools/sndr.py (1024 start-up
      samples dropped, 66 560 samples, periodic Hann window), in dB against a
      full-scale sine (a sine of amplitude 1 reads 0 dB in its bins' sum), with
      the 20 kHz band edge marked and the record's SNDR in the title.

Every plot says that it comes from the model. Matplotlib draws without a
display (Agg). A missing or garbled input stops with status 2.
"""

import argparse
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import sndr  # noqa: E402


def read_level_csv(path):
    title, rows = None, []
    with open(path) as f:
        for i, line in enumerate(f):
            line = line.strip()
            if line.startswith("#"):
                title = title or line.lstrip("# ")
                continue
            if not line or line.startswith("level_dbfs"):
                continue
            a, b = line.split(",")
            rows.append((float(a), float(b)))
    if not rows:
        raise sndr.SndrError(f"{path}: no rows")
    return title, np.array(rows)


def plot_level(csvs, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 4.2))
    for c in csvs:
        title, r = read_level_csv(c)
        ax.plot(r[:, 0], r[:, 1], "o-", ms=3, label=os.path.basename(c).replace(".level.csv", ""))
    ax.plot([-6], [80], "kv", label="specification: 80 dB at -6 dBFS")
    ax.set_xlabel("input level (dBFS, 1 kHz sine)")
    ax.set_ylabel("SNDR in 20 kHz (dB)")
    ax.set_title("SNDR against level: real-number model (tools/model_run.py sweep)", fontsize=9)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(png, dpi=110)


def plot_spectrum(bits_path, png, label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    y = sndr.record(sndr.read_bits(bits_path))
    r = sndr.sndr(y)
    n = y.size
    w = sndr.hann(n)
    p = np.abs(np.fft.rfft(y * w)) ** 2
    # a full-scale sine's bins sum to (n/2)^2 * sum(w^2)/n ... normalised so
    # that the sum over its lobe of a sine of amplitude 1 is 0 dB
    full = (1.0 / 4.0) * n * np.sum(w ** 2)
    f = np.fft.rfftfreq(n, 1.0 / sndr.FS_HZ)
    fig, ax = plt.subplots(figsize=(6.4, 4.2))
    ax.semilogx(f[1:], 10 * np.log10(p[1:] / full + 1e-30), lw=0.6)
    ax.axvline(sndr.BAND_HZ, color="k", ls="--", lw=0.8)
    ax.text(sndr.BAND_HZ * 1.05, -20, "20 kHz", fontsize=8)
    ax.set_ylim(-180, 10)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("dB against a full-scale sine, per bin (76.9 Hz)")
    ax.set_title(f"Output spectrum, real-number model{', ' + label if label else ''}: "
                 f"SNDR {r['sndr_db']:.1f} dB", fontsize=9)
    ax.grid(True, which="both", alpha=0.3)
    fig.tight_layout()
    fig.savefig(png, dpi=110)


def main(argv=None):
    ap = argparse.ArgumentParser(description="Plots of the model's records.")
    ap.add_argument("kind", choices=["level", "spectrum"])
    ap.add_argument("inputs", nargs="+")
    ap.add_argument("--png", required=True)
    ap.add_argument("--label", default="")
    a = ap.parse_args(argv)
    try:
        if a.kind == "level":
            plot_level(a.inputs, a.png)
        else:
            if len(a.inputs) != 1:
                raise sndr.SndrError("spectrum takes one bitstream")
            plot_spectrum(a.inputs[0], a.png, a.label)
    except (OSError, ValueError, sndr.SndrError) as exc:
        print(f"plot_model: {exc}", file=sys.stderr)
        return 2
    print(f"plot_model: wrote {a.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
