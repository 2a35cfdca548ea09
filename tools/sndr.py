#!/usr/bin/env python3
"""SNDR and dynamic range of a sahdsm bitstream.

The `model` bench's measurement (plan, section 6; review R6):

  * a 1 kHz tone at fs = 5.12 MHz, exactly coherent over N = 66 560 samples
    (13 periods, the tone in bin 13; a bin is fs/N = 76.92 Hz);
  * the first DROP = 1024 samples of the record are start-up and dropped; the
    next N are measured;
  * periodic Hann window w[k] = 0.5 - 0.5 cos(2 pi k / N) (a coherent tone
    then falls in its bin and the two beside it, nowhere else);
  * power spectrum P[k] = |DFT(w y)[k]|^2 of the positive frequencies;
  * signal = sum of P over the tone's bin +-2; noise and distortion = sum of P
    over every other bin from DC to the 20 kHz brick wall (bin 260 included),
    DC and its 2 bins above excluded; no bin is extrapolated into the excluded
    ones. SNDR = 10 log10(signal / (noise and distortion)).

    For a tone of amplitude A and white noise of variance s^2 both sums carry the
    window's sum of w^2 alike, so the reading is A^2/2 over the noise power in the
    counted bins (s^2 * 2 * counted / N): 253 bins counted of the 260 up to
    20 kHz, so white noise reads 0.12 dB above the ratio over the full band.

Dynamic range (`dr_db`): the SNDR line at low levels, SNDR = level + DR with
unit slope (the loop is linear there: noise is independent of the level),
fitted by least squares to the readings at the levels DR_LEVELS_DBFS; DR is
the level below 0 dBFS (a full-scale sine, amplitude 1 = VREF) at which that
line reaches 0 dB SNDR: DR = mean(SNDR_i - level_i).

A bitstream file has one decision a line: 1 (v = +1) or 0 (v = -1). A file
that is missing or empty, a line that is not 0 or 1, a record shorter than
DROP + N, or a spectrum with no noise at all (nothing to divide by) raises
SndrError; the command line then prints the reason on stderr and exits with
status 2 without printing a figure.

Command line:

    python3 tools/sndr.py BITSTREAM [--drop 1024] [--n 66560]
        prints  sndr_db = ...
"""

import argparse
import math
import sys

import numpy as np

FS_HZ = 5.12e6          # modulator clock (specification, Function)
TONE_HZ = 1000.0        # the model bench's tone (plan, section 6)
BAND_HZ = 20e3          # signal band, brick wall
N_RECORD = 66560        # 13 periods of 1 kHz at 5.12 MHz: coherent
DROP = 1024             # start-up samples dropped before the record
HALF_LOBE = 2           # tone +-2 bins and DC +2 bins excluded from the noise
DR_LEVELS_DBFS = (-70.0, -60.0, -50.0, -40.0)   # levels of the dr fit


class SndrError(Exception):
    """A measurement that cannot be made."""


def read_bits(path):
    """Read a bitstream file (one 0 or 1 a line) as an array of +-1."""
    try:
        with open(path, "r") as f:
            text = f.read()
    except OSError as exc:
        raise SndrError(f"cannot read bitstream {path}: {exc}") from exc
    lines = text.splitlines()
    if not lines:
        raise SndrError(f"bitstream {path} is empty")
    out = np.empty(len(lines))
    for i, line in enumerate(lines):
        s = line.strip()
        if s == "1":
            out[i] = 1.0
        elif s == "0":
            out[i] = -1.0
        else:
            raise SndrError(f"bitstream {path} line {i + 1}: not 0 or 1: {line!r}")
    return out


def hann(n):
    """Periodic Hann window of n points."""
    k = np.arange(n)
    return 0.5 - 0.5 * np.cos(2.0 * np.pi * k / n)


def sndr(y, fs=FS_HZ, tone_hz=TONE_HZ, band_hz=BAND_HZ, half_lobe=HALF_LOBE):
    """SNDR in dB of the record y (every sample is measured; see the module).

    Returns a dict: sndr_db, signal, noise (sums of P), tone_bin, band_bin,
    counted (noise bins counted), signal_power and noise_power (the same sums as
    powers of the record: a sine of amplitude A reads A^2/2, white noise of variance
    s^2 reads s^2 * 2 * counted / N).
    """
    y = np.asarray(y, dtype=float)
    n = y.size
    if n < 16:
        raise SndrError(f"record of {n} samples is too short")
    if not np.all(np.isfinite(y)):
        raise SndrError("record holds a value that is not finite")
    kt = int(round(tone_hz * n / fs))
    kb = int(math.floor(band_hz * n / fs + 1e-9))
    if kt - half_lobe <= half_lobe or kt + half_lobe > kb:
        raise SndrError(f"tone bin {kt} +-{half_lobe} does not fit between DC and "
                        f"the band edge (bin {kb})")
    p = np.abs(np.fft.rfft(y * hann(n))) ** 2
    sig_bins = np.arange(kt - half_lobe, kt + half_lobe + 1)
    noise_mask = np.zeros(p.size, dtype=bool)
    noise_mask[half_lobe + 1:kb + 1] = True
    noise_mask[sig_bins] = False
    signal = float(p[sig_bins].sum())
    noise = float(p[noise_mask].sum())
    if not noise > 0.0:
        raise SndrError("no noise or distortion in the band: SNDR undefined")
    if not signal > 0.0:
        raise SndrError("no signal in the tone's bins")
    # sums of P to powers of the record: a bin of P holds sum(w^2) times the power of a
    # white sequence's bin, and each positive bin stands for its negative twin too
    scale = 2.0 / (n * float(np.sum(hann(n) ** 2)))
    return {"sndr_db": 10.0 * math.log10(signal / noise), "signal": signal,
            "noise": noise, "tone_bin": kt, "band_bin": kb,
            "counted": int(noise_mask.sum()),
            "signal_power": signal * scale, "noise_power": noise * scale}


def record(bits, drop=DROP, n=N_RECORD):
    """The measured record: n samples after the first drop."""
    bits = np.asarray(bits, dtype=float)
    if bits.size < drop + n:
        raise SndrError(f"bitstream of {bits.size} samples is shorter than "
                        f"{drop} dropped + {n} measured")
    return bits[drop:drop + n]


def sndr_of_file(path, drop=DROP, n=N_RECORD):
    """SNDR in dB of a bitstream file under the model bench's settings."""
    return sndr(record(read_bits(path), drop, n))["sndr_db"]


def dr(levels_dbfs, sndrs_db):
    """Dynamic range: unit-slope line through (level, SNDR), DR = mean(SNDR - level)."""
    lv = np.asarray(levels_dbfs, dtype=float)
    sd = np.asarray(sndrs_db, dtype=float)
    if lv.size < 2 or lv.size != sd.size:
        raise SndrError("dr needs at least two levels, each with its SNDR")
    if not (np.all(np.isfinite(lv)) and np.all(np.isfinite(sd))):
        raise SndrError("dr: a level or an SNDR is not finite")
    if np.any(lv > 0.0):
        raise SndrError("dr: a level above 0 dBFS")
    return float(np.mean(sd - lv))


def harmonic_dbc(y, tone_hz, order, fs=FS_HZ, half_lobe=HALF_LOBE):
    """A harmonic of a coherent tone against the tone, each summed over its bin
    +-half_lobe (periodic Hann window), in dB. The harmonic must lie below fs/2."""
    y = np.asarray(y, dtype=float)
    n = y.size
    if n < 16 or not np.all(np.isfinite(y)):
        raise SndrError("record too short or not finite")
    kt = int(round(tone_hz * n / fs))
    kh = order * kt
    if order < 2 or kt <= half_lobe or kh + half_lobe > n // 2:
        raise SndrError(f"harmonic {order} of bin {kt} does not fit in a record of {n}")
    p = np.abs(np.fft.rfft(y * hann(n))) ** 2
    tone = float(p[kt - half_lobe:kt + half_lobe + 1].sum())
    harm = float(p[kh - half_lobe:kh + half_lobe + 1].sum())
    if not tone > 0:
        raise SndrError("no signal in the tone's bins")
    return 10.0 * math.log10(harm / tone) if harm > 0 else -math.inf


def seed_summary(values):
    """The least of a figure over seeds, with the mean and the spread (largest less
    least) and the sample standard deviation beside it."""
    v = np.asarray(values, dtype=float)
    if v.ndim != 1 or v.size == 0:
        raise SndrError("no reading to summarise")
    if not np.all(np.isfinite(v)):
        raise SndrError("a reading is not finite")
    return {"least": float(v.min()), "mean": float(v.mean()),
            "spread": float(v.max() - v.min()),
            "sd": float(v.std(ddof=1)) if v.size > 1 else 0.0, "count": int(v.size)}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("bitstream")
    ap.add_argument("--drop", type=int, default=DROP)
    ap.add_argument("--n", type=int, default=N_RECORD)
    a = ap.parse_args(argv)
    try:
        value = sndr_of_file(a.bitstream, a.drop, a.n)
    except SndrError as exc:
        print(f"sndr: {exc}", file=sys.stderr)
        return 2
    print(f"sndr_db = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
