"""Tests of tools/int1_dist.py: the schedule of levels and decisions, the committed
sources it generates, and the distortion reading on known answers and broken input."""

import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import int1_dist as dist  # noqa: E402

VREF = 0.9


def held_u1(e_of_x, a1=0.25, u1_0=0.0, curve=None):
    """u1 (V) at the end of each phase 1 of the deck's run, for an int1 whose charge
    carries the error e(x) at its input and, with curve = (u, e), the model's gain
    curve: u1[n+1] = u1[n] + a1 (x - v + e(x) + e_curve(u1[n])/VREF) VREF."""
    xs, _, bits, _ = dist.schedule()
    u = [u1_0]
    for x, b in zip(xs, bits):
        leak = np.interp(u[-1], *curve) / VREF if curve is not None else 0.0
        u.append(u[-1] + a1 * (x - (2 * b - 1) + e_of_x(x) + leak) * VREF)
    return np.array(u)


def test_windows_hold_whole_periods_of_the_level():
    xs, src, bits, windows = dist.schedule()
    assert [w[0] for w in windows] == pytest.approx([-1 / 3, 1 / 3, -0.5, 0.5])
    for level, start, period in windows:
        v = 2 * bits[start:start + period] - 1
        assert np.all(xs[start:start + period] == level)
        assert np.all(src[start:start + period] == level)
        assert v.mean() == pytest.approx(level, abs=1e-12)
        # the decisions that set the held output's phase-1 move repeat at the end
        for k in range(-dist.HISTORY, 1):
            assert bits[start + k] == bits[start + period + k]


def test_a_level_change_moves_the_sources_in_phase_2():
    # the boundary cycle integrates the old INP and the new INN: x is their mean, and
    # the sources move after the fall of P1 (about tclk/2 + a few ns) and well before
    # the end of phase 2
    xs, src, _, windows = dist.schedule()
    for (old, _, _), (_, start, _) in zip(windows, windows[1:]):
        c = np.flatnonzero(src == src[start])[0]
        assert src[c - 1] == old and xs[c] == pytest.approx(0.5 * (old + src[c]))
    assert dist.TCLK / 2 + 5e-9 < dist.LEVEL_AT < dist.TCLK - 30e-9
    assert len(xs) == 38


def test_an_error_free_int1_reads_zero():
    *_, windows = dist.schedule()
    errs = dist.level_errors(held_u1(lambda x: 0.0), windows, 0.25, VREF)
    assert max(abs(e) for _, e in errs) < 1e-12


def test_known_cubic_is_read_back_with_its_signs():
    *_, windows = dist.schedule()
    for coef in ((2e-5, 4.8e-3, -1e-4, 3e-4), (0.0, -1e-3, 2e-4, -6e-4)):
        e = lambda x, c=coef: c[0] + c[1] * x + c[2] * x ** 2 + c[3] * x ** 3  # noqa: E731
        got = dist.cubic(dist.level_errors(held_u1(e, u1_0=0.1), windows, 0.25, VREF))
        assert got == pytest.approx(coef, abs=1e-9)
    # a factor of 2 in the error reads twice the terms
    e1 = dist.cubic(dist.level_errors(held_u1(lambda x: 3e-4 * x ** 3), windows, 0.25, VREF))
    e2 = dist.cubic(dist.level_errors(held_u1(lambda x: 6e-4 * x ** 3), windows, 0.25, VREF))
    assert e2[3] == pytest.approx(2 * e1[3], rel=1e-6)


def test_the_gain_curves_share_is_taken_off():
    # a gain of 60 dB falling at the ends: read with the curve, only e(x) is left;
    # read without it, the leak shows as a gain error of the input
    gu = np.linspace(-0.9, 0.9, 19)
    curve = (gu, -gu / 1000 - 0.01 * gu ** 3)
    *_, windows = dist.schedule()
    u = held_u1(lambda x: 3e-4 * x ** 3, curve=curve)
    with_curve = dist.cubic(dist.level_errors(u, windows, 0.25, VREF, curve=curve))
    assert with_curve == pytest.approx((0, 0, 0, 3e-4), abs=1e-9)
    without = dist.cubic(dist.level_errors(u, windows, 0.25, VREF))
    assert abs(without[1]) > 1e-4


def test_the_measured_a1_scales_the_reading():
    # int1 with a1 = 0.2507 read with that a1 gives the error itself; read with 0.25
    # it reads 0.28 % high
    *_, windows = dist.schedule()
    u = held_u1(lambda x: 5e-4 * x ** 3, a1=0.2507)
    assert dist.cubic(dist.level_errors(u, windows, 0.2507, VREF))[3] == pytest.approx(5e-4, rel=1e-6)
    assert dist.cubic(dist.level_errors(u, windows, 0.25, VREF))[3] == pytest.approx(5e-4 * 1.0028, rel=1e-6)


def test_short_garbled_or_thin_input_fails():
    *_, windows = dist.schedule()
    u = held_u1(lambda x: 0.0)
    with pytest.raises(dist.DistError, match="samples"):
        dist.level_errors(u[:-2], windows, 0.25, VREF)
    bad = u.copy()
    bad[10] = np.nan
    with pytest.raises(dist.DistError, match="not a number"):
        dist.level_errors(bad, windows, 0.25, VREF)
    with pytest.raises(dist.DistError, match="> 0"):
        dist.level_errors(u, windows, 0.0, VREF)
    with pytest.raises(dist.DistError, match="a cubic needs 4"):
        dist.cubic([(0.5, 1e-4), (-0.5, 1e-4), (0.2, 0.0), (0.2, 0.0)])


def test_committed_sources_are_the_generators():
    with open(os.path.join(ROOT, "benches", "int1_dist_sources.inc")) as f:
        assert f.read() == dist.sources_text()
