#!/usr/bin/env python3
import argparse
import math
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import meas  # noqa: E402

A1 = 0.25


# ---------------------------------------------------------------- ESTIMATES

def corrected_estimate(bits, u1, start, n, a1=A1):
    """The input that the loop saw, from u1[k+1] = u1[k] + a1 (x - v[k]):
    x = mean(v) + (u1[start+n] - u1[start]) / (a1 n), v = 2 bit - 1, in FS.

    u1 is sampled once a cycle at the instants of the decisions, u1[k] before
    decision k acts, and needs one sample after the window."""
    bits = np.asarray(bits)
    u1 = np.asarray(u1, float)
    if n < 1 or start < 0 or start + n > bits.size:
        raise meas.MeasError(f"window {start}..{start + n} outside {bits.size} decisions")
    if start + n >= u1.size:
        raise meas.MeasError("u1 needs a sample after the window")
    if not np.all((bits == 0) | (bits == 1)):
        raise meas.MeasError("decisions are not all 0 or 1")
    v = 2.0 * bits[start:start + n] - 1.0
    return float(np.mean(v)) + float(u1[start + n] - u1[start]) / (a1 * n)


def fit(points):
    """Least-squares line through (x, estimate) points, both in FS.

    Returns (gain error in %, offset in % FS, largest residual in % FS); the gain
    error is the slope less 1, the offset the estimate at x = 0."""
    if len(points) < 2:
        raise meas.MeasError(f"{len(points)} point(s): a line needs two inputs")
    x = np.array([p[0] for p in points], float)
    y = np.array([p[1] for p in points], float)
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise meas.MeasError("a point is not finite")
    if np.ptp(x) < 0.1:
        raise meas.MeasError(f"inputs span {np.ptp(x):.3g} FS: too little for a gain")
    slope, offset = np.polyfit(x, y, 1)
    residual = float(np.max(np.abs(y - (slope * x + offset))))
    return (slope - 1.0) * 100.0, offset * 100.0, residual * 100.0


# ---------------------------------------------------------------- RECORDS

def record_point(table, skip, cycles, bits="bsig", vin="vin", u1="u1", fs="vrefi",
                 clock="p1", a1=A1):
    """(x, estimate, density) of a `whole` record, all in FS but the density.

    Decisions and u1 are read 0.5 ns before each fall of phase 1, where the latch
    holds the decision that the cycle's DAC uses; x is the input's mean over the
    window."""
    t = table["time"]
    ends = meas.falling_edges(t, meas.column(table, clock))
    bs = meas.column(table, bits)
    lo, hi = float(np.min(bs)), float(np.max(bs))
    if hi - lo < 0.5:
        raise meas.MeasError(f"bitstream swings only {hi - lo:.3f} V: stuck")
    level = 0.5 * (lo + hi)
    at = [e - 0.5e-9 for e in ends]
    samples = np.array([meas.value_at(t, bs, w) for w in at])
    if np.any(np.abs(samples - level) < 0.25 * (hi - lo)):
        raise meas.MeasError("a decision is not at a logic level when it is read")
    decided = (samples > level).astype(int)
    full = np.array([meas.value_at(t, meas.column(table, fs), w) for w in at])
    if np.any(full <= 0):
        raise meas.MeasError("full scale is not positive")
    xs = np.array([meas.value_at(t, meas.column(table, vin), w) for w in at]) / full
    u1s = np.array([meas.value_at(t, meas.column(table, u1), w) for w in at]) / full
    if skip + cycles >= len(ends):
        raise meas.MeasError(f"{len(ends)} cycles: the window needs {skip + cycles + 1}")
    x = float(np.mean(xs[skip:skip + cycles]))
    est = corrected_estimate(decided, u1s, skip, cycles, a1)
    return x, est, float(np.mean(decided[skip:skip + cycles]))


def parse_point(text):
    try:
        x, y = (float(v) for v in text.split(":"))
    except ValueError:
        raise meas.MeasError(f"point {text!r} is not X:ESTIMATE")
    return x, y


def main(argv=None):
    ap = argparse.ArgumentParser(description="DC transfer of the modulator")
    sub = ap.add_subparsers(dest="cmd", required=True)
    s = sub.add_parser("point")
    s.add_argument("record")
    s.add_argument("--skip", type=int, default=20)
    s.add_argument("--cycles", type=int, default=200)
    s = sub.add_parser("fit")
    s.add_argument("--point", action="append", required=True,
                   help="X:ESTIMATE in FS, written --point=X:ESTIMATE")
    a = ap.parse_args(argv)
    try:
        if a.cmd == "point":
            x, est, d = record_point(meas.read_wrdata(a.record), a.skip, a.cycles)
            meas.emit("input_fs", x)
            meas.emit("corrected_fs", est)
            meas.emit("density", d)
        else:
            gain, offset, residual = fit([parse_point(p) for p in a.point])
            meas.emit("gain_err_pct", gain)
            meas.emit("offset_pct", offset)
            meas.emit("residual_pct", residual)
    except meas.MeasError as e:
        print(f"dc_transfer {a.cmd}: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
