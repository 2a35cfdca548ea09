"""Tests of the model's check against the transistors (tools/model_check.py)."""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases")
TOOLS = os.path.join(ROOT, "tools")
sys.path.insert(0, TOOLS)
import model_check as mc  # noqa: E402
import model_run  # noqa: E402
import sndr  # noqa: E402

IDEAL = os.path.join(CASES, "model_ideal.params")
NONIDEAL = os.path.join(CASES, "model_nonideal.params")
GAIN30 = os.path.join(CASES, "model_check_gain30.params")
FS = sndr.FS_HZ


def read_params(path):
    p = {}
    for line in open(path):
        line = line.split("#")[0].split()
        if line:
            p[line[0]] = float(line[1])
    return p


def equations(p, u1, u2, x, v, last):
    """The model's loop equations written out, noise off: next u1, u2 and the
    decision on u2 with the last decision's hysteresis."""
    vref = p["vref_v"]
    eps1 = 0.0 if p["s1_err"] == 0 else p["s1_err"] ** (p["i1_ua"] / p["s1_i_ua"])
    k2 = 1.0 - p["a2"] / 10 ** (p["g2_gain_db"] / 20)
    gn = int(p["g1_n"])
    gu = [p[f"g1_u_{k}"] for k in range(gn)]
    ge = [p[f"g1_e_{k}"] for k in range(gn)]
    e1 = np.interp(u1 * vref, gu, ge) / vref
    d1 = p["d1_x2"] * x * x + p["d1_x3"] * x * x * x
    u1n = u1 + p["a1"] * (1 - eps1) * (x - v) + p["a1"] * e1 + p["a1"] * d1
    u2n = u2 * k2 + p["a2"] * (1 - p["s2_err"]) * (u1 - p["c2"] * v)
    thr = p["cmp_offset_v"] + (-1.0 if last else 1.0) * p["cmp_hyst_v"] / 2
    return u1n, u2n, (1.0 if vref * u2 >= thr else -1.0)


def loop_states(p, cycles, amp=0.5, tone_hz=6250.0, u1_kick=None, u2_kick=None):
    """States u1, u2, x, v of the model's loop on a tone, noise off; u1_kick[n] and
    u2_kick[n] are added to the states that step n makes."""
    u1 = np.zeros(cycles)
    u2 = np.zeros(cycles)
    v = np.zeros(cycles)
    x = amp * np.sin(2 * np.pi * tone_hz * np.arange(cycles) / FS)
    last = False
    for n in range(cycles):
        v[n] = 1.0 if p["vref_v"] * u2[n] >= 0 else -1.0
        if n + 1 < cycles:
            u1[n + 1], u2[n + 1], _ = equations(p, u1[n], u2[n], x[n], v[n], last)
            if u1_kick is not None:
                u1[n + 1] += u1_kick[n]
            if u2_kick is not None:
                u2[n + 1] += u2_kick[n]
        last = v[n] > 0
    return u1, u2, x, v


# SAMPLES

def synthetic_table(cycles=30, bits=None):
    """A wrdata table of a whole-circuit run: P1 high in the first half of each
    195.3 ns cycle and P2 in the second (2 ns gaps), u1 and u2 stepping at the rise
    of P2 to n-dependent values, the bit changing at the rise of P1, xs a ramp."""
    tc = 195.3125e-9
    t = np.arange(0, cycles * tc, 0.25e-9)
    ph = np.mod(t, tc)
    p1 = np.where((ph > 2e-9) & (ph < tc / 2 - 2e-9), 1.8, 0.0)
    p2 = np.where((ph > tc / 2 + 2e-9) & (ph < tc - 2e-9), 1.8, 0.0)
    n = np.floor(t / tc)
    after_p2 = ph > tc / 2
    k = n + after_p2                     # the state that P1 of cycle n reads is k = n
    u1 = 0.01 * k
    u2 = -0.02 * k
    if bits is None:
        bits = (np.arange(cycles + 1) % 3 == 0).astype(float)
    bsig = 1.8 * bits[n.astype(int)]
    xs = 1e6 * t                         # 1 V a microsecond
    return {"time": t, "bsig": bsig, "xs": xs, "u1": u1, "u2": u2, "p1": p1, "p2": p2}


def test_cycle_samples_read_the_held_states_and_the_sampling_instants():
    tab = synthetic_table()
    tc = 195.3125e-9
    u1, u2, x, v = mc.cycle_samples(tab, vref=0.5, skip=4)
    n = np.arange(4, 4 + u1.size)
    assert u1.size >= 20
    assert np.allclose(u1, 0.01 * n / 0.5)
    assert np.allclose(u2, -0.02 * n / 0.5)
    assert np.array_equal(v, np.where(n % 3 == 0, 1.0, -1.0))
    # x: the mean of xs at the fall of P1 and at the fall of P2 after it, over VREF;
    # any other pair of edges (the P2 fall before, the rises) reads otherwise
    f1 = n * tc + tc / 2 - 2e-9
    f2 = n * tc + tc - 2e-9
    assert np.allclose(x, 1e6 * (f1 + f2) / 2 / 0.5, rtol=0, atol=1e-3)
    assert not np.allclose(x, 1e6 * (f1 + f2 - tc) / 2 / 0.5, rtol=0, atol=1e-3)


def test_cycle_samples_fail_on_bad_records():
    tab = synthetic_table()
    del tab["p2"]
    with pytest.raises(mc.meas.MeasError):
        mc.cycle_samples(tab, 0.9, skip=4)
    tab = synthetic_table()
    tab["bsig"] = np.zeros_like(tab["bsig"])
    with pytest.raises(mc.CheckError, match="stuck"):
        mc.cycle_samples(tab, 0.9, skip=4)
    tab = synthetic_table()
    tab["bsig"] = np.where(tab["bsig"] > 0, 1.8, 0.85)
    tab["bsig"][-1] = 0.0
    with pytest.raises(mc.CheckError, match="logic level"):
        mc.cycle_samples(tab, 0.9, skip=4)
    with pytest.raises(mc.CheckError, match="lead-in"):
        mc.cycle_samples(synthetic_table(cycles=6), 0.9, skip=4)


def test_cycles_file_round_trip_and_garbled_files_fail(tmp_path):
    u1, u2, x, v = loop_states(read_params(IDEAL), 40)
    f = tmp_path / "c.txt"
    mc.write_cycles(f, u1, u2, x, v)
    got = mc.read_cycles(f)
    for a, b in zip(got, (u1, u2, x, v)):
        assert np.allclose(a, b, rtol=1e-11, atol=1e-14)
    with pytest.raises(mc.CheckError):
        mc.read_cycles(tmp_path / "none.txt")
    bad = tmp_path / "bad.txt"
    bad.write_text("0.1 0.2 0.3 1\n0.1 0.2 abc 1\n0.1 0.2 0.3 -1\n")
    with pytest.raises(mc.CheckError):
        mc.read_cycles(bad)
    bad.write_text("0.1 0.2 0.3 1\n0.1 0.2 0.3 0.5\n0.1 0.2 0.3 -1\n")
    with pytest.raises(mc.CheckError, match="decision"):
        mc.read_cycles(bad)
    bad.write_text("0.1 0.2 0.3\n0.1 0.2 0.3\n0.1 0.2 0.3\n")
    with pytest.raises(mc.CheckError):
        mc.read_cycles(bad)


# RESIDUAL

def test_input_residual_known_answer():
    # kicks on u1 of a1 d read d at the input; kicks q on u2 read the change of q
    # over a1 a2; a model that predicts exactly reads 0
    p = read_params(IDEAL)
    a1, a2 = p["a1"], p["a2"]
    rng = np.random.default_rng(4)
    m = 300
    d = 1e-3 * rng.standard_normal(m)
    q = 2e-3 * rng.standard_normal(m)
    u1, u2, x, v = loop_states(p, m, u1_kick=a1 * d, u2_kick=q)
    pred = [equations(p, u1[n], u2[n], x[n], v[n], False)[:2] for n in range(m - 1)]
    u1m = np.array([a for a, _ in pred])
    u2m = np.array([b for _, b in pred])
    e, e1, e2 = mc.input_residual(u1, u2, u1m, u2m, a1, a2)
    assert e.size == m - 2
    assert np.allclose(e1, d[:m - 2], rtol=0, atol=1e-12)
    assert np.allclose(e2, (q[1:m - 1] - q[:m - 2]) / (a1 * a2), rtol=0, atol=1e-12)
    assert np.allclose(e, e1 + e2)
    # a factor 2 or a sign in a1 shows
    e_twice, _, _ = mc.input_residual(u1, u2, u1m, u2m, 2 * a1, a2)
    assert not np.allclose(e_twice, e, rtol=0.1)
    with pytest.raises(mc.CheckError):
        mc.input_residual(u1, u2, u1m, u2m, -a1, a2)
    with pytest.raises(mc.CheckError):
        mc.input_residual(u1, u2, u1m[:-1], u2m, a1, a2)


def test_inband_power_known_answers():
    n = 1024
    k = np.arange(n)
    ones = [np.ones(n)]
    # a coherent sine in bin 3 (kb = 4 at 1024 cycles: its window's lobe, bins 2 to
    # 4, inside the band and clear of the mean's bins 0 and 1) reads A^2/2 over the
    # share 1 - q that white noise keeps once the mean is taken out
    for b in (3,):
        s = 3e-4 * np.sin(2 * np.pi * b * k / n + 0.7)
        p, _ = mc.inband_power(s)
        q = mc.inband_rest(s, ones)[3]
        assert 0.05 < q < 0.2
        assert p == pytest.approx(3e-4 ** 2 / 2 / (1 - q), rel=1e-9), b
    # twice the amplitude reads four times the power
    p1, _ = mc.inband_power(3e-4 * np.sin(2 * np.pi * 3 * k / n))
    p2, _ = mc.inband_power(2 * 3e-4 * np.sin(2 * np.pi * 3 * k / n))
    assert p2 == pytest.approx(4 * p1, rel=1e-9)
    # a sine far outside the band reads nothing
    p, _ = mc.inband_power(np.sin(2 * np.pi * 200 * k / n))
    assert p < 1e-20
    # an offset is left out and returned
    p, mean = mc.inband_power(0.01 + 3e-4 * np.sin(2 * np.pi * 3 * k / n))
    assert mean == pytest.approx(0.01, rel=1e-6)
    assert p == pytest.approx(p1, rel=1e-6)
    # white noise of variance s^2 reads s^2 2 kb / N: the mean over 400 seeds within
    # 5 % (its scatter is about 2.5 %; without the division by 1 - q it reads 10 % low)
    reads = [mc.inband_power(1e-3 * np.random.default_rng(s).standard_normal(n))[0]
             for s in range(400)]
    assert np.mean(reads) / (1e-6 * 2 * 4 / n) == pytest.approx(1.0, abs=0.05)


def test_inband_power_fails_on_short_or_broken_records():
    with pytest.raises(mc.CheckError, match="resolves"):
        mc.inband_power(np.ones(256))
    y = np.zeros(1024)
    y[7] = np.nan
    with pytest.raises(mc.CheckError):
        mc.inband_power(y)


def test_dbfs_against_a_full_scale_sine():
    assert mc.dbfs(0.5) == pytest.approx(0.0)
    assert mc.dbfs(0.5e-9) == pytest.approx(-90.0)
    assert mc.dbfs(0.0) == -math.inf


def test_fit_terms_known_answer():
    rng = np.random.default_rng(2)
    x, v, u = rng.standard_normal((3, 500))
    r = 1e-5 + 0.003 * x - 0.002 * v + 4e-4 * u
    c = mc.fit_terms(r, {"x": x, "v": v, "u1": u})
    assert c["offset"] == pytest.approx(1e-5, abs=1e-12)
    assert c["x"] == pytest.approx(0.003, abs=1e-12)
    assert c["v"] == pytest.approx(-0.002, abs=1e-12)
    assert c["u1"] == pytest.approx(4e-4, abs=1e-12)
    with pytest.raises(mc.CheckError):
        mc.fit_terms(r, {"x": x, "twice": 2 * x})


def test_gain_low_params_scale_the_curve_only():
    lines = open(NONIDEAL).read().splitlines()
    low = mc.gain_low_params(lines, 6.0)
    p = {ln.split()[0]: float(ln.split()[1]) for ln in low
         if ln.split() and not ln.startswith("#")}
    q = read_params(NONIDEAL)
    for name, value in q.items():
        if name.startswith("g1_e_"):
            assert p[name] == pytest.approx(value * 10 ** 0.3, rel=1e-8)
        else:
            assert p[name] == value
    with pytest.raises(mc.CheckError):
        mc.gain_low_params([ln for ln in lines if not ln.startswith("g1_e")], 6.0)


# THE MODEL'S STEPS

def test_model_steps_are_the_loop_equations(tmp_path):
    # the testbench's step mode runs the model's own functions: on random states
    # they agree with the equations written out, decision included
    p = read_params(NONIDEAL)
    rng = np.random.default_rng(6)
    m = 200
    u1 = rng.uniform(-1.5, 1.5, m)
    u2 = rng.uniform(-0.05, 0.05, m)
    x = rng.uniform(-0.8, 0.8, m)
    v = np.where(rng.uniform(size=m) > 0.5, 1.0, -1.0)
    model = model_run.Model(NONIDEAL, 1, str(tmp_path))
    u1n, u2n, vm = model.steps(u1, u2, x, v)
    last = False
    for n in range(m):
        a, b, d = equations(p, u1[n], u2[n], x[n], v[n], last)
        assert u1n[n] == pytest.approx(a, abs=1e-14)
        assert u2n[n] == pytest.approx(b, abs=1e-14)
        assert vm[n] == d
        last = v[n] > 0
    with pytest.raises(model_run.RunError):
        model.steps(u1, u2, x, 0.5 * v)


# THE WHOLE CHECK

def run_check(tmp_path, params, gain_db=None):
    """The check's command line on "transistors" that are the model's own loop with
    the file's figures (int1's gain set to gain_db if given), noise off."""
    p = read_params(params)
    if gain_db is not None:
        p["g1_e_0"], p["g1_e_1"] = 1.8 * 10 ** (-gain_db / 20), -1.8 * 10 ** (-gain_db / 20)
        params = tmp_path / "p.params"
        params.write_text("".join(f"{k} {v!r}\n" for k, v in p.items()))
    u1, u2, x, v = loop_states(p, 1024 + 2)
    cycles = tmp_path / "cycles.txt"
    mc.write_cycles(cycles, u1, u2, x, v)
    r = subprocess.run([sys.executable, os.path.join(TOOLS, "model_check.py"), "check",
                        str(cycles), "--params", str(params), "--seeds", "1-2",
                        "--build", str(tmp_path / "b")], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    fig = {}
    for line in r.stdout.splitlines():
        if " = " in line and not line.startswith("#"):
            name, value = line.split(" = ")
            fig[name] = float(value)
    return fig


def test_check_passes_the_model_itself_and_fails_its_gain_6_db_low(tmp_path):
    # "transistors" that are the model's own loop with int1's gain 30 dB: the model's
    # residual is rounding alone; with int1's gain 6 dB low the extra leak u1/32 at
    # the input, less its share at the signal, reads 7 dB below the model's noise,
    # inside the 10 dB, and so does a1 6 dB low
    fig = run_check(tmp_path, GAIN30)
    assert fig["cycles"] == 1024
    assert fig["margin_db"] > 100
    assert fig["decisions_differ"] == 0
    assert fig["gain_low_margin_db"] < 9
    assert fig["a1_low_margin_db"] < 5
    # the extra leak is mostly a signal gain, which the check splits off
    assert fig["gain_low_residual_signal_dbfs"] > fig["gain_low_residual_dbfs"] + 30
    # the model's noise is its quantization noise (no circuit noise in this file)
    assert -95 < fig["model_noise_dbfs"] < -85
    assert fig["check_pass"] == 1


def test_check_cannot_see_a_gain_of_40_db_6_db_low(tmp_path):
    # with int1's gain 40 dB its leak outside the signal sits about 12 dB below the
    # model's noise, so a model 6 dB low passes the check and check_pass reads 0;
    # at 60 dB the leak sits 34 dB below
    for gain_db, least in ((40, 10), (60, 25)):
        fig = run_check(tmp_path, GAIN30, gain_db=gain_db)
        assert fig["margin_db"] > 100
        assert fig["gain_low_margin_db"] > least, gain_db
        assert fig["a1_low_margin_db"] < 5
        assert fig["check_pass"] == 0


def test_signal_part_known_answer():
    n = 1024
    k = np.arange(n)
    x = 0.5 * np.sin(2 * np.pi * 6250 * np.arange(n + 1) / FS)
    signal = 2e-4 + 3e-3 * x[:n] - 3.1e-3 * x[1:]
    # a two-tap filter of the input is the signal's part: nothing is left of it
    rest, part, coef = mc.signal_part(signal, x)
    assert coef == pytest.approx((2e-4, 3e-3, -3.1e-3), rel=1e-6)
    assert rest < 1e-12 * part
    # with an out-of-band part 60 dB above it (a fit in time fails here)
    far = 0.1 * np.sin(2 * np.pi * 301 * k / n)
    rest, part2, coef = mc.signal_part(signal + far, x)
    assert coef == pytest.approx((2e-4, 3e-3, -3.1e-3), rel=1e-5)
    assert part2 == pytest.approx(part, rel=1e-4)
    assert rest < 1e-6 * part
    # a harmonic is not the signal: most of it stays in the rest
    harmonic = 1e-5 * np.sin(2 * np.pi * 3 * 6250 * k / FS)
    alone, _ = mc.inband_power(harmonic)
    rest, _, _ = mc.signal_part(signal + harmonic, x)
    assert 0.5 * alone < rest < 2 * alone
    with pytest.raises(mc.CheckError):
        mc.signal_part(signal, x[:n])
    with pytest.raises(mc.CheckError):
        mc.signal_part(signal, np.zeros(n + 1))


def test_scaled_params_take_one_figure_low():
    lines = open(NONIDEAL).read().splitlines()
    low = mc.scaled_params(lines, "a1", 6.0)
    p = {ln.split()[0]: float(ln.split()[1]) for ln in low
         if ln.split() and not ln.startswith("#")}
    q = read_params(NONIDEAL)
    assert p["a1"] == pytest.approx(q["a1"] * 10 ** -0.3)
    assert all(p[k] == q[k] for k in q if k != "a1")
    with pytest.raises(mc.CheckError):
        mc.scaled_params(lines, "a9", 6.0)


def test_check_fails_on_a_missing_or_garbled_record(tmp_path):
    def run(path):
        return subprocess.run([sys.executable, os.path.join(TOOLS, "model_check.py"),
                               "check", str(path), "--params", GAIN30, "--seeds", "1",
                               "--build", str(tmp_path / "b")], capture_output=True,
                              text=True)
    r = run(tmp_path / "none.txt")
    assert r.returncode == 2 and "margin_db" not in r.stdout
    bad = tmp_path / "bad.txt"
    bad.write_text("0.1 0.2 0.3 1\n" * 10 + "0.1 0.2 zz 1\n")
    r = run(bad)
    assert r.returncode == 2 and "margin_db" not in r.stdout
    # too short a record to resolve the band fails, it does not pass
    u1, u2, x, v = loop_states(read_params(GAIN30), 130)
    short = tmp_path / "short.txt"
    mc.write_cycles(short, u1, u2, x, v)
    r = run(short)
    assert r.returncode == 2 and "resolves" in r.stderr
