#!/usr/bin/env python3
"""sahdsm measurements on ngspice waveforms.

The benches write their vectors with

    set wr_singlescale
    set wr_vecnames
    wrdata FILE vec1 vec2 ...

in their run folder, and this program reads FILE and prints figures as
``name = number``, the form the sign-off reads. Every measurement here is
product code with its own tests (tests/test_meas.py). A measurement that
cannot be made (missing file or column, garbled line, too few clock edges, no
step) raises MeasError: the program then prints the reason on stderr and exits
with status 2, so that no figure, stale or invented, is printed.

Sub-commands (each names the bench and locked figure it serves):

  settle    int1_step, int2_step: settling error and overshoot of a step in a
            stretched phase 2 (settle_err_pct, overshoot_pct)
  overshoot bias_step: overshoot of a step response against its final value
  cm        int1_cm: largest distance of the output common mode from its
            target (a number, or a column's mean over the cycle before the
            step), sampled at the end of every phase after a step
  gain      int1_gain: open-loop gain seen at the summing node, least over a
            differential output range
  density   whole: mean bitstream density against a DC input, and the
            state-corrected density
  power     whole: supply power over whole clock cycles
  current   trim, startup: mean current over whole clock cycles
  startup   startup: time for the output common mode to settle within a band
            of the run's own converged end
"""

import argparse
import math
import sys

import numpy as np


class MeasError(Exception):
    """A measurement that cannot be made."""


# ---------------------------------------------------------------- reading

def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of column name -> numpy array; the first column is 'time'.
    Fails on a missing or empty file, a missing header, a line with the wrong
    number of fields or a field that is not a number, and a time axis that
    does not increase.
    """
    try:
        with open(path) as f:
            lines = [ln for ln in f.read().splitlines() if ln.strip()]
    except OSError as e:
        raise MeasError(f"cannot read {path}: {e.strerror}")
    if not lines:
        raise MeasError(f"{path} is empty")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise MeasError(f"{path}: first line is not a header starting with 'time' "
                        "(write it with wr_singlescale and wr_vecnames)")
    if len(set(names)) != len(names):
        raise MeasError(f"{path}: repeated column names in the header")
    rows = []
    for k, ln in enumerate(lines[1:], start=2):
        fields = ln.split()
        if len(fields) != len(names):
            raise MeasError(f"{path}:{k}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(x) for x in fields])
        except ValueError:
            raise MeasError(f"{path}:{k}: a field is not a number: {ln.strip()[:60]}")
    if len(rows) < 2:
        raise MeasError(f"{path}: fewer than two samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasError(f"{path}: a value is not finite")
    t = data[:, 0]
    if np.any(np.diff(t) < 0):
        raise MeasError(f"{path}: time does not increase")
    return {n: data[:, i] for i, n in enumerate(names)}


def column(table, name):
    if name not in table:
        raise MeasError(f"no column '{name}' (have: {', '.join(table)})")
    return table[name]


# ---------------------------------------------------------------- waveform helpers

def value_at(t, v, when):
    """Linear interpolation of v at time `when`, which must lie inside t."""
    if when < t[0] or when > t[-1]:
        raise MeasError(f"time {when:.4g} s is outside the record "
                        f"({t[0]:.4g} to {t[-1]:.4g} s)")
    return float(np.interp(when, t, v))


def crossings(t, v, level, rising):
    """Times at which v crosses `level` upward (rising) or downward."""
    above = v > level
    if rising:
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    out = []
    for i in idx:
        v0, v1 = v[i], v[i + 1]
        out.append(t[i] + (level - v0) * (t[i + 1] - t[i]) / (v1 - v0))
    return np.array(out)


def clock_pulses(t, clk):
    """High pulses of a clock as (rise, fall) pairs, threshold at mid swing.

    Only pulses whose rise and fall are both inside the record count.
    """
    lo, hi = float(np.min(clk)), float(np.max(clk))
    if hi - lo < 0.2:
        raise MeasError(f"clock swings only {hi - lo:.3f} V: not a clock")
    level = 0.5 * (lo + hi)
    rises = crossings(t, clk, level, True)
    falls = crossings(t, clk, level, False)
    pulses = []
    for r in rises:
        later = falls[falls > r]
        if later.size:
            pulses.append((float(r), float(later[0])))
    return pulses


def falling_edges(t, clk):
    return [f for _, f in clock_pulses(t, clk)]


def step_time(t, stim):
    """Time of the single largest step in a stimulus: where it crosses the
    midpoint between its starting and final values."""
    v0, v1 = float(stim[0]), float(stim[-1])
    if abs(v1 - v0) < 1e-6:
        raise MeasError("the stimulus has no step")
    xs = crossings(t, stim, 0.5 * (v0 + v1), v1 > v0)
    if xs.size == 0:
        raise MeasError("the stimulus never crosses its midpoint")
    return float(xs[0])


# ---------------------------------------------------------------- measurements

def overshoot_pct(t, v, t_from, v0, v_final):
    """Largest excursion of v beyond v_final, in the direction of the step
    v0 -> v_final, over t >= t_from, as a percent of the step; 0 if none."""
    step = v_final - v0
    if abs(step) < 1e-6:
        raise MeasError(f"step of {step:.3g} is too small to measure")
    sel = t >= t_from
    if not np.any(sel):
        raise MeasError("no samples after the step")
    beyond = (v[sel] - v_final) * math.copysign(1.0, step)
    return max(0.0, float(np.max(beyond))) / abs(step) * 100.0


def settle(t, vd, p2, margin=0.5e-9):
    """Step in a stretched phase 2.

    The stretched pulse is the longest high pulse of p2; it must be at least
    three times the median of the others. Its rise is the start of the step;
    the nominal end of phase 2 is its rise plus the median width; the final
    value is taken at its own fall. Both samples are taken `margin` before
    the (nominal or real) fall. Returns (settle_err_pct, overshoot_pct, step).
    Overshoot counts only once the response has crossed half of the step
    (after the kick at the start of phase 2).
    """
    pulses = clock_pulses(t, p2)
    if len(pulses) < 3:
        raise MeasError(f"{len(pulses)} phase-2 pulses: need two normal and one stretched")
    widths = np.array([f - r for r, f in pulses])
    k = int(np.argmax(widths))
    normal = np.delete(widths, k)
    w_nom = float(np.median(normal))
    if widths[k] < 3 * w_nom:
        raise MeasError(f"no stretched phase 2: longest {widths[k]*1e9:.1f} ns, "
                        f"median {w_nom*1e9:.1f} ns")
    rise, fall = pulses[k]
    v0 = value_at(t, vd, rise)
    v_end = value_at(t, vd, rise + w_nom - margin)
    v_final = value_at(t, vd, fall - margin)
    step = v_final - v0
    if abs(step) < 1e-3:
        raise MeasError(f"step of {step*1e3:.3f} mV is too small to measure")
    err = abs(v_end - v_final) / abs(step) * 100.0
    sel = (t >= rise) & (t <= fall - margin)
    half = np.nonzero((vd[sel] - v0) * math.copysign(1.0, step) >= 0.5 * abs(step))[0]
    if half.size == 0:
        raise MeasError("the response never reaches half of its step")
    t_half = float(t[sel][half[0]])
    tt = t[(t >= t_half) & (t <= fall - margin)]
    vv = vd[(t >= t_half) & (t <= fall - margin)]
    ov = overshoot_pct(tt, vv, t_half, v0, v_final)
    return err, ov, step


def mean_over_last_cycle(t, y, clk, when):
    """Mean of y over the last whole cycle of clk before `when`: between the
    last two falling edges of clk before it. A level read this way (the
    common-mode target, VREF at the block) is not thrown off by a kick that
    happens to fall on the instant `when`."""
    edges = [f for f in falling_edges(t, clk) if f <= when]
    if len(edges) < 2:
        raise MeasError(f"{len(edges)} falling clock edges before "
                        f"{when*1e9:.1f} ns: need a whole cycle")
    return window_mean(t, y, edges[-2], edges[-1])


def cm_error(t, vcm, clocks, t_step, target):
    """Largest |vcm - target| sampled at each falling edge of every clock in
    `clocks` after t_step (the end of each phase), in volts."""
    edges = []
    for clk in clocks:
        edges += [f for f in falling_edges(t, clk) if f > t_step]
    if len(edges) < 4:
        raise MeasError(f"only {len(edges)} phase ends after the step")
    edges.sort()
    dev = [abs(value_at(t, vcm, e - 0.5e-9) - target) for e in edges]
    return max(dev), len(edges)


def gain(vo, vx, span, window=0.1):
    """Least open-loop gain -d(vo)/d(vx) over |vo| <= span.

    vo, vx: differential output and summing node sampled once a cycle. At each
    sample inside the span, a straight line is fitted to vx against vo over
    the samples within +-window of it; the gain is minus the inverse slope.
    The samples must reach both ends of the span.
    """
    vo = np.asarray(vo, float)
    vx = np.asarray(vx, float)
    if vo.size < 8:
        raise MeasError(f"{vo.size} samples: too few for a gain curve")
    if vo.min() > -span or vo.max() < span:
        raise MeasError(f"output covers {vo.min():.3f} to {vo.max():.3f} V, "
                        f"not +-{span} V")
    least = math.inf
    for c in vo[np.abs(vo) <= span + 1e-9]:
        sel = np.abs(vo - c) <= window
        if np.count_nonzero(sel) < 3:
            raise MeasError(f"fewer than 3 samples within {window} V of {c:.3f} V")
        slope = np.polyfit(vo[sel], vx[sel], 1)[0]     # d(vx)/d(vo)
        if slope >= 0:
            raise MeasError(f"summing node moves with the output at {c:.3f} V: "
                            "not an inverting gain")
        least = min(least, -1.0 / slope)
    return least


def density(bits, x, start, n):
    """Mean bitstream density error against a DC input.

    bits: decisions 0/1, one a cycle; x: the input as a fraction of full
    scale; the window holds n cycles from index `start`. Returns the error
    |(2d - 1) - x| in percent of full scale, and d.
    """
    bits = np.asarray(bits)
    if start < 0 or start + n > bits.size:
        raise MeasError(f"window {start}..{start + n} outside {bits.size} decisions")
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasError("decisions are not all 0 or 1")
    d = float(np.mean(bits[start:start + n]))
    return abs((2 * d - 1) - x) * 100.0, d


def corrected_density(bits, u1, x, start, n, a1):
    """State-corrected estimate: from u1[k+1] = u1[k] + a1 (x - v[k]),
    x = mean(v) + (u1[start+n] - u1[start]) / (a1 n), v = 2 bit - 1.
    u1 is normalised to full scale, sampled once a cycle at the same instants
    as the decisions (u1[k] before decision k is applied). Returns the error
    of that estimate against x, in percent of full scale."""
    bits = np.asarray(bits)
    u1 = np.asarray(u1, float)
    if start + n >= u1.size:
        raise MeasError("u1 needs a sample after the window")
    v = 2.0 * bits[start:start + n] - 1.0
    est = float(np.mean(v)) + (u1[start + n] - u1[start]) / (a1 * n)
    return abs(est - x) * 100.0


def window_mean(t, y, t0, t1):
    """Mean of y over [t0, t1] by a trapezoid on the record's own points.

    The simulator's points are uneven: dense on the clock edges, where the
    supply current has its sub-nanosecond spikes, sparse between them. Only
    the window's two ends are interpolated; every point inside is used as it
    is, so a spike narrower than any uniform grid is integrated in full (a
    resampled grid coarser than the spike aliases it)."""
    if not t0 < t1:
        raise MeasError(f"empty window {t0:.4g} to {t1:.4g} s")
    y0 = value_at(t, y, t0)
    y1 = value_at(t, y, t1)
    inside = (t > t0) & (t < t1)
    tw = np.concatenate(([t0], t[inside], [t1]))
    yw = np.concatenate(([y0], y[inside], [y1]))
    return float(np.trapezoid(yw, tw) / (t1 - t0))


def mean_over_cycles(t, y, clk, first, count):
    """Mean of y over `count` whole clock cycles, from the rising edge number
    `first` (0-based) of clk to rising edge number first + count, on the
    record's own points (window_mean)."""
    rises = [r for r, _ in clock_pulses(t, clk)]
    if first < 0 or count < 1 or first + count > len(rises) - 1:
        raise MeasError(f"need rising edges {first}..{first + count}, "
                        f"record has {len(rises)}")
    return window_mean(t, y, rises[first], rises[first + count])


def worst(values, nominal):
    """The value farthest from nominal."""
    if len(values) == 0:
        raise MeasError("no values")
    return max(values, key=lambda v: abs(v - nominal))


def worst_err_pct(values, nominal):
    """Largest |value - nominal| / nominal, in percent."""
    if nominal <= 0:
        raise MeasError("nominal must be positive")
    return abs(worst(values, nominal) - nominal) / nominal * 100.0


def trim_code(i8, inom, step=0.025, mid=8, top=15):
    """Trim code predicted from the current at code `mid`: the output scales
    as (0.8 + step code), so code = mid + round((inom / i8 - 1) / step),
    clipped to 0..top. A current too low asks for a higher code."""
    if not (i8 > 0 and math.isfinite(i8)):
        raise MeasError(f"current at code {mid} is {i8}: no bias")
    code = mid + int(math.floor((inom / i8 - 1.0) / step + 0.5))
    return min(top, max(0, code))


def phase_ends(t, v, clk, after, margin=0.5e-9):
    """Times of the falls of clk after `after`, and v sampled `margin` before each."""
    edges = np.array([f for f in falling_edges(t, clk) if f - margin > after])
    return edges, np.array([value_at(t, v, e - margin) for e in edges])


def clock_period(t, clk):
    """Median time between rises of a clock."""
    rises = [r for r, _ in clock_pulses(t, clk)]
    if len(rises) < 3:
        raise MeasError(f"{len(rises)} clock pulses: too few for a period")
    return float(np.median(np.diff(rises)))


def end_means(t, v, window, count):
    """Means of v over the last `count` windows of `window` seconds, the last one
    ending at the record's end, oldest first (window_mean, on the record's own
    points, as ngspice's meas avg takes them)."""
    stop = float(t[-1])
    if stop - count * window < t[0]:
        raise MeasError(f"the record ({(stop - t[0])*1e6:.2f} us) is shorter than "
                        f"{count} windows of {window*1e6:.3f} us at its end")
    return [window_mean(t, v, stop - (count - k) * window, stop - (count - k - 1) * window)
            for k in range(count)]


def converged_end(means, limit):
    """Spread (largest less smallest) of the end's window means, or MeasError
    unless it is under `limit`: the level has then moved by less than `limit`
    from any window to any later one."""
    if len(means) < 2:
        raise MeasError(f"{len(means)} window means: too few to show an end")
    spread = float(max(means) - min(means))
    if not spread < limit:
        moves = ", ".join(f"{(b - a)*1e3:+.2f}" for a, b in zip(means, means[1:]))
        raise MeasError(f"the end has not converged: its window means spread "
                        f"{spread*1e3:.2f} mV (moves {moves} mV), limit {limit*1e3:.2f} mV")
    return spread


def settle_time(t, v, clk, t0, band, level, hold):
    """Time from t0 until v, sampled 0.5 ns before each falling edge of clk,
    enters and stays within +-band of `level`. The samples must lie in the band
    for at least `hold` seconds before the record ends."""
    te, s = phase_ends(t, v, clk, t0)
    if len(s) < 8:
        raise MeasError(f"only {len(s)} samples after start")
    outside = np.nonzero(np.abs(s - level) > band)[0]
    first = 0 if outside.size == 0 else int(outside[-1] + 1)
    if first >= len(s):
        raise MeasError("not settled by the end: the last sample is outside the band")
    if te[-1] - te[first] < hold:
        raise MeasError(f"not settled with margin: in the band for only "
                        f"{(te[-1] - te[first])*1e6:.2f} us before the end, "
                        f"less than {hold*1e6:.2f} us")
    return float(te[first] - t0)


def startup(t, v, clk, supply, band, cycles, windows, limit, hold):
    """Start-up from the supply's ramp (its 10 % point) to the settled level, the
    level being the run's own end: the mean of the phase ends over the last
    window of `cycles` clock periods. The means of v over the last `windows` such
    windows must lie within `limit` of one another (converged_end). Returns the
    settle time, the level and the spread."""
    top = float(np.max(supply))
    if not top > 0 or not np.any(supply > 0.1 * top):
        raise MeasError("the supply never ramps")
    t0 = float(crossings(t, supply, 0.1 * top, True)[0])
    window = cycles * clock_period(t, clk)
    means = end_means(t, v, window, windows)
    if t[-1] - windows * window < t0:
        raise MeasError("the end's windows reach back before the supply's ramp")
    spread = converged_end(means, limit)
    _, s = phase_ends(t, v, clk, t[-1] - window)
    if len(s) < cycles - 1:
        raise MeasError(f"only {len(s)} phase ends in the last window of {cycles} periods")
    level = float(np.mean(s))
    return settle_time(t, v, clk, t0, band, level, hold), level, spread


# ---------------------------------------------------------------- command line

def emit(name, value):
    if not math.isfinite(value):
        raise MeasError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = p.add_subparsers(dest="cmd", required=True)

    s = sub.add_parser("settle")
    s.add_argument("file")
    s.add_argument("--signal", default="vd")
    s.add_argument("--clock", default="p2")

    s = sub.add_parser("overshoot")
    s.add_argument("file")
    s.add_argument("--signal", required=True)
    s.add_argument("--stimulus", required=True)

    s = sub.add_parser("cm")
    s.add_argument("file")
    s.add_argument("--signal", default="vcm")
    s.add_argument("--stimulus", required=True)
    s.add_argument("--target", required=True, help="a column name or a number (V)")
    s.add_argument("--clocks", default="p1,p2")

    s = sub.add_parser("gain")
    s.add_argument("file")
    s.add_argument("--out", default="vo")
    s.add_argument("--sum", default="vx")
    s.add_argument("--clock", default="p1")
    s.add_argument("--span", type=float, default=0.3)
    s.add_argument("--also", type=float, default=None,
                   help="a second span, printed as gain_db_<mV> where covered")

    s = sub.add_parser("density")
    s.add_argument("file")
    s.add_argument("--bits", default="bs")
    s.add_argument("--input", default="vin")
    s.add_argument("--u1", default="u1")
    s.add_argument("--fs", default="vref", help="full scale: a column name or a number")
    s.add_argument("--clock", default="p1")
    s.add_argument("--skip", type=int, default=20)
    s.add_argument("--cycles", type=int, default=200)
    s.add_argument("--a1", type=float, default=0.25)
    s.add_argument("--u2", help="int2's output column: also print the window's start state")

    s = sub.add_parser("power")
    s.add_argument("file")
    s.add_argument("--pairs", required=True,
                   help="current,voltage column pairs: i1:v1,i2:v2 (current into the IP)")
    s.add_argument("--clock", default="p1")
    s.add_argument("--skip", type=int, default=20)
    s.add_argument("--cycles", type=int, default=200)

    s = sub.add_parser("current")
    s.add_argument("file")
    s.add_argument("--signal", required=True)
    s.add_argument("--clock", default="p1")
    s.add_argument("--skip", type=int, required=True)
    s.add_argument("--cycles", type=int, required=True)
    s.add_argument("--name", required=True)
    s.add_argument("--scale", type=float, default=1e6)

    s = sub.add_parser("startup")
    s.add_argument("file")
    s.add_argument("--signal", default="vcm")
    s.add_argument("--supply", default="vdd")
    s.add_argument("--clock", default="p1")
    s.add_argument("--band", type=float, default=5e-3)
    s.add_argument("--cycles", type=int, default=26,
                   help="clock periods in each end window (26: 5.08 us at 5.12 MHz)")
    s.add_argument("--windows", type=int, default=3,
                   help="end windows whose means must agree")
    s.add_argument("--spread", type=float, default=1e-3,
                   help="largest spread of the end windows' means (V)")
    s.add_argument("--hold", type=float, default=5e-6,
                   help="time in the band before the end that a settled run shows (s)")

    a = p.parse_args(argv)
    try:
        tab = read_wrdata(a.file)
        t = tab["time"]
        if a.cmd == "settle":
            err, ov, _ = settle(t, column(tab, a.signal), column(tab, a.clock))
            emit("settle_err_pct", err)
            emit("overshoot_pct", ov)
        elif a.cmd == "overshoot":
            v = column(tab, a.signal)
            ts = step_time(t, column(tab, a.stimulus))
            v0 = value_at(t, v, ts)
            emit("overshoot_pct", overshoot_pct(t, v, ts, v0, float(v[-1])))
        elif a.cmd == "cm":
            ts = step_time(t, column(tab, a.stimulus))
            clocks = [column(tab, c) for c in a.clocks.split(",")]
            try:
                target = float(a.target)
            except ValueError:
                target = mean_over_last_cycle(t, column(tab, a.target), clocks[0], ts)
            worst, n = cm_error(t, column(tab, a.signal), clocks, ts, target)
            emit("cm_err_mv", worst * 1e3)
        elif a.cmd == "gain":
            ends = falling_edges(t, column(tab, a.clock))
            vo = [value_at(t, column(tab, a.out), e - 0.5e-9) for e in ends]
            vx = [value_at(t, column(tab, a.sum), e - 0.5e-9) for e in ends]
            emit("gain_db", 20 * math.log10(gain(vo, vx, a.span)))
            if a.also:
                try:
                    g2 = gain(vo, vx, a.also)
                    emit(f"gain_db_{int(round(a.also*1e3))}mv", 20 * math.log10(g2))
                except MeasError as e:
                    print(f"note: gain over +-{a.also} V not measured: {e}", file=sys.stderr)
        elif a.cmd == "density":
            _density_cmd(tab, t, a)
        elif a.cmd == "power":
            clk = column(tab, a.clock)
            total = 0.0
            for pair in a.pairs.split(","):
                i_name, v_name = pair.split(":")
                pw = column(tab, i_name) * column(tab, v_name)
                total += mean_over_cycles(t, pw, clk, a.skip, a.cycles)
            emit("power_uw", total * 1e6)
        elif a.cmd == "current":
            m = mean_over_cycles(t, column(tab, a.signal), column(tab, a.clock),
                                 a.skip, a.cycles)
            emit(a.name, m * a.scale)
        elif a.cmd == "startup":
            settled, level, spread = startup(
                t, column(tab, a.signal), column(tab, a.clock), column(tab, a.supply),
                a.band, a.cycles, a.windows, a.spread, a.hold)
            emit("settle_us", settled * 1e6)
            emit("end_us", float(t[-1]) * 1e6)
            emit("end_level_v", level)
            emit("end_spread_mv", spread * 1e3)
    except MeasError as e:
        print(f"meas {a.cmd}: {e}", file=sys.stderr)
        return 2
    return 0


def _number_or_column(tab, spec, t, when):
    try:
        return float(spec)
    except ValueError:
        return value_at(t, column(tab, spec), when)


def _density_cmd(tab, t, a):
    clk = column(tab, a.clock)
    pulses = clock_pulses(t, clk)
    # one decision a cycle: the comparator decides at the rise of phase 1 and
    # the latch holds D to the next one; read it at the end of phase 1.
    ends = [f for _, f in pulses]
    bs = column(tab, a.bits)
    lo, hi = float(np.min(bs)), float(np.max(bs))
    if hi - lo < 0.5:
        raise MeasError(f"bitstream swings only {hi - lo:.3f} V: stuck")
    level = 0.5 * (lo + hi)
    samples = [value_at(t, bs, e - 0.5e-9) for e in ends]
    if any(abs(s - level) < 0.25 * (hi - lo) for s in samples):
        raise MeasError("a decision is not at a logic level when it is read")
    bits = np.array([1 if s > level else 0 for s in samples])
    fs = _number_or_column(tab, a.fs, t, ends[0])
    vin = column(tab, a.input)
    xs = np.array([value_at(t, vin, e - 0.5e-9) / fs for e in ends])
    x = float(np.mean(xs[a.skip:a.skip + a.cycles]))
    err, d = density(bits, x, a.skip, a.cycles)
    emit("density_err_pct", err)
    emit("density", d)
    emit("input_fs", x)
    if a.u1 in tab:
        u1 = np.array([value_at(t, tab[a.u1], e - 0.5e-9) / fs for e in ends])
        emit("density_corr_err_pct",
             corrected_density(bits, u1, x, a.skip, a.cycles, a.a1))
    if a.u2:
        # the state at the window's first decision (end of its phase 1), in FS: where
        # a model of the loop starts to run the same window (review R5)
        if a.u1 not in tab:
            raise MeasError(f"no column {a.u1} for the start state")
        when = ends[a.skip] - 0.5e-9
        emit("u1_start_fs", value_at(t, tab[a.u1], when) / fs)
        emit("u2_start_fs", value_at(t, column(tab, a.u2), when) / fs)


if __name__ == "__main__":
    sys.exit(main())
