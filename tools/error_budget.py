#!/usr/bin/env python3
"""The modulator's error budget from a model parameter file, each term from a run.

    python3 tools/error_budget.py PARAMS [--seeds 1,2,3,4,5,6,7,8] [--residual-pct 1.25,4.8]
                                  [--levels=-7,-6.5,-6,-5.5,-5] [--build DIR]
                                  [--out FILE]

PARAMS is a parameter file of the real-number model (model/README.md: one
`name value` a line, SI units), such as tools/model_params.py writes at a
corner from that corner's block runs. Every figure below comes from runs of
the model (tools/model_run.py: Model, tone_sndr) on parameter files that this
program writes into the build folder, each term read against its base:

  ideal       the loop of PARAMS (its vref_v, a1, a2, c2) with no error: int1's
              curve flat at zero error, no settling error, int2 at 200 dB,
              no noise, no comparator offset or hysteresis: quantization alone
  kT/C        ideal + int1's white noise n1_white_v (base: ideal): the sampled
              kT/C of Cs, Cdac and the bias capacitors and the inverter's
              thermal noise, folded into one rms a sample (an estimate from .noise)
  dithered    the same loop as kT/C: the base of the terms that follow. A loop
              with little noise is tonal, its reading moving by up to 1.5 dB
              with a 0.25 dB change of level (model/README.md); int1's own
              white noise breaks the tones, so a term's change shows.
  flicker     dithered + int1's flicker n1_flicker_v2 (an estimate from .noise)
  gain        dithered + int1's gain curve g1_* (gain leakage, and the
              distortion of a gain that moves with swing)
  settling    dithered + int1's settling s1_err, s1_i_ua, i1_ua
  distortion  dithered + int1's static distortion at its input d1_x2, d1_x3
  int2        dithered + int2's gain g2_gain_db, settling s2_err, noise n2_white_v
  comparator  dithered + cmp_offset_v, cmp_hyst_v
  all         PARAMS as it is
  trim R %    the settling run with the inverter current short by the trim's
              residual R % (i1_ua = s1_i_ua (1 - R/100)), through the model's
              own rule eps1 = s1_err ** (i1_ua / s1_i_ua) (base: settling)

Each configuration runs with every seed at each of LEVELS (-6 dBFS, the sndr
row's level, among them; SNDR as the `model` bench reads it). A run's error
power is the mean over LEVELS of the absolute noise-and-distortion power (the
level's signal power over its SNDR); a term's own power is the mean over seeds
of its run's error power less its base's under the same seed, printed in dB
below the -6 dBFS signal with its standard error. Where the mean is not above
twice its standard error the term is not resolved, and only a bound is printed
(below that many dB), never a figure. Beside the white and flicker terms is the
power their parameter puts into the measured bins by formula (the 253 bins
that tools/sndr.py counts), a check of the runs.

A parameter file that is missing, or holds a line that is not `name value`,
an unknown, repeated or missing name, or a value that is not a finite
number, stops the program with status 2 before any run; so does a run that
fails (the model's own checks included). The table goes to stdout and, with
--out, to FILE too.
"""

import argparse
import math
import os
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import sndr as meas  # noqa: E402

NAMES = ("vref_v", "a1", "a2", "c2", "g1_n", "s1_err", "s1_i_ua", "i1_ua",
         "n1_white_v", "n1_flicker_v2", "g2_gain_db", "s2_err", "n2_white_v",
         "cmp_offset_v", "cmp_hyst_v", "d1_x2", "d1_x3")
ROW_LEVEL_DBFS = -6.0
LEVELS_DBFS = (-7.0, -6.5, -6.0, -5.5, -5.0)

# The plan's budget (architecture, section 5, "Budgets"), dB below the -6 dBFS signal,
# typed in for the comparison column; None: the plan gives no figure for that term alone.
PLAN_DB = {
    "ideal": 85.0,        # quantization, ideal loop
    "kT/C": 91.4,         # kT/C of Cs and Cdac 5.7, bias capacitors 4, inverter 5 uV: 8.6 uV
    "flicker": 92.0,      # 8 uV, 20 Hz to 20 kHz
    "gain": 90.0,         # distortion at most -90 dB; leakage a1/A with A1 >= 50 dB
    "settling": None,
    "distortion": 90.0,   # the same budget, int1's distortion at its input measured alone
    "int2": None,         # int2 and comparator together 2 uV, shaped
    "comparator": None,
    "all": 83.0,          # total with quantization: 83 dB SNDR
}


class BudgetError(Exception):
    """A budget that cannot be made."""


def read_params(path):
    """The parameter file as an ordered dict name -> float (model/README.md's format).
    Curve points g1_u_K and g1_e_K are checked against g1_n."""
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as exc:
        raise BudgetError(f"cannot read parameter file {path}: {exc}") from exc
    out = {}
    for i, raw in enumerate(lines, 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 2:
            raise BudgetError(f"{path} line {i}: not `name value`: {raw!r}")
        name, text = fields
        try:
            value = float(text)
        except ValueError:
            raise BudgetError(f"{path} line {i}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise BudgetError(f"{path} line {i}: {name} is not finite")
        if name in out:
            raise BudgetError(f"{path} line {i}: {name} given twice")
        out[name] = value
    missing = [n for n in NAMES if n not in out]
    if missing:
        raise BudgetError(f"{path}: missing {', '.join(missing)}")
    n = out["g1_n"]
    if n != int(n) or not 2 <= n <= 64:
        raise BudgetError(f"{path}: g1_n = {n:g} is not an integer in 2 .. 64")
    curve = {f"g1_{c}_{k}" for c in "ue" for k in range(int(n))}
    unknown = [k for k in out if k not in NAMES and k not in curve]
    if unknown:
        raise BudgetError(f"{path}: unknown name {unknown[0]}")
    absent = sorted(curve - set(out))
    if absent:
        raise BudgetError(f"{path}: missing {absent[0]}")
    return out


def curve_of(p):
    return {k: v for k, v in p.items() if k.startswith(("g1_u_", "g1_e_"))} | {"g1_n": p["g1_n"]}


def ideal_of(p):
    """The loop of p with every error term off."""
    return {"vref_v": p["vref_v"], "a1": p["a1"], "a2": p["a2"], "c2": p["c2"],
            "g1_n": 2, "g1_u_0": -4.0, "g1_u_1": 4.0, "g1_e_0": 0.0, "g1_e_1": 0.0,
            "s1_err": 0.0, "s1_i_ua": p["s1_i_ua"], "i1_ua": p["s1_i_ua"],
            "n1_white_v": 0.0, "n1_flicker_v2": 0.0, "g2_gain_db": 200.0,
            "s2_err": 0.0, "n2_white_v": 0.0, "cmp_offset_v": 0.0, "cmp_hyst_v": 0.0,
            "d1_x2": 0.0, "d1_x3": 0.0}


def with_terms(p, **over):
    q = ideal_of(p)
    if "g1_n" in over:
        for k in [k for k in q if k.startswith(("g1_u_", "g1_e_"))]:
            del q[k]
    q.update(over)
    return q


def configurations(p, residuals_pct):
    """(name, what, parameters, base) of every run of the budget: each term is read
    against its base, the run without it. The kT/C term is read against the ideal
    loop; every other term rides on the ideal loop with int1's white noise (the
    "dithered" base), which breaks the noise-free loop's tones so that a term's
    change is not lost in the tones' moves (model/README.md)."""
    pick = lambda *names: {n: p[n] for n in names}  # noqa: E731
    white = pick("n1_white_v")
    cfg = [
        ("ideal", "ideal loop: quantization alone", ideal_of(p), None),
        ("kT/C", "int1 white noise (kT/C and thermal, estimate from .noise)",
         with_terms(p, **white), "ideal"),
        ("dithered", "ideal loop with int1 white noise: the base of the terms below",
         with_terms(p, **white), None),
        ("flicker", "int1 flicker (estimate from .noise)",
         with_terms(p, **white, **pick("n1_flicker_v2")), "dithered"),
        ("gain", "int1 gain curve (leakage and distortion)",
         with_terms(p, **white, **curve_of(p)), "dithered"),
        ("settling", "int1 settling", with_terms(p, **white, **pick("s1_err", "s1_i_ua", "i1_ua")),
         "dithered"),
        ("distortion", "int1 static distortion at its input",
         with_terms(p, **white, **pick("d1_x2", "d1_x3")), "dithered"),
        ("int2", "int2 gain, settling and white noise",
         with_terms(p, **white, **pick("g2_gain_db", "s2_err", "n2_white_v")), "dithered"),
        ("comparator", "comparator offset and hysteresis",
         with_terms(p, **white, **pick("cmp_offset_v", "cmp_hyst_v")), "dithered"),
        ("all", "every term of the file together", dict(p), None),
    ]
    for r in residuals_pct:
        i1 = trim_current(p["s1_i_ua"], r)
        eps = settle_eps(p["s1_err"], i1, p["s1_i_ua"])
        cfg.append((f"trim {r:g} %",
                    f"int1 settling with {r:g} % less current (eps1 {p['s1_err']:.3g} to {eps:.3g})",
                    with_terms(p, **white, s1_err=p["s1_err"], s1_i_ua=p["s1_i_ua"], i1_ua=i1),
                    "settling"))
    return cfg


def trim_current(s1_i_ua, residual_pct):
    """The inverter current left short by the trim's residual."""
    if not 0 <= residual_pct < 100:
        raise BudgetError(f"residual {residual_pct} % is outside 0 .. 100")
    return s1_i_ua * (1.0 - residual_pct / 100.0)


def settle_eps(s1_err, i1_ua, s1_i_ua):
    """The model's settling rule: eps1 = s1_err ** (i1_ua / s1_i_ua)."""
    if s1_err == 0.0:
        return 0.0
    return s1_err ** (i1_ua / s1_i_ua)


def write_params(q, path):
    with open(path, "w") as f:
        f.write("# written by tools/error_budget.py: one term of the budget\n")
        for k, v in q.items():
            f.write(f"{k} {int(v) if k == 'g1_n' else repr(float(v))}\n")


def error_power(levels_dbfs, sndrs_db):
    """Mean absolute noise-and-distortion power (full-scale sine power = 1) over
    readings at the given levels: mean of 10^(level/10) / 10^(sndr/10)."""
    lv = np.asarray(levels_dbfs, float)
    sd = np.asarray(sndrs_db, float)
    if lv.size == 0 or lv.size != sd.size or not np.all(np.isfinite(sd)):
        raise BudgetError("error power needs one finite SNDR a level")
    return float(np.mean(10.0 ** ((lv - sd) / 10.0)))


def db_below_signal(power, level_dbfs=ROW_LEVEL_DBFS):
    """An error power (full-scale sine power = 1) in dB below the signal at level."""
    if not power > 0.0:
        return None
    return level_dbfs - 10.0 * math.log10(power)


def paired_term(p_term, p_base):
    """A term's own error power from per-seed error powers of its run and of its
    base's run under the same seeds: (mean difference, its standard error or None
    with one seed)."""
    t = np.asarray(p_term, float)
    b = np.asarray(p_base, float)
    if t.size == 0 or t.size != b.size:
        raise BudgetError("a term and its base need the same seeds")
    d = t - b
    if d.size == 1:
        return float(d[0]), None
    return float(np.mean(d)), float(np.std(d, ddof=1) / math.sqrt(d.size))


def term_text(mean, sem, level_dbfs=ROW_LEVEL_DBFS):
    """The term's power in dB below the signal, or a bound where the runs do not
    resolve it (mean below twice its standard error, or not positive)."""
    if sem is not None and mean <= 2.0 * sem:
        bound = db_below_signal(max(mean, 0.0) + 2.0 * sem, level_dbfs)
        return f"not resolved: below {bound:.1f}" if bound is not None else "not resolved"
    own = db_below_signal(mean, level_dbfs)
    if own is None:
        return "not resolved"
    return f"{own:.1f}" + (" (one seed)" if sem is None else f" (±{4.343 * sem / mean:.1f} dB)")


def counted_bins():
    """Bin numbers that tools/sndr.py counts as noise and distortion."""
    n = meas.N_RECORD
    kt = int(round(meas.TONE_HZ * n / meas.FS_HZ))
    kb = int(math.floor(meas.BAND_HZ * n / meas.FS_HZ + 1e-9))
    k = np.arange(meas.HALF_LOBE + 1, kb + 1)
    return k[np.abs(k - kt) > meas.HALF_LOBE]


def white_formula_db(s_v, vref_v, level_dbfs=ROW_LEVEL_DBFS):
    """dB below the signal of white noise of s_v rms a sample in the counted bins:
    noise s^2 * 2 * counted / N against A^2 / 2 (tools/sndr.py)."""
    if s_v <= 0:
        return None
    a = vref_v * 10.0 ** (level_dbfs / 20.0)
    noise = s_v ** 2 * 2.0 * counted_bins().size / meas.N_RECORD
    return 10.0 * math.log10(a * a / 2.0 / noise)


def flicker_formula_db(k_v2, vref_v, level_dbfs=ROW_LEVEL_DBFS):
    """dB below the signal of the density K/f summed over the counted bins (bin
    width fs/N): K * sum(1/k)."""
    if k_v2 <= 0:
        return None
    a = vref_v * 10.0 ** (level_dbfs / 20.0)
    noise = k_v2 * float(np.sum(1.0 / counted_bins()))
    return 10.0 * math.log10(a * a / 2.0 / noise)


def run_budget(params, seeds=(1,), levels=LEVELS_DBFS, residuals_pct=(1.25,), build=None,
               log=print):
    import model_run  # noqa: E402  (imported here: the pure functions need no Icarus)
    p = read_params(params)
    if ROW_LEVEL_DBFS not in levels:
        levels = tuple(levels) + (ROW_LEVEL_DBFS,)
    root = os.path.abspath(build or os.path.join(os.getcwd(), "build", "error_budget"))
    os.makedirs(root, exist_ok=True)
    rows = []
    for i, (name, what, q, base) in enumerate(configurations(p, residuals_pct)):
        path = os.path.join(root, f"term_{i}.params")
        write_params(q, path)
        t0 = time.time()
        at_row, per_seed = [], []
        for seed in seeds:
            sndrs = []
            try:
                model = model_run.Model(path, seed, root)
                for lv in levels:
                    sndrs.append(model_run.tone_sndr(model, lv))
            except (model_run.RunError, meas.SndrError) as exc:
                raise BudgetError(f"term {name}: {exc}") from exc
            at_row.append(sndrs[levels.index(ROW_LEVEL_DBFS)])
            per_seed.append(error_power(levels, sndrs))
        rows.append({"name": name, "what": what, "base": base, "sndr_db": float(np.mean(at_row)),
                     "powers": per_seed, "seconds": time.time() - t0})
        log(f"# {name}: sndr at -6 dBFS {rows[-1]['sndr_db']:.2f} dB "
            f"({len(seeds) * len(levels)} runs, {rows[-1]['seconds']:.0f} s)")
    return p, rows


def table(p, rows, params, seeds, levels):
    by = {r["name"]: r for r in rows}
    out = [f"# error budget of {params}: model runs (tools/error_budget.py), seeds "
           f"{','.join(str(s) for s in seeds)}, levels {','.join(f'{x:g}' for x in levels)} dBFS",
           "| term | base | sndr_db at -6 dBFS | error power, dB below signal | by formula | plan |",
           "|---|---|---|---|---|---|"]
    for r in rows:
        n = r["name"]
        if r["base"] is None:
            total = db_below_signal(float(np.mean(r["powers"])))
            own_text = f"{total:.1f} (the run's whole error)"
        else:
            mean, sem = paired_term(r["powers"], by[r["base"]]["powers"])
            own_text = term_text(mean, sem)
        if n.startswith("trim"):
            own_text += f"; SNDR {r['sndr_db'] - by['settling']['sndr_db']:+.2f} dB"
        formula = {"kT/C": white_formula_db(p["n1_white_v"], p["vref_v"]),
                   "flicker": flicker_formula_db(p["n1_flicker_v2"], p["vref_v"])}.get(n)
        plan = PLAN_DB.get(n)
        out.append(f"| {n}: {r['what']} | {r['base'] or '—'} | {r['sndr_db']:.2f} | {own_text} | "
                   f"{'' if formula is None else f'{formula:.1f}'} | "
                   f"{'' if plan is None else f'{plan:g}'} |")
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description="Error budget of the model, a term a run.")
    ap.add_argument("params")
    ap.add_argument("--seeds", default="1,2,3,4,5,6,7,8")
    ap.add_argument("--levels", default=",".join(f"{x:g}" for x in LEVELS_DBFS))
    ap.add_argument("--residual-pct", dest="residual", default="1.25")
    ap.add_argument("--build", default=None)
    ap.add_argument("--out", default=None)
    a = ap.parse_args(argv)
    t0 = time.time()
    try:
        seeds = tuple(int(s) for s in a.seeds.split(",") if s.strip())
        levels = tuple(float(s) for s in a.levels.split(",") if s.strip())
        residuals = tuple(float(s) for s in a.residual.split(",") if s.strip())
        if not seeds or not levels:
            raise BudgetError("no seed or no level")
        p, rows = run_budget(a.params, seeds, levels, residuals, a.build,
                             log=lambda s: print(s, file=sys.stderr))
    except (BudgetError, ValueError) as exc:
        print(f"error_budget: {exc}", file=sys.stderr)
        return 2
    lines = table(p, rows, a.params, seeds, levels)
    lines.append(f"# error_budget: {time.time() - t0:.0f} s")
    text = "\n".join(lines) + "\n"
    print(text, end="")
    if a.out:
        os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
        with open(a.out, "w") as f:
            f.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
