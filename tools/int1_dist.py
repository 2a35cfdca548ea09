#!/usr/bin/env python3
"""int1's static distortion at the loop's input, from a run at four DC levels.

    python3 tools/int1_dist.py sources > benches/int1_dist_sources.inc

writes the sources of benches/int1_dist.sp: INP and INN through their 1 kohm at the
levels of LEVELS in turn, and the comparator's decision D as the ideal loop would
give it at each level. Each level's decisions repeat with a short period once the
loop has settled on it, and over one period their mean is exactly the level, so
int1's output u1 comes back to where it was but for int1's own error. The drift of
u1 over one period, read at the end of phase 1, is that error summed over the
period; divided by the period, a1 and VREF it is int1's error e(x) at the input,
in full scale. A cubic through the four levels gives the model's distortion
terms (tools/model_params.py).
"""

import sys

import numpy as np

# LEVELS
# Each level (of VREF) with the period of its decisions in the ideal loop, entered in
# this order: each settles on a short period there (+-0.5 on 4 after +-1/3, where
# it takes 8 from rest), and the run takes 38 cycles. Each pair of opposite levels is
# run back to back, so a slow drift of d a level reads as d/2 in each pair's odd part
# and moves the cubic term by about 3.6 d.
LEVELS = ((-1 / 3, 3), (1 / 3, 6), (-0.5, 4), (0.5, 4))
LEAD_FIRST = 8          # cycles from the deck's start state to the first window
LEAD = 4                # cycles from a level change to its window
HISTORY = 2             # decisions before a window that must repeat at its end
A1, A2, C2 = 0.25, 0.5, 0.5

TCLK = 195.3125e-9
FIRST_RISE = 5e-9       # the CLK source's first rise
LEVEL_AT = TCLK / 2 + 20e-9   # the input moves this long after CLK rises, inside phase 2
D_AT = 3e-9             # D moves this long after CLK rises, as the latch does
EDGE_IN, EDGE_D = 1e-9, 0.2e-9


class DistError(Exception):
    """A distortion reading that cannot be made."""


def schedule():
    """The run's cycles: x, the input level that the sources take in the cycle's
    phase 2, and the decision bit of each, and one window a level, (level, first
    cycle, period). The decisions are those of the ideal loop (plan section 1) from
    u1 = u2 = 0, as the deck starts, carried across the level changes. A level's
    window starts at least LEAD cycles after the change and HISTORY cycles after the
    ideal loop's state first comes back to itself one period later, so the decisions
    of the window's last HISTORY + 1 cycles are those of its first, and the held
    output, whose phase-1 move depends on them, is read in the same phase of the
    pattern at both ends. The window's closing sample is read at the end of the next
    level's first phase 1; the sources move only in that cycle's phase 2, so the
    cycle integrates the old level's INP and the new level's INN: its x is the mean
    of the two levels. The run's last level gets one cycle more for its closing sample."""
    xs, src, bits, windows = [], [], [], []
    u1 = u2 = 0.0

    def step(x, level):
        nonlocal u1, u2
        v = 1.0 if u2 >= 0 else -1.0
        xs.append(x)
        src.append(level)
        bits.append(1 if v > 0 else 0)
        u1, u2 = u1 + A1 * (x - v), u2 + A2 * (u1 - C2 * v)

    previous = None
    for k, (level, period) in enumerate(LEVELS):
        lead = LEAD_FIRST if k == 0 else LEAD
        first = len(xs)
        states, start = [(u1, u2)], None
        while start is None or len(states) <= start + period:
            if len(states) > lead + 4 * period + 16:
                raise DistError(f"level {level}: the ideal loop finds no period of {period}")
            mixed = previous is not None and len(states) == 1
            step(0.5 * (previous + level) if mixed else level, level)
            states.append((u1, u2))
            j = len(states) - 1 - period
            if start is None and j >= 1 and abs(states[j][0] - u1) < 1e-9 \
                    and abs(states[j][1] - u2) < 1e-9:
                start = max(j + HISTORY, lead)
        # the cycle that reads the closing sample is the next level's first
        del xs[first + start + period:], src[first + start + period:], \
            bits[first + start + period:]
        u1, u2 = states[start + period]
        start += first
        window = [2 * b - 1 for b in bits[start:start + period]]
        if abs(sum(window) / period - level) > 1e-12:
            raise DistError(f"level {level}: the window's decisions average "
                            f"{sum(window) / period:g}, not the level")
        windows.append((level, start, period))
        previous = level
    step(previous, previous)
    return np.array(xs), np.array(src), np.array(bits), windows


def pwl(values, at, edge):
    """PWL points of a level held per cycle, each change at `at` into its cycle."""
    pts = [(0.0, values[0])]
    for n in range(1, len(values)):
        if values[n] != values[n - 1]:
            t = FIRST_RISE + n * TCLK + at
            pts += [(t, values[n - 1]), (t + edge, values[n])]
    return pts


def sources_text():
    xs, src, bits, windows = schedule()
    ncy = len(xs)

    def line(name, nodes, pts, fmt):
        pairs = [f"{t:.9g} {fmt(v)}" for t, v in pts]
        rows = [" ".join(pairs[k:k + 4]) for k in range(0, len(pairs), 4)]
        return f"{name} {nodes} pwl(" + "\n+ ".join(rows) + ")"

    def level(sign):
        return lambda v: f"{{0.9 {'+' if sign * v >= 0 else '-'} {abs(v):.12g}*vref/2}}"

    out = [
        "* int1_dist_sources.inc: GENERATED by tools/int1_dist.py (python3 tools/int1_dist.py",
        "* sources); do not edit by hand. Levels, periods and first cycles of the windows:",
    ]
    out += [f"*   x = {lv:+.4f}: cycles {s} to {s + p}, period {p}" for lv, s, p in windows]
    out += [
        f".param ncy = {ncy}",
        line("vinp", "inps 0", pwl(list(src), LEVEL_AT, EDGE_IN), level(1)),
        line("vinn", "inns 0", pwl(list(src), LEVEL_AT, EDGE_IN), level(-1)),
        line("vd", "ds 0", pwl(list(bits), D_AT, EDGE_D), lambda b: "{vdd}" if b else "0"),
        line("vdb", "dbs 0", pwl(list(bits), D_AT, EDGE_D), lambda b: "0" if b else "{vdd}"),
    ]
    return "\n".join(out) + "\n"


# ---------------------------------------------------------------- measurement

def level_errors(u1, windows, a1, vref, curve=None):
    """int1's error at each level, in full scale at the input: the drift of u1 (V,
    one sample a cycle, at the end of phase 1) over the level's window, over
    period * a1 * vref. With curve = (u, e), int1's gain curve as the model takes
    it (summing-node voltage e against output u, V), the curve's own share over the
    window, the mean of e(u1)/vref over its cycles, is taken off: what is left is
    what the model's curve does not hold."""
    u1 = np.asarray(u1, dtype=float)
    if not np.all(np.isfinite(u1)):
        raise DistError("a sample of u1 is not a number")
    if a1 <= 0 or vref <= 0:
        raise DistError(f"a1 {a1:g} and vref {vref:g} must be > 0")
    out = []
    for level, start, period in windows:
        if start + period >= u1.size:
            raise DistError(f"level {level}: {u1.size} samples, the window needs "
                            f"{start + period + 1}")
        e = (u1[start + period] - u1[start]) / (period * a1 * vref)
        if curve is not None:
            e -= float(np.mean(np.interp(u1[start:start + period], *curve))) / vref
        out.append((level, e))
    return out


def cubic(points):
    """e(x) = e0 + g x + k2 x^2 + k3 x^3 through (x, e) points, least squares over
    four or more distinct levels; returns (e0, g, k2, k3)."""
    x = np.array([p[0] for p in points], dtype=float)
    e = np.array([p[1] for p in points], dtype=float)
    if np.unique(x).size < 4:
        raise DistError(f"{np.unique(x).size} distinct levels: a cubic needs 4")
    basis = np.column_stack([np.ones_like(x), x, x ** 2, x ** 3])
    return tuple(float(c) for c in np.linalg.lstsq(basis, e, rcond=None)[0])


def main(argv):
    if argv[1:] != ["sources"]:
        print(__doc__.splitlines()[2].strip(), file=sys.stderr)
        return 2
    sys.stdout.write(sources_text())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
