"""Tests of the measurements in tools/model_params.py (no simulator needed)."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import model_params as mp  # noqa: E402


def ramp(offset, hyst, step=0.2e-3, top=1.2e-3):
    """Decisions of an ideal comparator with an offset and hysteresis on the param_comp
    ramp: up from -top to +top, then down, one decision a level."""
    up = [-top + step * k for k in range(int(round(2 * top / step)) + 1)]
    v = up + up[-2::-1]
    d, last = [], 0
    for x in v:
        th = offset + (hyst / 2 if last == 0 else -hyst / 2)
        last = 1 if x >= th else 0
        d.append(last)
    return v, d


def test_thresholds_known_and_signs():
    # offset +0.3 mV, hysteresis 0.4 mV: up at 0.5 mV, down at 0.1 mV; the midpoints
    # of the 0.2 mV steps read each to within half a step
    for off, hy in ((0.3e-3, 0.4e-3), (-0.3e-3, 0.4e-3), (0.1e-3, 0.0)):
        o, h = mp.comparator_thresholds(*ramp(off, hy))
        assert o == pytest.approx(off, abs=0.1e-3)
        assert h == pytest.approx(hy, abs=0.2e-3)
    # swapped sign of offset reads swapped
    o1, _ = mp.comparator_thresholds(*ramp(0.5e-3, 0.0))
    o2, _ = mp.comparator_thresholds(*ramp(-0.5e-3, 0.0))
    assert o1 > 0.3e-3 and o2 < -0.3e-3


def test_thresholds_fail_without_flip():
    v, d = ramp(2e-3, 0.0)                 # threshold above the ramp's top: never 1
    with pytest.raises(mp.ParamError):
        mp.comparator_thresholds(v, d)
    v, d = ramp(-2e-3, 0.0)                # below the bottom: starts at 1
    with pytest.raises(mp.ParamError):
        mp.comparator_thresholds(v, d)


NETLIST = """* cells
.subckt sahdsm_int2_half A B
xcs  T BS sky130_fd_pr__cap_mim_m3_1 w=15 l=10 $ Cs2
xcd  T BD sky130_fd_pr__cap_mim_m3_1 w=5 l=6 $ Cdac2
xci  X OUT sky130_fd_pr__cap_mim_m3_1 w=20 l=15 $ Cint2
.ends
.subckt sahdsm_int1 A B
X1 xhp_gp P1 xhp_t VDD sky130_fd_pr__pfet_01v8 w=1 l=1
.ends
"""


def test_int2_ratios_and_extracted():
    a2, c2 = mp.int2_ratios(NETLIST)
    assert a2 == pytest.approx(150 / 300)          # Cs2/Cint2
    assert c2 == pytest.approx(2 * 30 / 150)       # 2 Cdac2/Cs2, not inverted
    assert mp.extracted(NETLIST)
    assert not mp.extracted(NETLIST.replace("xhp_gp", "GP").replace("xhp_t", "T"))
    with pytest.raises(mp.ParamError):
        mp.extracted(".subckt other A\n.ends\n")
    with pytest.raises(mp.ParamError):
        mp.int2_ratios(NETLIST.replace("xci  X OUT", "xci  X OUTX"))


EXTRACTED_INT2 = """* cells
.subckt sahdsm_int2 INP INN OUTP OUTN
X1 xhp_t bsp sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.75
X2 bsp xhp_t sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.75 m=3
X3 xhp_t xhp_bd sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.75
X4 xhn_t xhn_bs sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.75 m=9
X5 xp OUTP sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.75 m=8
X6 xhp_gp P1 xhp_pga VDD sky130_fd_pr__pfet_01v8 w=1 l=1
.ends
.subckt sahdsm_int1 A B
X1 xhp_gp P1 xhp_t VDD sky130_fd_pr__pfet_01v8 w=1 l=1
.ends
"""


def test_int2_ratios_extracted_by_nets():
    a2, c2 = mp.int2_ratios(EXTRACTED_INT2)
    assert a2 == pytest.approx(4 / 8)              # units in either plate order, m counted
    assert c2 == pytest.approx(2 * 1 / 4)          # the N half's units are not the P half's
    assert mp.extracted(EXTRACTED_INT2) == ("xint1", "xint2")


def test_deck_body_substitutions(tmp_path, monkeypatch):
    monkeypatch.setattr(mp, "ROOT", str(tmp_path))
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "inc.inc").write_text(".ic v(xint1.xhp.gp)=0.8\n")
    (tmp_path / "benches" / "d.sp").write_text(
        "* title\n.param ncy = 32\n.include benches/inc.inc\nx v(xint1.xhn.t)\n.end\n")
    body = mp.deck_body("benches/d.sp", subs=((".param ncy = 32\n", ".param ncy = 8\n"),),
                        layout=True)
    assert "title" not in body and ".end" not in body
    assert ".param ncy = 8" in body
    assert "v(xint1.xhp_gp)=0.8" in body and "v(xint1.xhn_t)" in body
    body = mp.deck_body("benches/d.sp")
    assert "v(xint1.xhp.gp)" in body
    (tmp_path / "benches" / "e.sp").write_text(
        "* title\nx v(xint1.xhp.gp) v(xint2.xhn.gn) v(xint2.xp)\n.end\n")
    body = mp.deck_body("benches/e.sp", layout=("xint2",))
    assert "v(xint1.xhp.gp)" in body and "v(xint2.xhn_gn)" in body and "v(xint2.xp)" in body
    with pytest.raises(mp.ParamError, match="0 times"):
        mp.deck_body("benches/d.sp", subs=((".param ncy = 5\n", "x\n"),))


def clocked_int2(gain, eps, steps, T=195.3125e-9, dt=0.25e-9):
    """An integrator that holds in phase 1 and integrates in phase 2: at each end of
    phase 2 a fraction eps of the step is still missing, made up early in phase 1.
    The summing node is -output/gain."""
    import numpy as np
    n = len(steps)
    t = np.arange(0, (n + 1) * T, dt)
    p1 = np.zeros_like(t)
    p2 = np.zeros_like(t)
    vo = np.zeros_like(t)
    level = -0.3
    for k in range(n + 1):
        a, m, b = k * T, k * T + T / 2, (k + 1) * T
        p1[(t >= a + 2e-9) & (t < m - 2e-9)] = 1.8
        if k < n:
            p2[(t >= m + 2e-9) & (t < b - 2e-9)] = 1.8
        # held in phase 1 at `level`, moving in phase 2 to level + step (1 - eps)
        seg1 = (t >= a) & (t < m)
        vo[seg1] = level
        if k < n:
            seg2 = (t >= m) & (t < b)
            frac = np.clip((t[seg2] - m) / (T / 2 - 10e-9), 0, 1)
            vo[seg2] = level + steps[k] * (1 - eps) * frac
            level = level + steps[k]
    return t, vo, -vo / gain, p1, p2


def test_int2_figures_known():
    steps = [0.1, 0.12, -0.05, 0.15, 0.1, -0.2, 0.1]
    for gain, eps in ((100.0, 1e-3), (1000.0, 4e-3)):
        t, vo, vx, p1, p2 = clocked_int2(gain, eps, steps)
        g_db, s = mp.int2_figures(t, vo, vx, p1, p2)
        assert g_db == pytest.approx(20 * __import__("math").log10(gain), abs=0.05)
        assert s == pytest.approx(eps, rel=0.02)


def test_int2_figures_drift_is_not_gain():
    steps = [0.1, 0.12, -0.05, 0.15, 0.1, -0.2, 0.1]
    t, vo, vx, p1, p2 = clocked_int2(1000.0, 1e-3, steps)
    # the summing node drifting 0.6 mV a cycle, as from a starting state not yet settled
    g_db, _ = mp.int2_figures(t, vo, vx - 3e3 * t, p1, p2)
    assert g_db == pytest.approx(60.0, abs=0.1)
    g_db, _ = mp.int2_figures(t, vo, vx + 3e3 * t, p1, p2)
    assert g_db == pytest.approx(60.0, abs=0.1)


def test_int2_figures_unresolved_gain_is_a_bound():
    import numpy as np
    steps = [0.1, 0.12, -0.05, 0.15, 0.1, -0.2, 0.1]
    t, vo, vx, p1, p2 = clocked_int2(1e7, 1e-3, steps)
    rng = np.random.default_rng(3)
    # the summing node's samples scattered by 10 uV, far above vo/1e7
    noise = np.repeat(rng.normal(0, 1e-5, len(steps) + 2), len(t) // (len(steps) + 2) + 1)[:len(t)]
    g_db, _ = mp.int2_figures(t, vo, vx + noise, p1, p2)
    assert 65 < g_db < 110                         # a bound set by the scatter, not 140 dB
    g_db, _ = mp.int2_figures(t, vo, -vo / 1000 + noise, p1, p2)
    assert g_db == pytest.approx(60.0, abs=0.5)   # a resolved gain is read as before


def test_int2_figures_fail():
    steps = [0.1, 0.12, -0.05, 0.15]
    t, vo, vx, p1, p2 = clocked_int2(100.0, 1e-3, steps)
    with pytest.raises(mp.ParamError, match="rises"):
        mp.int2_figures(t, vo, -vx, p1, p2)          # summing node with the wrong sign
    with pytest.raises(mp.ParamError, match="held samples"):
        mp.int2_figures(t, vo + 1.0, vx, p1, p2)     # output outside the span
