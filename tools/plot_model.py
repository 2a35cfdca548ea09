#!/usr/bin/env python3
"""Plots of the real-number model's records (`make model-plots`).

  python3 tools/plot_model.py level CSV [CSV ...] --png OUT
      SNDR against input level, one line a CSV written by
      `tools/model_run.py sweep --csv` (columns level_dbfs, sndr_db; its first
      line names the parameter file and seed), with the specification's 80 dB
      at -6 dBFS marked.
  python3 tools/plot_model.py tone FOLDER --run TEXT --png OUT
      the transistor record of `make spectrum` (benches/whole_tone.py spectrum: its
      folder holds about.txt, transistor_bits.txt, model_bits.txt with one column a
      seed, and model_quiet_bits.txt): the record's spectrum (4096 cycles, tone in bin 5,
      periodic Hann window) with the model's mean spectrum over its seeds beside, and
      the SNDR of each (the model's least, mean and spread); TEXT names the run.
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


TONE_HZ = 6250.0
TONE_CYCLES = 4096


def read_columns(path):
    """A file of one line a cycle, one 0/1 a record: +-1 in shape (records, cycles)."""
    with open(path) as f:
        lines = f.read().split()
    if not lines or len({len(l) for l in lines}) != 1 or set("".join(lines)) - {"0", "1"}:
        raise sndr.SndrError(f"{path}: not lines of 0 and 1 of one length")
    a = np.array([[c == "1" for c in l] for l in lines], dtype=float).T
    return 2.0 * a - 1.0


def spectrum_db(y):
    """Per-bin power of a periodic-Hann record, in dB against a full-scale sine's
    lobe sum (a sine of amplitude 1 sums to 0 dB over its bins)."""
    n = y.size
    w = sndr.hann(n)
    p = np.abs(np.fft.rfft(y * w)) ** 2
    return 10 * np.log10(p / (0.25 * n * np.sum(w ** 2)) + 1e-30)


def plot_tone(folder, png, run, cycles=TONE_CYCLES, tone_hz=TONE_HZ):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    t = sndr.read_bits(os.path.join(folder, "transistor_bits.txt"))
    if t.size != cycles:
        raise sndr.SndrError(f"the transistor record holds {t.size} cycles, not {cycles}")
    models = read_columns(os.path.join(folder, "model_bits.txt"))
    quiet = sndr.read_bits(os.path.join(folder, "model_quiet_bits.txt"))
    recs = [sndr.record(m, sndr.DROP, cycles) for m in models]
    reads = [sndr.sndr(r, tone_hz=tone_hz)["sndr_db"] for r in recs]
    s = sndr.seed_summary(reads)
    q = sndr.sndr(sndr.record(quiet, sndr.DROP, cycles), tone_hz=tone_hz)["sndr_db"]
    own = sndr.sndr(t, tone_hz=tone_hz)["sndr_db"]
    hd = [sndr.harmonic_dbc(t, tone_hz, k) for k in (2, 3)]
    with open(os.path.join(folder, "about.txt")) as fa:
        about = fa.read().strip()
    if not about:
        raise sndr.SndrError(f"{folder}/about.txt names no corner")
    f = np.fft.rfftfreq(cycles, 1.0 / sndr.FS_HZ)
    mean_power = np.mean([10 ** (spectrum_db(r) / 10) for r in recs], axis=0)
    fig, ax = plt.subplots(figsize=(6.4, 4.4))
    ax.semilogx(f[1:], 10 * np.log10(mean_power[1:]), color="0.6", lw=0.8,
                label=f"model, mean of {len(recs)} seeds")
    ax.semilogx(f[1:], spectrum_db(t)[1:], color="C0", lw=0.8, label="transistors")
    ax.axvline(sndr.BAND_HZ, color="k", ls="--", lw=0.8)
    ax.set_ylim(-160, 10)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel(f"dB against a full-scale sine, per bin ({sndr.FS_HZ / cycles / 1e3:g} kHz)")
    ax.set_title(f"{cycles} cycles, {tone_hz / 1e3:g} kHz at -6 dBFS, {about}\n{run}",
                 fontsize=8)
    text = (f"transistors: SNDR {own:.1f} dB, HD2 {hd[0]:.1f} dBc, HD3 {hd[1]:.1f} dBc\n"
            f"model, {len(recs)} seeds: SNDR {s['mean']:.1f} dB mean, "
            f"{s['least']:.1f} to {s['least'] + s['spread']:.1f} (sd {s['sd']:.1f})\n"
            f"model without noise: SNDR {q:.1f} dB")
    ax.text(0.02, 0.03, text, transform=ax.transAxes, fontsize=7.5, va="bottom",
            bbox=dict(facecolor="white", edgecolor="0.8"))
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=8, loc="upper right")
    fig.tight_layout()
    fig.savefig(png, dpi=110)
    return own, s, q


def main(argv=None):
    ap = argparse.ArgumentParser(description="Plots of the model's records.")
    ap.add_argument("kind", choices=["level", "spectrum", "tone"])
    ap.add_argument("inputs", nargs="+")
    ap.add_argument("--png", required=True)
    ap.add_argument("--label", default="")
    ap.add_argument("--run", default="")
    a = ap.parse_args(argv)
    try:
        if a.kind == "level":
            plot_level(a.inputs, a.png)
        elif a.kind == "tone":
            if len(a.inputs) != 1 or not a.run:
                raise sndr.SndrError("tone takes one folder and --run naming the run")
            plot_tone(a.inputs[0], a.png, a.run)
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
