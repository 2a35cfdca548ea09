#!/usr/bin/env python3
"""int1's own error on a tone, from segments of a whole-modulator record.

    python3 tools/int1_error.py SEGMENT.txt [SEGMENT.txt ...] --lead N [--vref 0.9]

Each SEGMENT.txt is a wrdata table of one segment (columns bsig, xs, u1, p1, p2 and
theta, the tone's phase in radians at each point) from benches/int1_tone.py. Each
cycle gives u1 at the end of its phase 2 (0.5 ns before P2 falls), the decision held
in its phase 1 and int1's input x, the mean of xs at the falls of P1 and P2 (where
the top plates open), over VREF. The change of u1 over a cycle is fitted by least
squares on x, the decision and the two before it, an offset for each segment, and
the cosine and sine of 2 and 3 times the tone's phase at the cycle: what the loop
does linearly is taken out, and the harmonics are int1's own error at the tone's
second and third harmonic. They are printed against the tone at the input, in dBc
(hd2_dbc, hd3_dbc), with the rest's rms (rest_ppm, of full scale at the input) and
the standard error of one harmonic coefficient in dBc (se_dbc). A table that is
missing or garbled, or a segment with no cycle after its lead-in, fails.
"""

import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import meas  # noqa: E402

BEFORE_EDGE = 0.5e-9


class ToneError(Exception):
    """A reading that cannot be made."""


def cycles(tab, vref):
    """Per cycle of a segment: x, the decision v, u1 at the end of phase 2 (both over
    vref) and the tone's phase at the cycle's centre of sampling."""
    t = tab["time"]
    for name in ("bsig", "xs", "u1", "p1", "p2", "theta"):
        meas.column(tab, name)
    f1 = np.array(meas.falling_edges(t, tab["p1"]))
    f2 = np.array(meas.falling_edges(t, tab["p2"]))
    bs = tab["bsig"]
    lo, hi = float(np.min(bs)), float(np.max(bs))
    if hi - lo < 0.5:
        raise ToneError(f"bitstream swings only {hi - lo:.3f} V: stuck")
    level = 0.5 * (lo + hi)
    rows = []
    for a in f1:
        later = f2[f2 > a]
        if not later.size:
            break
        b = later[0]
        v = 1.0 if np.interp(a - BEFORE_EDGE, t, bs) > level else -1.0
        x = 0.5 * (np.interp(a, t, tab["xs"]) + np.interp(b, t, tab["xs"])) / vref
        u = np.interp(b - BEFORE_EDGE, t, tab["u1"]) / vref
        th = 0.5 * (np.interp(a, t, tab["theta"]) + np.interp(b, t, tab["theta"]))
        rows.append((x, v, u, th))
    return np.array(rows).reshape(-1, 4)


def harmonics(segments, lead, amp=None):
    """int1's error harmonics from per-segment cycle arrays (x, v, u1, theta). Cycle n
    of a segment counts from n = lead on; its change of u1 is u1[n] - u1[n-1]. Returns
    a dict: hd2_dbc, hd3_dbc, rest_ppm, se_dbc, a1 and cycles. amp, the tone's
    amplitude at the input (full scale), defaults to the largest |x| seen."""
    if lead < 3:
        raise ToneError("the fit needs two decisions before each cycle: lead >= 3")
    rows, seg = [], []
    for k, c in enumerate(segments):
        c = np.asarray(c, dtype=float)
        if c.ndim != 2 or c.shape[1] != 4 or c.shape[0] <= lead:
            raise ToneError(f"segment {k}: no cycle after a lead-in of {lead}")
        if not np.all(np.isfinite(c)):
            raise ToneError(f"segment {k}: a value is not a number")
        x, v, u, th = c.T
        for n in range(lead, c.shape[0]):
            rows.append((x[n], v[n], v[n - 1], v[n - 2], u[n] - u[n - 1], th[n]))
            seg.append(k)
    r = np.array(rows)
    seg = np.array(seg)
    x, v, vp, vpp, du, th = r.T
    offsets = np.column_stack([(seg == k).astype(float) for k in range(len(segments))])
    harm = np.column_stack([np.cos(2 * th), np.sin(2 * th), np.cos(3 * th), np.sin(3 * th)])
    basis = np.column_stack([x, v, vp, vpp, offsets, harm])
    if basis.shape[0] <= basis.shape[1] + 2:
        raise ToneError(f"{basis.shape[0]} cycles for {basis.shape[1]} terms")
    coef = np.linalg.lstsq(basis, du, rcond=None)[0]
    a1 = coef[0]
    if not a1 > 0:
        raise ToneError(f"u1 does not follow the input (a1 {a1:g})")
    resid = du - basis @ coef
    h = coef[-4:] / a1
    amp = float(np.max(np.abs(x))) if amp is None else amp
    rest = float(np.std(resid)) / a1
    se = rest * math.sqrt(2.0 / du.size)

    def dbc(a):
        return 20 * math.log10(a / amp) if a > 0 else -math.inf

    return {"hd2_dbc": dbc(math.hypot(h[0], h[1])), "hd3_dbc": dbc(math.hypot(h[2], h[3])),
            "rest_ppm": rest * 1e6, "se_dbc": dbc(se), "a1": float(a1), "cycles": int(du.size)}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("segments", nargs="+")
    ap.add_argument("--lead", type=int, required=True)
    ap.add_argument("--vref", type=float, default=0.9)
    a = ap.parse_args(argv)
    try:
        segs = [cycles(meas.read_wrdata(p), a.vref) for p in a.segments]
        r = harmonics(segs, a.lead)
    except (ToneError, meas.MeasError) as e:
        print(f"int1_error: {e}", file=sys.stderr)
        return 2
    for name in ("hd2_dbc", "hd3_dbc", "rest_ppm", "se_dbc", "a1", "cycles"):
        meas.emit(name, r[name])
    return 0


if __name__ == "__main__":
    sys.exit(main())
