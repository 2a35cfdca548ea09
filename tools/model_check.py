#!/usr/bin/env python3
"""The real-number model against the transistors, one cycle at a time.

  python3 tools/model_check.py cycles WRDATA --out CYCLES [--vref 0.9] [--skip 20]
      the state of each cycle of a whole-circuit run (benches/whole_tone.sp):
      one line "u1 u2 x v" a cycle, normalised to VREF
  python3 tools/model_check.py check CYCLES --params PARAMS [--gain-low-db 6]
                                     [--seeds 1-8] [--build DIR]
      the model's step from each of those states against the next state, and
      its residual, referred to the input, against the model's own in-band
      noise; the same for the model with int1's gain curve, and with its
      coefficient a1, 6 dB low; prints figures as "name = number" (those of the
      variants prefixed gain_low_ and a1_low_) and check_pass, 1 when the model
      passes and its gain-low variant does not

The method is in model/README.md (section "Check against the transistors").
A run or a measurement that cannot be made prints the reason on stderr and exits
with status 2, printing no figure.
"""

import argparse
import math
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import meas  # noqa: E402
import model_run  # noqa: E402
import sndr  # noqa: E402

LEAD_IN = 20             # cycles of the run before the first state used
BEFORE_EDGE = 0.5e-9     # the held states are read this long before the fall of P1
MARGIN_DB = 10.0         # the residual must sit this far below the model's noise
NOISE_LEVEL_DBFS = -6.0


class CheckError(Exception):
    """A check that cannot be made."""


# SAMPLES

def cycle_samples(tab, vref, skip=LEAD_IN):
    """The state of each cycle from a wrdata table with the columns bsig, xs, u1, u2,
    p1, p2 (volts). Returns u1, u2, x, v, one entry a cycle after `skip`.

    u1, u2 and the decision are read 0.5 ns before each fall of P1, when both
    integrators hold and the latch holds the decision made at the rise of P1.
    int1 samples INP on Cs at the fall of P1 and INN at the fall of P2 that
    follows (the top-plate switches open there), and its N half the other way
    round, so its differential input is the mean of xs at those two instants."""
    t = tab["time"]
    for name in ("bsig", "xs", "u1", "u2", "p1", "p2"):
        meas.column(tab, name)
    f1 = np.array(meas.falling_edges(t, tab["p1"]))
    f2 = np.array(meas.falling_edges(t, tab["p2"]))
    if f1.size < skip + 3:
        raise CheckError(f"{f1.size} falls of P1: fewer than {skip} lead-in cycles and 3 more")
    f1 = f1[skip:]
    ends = []
    for k, a in enumerate(f1):
        later = f2[f2 > a]
        if not later.size:
            break
        if k + 1 < f1.size and later[0] > f1[k + 1]:
            raise CheckError(f"no fall of P2 between the falls of P1 at {a:.6g} s and "
                             f"{f1[k + 1]:.6g} s")
        ends.append((a, later[0]))
    if len(ends) < 3:
        raise CheckError(f"only {len(ends)} whole cycles after the lead-in")
    when1 = np.array([a for a, _ in ends])
    when2 = np.array([b for _, b in ends])
    bs = tab["bsig"]
    lo, hi = float(np.min(bs)), float(np.max(bs))
    if hi - lo < 0.5:
        raise CheckError(f"bitstream swings only {hi - lo:.3f} V: stuck")
    level = 0.5 * (lo + hi)
    b = np.interp(when1 - BEFORE_EDGE, t, bs)
    if np.any(np.abs(b - level) < 0.25 * (hi - lo)):
        raise CheckError("a decision is not at a logic level when it is read")
    v = np.where(b > level, 1.0, -1.0)
    u1 = np.interp(when1 - BEFORE_EDGE, t, tab["u1"]) / vref
    u2 = np.interp(when1 - BEFORE_EDGE, t, tab["u2"]) / vref
    x = 0.5 * (np.interp(when1, t, tab["xs"]) + np.interp(when2, t, tab["xs"])) / vref
    return u1, u2, x, v


def write_cycles(path, u1, u2, x, v):
    with open(path, "w") as f:
        f.write("# u1 u2 x v, normalised to VREF, one line a cycle\n")
        for row in zip(u1, u2, x, v):
            f.write("%.12e %.12e %.12e %+.0f\n" % row)


def read_cycles(path):
    try:
        a = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as exc:
        raise CheckError(f"cannot read the cycles {path}: {exc}") from exc
    if a.shape[1] != 4 or a.shape[0] < 3:
        raise CheckError(f"{path}: {a.shape[0]} lines of {a.shape[1]} numbers, "
                         "expected at least 3 lines of u1 u2 x v")
    if not np.all(np.isfinite(a)):
        raise CheckError(f"{path}: a value is not finite")
    if not np.all(np.abs(a[:, 3]) == 1.0):
        raise CheckError(f"{path}: a decision is not +1 or -1")
    return a[:, 0], a[:, 1], a[:, 2], a[:, 3]


# RESIDUAL

def input_residual(u1, u2, u1_model, u2_model, a1, a2):
    """The model's error referred to the input, one entry a cycle.

    u1, u2: the transistors' states, n = 0 .. M-1; u1_model[n], u2_model[n]: the
    model's prediction of the state n+1 from state n. With r1[n] = u1[n+1] -
    u1_model[n] and r2 likewise, the input e[n] that moves the model's loop as the
    residuals move it is e[n] = r1[n]/a1 + (r2[n+1] - r2[n])/(a1 a2): r2 acts on u2
    as r2/a2 added to u1 would, and int1 turns an input e into a1 e on u1 a cycle
    later. Returns e (M-2 entries) and its two parts."""
    u1, u2 = np.asarray(u1, float), np.asarray(u2, float)
    u1_model, u2_model = np.asarray(u1_model, float), np.asarray(u2_model, float)
    m = u1.size
    if not (u2.size == m and u1_model.size == m - 1 and u2_model.size == m - 1):
        raise CheckError("states and predictions of unequal length")
    if m < 4:
        raise CheckError("fewer than 4 states")
    if not (a1 > 0 and a2 > 0):
        raise CheckError(f"loop coefficients a1 {a1:g}, a2 {a2:g} must be > 0")
    r1 = u1[1:] - u1_model
    r2 = u2[1:] - u2_model
    e1 = r1[:-1] / a1
    e2 = (r2[1:] - r2[:-1]) / (a1 * a2)
    return e1 + e2, e1, e2


def inband_rest(e, columns, fs=sndr.FS_HZ, band_hz=sndr.BAND_HZ):
    """In-band power of e less its least-squares fit on the columns (arrays as long
    as e), both taken on the periodic-Hann spectra over the bins 0 .. kb = band N/fs
    alone; the power is 2 sum |E_k|^2 / (N sum w^2) over the bins 1 .. kb. The fit
    also takes out a share of any noise, most of all with few bins in the band, so
    the rest is divided by the share 1 - q that white noise keeps (computed for
    this record and these columns): white noise of variance s^2 then reads
    s^2 2 kb / N, and anything that the columns do not explain reads 1/(1 - q)
    high. Returns (rest, power of the fitted part less its first column's, the
    coefficients, q)."""
    e = np.asarray(e, dtype=float)
    if e.ndim != 1 or not np.all(np.isfinite(e)):
        raise CheckError("the residual is not a finite sequence")
    n = e.size
    kb = int(math.floor(band_hz * n / fs + 1e-9))
    if kb < 2:
        raise CheckError(f"a record of {n} cycles resolves {kb} bin(s) inside "
                         f"{band_hz / 1e3:g} kHz: at least 2 are needed")
    cols = [np.asarray(c, dtype=float) for c in columns]
    if any(c.shape != e.shape or not np.all(np.isfinite(c)) for c in cols):
        raise CheckError("a column of the fit is not a finite sequence as long as the residual")
    w = sndr.hann(n)
    k = np.arange(kb + 1)
    # the windowed DFT over the bins 0 .. kb as a real matrix, real parts over imaginary
    basis = np.exp(-2j * np.pi * np.outer(k, np.arange(n)) / n) * w
    dft = np.vstack([basis.real, basis.imag])
    a = dft @ np.column_stack(cols)
    if np.linalg.matrix_rank(a) < len(cols):
        raise CheckError("the columns of the fit are not independent inside the band")
    project = np.eye(a.shape[0]) - a @ np.linalg.pinv(a)
    keep = np.r_[k >= 1, k >= 1]
    target = dft @ e
    coef, *_ = np.linalg.lstsq(a, target, rcond=None)
    scale = 2.0 / (n * float(np.sum(w ** 2)))
    rest = (project @ target)[keep]
    # share of white noise that survives: trace of the kept rows of project @ dft
    kept = (project @ dft)[keep]
    q = 1.0 - float(np.sum(kept ** 2)) / float(np.sum(dft[keep] ** 2))
    fitted = (a[:, 1:] @ coef[1:])[keep]
    return (scale * float(np.sum(rest ** 2)) / (1.0 - q),
            scale * float(np.sum(fitted ** 2)), tuple(float(c) for c in coef), q)


def inband_power(e, fs=sndr.FS_HZ, band_hz=sndr.BAND_HZ):
    """In-band power of e, its mean left out (inband_rest on a constant column):
    white noise of variance s^2 reads s^2 2 kb / N, and a coherent sine of amplitude A
    whose window lobe (its bin +-1) lies in the bins 2 .. kb reads A^2/2 over the
    share that white noise keeps (0.5 dB high at kb = 4). Returns (power, mean)."""
    rest, _, coef, _ = inband_rest(e, [np.ones(np.asarray(e).size)], fs, band_hz)
    return rest, coef[0]


def signal_part(e, x, fs=sndr.FS_HZ, band_hz=sndr.BAND_HZ):
    """The in-band part of e that a two-tap linear filter of the input explains,
    c0 + c1 x[n] + c2 x[n+1] (an offset, and a gain and a phase error of the signal
    at any one tone), split from the rest (inband_rest). x holds at least one entry
    more than e. Returns (rest, power of the signal's part, (c0, c1, c2))."""
    e = np.asarray(e, dtype=float)
    x = np.asarray(x, dtype=float)
    n = e.size
    if x.size < n + 1:
        raise CheckError("the input record is shorter than the residual's plus one")
    rest, part, coef, _ = inband_rest(e, [np.ones(n), x[:n], x[1:n + 1]], fs, band_hz)
    return rest, part, coef


def dbfs(power):
    """A power in dB against a full-scale sine's (1/2)."""
    return 10.0 * math.log10(power / 0.5) if power > 0 else -math.inf


def fit_terms(r, columns):
    """Least-squares coefficients of r on the named columns (a dict name -> array),
    a constant included as "offset". Returns a dict name -> coefficient."""
    names = ["offset"] + list(columns)
    a = np.column_stack([np.ones(len(r))] + [np.asarray(columns[k], float) for k in columns])
    if a.shape[0] < a.shape[1] or np.linalg.matrix_rank(a) < a.shape[1]:
        raise CheckError("the terms of the fit are not independent over the record")
    coef, *_ = np.linalg.lstsq(a, np.asarray(r, float), rcond=None)
    return dict(zip(names, (float(c) for c in coef)))


# PARAMETERS

def read_param_lines(path):
    try:
        with open(path) as f:
            return f.read().splitlines()
    except OSError as exc:
        raise CheckError(f"cannot read the parameter file {path}: {exc}") from exc


def param_value(lines, name):
    for ln in lines:
        p = ln.split("#")[0].split()
        if len(p) == 2 and p[0] == name:
            return float(p[1])
    raise CheckError(f"the parameter file has no {name}")


def gain_low_params(lines, low_db):
    """The parameter file with int1's gain low_db lower at every point of its curve:
    each summing-node error g1_e_K times 10^(low_db/20)."""
    scale = 10.0 ** (low_db / 20.0)
    out, count = [], 0
    for ln in lines:
        p = ln.split("#")[0].split()
        if len(p) == 2 and p[0].startswith("g1_e_"):
            out.append(f"{p[0]} {float(p[1]) * scale:.9g}")
            count += 1
        else:
            out.append(ln)
    if count < 2:
        raise CheckError("the parameter file holds no gain curve of int1 (g1_e_K)")
    return out


# THE CHECK

def model_noise(model, seeds):
    """The model's in-band noise and distortion at -6 dBFS: the power that its SNDR
    divides by (tools/sndr.py: 1 kHz, 66 560 samples after 1024, the bins that it
    counts), the mean over the seeds, all seeds in one simulator call."""
    amp = 10.0 ** (NOISE_LEVEL_DBFS / 20.0)
    bits = model.run_many("tone", [amp] * len(seeds), seeds, sndr.DROP + sndr.N_RECORD,
                          freq=sndr.TONE_HZ)
    powers = [sndr.sndr(sndr.record(b))["noise_power"] for b in bits]
    return float(np.mean(powers)), powers


def check(cycles, params, seeds, build):
    """Figures of one model (a parameter file) against the cycles."""
    u1, u2, x, v = cycles
    lines = read_param_lines(params)
    a1, a2 = param_value(lines, "a1"), param_value(lines, "a2")
    model = model_run.Model(params, seeds[0], build)
    u1m, u2m, vm = model.steps(u1[:-1], u2[:-1], x[:-1], v[:-1])
    e, e1, e2 = input_residual(u1, u2, u1m, u2m, a1, a2)
    p, p_signal, coef = signal_part(e, x)
    noise, _ = model_noise(model, seeds)
    # the model's decision on the transistors' u2, from the second cycle (the first
    # has no last decision to hold its hysteresis)
    differ = np.nonzero(vm[1:] != v[1:-1])[0] + 1
    fig = {
        "cycles": float(e.size),
        "residual_dbfs": dbfs(p),
        "residual_int1_dbfs": dbfs(signal_part(e1, x)[0]),
        "residual_int2_dbfs": dbfs(signal_part(e2, x)[0]),
        "residual_signal_dbfs": dbfs(p_signal),
        "residual_with_signal_dbfs": dbfs(inband_power(e)[0]),
        "residual_offset": coef[0],
        "model_noise_dbfs": dbfs(noise),
        "margin_db": dbfs(noise) - dbfs(p),
        "decisions_differ": float(differ.size),
        "decisions_differ_max_u2_mv": (float(np.max(np.abs(u2[differ])))
                                      * param_value(lines, "vref_v") * 1e3
                                      if differ.size else 0.0),
    }
    r1 = (u1[1:] - u1m)[:-1] / a1
    xn = x[:-2]
    columns = {"x": xn, "v[n-1]": np.r_[0.0, v[:-3]], "v": v[:-2], "v[n+1]": v[1:-1],
               "u1": u1[:-2], "x^2": xn ** 2, "x^2 v": xn ** 2 * v[:-2], "x^3": xn ** 3}
    terms = fit_terms(r1[1:], {k: c[1:] for k, c in columns.items()})
    return fig, terms


def report(prefix, fig, terms, out=print):
    for k, val in fig.items():
        out(f"{prefix}{k} = {val:.6g}")
    label = f"{prefix}model" if prefix else "model"
    out(f"# {label}: int1's residual over a1 fitted on " +
        ", ".join(f"{k} {c:+.3e}" for k, c in terms.items()))


def scaled_params(lines, prefix, low_db):
    """The parameter file with every figure whose name starts with prefix taken
    low_db lower (times 10^(-low_db/20))."""
    scale = 10.0 ** (-low_db / 20.0)
    out, count = [], 0
    for ln in lines:
        p = ln.split("#")[0].split()
        if len(p) == 2 and (p[0] == prefix or p[0].startswith(prefix + "_")):
            out.append(f"{p[0]} {float(p[1]) * scale:.9g}")
            count += 1
        else:
            out.append(ln)
    if not count:
        raise CheckError(f"the parameter file holds no {prefix}")
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description="The model against the transistors, cycle by cycle.")
    sub = ap.add_subparsers(dest="cmd", required=True)
    c = sub.add_parser("cycles")
    c.add_argument("wrdata")
    c.add_argument("--out", required=True)
    c.add_argument("--vref", type=float, default=0.9)
    c.add_argument("--skip", type=int, default=LEAD_IN)
    k = sub.add_parser("check")
    k.add_argument("cycles")
    k.add_argument("--params", required=True)
    k.add_argument("--gain-low-db", dest="gain_low_db", type=float, default=6.0)
    k.add_argument("--seeds", default=model_run.MODEL_SEEDS)
    k.add_argument("--build", default=os.path.join("build", "model_check"))
    a = ap.parse_args(argv)
    try:
        if a.cmd == "cycles":
            if not a.vref > 0:
                raise CheckError("--vref must be > 0")
            u1, u2, x, v = cycle_samples(meas.read_wrdata(a.wrdata), a.vref, a.skip)
            write_cycles(a.out, u1, u2, x, v)
            print(f"# {u1.size} cycles written to {a.out}")
            return 0
        cycles = read_cycles(a.cycles)
        seeds = model_run.parse_seeds(a.seeds)
        os.makedirs(a.build, exist_ok=True)
        source = read_param_lines(a.params)
        variants = [("", a.params, None)]
        for prefix, what, lines in (
                ("gain_low_", f"int1's gain {a.gain_low_db:g} dB low",
                 gain_low_params(source, a.gain_low_db)),
                ("a1_low_", f"int1's coefficient a1 {a.gain_low_db:g} dB low",
                 scaled_params(source, "a1", a.gain_low_db))):
            path = os.path.join(a.build, f"{prefix}model.params")
            with open(path, "w") as f:
                f.write(f"# GENERATED by tools/model_check.py: {what}, else {a.params}\n")
                f.write("\n".join(lines) + "\n")
            variants.append((prefix, path, what))
        results = [(prefix, check(cycles, path, seeds, a.build), what)
                   for prefix, path, what in variants]
    except (CheckError, meas.MeasError, model_run.RunError, sndr.SndrError) as exc:
        print(f"model_check: {exc}", file=sys.stderr)
        return 2
    for prefix, (fig, terms), _ in results:
        report(prefix, fig, terms)
    margin = {prefix: fig["margin_db"] for prefix, (fig, _), _ in results}
    passed = margin[""] >= MARGIN_DB
    caught = margin["gain_low_"] < MARGIN_DB
    print(f"check_pass = {int(passed and caught)}")
    print(f"# the model's residual {'sits' if passed else 'does not sit'} {MARGIN_DB:g} dB "
          f"below its noise ({margin['']:.1f} dB)")
    for prefix, _, what in results[1:]:
        print(f"# with {what} it {'does not' if margin[prefix] < MARGIN_DB else 'still does'} "
              f"({margin[prefix]:.1f} dB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
