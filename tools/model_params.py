#!/usr/bin/env python3
"""Parameters of the real-number model at one corner, from short circuit runs of its own.

    python3 tools/model_params.py OUT.params [--without-dist]

Run from the project's root by a command bench (the `model` bench, and `whole` for the
model's agreement), with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER and
SIGNOFF_VREF set by the sign-off. Nothing is read from another bench's run: every figure
comes from the runs below, made here, in SIGNOFF_DIR/params/, one plain ngspice deck each
(the sign-off's header and netlist, then the deck):

  gain   benches/int1_gain.sp with 8 cycles at x = 0 in place of 32 at x = -0.75: u1
         climbs from -0.85 V in steps of a1 VREF = 0.225 V, and each end of phase 1
         gives a point of int1's curve, the summing-node voltage against the output
         (g1_u_K, g1_e_K: the summing node taken from its level at u1 = 0, which would
         otherwise act in the model as an input offset). int2, clocked in the same run,
         gives its gain from the same samples of its own summing node against its
         output (g2_gain_db, the least-squares slope over |u2| < 0.5 V) and its
         settling from the change of its output from the end of phase 2 to the end of
         the next phase 1 (s2_err).
  step   benches/int1_step.sp (the `settle` row's run) with 3 lead-in cycles in place of
         5 and its phase 2 stretched by 0.5 us in place of 2 us (about 45 time
         constants): s1_err, the settling error of a full-scale step at the end of
         phase 2 (tools/meas.py settle), and the inverter current of a half over cycles
         1 and 2, before the step, through ammeters on int1's VDDP and VDDN. The trim
         is applied as the part would have it: a first run at code 8, 1.8 V and 27 C
         gives the current from which the code is predicted (the `trim` bench's rule,
         tools/meas.py trim_code), and the run at the corner uses that code (at tt
         with code 8 the first run serves).
  noise  benches/param_noise.sp, .noise in the phase states (ESTIMATES): the loop
         coefficient a1 as the circuit has it, int1's per-sample white noise (phase 1,
         phase 2 and the bias capacitors, folded) and its flicker coefficient, and
         int2's per-sample white noise (its phase-2 output noise over a2).
  comp   benches/param_comp.sp: the comparator's thresholds on a slow ramp up and down:
         cmp_offset_v (their mean) and cmp_hyst_v (their difference).
  dist   benches/int1_dist.sp at the held trim code: int1 at four DC levels through the
         1 kohm sources, D from the ideal loop's decisions; int1's error at each level
         from its output's drift over one period of them, less the share of the gain
         curve above, and the cubic through the four (tools/int1_dist.py): its x^2 and
         x^3 terms are d1_x2 and d1_x3. Its offset and gain terms are written as
         comments: they move no SNDR.

--without-dist leaves the dist run out and writes d1_x2 and d1_x3 as 0, saying so in
the file: the `whole` bench's DC check at 0.25 FS takes it, where the two terms move the
input by less than 1e-5 FS (the dist run at ss_cold reads 2.3e-4 x^3 and 2.4e-5 x^2),
a two-thousandth of one decision in its 200.

a2 and c2 are int2's capacitor ratios Cs2/Cint2 and 2 Cdac2/Cs2, from the areas of its
MIM capacitors in the netlist (perimeter not counted). The inverter current enters the
model's settling as the ratio i1_ua / s1_i_ua; both are the current of the settling run
at the trimmed code, whose settling error already holds the trim's effect (the ratio is
1; it serves what-if files such as the error budget's).

For an extracted int1 (its netlist names the nets inside a half xhp_gp), the decks' and
benches/int1_start.inc's names of those nets (xint1.xhp.gp) are rewritten to match.
Exits non-zero when a run or a measurement fails; writes OUT only when all succeed.
"""

import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "tools"))
import int1_dist  # noqa: E402
import meas  # noqa: E402

GAIN_CYCLES = 8
INOM_UA = 60.0          # int1 inverter current a half, nominal (as benches/trim.py)
TCLK = 195.3125e-9
FIG = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


class ParamError(Exception):
    pass


def env(name):
    v = os.environ.get(name)
    if not v:
        raise ParamError(f"{name} is not set (run under signoff)")
    return v


def subckt(text, name):
    """The body of .subckt NAME in a netlist, '' if absent."""
    m = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends", text, re.M | re.S | re.I)
    return m.group(0) if m else ""


# the integrators' instances in the top, by cell; each has two halves (xhp, xhn) that
# its extracted netlist, which is flat, names with an underscore (xhp_gp for xhp.gp)
HALVED = {"sahdsm_int1": "xint1", "sahdsm_int2": "xint2"}


def extracted(netlist_text):
    """The instances (xint1, xint2) whose cell is an extracted layout in the netlist: its
    subcircuit names the nets inside its halves xhp_*; () when none is."""
    if not subckt(netlist_text, "sahdsm_int1"):
        raise ParamError("the netlist holds no sahdsm_int1")
    return tuple(inst for cell, inst in HALVED.items()
                 if re.search(r"\bxh[pn]_", subckt(netlist_text, cell)))


def deck_body(path, subs=(), layout=False):
    """A deck's text without its title line and .end, with `.include benches/...`
    inlined, each (old, new) of subs replaced exactly once, and the half nets of the
    extracted integrators in `layout` (True: int1) renamed."""
    with open(os.path.join(ROOT, path)) as f:
        lines = f.read().splitlines()[1:]
    out = []
    for ln in lines:
        m = re.match(r"^\.include\s+(benches/\S+)\s*$", ln, re.I)
        if m:
            with open(os.path.join(ROOT, m.group(1))) as g:
                out.extend(g.read().splitlines())
        elif ln.strip().lower() != ".end":
            out.append(ln)
    text = "\n".join(out) + "\n"
    for old, new in subs:
        n = text.count(old)
        if n != 1:
            raise ParamError(f"{path}: {old!r} found {n} times, not once")
        text = text.replace(old, new)
    for inst in (("xint1",) if layout is True else layout or ()):
        text = re.sub(rf"\b({inst}\.xh[pn])\.", r"\1_", text)
    return text


def run_deck(tag, body, folder=None):
    """Run one deck in `folder` (default SIGNOFF_DIR/params/); returns (folder,
    figures printed)."""
    d = folder or os.path.join(env("SIGNOFF_DIR"), "params")
    os.makedirs(d, exist_ok=True)
    path = os.path.join(d, f"{tag}.sp")
    with open(path, "w") as f:
        f.write(f"* model parameter run {tag}\n.include {env('SIGNOFF_HEADER')}\n"
                f".include {env('SIGNOFF_NETLIST')}\n{body}.end\n")
    log = os.path.join(d, f"{tag}.log")
    with open(log, "w") as lf:
        rc = subprocess.run(["ngspice", "-b", path], cwd=d, stdout=lf,
                            stderr=subprocess.STDOUT).returncode
    with open(log) as lf:
        text = lf.read()
    if rc != 0 or re.search(r"^Error", text, re.M):
        raise ParamError(f"ngspice failed in run {tag} (rc {rc}; see {log})")
    figs = {}
    for ln in text.splitlines():
        m = FIG.match(ln.strip())
        if m:
            try:
                figs[m.group(1)] = float(m.group(2))
            except ValueError:
                pass
    return d, figs


def run_checked(tag, body, folder):
    """One ngspice run; a stored-state node that the netlist lacks only warns in
    ngspice and starts at 0 V, so such a warning fails the run here."""
    run_deck(tag, body, folder=folder)
    with open(os.path.join(folder, f"{tag}.log")) as f:
        missing = [ln.strip() for ln in f if "IC on non-existent node" in ln]
    if missing:
        raise ParamError(f"run {tag}: {len(missing)} stored node(s) not in the netlist, "
                            f"first: {missing[0]}")


def need(figs, name, tag):
    if name not in figs or not math.isfinite(figs[name]):
        raise ParamError(f"run {tag} printed no {name}")
    return figs[name]


def samples_at_p1_falls(tab, names):
    """Each named column 0.5 ns before every fall of P1 (column p1)."""
    t = tab["time"]
    falls = meas.falling_edges(t, meas.column(tab, "p1"))
    return [np.array([meas.value_at(t, meas.column(tab, n), f - 0.5e-9) for f in falls])
            for n in names], falls


def gain_run(layout):
    body = deck_body("benches/int1_gain.sp", subs=(
        (".param ncy = 32\n", f".param ncy = {GAIN_CYCLES}\n"),
        (".param xin = -0.75\n", ".param xin = 0\n"),
        ("save v(outp) v(outn) v(xint1.xp) v(xint1.xn) v(p1) v(vdd)\n",
         "save v(outp) v(outn) v(xint1.xp) v(xint1.xn) v(p1) v(vdd) v(p2) "
         "v(u2p) v(u2n) v(xint2.xp) v(xint2.xn)\n"),
        ("wrdata int1_gain.txt vo vx p1\n",
         "let vo2 = v(u2p) - v(u2n)\nlet vx2 = v(xint2.xp) - v(xint2.xn)\n"
         "let p2 = v(p2)\nwrdata int1_gain.txt vo vx p1 vo2 vx2 p2\n"),
    ), layout=layout)
    d, _ = run_deck("gain", body)
    tab = meas.read_wrdata(os.path.join(d, "int1_gain.txt"))
    (vo, vx), falls = samples_at_p1_falls(tab, ["vo", "vx"])
    if len(falls) < GAIN_CYCLES:
        raise ParamError(f"gain run: {len(falls)} falls of P1, {GAIN_CYCLES} expected")
    order = np.argsort(vo)
    g1u, g1e = vo[order], vx[order]
    if np.any(np.diff(g1u) <= 0):
        raise ParamError("gain run: the output does not climb cycle by cycle")
    if not g1u[0] < 0 < g1u[-1]:
        raise ParamError("gain run: the curve does not span u1 = 0")
    # the curve enters the model as the change of the summing node from its level at
    # u1 = 0: the model adds a1 e1 every cycle, so a constant part would act as an input
    # offset of vx/VREF (about 0.6 % FS at tt), which the transistors' own density does
    # not show (whole); it is the summing nodes' static difference in the hold phase
    g1e = g1e - float(np.interp(0.0, g1u, g1e))
    g2, s2 = int2_figures(tab["time"], meas.column(tab, "vo2"), meas.column(tab, "vx2"),
                          meas.column(tab, "p1"), meas.column(tab, "p2"))
    return g1u, g1e, g2, s2


def int2_figures(t, vo2, vx2, p1, p2, span=0.5):
    """int2's gain and settling from a run in which it integrates in phase 2 and holds
    in phase 1. Samples 0.5 ns before each fall of P1 (held) and of P2 (end of
    integration). Gain: 20 log10 of 1/|slope| of the summing node against the output
    over the held samples with |output| < span (at least four), fitted together with an
    offset and a drift linear in time; a slope within two standard errors of zero gives
    the gain's lower bound 1/(2 se). Settling: for each
    phase 2 whose held output before and after lies inside the span and whose step
    exceeds 20 mV, |held after - end of phase 2| / |step|; the largest is returned."""
    falls = meas.falling_edges(t, p1)
    held = np.array([meas.value_at(t, vo2, f - 0.5e-9) for f in falls])
    hx = np.array([meas.value_at(t, vx2, f - 0.5e-9) for f in falls])
    sel = np.abs(held) < span
    if np.count_nonzero(sel) < 4:
        raise ParamError(f"int2: only {np.count_nonzero(sel)} held samples inside "
                         f"+-{span} V (4 needed)")
    # the summing node may still drift from the run's starting state: a term linear in
    # time keeps that drift out of the slope
    tf = np.array(falls)[sel]
    basis = np.column_stack([np.ones(len(tf)), held[sel], (tf - tf[0]) / (tf[-1] - tf[0])])
    coef = np.linalg.lstsq(basis, hx[sel], rcond=None)[0]
    slope = coef[1]
    resid = hx[sel] - basis @ coef
    var = float(resid @ resid) / (len(resid) - 3)
    se = math.sqrt(var * np.linalg.inv(basis.T @ basis)[1, 1])
    if slope > 2 * se:
        raise ParamError(f"int2: its summing node rises with its output ({slope:g})")
    # a slope inside two standard errors of zero is a gain beyond what the samples
    # resolve: its lower bound is taken
    gain_db = 20 * math.log10(1 / (-slope if slope < -2 * se else 2 * se))
    errs = []
    for f2 in meas.falling_edges(t, p2):
        before = [k for k, f in enumerate(falls) if f < f2]
        after = [k for k, f in enumerate(falls) if f > f2]
        if not before or not after:
            continue
        v0, v1 = held[before[-1]], held[after[0]]
        if abs(v0) >= span or abs(v1) >= span or abs(v1 - v0) <= 0.02:
            continue
        v_end = meas.value_at(t, vo2, f2 - 0.5e-9)
        errs.append(abs(v1 - v_end) / abs(v1 - v0))
    if not errs:
        raise ParamError("int2: no step to read its settling from")
    return gain_db, max(errs)


def trim_sources(code):
    bits = [(code >> k) & 1 for k in range(4)]
    return "".join(f"vt{k} t{k} 0 {{{bits[k]}*vdd}}\n" for k in range(4))


def step_run(layout, code=8, at_27c=False, tag="step"):
    """The settling error, and the mean inverter current of a half (uA) over cycles 1
    and 2, before the step (int1's VDDP and VDDN on 0 V ammeters), with the trim pins
    at `code`; at_27c runs at 1.8 V and 27 C in place of the corner's supply and
    temperature (the trim's choice is made there)."""
    body = deck_body("benches/int1_step.sp", subs=(
        (".param ncy = 5\n", ".param ncy = 3\n"),
        ("vt0 t0 0 0\nvt1 t1 0 0\nvt2 t2 0 0\nvt3 t3 0 {vdd}\n", trim_sources(code)),
        ("+ vbn1 vbp1 vcn1 vcp1 vdd 0 vdd vdd sahdsm_int1\n",
         "+ vbn1 vbp1 vcn1 vcp1 vdd 0 vddp1 vddn1 sahdsm_int1\nvmp1 vdd vddp1 0\nvmn1 vdd vddn1 0\n"),
        ("save v(outp) v(outn) v(p2) v(xint1.xp) v(xint1.xn)\n",
         "save v(outp) v(outn) v(p2) v(xint1.xp) v(xint1.xn) i(vmp1) i(vmn1)\n"),
        ("wrdata int1_step.txt vd p2\n",
         "wrdata int1_step.txt vd p2\nlet ia = -1\nlet ib = -1\n"
         "meas tran ia avg i(vmp1) from=200.3n to=590.9n\n"
         "meas tran ib avg i(vmn1) from=200.3n to=590.9n\n"
         "let ii = 0.5e6*(ia + ib)\necho \"p_i1_ua = $&ii\"\n"),
    ), layout=layout)
    if at_27c:
        body = ".param vdd=1.8\n.temp 27\n" + body
    d, f = run_deck(tag, body)
    tab = meas.read_wrdata(os.path.join(d, "int1_step.txt"))
    err_pct, _, _ = meas.settle(tab["time"], meas.column(tab, "vd"), meas.column(tab, "p2"))
    i1 = need(f, "p_i1_ua", tag)
    if i1 <= 0:
        raise ParamError(f"{tag} run: inverter current {i1:g} uA")
    return err_pct / 100.0, i1


def trimmed_step(layout, typical):
    """The trim as the part would have it (plan section 6): the code predicted from
    the current at code 8 at 1.8 V and 27 C (tools/meas.py trim_code, nominal
    INOM_UA), then the settling run at the corner with that code. At the typical
    corner, or when the code is 8, the first run serves. Returns (code, s1_err, i1)."""
    s8, i8 = step_run(layout, 8, at_27c=not typical, tag="step_code8_27c")
    code = meas.trim_code(i8, INOM_UA)
    if typical and code == 8:
        return code, s8, i8
    s, i = step_run(layout, code, tag="step")
    return code, s, i


def noise_run(layout):
    _, f = run_deck("noise", deck_body("benches/param_noise.sp", layout=layout))
    a1 = need(f, "p_a1", "noise")
    k1 = need(f, "p_k1", "noise")
    w = [need(f, n, "noise") for n in ("p_w1", "p_w2", "p_wb", "p_wod2")]
    if a1 <= 0 or k1 < 0 or min(w) < 0:
        raise ParamError(f"noise run: a1 {a1:g}, flicker {k1:g} or a white variance "
                         f"{min(w):g} out of range")
    # int1: the three per-sample variances add; int2: its phase-2 output noise referred
    # to its input by its coefficient a2 (returned as the output's rms, divided by the caller)
    return a1, k1, math.sqrt(w[0] + w[1] + w[2]), math.sqrt(w[3])


def dist_run(layout, code, a1, vref, curve):
    """int1's static error against the input that its gain curve `curve` = (g1u, g1e)
    does not hold, e(x) = e0 + g x + k2 x^2 + k3 x^3 in full scale, from
    benches/int1_dist.sp at trim code `code`; returns (e0, g, k2, k3)."""
    body = deck_body("benches/int1_dist.sp", subs=(
        ("vt0 t0 0 0\nvt1 t1 0 0\nvt2 t2 0 0\nvt3 t3 0 {vdd}\n", trim_sources(code)),),
        layout=layout)
    d, _ = run_deck("dist", body)
    tab = meas.read_wrdata(os.path.join(d, "int1_dist.txt"))
    *_, windows = int1_dist.schedule()
    (vo,), _ = samples_at_p1_falls(tab, ["vo"])
    try:
        return int1_dist.cubic(int1_dist.level_errors(vo, windows, a1, vref, curve))
    except int1_dist.DistError as e:
        raise ParamError(f"dist run: {e}") from e


COMP_DECISIONS = 24     # benches/param_comp.sp: 12 steps up, 12 down


def comp_run():
    _, f = run_deck("comp", deck_body("benches/param_comp.sp"))
    v = [need(f, f"p_cmp_{k}", "comp") for k in range(1, COMP_DECISIONS + 1)]
    d = [need(f, f"p_d_{k}", "comp") for k in range(1, COMP_DECISIONS + 1)]
    return comparator_thresholds(v, d)


def comparator_thresholds(v, d):
    """Offset and hysteresis from decisions d (0/1) on inputs v that rise then fall:
    the up threshold lies between the last 0 and the first 1 of the rising half,
    the down one between the last 1 and the first 0 of the falling half; each is
    taken at the midpoint. Returns (offset, hysteresis = up - down)."""
    k_top = int(np.argmax(v))
    up, dn = list(zip(v[:k_top + 1], d[:k_top + 1])), list(zip(v[k_top:], d[k_top:]))

    def threshold(pairs, to):
        for (va, da), (vb, db) in zip(pairs, pairs[1:]):
            if da != to and db == to:
                return 0.5 * (va + vb)
        raise ParamError("comp run: the comparator does not flip inside the ramp")

    if up[0][1] != 0 or dn[-1][1] != 0 or up[-1][1] != 1:
        raise ParamError("comp run: the ramp does not start and end below threshold "
                         "and top above it")
    t_up, t_dn = threshold(up, 1), threshold(dn, 0)
    return 0.5 * (t_up + t_dn), t_up - t_dn


MIM = re.compile(r"^x\S*\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\b(.*)$", re.M | re.I)


def mim_area(body, a, b):
    """Summed w*l (times m) of the MIM capacitors between nets a and b in body."""
    total = 0.0
    for m in MIM.finditer(body):
        if {m.group(1).lower(), m.group(2).lower()} != {a, b}:
            continue
        size = dict(re.findall(r"\b(w|l|m)=([0-9.eE+-]+)", m.group(3), re.I))
        size = {k.lower(): float(v) for k, v in size.items()}
        if "w" not in size or "l" not in size:
            raise ParamError(f"int2: a capacitor between {a} and {b} has no w or l")
        total += size["w"] * size["l"] * size.get("m", 1.0)
    return total


def int2_ratios(netlist_text):
    """a2 = Cs2/Cint2 and c = 2 Cdac2/Cs2 from the P half's capacitors, by their nets:
    on the schematic inside sahdsm_int2_half, on an extracted int2 (flat) under the
    half's flattened names."""
    block = subckt(netlist_text, "sahdsm_int2")
    if re.search(r"\bxhp_", block):
        body, (t, bs, bd, x, out) = block, ("xhp_t", "bsp", "xhp_bd", "xp", "outp")
    else:
        body, (t, bs, bd, x, out) = subckt(netlist_text, "sahdsm_int2_half"), ("t", "bs", "bd", "x", "out")
    cs, cd, ci = mim_area(body, t, bs), mim_area(body, t, bd), mim_area(body, x, out)
    if not (cs and cd and ci):
        raise ParamError("int2: Cs2, Cdac2 or Cint2 not found in the netlist")
    return cs / ci, 2 * cd / cs


def main(argv):
    without_dist = "--without-dist" in argv[1:]
    args = [a for a in argv[1:] if a != "--without-dist"]
    if len(args) != 1:
        print(__doc__.splitlines()[2].strip(), file=sys.stderr)
        return 2
    out = args[0]
    try:
        with open(env("SIGNOFF_NETLIST")) as f:
            net = f.read()
        layout = extracted(net)
        vref = float(env("SIGNOFF_VREF"))
        a2, c2 = int2_ratios(net)
        g1u, g1e, g2, s2 = gain_run(layout)
        typical = (abs(float(env("SIGNOFF_VDD")) - 1.8) < 1e-9
                   and abs(float(env("SIGNOFF_TEMP")) - 27) < 1e-9)
        code, s1, i1 = trimmed_step(layout, typical)
        a1, k1, n1, od2 = noise_run(layout)
        n2 = od2 / a2
        off, hyst = comp_run()
        if not without_dist:
            e0, g1, k2, k3 = dist_run(layout, code, a1, vref, (g1u, g1e))
    except (ParamError, meas.MeasError, OSError, ValueError) as e:
        print(f"model_params: {e}", file=sys.stderr)
        return 2
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    lines = [
        f"# sahdsm model parameters at {corner}, int1 {'extracted' if layout else 'schematic'};",
        "# GENERATED by tools/model_params.py from its own runs (gain, step, noise, comp, dist)",
        "# in this folder's params/; noise figures are ESTIMATES from .noise.",
        f"vref_v {vref:.6g}",
        f"a1 {a1:.6g}",
        f"a2 {a2:.6g}",
        f"c2 {c2:.6g}",
        f"g1_n {len(g1u)}",
    ]
    lines += [f"g1_u_{k} {u:.6g}" for k, u in enumerate(g1u)]
    lines += [f"g1_e_{k} {e:.6g}" for k, e in enumerate(g1e)]
    lines += [
        f"# trim code {code}, predicted from the current at code 8 at 1.8 V and 27 C",
        f"s1_err {s1:.6g}",
        f"s1_i_ua {i1:.6g}",
        f"i1_ua {i1:.6g}",
        f"n1_white_v {n1:.6g}",
        f"n1_flicker_v2 {k1:.6g}",
        f"g2_gain_db {g2:.6g}",
        f"s2_err {s2:.6g}",
        f"n2_white_v {n2:.6g}",
        f"cmp_offset_v {off:.6g}",
        f"cmp_hyst_v {hyst:.6g}",
    ]
    if without_dist:
        lines += ["# d1_x2 and d1_x3 not measured in this run (--without-dist): set to 0",
                  "d1_x2 0", "d1_x3 0"]
    else:
        lines += [f"# int1's error at the input: offset {e0:.4g} FS and gain error {g1:.4g}, "
                  "not taken (they move no SNDR); its distortion:",
                  f"d1_x2 {k2:.6g}", f"d1_x3 {k3:.6g}"]
    with open(out, "w") as f:
        f.write("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
