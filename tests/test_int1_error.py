"""Tests of tools/int1_error.py: int1's error harmonics on known answers, the samples
it reads off a segment's waveforms, and broken input."""

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import int1_error as tone  # noqa: E402
import meas  # noqa: E402
from test_model_check import synthetic_table  # noqa: E402

FS = 5.12e6
AMP = 0.5
LEAD = 80


def segments(k2=0.0, k3=0.0, memory=0.0, count=8, length=240, period=5120):
    """Cycles (x, v, u1 at the end of phase 2, theta) of the plan's loop on a 1 kHz
    tone, whose int1 adds k2 x^2 + k3 x^3 and memory * v[n-1] at its input, cut as
    the bench cuts its segments: segment k starts LEAD cycles before k*period/count."""
    n_all = period + length
    th = 2 * math.pi * 1000.0 * np.arange(n_all) / FS
    x = AMP * np.sin(th)
    u1 = u2 = 0.0
    vp = -1.0
    rows = []
    for n in range(n_all):
        v = 1.0 if u2 >= 0 else -1.0
        e = k2 * x[n] ** 2 + k3 * x[n] ** 3 + memory * vp
        u1, u2 = u1 + 0.25 * (x[n] - v + e), u2 + 0.5 * (u1 - 0.5 * v)
        rows.append((x[n], v, u1, th[n]))     # u1 after cycle n's phase 2
        vp = v
    rows = np.array(rows)
    starts = [(k * period // count - LEAD) % period for k in range(count)]
    return [rows[s:s + length] for s in starts]


def test_third_harmonic_known_answer_factor_and_sign():
    want = 20 * math.log10(4e-3 * AMP ** 2 / 4)            # k3 A^3 / 4 against A
    r1 = tone.harmonics(segments(k3=4e-3), LEAD, amp=AMP)
    r2 = tone.harmonics(segments(k3=8e-3), LEAD, amp=AMP)
    r3 = tone.harmonics(segments(k3=-4e-3), LEAD, amp=AMP)
    assert r1["hd3_dbc"] == pytest.approx(want, abs=0.1)
    assert r2["hd3_dbc"] - r1["hd3_dbc"] == pytest.approx(6.02, abs=0.1)
    assert r3["hd3_dbc"] == pytest.approx(r1["hd3_dbc"], abs=0.1)
    assert r1["hd2_dbc"] < want - 40
    assert r1["a1"] == pytest.approx(0.25, rel=1e-3)


def test_second_harmonic_and_memory_apart():
    # k2 x^2 has a second harmonic k2 A^2 / 2; the decision's memory is taken out by
    # the fit and leaves no harmonic
    want = 20 * math.log10(2e-3 * AMP / 2)
    r = tone.harmonics(segments(k2=2e-3, memory=2e-3), LEAD, amp=AMP)
    assert r["hd2_dbc"] == pytest.approx(want, abs=0.1)
    assert r["hd3_dbc"] < want - 40
    clean = tone.harmonics(segments(memory=2e-3), LEAD, amp=AMP)
    assert clean["hd2_dbc"] < -150 and clean["hd3_dbc"] < -150
    assert clean["rest_ppm"] < 1e-3


def waveform(cycles=12):
    """A segment's waveforms: those of the model check's tests (P1 and P2 in the two
    halves of each cycle, u1 stepping by 0.01 V at the rise of P2, the bit changing at
    the rise of P1, xs a ramp of 1 V a microsecond), with theta 1 rad a microsecond."""
    tab = synthetic_table(cycles)
    tab["theta"] = 1e6 * tab["time"]
    return tab


def test_cycles_read_each_quantity_at_its_instant():
    tab = waveform()
    c = tone.cycles(tab, 0.9)
    t = tab["time"]
    f1 = meas.falling_edges(t, tab["p1"])
    f2 = meas.falling_edges(t, tab["p2"])
    assert c.shape[0] == len(f1)
    for k in range(c.shape[0]):
        x, v, u, th = c[k]
        assert x == pytest.approx(0.5 * (f1[k] + f2[k]) * 1e6 / 0.9, rel=1e-6)
        assert th == pytest.approx(0.5 * (f1[k] + f2[k]) * 1e6, rel=1e-6)
        assert v == (1.0 if k % 3 == 0 else -1.0)
        assert u == pytest.approx(0.01 * (k + 1) / 0.9)      # after cycle k's phase 2


def test_broken_input_fails():
    good = segments()
    with pytest.raises(tone.ToneError, match="lead-in"):
        tone.harmonics([good[0][:LEAD]] + good[1:], LEAD)
    bad = [s.copy() for s in good]
    bad[3][100, 2] = np.nan
    with pytest.raises(tone.ToneError, match="not a number"):
        tone.harmonics(bad, LEAD)
    with pytest.raises(tone.ToneError, match="lead"):
        tone.harmonics(good, 2)
    tab = waveform()
    del tab["theta"]
    with pytest.raises(meas.MeasError):
        tone.cycles(tab, 0.9)
    tab = waveform()
    tab["bsig"] = np.zeros_like(tab["bsig"])
    with pytest.raises(tone.ToneError, match="stuck"):
        tone.cycles(tab, 0.9)


def test_command_line_fails_on_a_missing_table(tmp_path, capsys):
    assert tone.main([str(tmp_path / "none.txt"), "--lead", "80"]) == 2
    assert "=" not in capsys.readouterr().out
