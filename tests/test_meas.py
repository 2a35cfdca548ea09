"""Tests of tools/meas.py: known answers, both orders where a worst is picked,
and inputs that must fail."""

import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
sys.path.insert(0, HERE)

import meas  # noqa: E402
import ideal_loop  # noqa: E402

T = 195.3125e-9          # clock period at 5.12 MHz
W = 95e-9                # phase width


def write(tmp_path, names, cols, name="w.txt"):
    p = tmp_path / name
    with open(p, "w") as f:
        f.write(" ".join(names) + "\n")
        for row in zip(*cols):
            f.write(" ".join(f"{x:.9e}" for x in row) + "\n")
    return str(p)


def clock(t, rises, widths, vdd=1.8, edge=0.5e-9):
    """A clock with high pulses at `rises` of `widths`, straight edges."""
    v = np.zeros_like(t)
    for r, w in zip(rises, widths):
        up = np.clip((t - r) / edge + 0.5, 0, 1)
        down = np.clip((t - (r + w)) / edge + 0.5, 0, 1)
        v = np.maximum(v, up - down)
    return vdd * v


# ---------------------------------------------------------------- reading

def test_read_missing_file_fails(tmp_path):
    with pytest.raises(meas.MeasError, match="cannot read"):
        meas.read_wrdata(str(tmp_path / "nothing.txt"))


def test_read_garbled_fails(tmp_path):
    p = tmp_path / "g.txt"
    p.write_text("time vd\n0 1\n1e-9 abc\n")
    with pytest.raises(meas.MeasError, match="not a number"):
        meas.read_wrdata(str(p))
    p.write_text("time vd\n0 1\n1e-9\n")
    with pytest.raises(meas.MeasError, match="fields"):
        meas.read_wrdata(str(p))
    p.write_text("0 1\n1e-9 2\n")
    with pytest.raises(meas.MeasError, match="header"):
        meas.read_wrdata(str(p))
    p.write_text("time vd\n2e-9 1\n1e-9 2\n")
    with pytest.raises(meas.MeasError, match="does not increase"):
        meas.read_wrdata(str(p))
    p.write_text("")
    with pytest.raises(meas.MeasError, match="empty"):
        meas.read_wrdata(str(p))


def test_missing_column_fails(tmp_path):
    f = write(tmp_path, ["time", "a"], [np.arange(3.0), np.arange(3.0)])
    with pytest.raises(meas.MeasError, match="no column 'vd'"):
        meas.column(meas.read_wrdata(f), "vd")


def test_cli_missing_file_prints_no_figure(tmp_path, capsys):
    rc = meas.main(["settle", str(tmp_path / "none.txt")])
    out = capsys.readouterr()
    assert rc == 2
    assert out.out == ""
    assert "cannot read" in out.err


# ---------------------------------------------------------------- settle

def step_record(tau, step=0.45, overshoot=0.0, kick=0.0, stretch=2e-6):
    """Phase-2 pulses at 100 + k T; the fourth is stretched; vd steps during
    it as a first-order response of time constant tau, with an optional
    overshoot bump and an opening kick the wrong way."""
    t = np.arange(0, 4 * T + stretch + 100e-9, 0.1e-9)
    rises = [100e-9 + k * T for k in range(4)]
    widths = [W, W, W, stretch]
    p2 = clock(t, rises, widths)
    r = rises[3]
    x = np.clip(t - r, 0, None)
    vd = -0.2 + step * (1 - np.exp(-x / tau))
    vd += overshoot * step * (x / (10 * tau)) * np.exp(1 - x / (10 * tau))
    vd -= kick * step * (x / 1e-9) * np.exp(1 - x / 1e-9)
    return t, vd, p2


def test_settle_known_exponential():
    tau = 20e-9
    t, vd, p2 = step_record(tau)
    err, ov, step = meas.settle(t, vd, p2)
    expect = math.exp(-(W - 0.5e-9) / tau) * 100       # 0.887 %
    assert err == pytest.approx(expect, rel=0.02)
    assert ov == pytest.approx(0.0, abs=1e-6)
    assert step == pytest.approx(0.45, abs=3e-3)
    # twice the time constant must read very differently (factor of 2 caught)
    err2, _, _ = meas.settle(*step_record(2 * tau))
    assert err2 > 5 * err


def test_settle_command_prints_the_error(tmp_path, capsys):
    tau = 20e-9
    t, vd, p2 = step_record(tau)
    f = write(tmp_path, ["time", "vd", "p2"], [t, vd, p2])
    assert meas.main(["settle", f, "--signal", "vd", "--clock", "p2"]) == 0
    figs = dict(l.split(" = ") for l in capsys.readouterr().out.strip().splitlines())
    expect = math.exp(-(W - 0.5e-9) / tau) * 100
    assert float(figs["settle_err_pct"]) == pytest.approx(expect, rel=0.02)


def test_settle_negative_step_same_error():
    t, vd, p2 = step_record(20e-9)
    err, _, step = meas.settle(t, -vd, p2)
    assert step < 0
    assert err == pytest.approx(math.exp(-(W - 0.5e-9) / 20e-9) * 100, rel=0.02)


def test_settle_overshoot_known_and_kick_ignored():
    # bump of 10 % of the step at its peak, plus a wrong-way kick of 50 %
    t, vd, p2 = step_record(5e-9, overshoot=0.10, kick=0.5)
    _, ov, _ = meas.settle(t, vd, p2)
    # the peak of the bump sits where the exponential is fully settled
    assert ov == pytest.approx(10.0, abs=0.3)
    t, vd, p2 = step_record(5e-9, overshoot=0.10, kick=0.5)
    _, ov_neg, _ = meas.settle(t, -vd, p2)
    assert ov_neg == pytest.approx(ov, abs=1e-6)


def test_settle_needs_stretched_phase():
    t = np.arange(0, 6 * T, 0.1e-9)
    p2 = clock(t, [100e-9 + k * T for k in range(5)], [W] * 5)
    with pytest.raises(meas.MeasError, match="no stretched"):
        meas.settle(t, np.zeros_like(t), p2)


def test_settle_swapped_clock_polarity_is_caught():
    # the complement of p2 has no stretched high pulse: it must not pass
    t, vd, p2 = step_record(20e-9)
    with pytest.raises(meas.MeasError):
        meas.settle(t, vd, 1.8 - p2)


# ---------------------------------------------------------------- overshoot

def test_overshoot_known_both_signs():
    t = np.linspace(0, 10e-6, 10001)
    stim = np.where(t > 2e-6, 0.92, 0.90)
    x = np.clip(t - 2e-6, 0, None)
    wn, zeta = 2 * np.pi * 2e6, 0.5
    wd = wn * math.sqrt(1 - zeta ** 2)
    resp = 1 - np.exp(-zeta * wn * x) * (np.cos(wd * x) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(wd * x))
    expect = math.exp(-zeta * math.pi / math.sqrt(1 - zeta ** 2)) * 100   # 16.3 %
    v = 0.9 + 0.02 * resp
    ts = meas.step_time(t, stim)
    assert ts == pytest.approx(2e-6, abs=2e-8)
    ov = meas.overshoot_pct(t, v, ts, meas.value_at(t, v, ts), v[-1])
    assert ov == pytest.approx(expect, rel=0.02)
    v2 = 0.9 - 0.02 * resp
    ov2 = meas.overshoot_pct(t, v2, ts, meas.value_at(t, v2, ts), v2[-1])
    assert ov2 == pytest.approx(expect, rel=0.02)


def test_overshoot_no_step_fails():
    t = np.linspace(0, 1e-6, 100)
    with pytest.raises(meas.MeasError):
        meas.step_time(t, np.full_like(t, 0.9))


# ---------------------------------------------------------------- common mode

def cm_record(devs):
    """Phase ends at known times; vcm sits at 0.9 + devs[k] in phase k."""
    n = len(devs) // 2
    t = np.arange(0, (n + 2) * T, 0.1e-9)
    p1 = clock(t, [T + k * T for k in range(n)], [W] * n)
    p2 = clock(t, [T + T / 2 + k * T for k in range(n)], [W] * n)
    vcm = np.full_like(t, 0.9)
    for k, d in enumerate(devs):
        start = T + k * T / 2
        vcm[(t >= start) & (t < start + T / 2)] = 0.9 + d
    stim = np.where(t > 0.5 * T, 1.0, 0.9)
    return t, vcm, p1, p2, stim


@pytest.mark.parametrize("devs", [
    [0.01, -0.03, 0.07, 0.02, -0.01, 0.0],
    [0.0, -0.01, 0.02, 0.07, -0.03, 0.01],
    [0.0, -0.07, 0.02, 0.01, -0.03, 0.01],
])
def test_cm_worst_in_any_order_and_sign(devs):
    t, vcm, p1, p2, stim = cm_record(devs)
    worst, n = meas.cm_error(t, vcm, [p1, p2], meas.step_time(t, stim), 0.9)
    assert worst == pytest.approx(0.07, abs=1e-6)
    assert n == len(devs)


@pytest.mark.parametrize("sign", [1, -1])
def test_cm_target_is_last_cycle_mean_not_a_kick(sign):
    # a target that ramps by 10 mV over a cycle, with a 50 mV kick of 5 ns
    # right at the step: the target is the mean over the last whole cycle
    # before the step (the ramp's midpoint there), not the kicked sample
    n = 6
    t = np.arange(0, (n + 1) * T, 0.1e-9)
    p1 = clock(t, [0.2 * T + k * T for k in range(n)], [W] * n)
    edges = meas.falling_edges(t, p1)
    when = edges[3] + 20e-9
    y = 0.9 + sign * 0.01 * (t - edges[2]) / T
    y = y + sign * 0.05 * ((t >= when - 2.5e-9) & (t < when + 2.5e-9))
    m = meas.mean_over_last_cycle(t, y, p1, when)
    assert m == pytest.approx(0.9 + sign * 0.005, abs=2e-5)
    assert abs(meas.value_at(t, y, when) - m) > 0.04     # the sample would be off


def test_cm_target_needs_a_whole_cycle():
    t = np.arange(0, 2 * T, 0.1e-9)
    p1 = clock(t, [0.2 * T], [W])
    with pytest.raises(meas.MeasError, match="whole cycle"):
        meas.mean_over_last_cycle(t, np.full_like(t, 0.9), p1, 1.5 * T)


# ---------------------------------------------------------------- gain

def gain_curve(vo):
    # 1/A = 1/300 + 0.084 u^2, u = vo / 0.9 (a second review's example)
    u = vo / 0.9
    return 1.0 / (1 / 300 + 0.084 * u ** 2)


def integrate_vx(vo):
    # vx such that -d(vo)/d(vx) = A(vo): vx = -integral dvo / A
    g = gain_curve(vo)
    vx = np.concatenate([[0.0], np.cumsum(-np.diff(vo) / (0.5 * (g[1:] + g[:-1])))])
    return vx


@pytest.mark.parametrize("up", [True, False])
def test_gain_least_over_span_both_orders(up):
    vo = np.linspace(-0.7, 0.7, 141)
    vx = integrate_vx(vo)
    if not up:
        vo, vx = vo[::-1], vx[::-1]
    g = meas.gain(vo, vx, 0.3, window=0.02)
    expect = gain_curve(np.array([0.3]))[0]          # least at the ends: 38.3 dB
    assert 20 * math.log10(g) == pytest.approx(20 * math.log10(expect), abs=0.15)
    g7 = meas.gain(vo, vx, 0.65, window=0.02)
    assert g7 < g


def test_gain_non_inverting_and_short_range_fail():
    vo = np.linspace(-0.7, 0.7, 141)
    with pytest.raises(meas.MeasError, match="not an inverting"):
        meas.gain(vo, +vo / 100, 0.3)
    vo = np.linspace(-0.2, 0.7, 91)
    with pytest.raises(meas.MeasError, match="covers"):
        meas.gain(vo, -vo / 100, 0.3)


# ---------------------------------------------------------------- density

def test_density_r5_windows_ideal_loop():
    # review finding R5: at +0.25 FS the ideal loop's windows of 200 cycles
    # starting at cycles 1 and 3 read 1.00 % each
    bits, u1 = ideal_loop.run(0.25, 260)
    for start in (1, 3):
        err, _ = meas.density(bits, 0.25, start, 200)
        assert err == pytest.approx(1.00, abs=1e-9)
        assert meas.corrected_density(bits, u1, 0.25, start, 200, 0.25) == \
            pytest.approx(0.0, abs=1e-9)


def test_density_known_answer_and_sign():
    bits = np.array([1, 1, 1, 0] * 50)            # d = 0.75, 2d - 1 = 0.5
    err, d = meas.density(bits, 0.5, 0, 200)
    assert d == 0.75 and err == pytest.approx(0.0)
    err, _ = meas.density(bits, 0.25, 0, 200)      # half the input: 25 % off
    assert err == pytest.approx(25.0)
    err, _ = meas.density(bits, -0.5, 0, 200)      # input of the wrong sign
    assert err == pytest.approx(100.0)


def test_density_bad_input_fails():
    with pytest.raises(meas.MeasError, match="outside"):
        meas.density(np.ones(100, int), 0.0, 20, 200)
    with pytest.raises(meas.MeasError, match="not all 0 or 1"):
        meas.density(np.array([0, 1, 2] * 100), 0.0, 0, 200)


def test_density_cli_from_waveform(tmp_path, capsys):
    # a bitstream pin driven by the ideal loop at +0.25 FS, one decision a
    # cycle changing just after the rise of phase 1
    n = 230
    bits, u1 = ideal_loop.run(0.25, n)
    t = np.arange(0, (n + 1) * T, 0.25e-9)
    rises = [20e-9 + k * T for k in range(n)]
    p1 = clock(t, rises, [W] * n)
    k = np.clip(np.floor((t - 20e-9 - 5e-9) / T).astype(int), 0, n - 1)
    bs = 1.8 * bits[k]
    u1w = 0.9 * u1[np.clip(np.floor((t - 20e-9 - W - 10e-9) / T).astype(int) + 1, 0, n)]
    vin = np.full_like(t, 0.25 * 0.9)
    vref = np.full_like(t, 0.9)
    f = write(tmp_path, ["time", "bs", "vin", "u1", "vref", "p1"], [t, bs, vin, u1w, vref, p1])
    assert meas.main(["density", f, "--skip", "1", "--cycles", "200"]) == 0
    out = capsys.readouterr().out
    figs = dict(l.split(" = ") for l in out.strip().splitlines())
    assert float(figs["density_err_pct"]) == pytest.approx(1.0, abs=1e-6)
    assert float(figs["density_corr_err_pct"]) == pytest.approx(0.0, abs=1e-6)


def test_density_start_state(tmp_path, capsys):
    # u1 and u2 step by known amounts each cycle: the start state printed is the
    # window's first sample (cycle `skip`, end of its phase 1), in FS
    n = 40
    t = np.arange(0, (n + 1) * T, 0.25e-9)
    rises = [20e-9 + k * T for k in range(n)]
    p1 = clock(t, rises, [W] * n)
    k = np.clip(np.floor((t - 20e-9) / T).astype(int), 0, n - 1)
    bs = 1.8 * (k % 2)
    u1 = 0.9 * (0.01 * k)                 # cycle k holds 0.01 k FS
    u2 = -0.9 * (0.02 * k)                # and -0.02 k FS
    vin = np.zeros_like(t)
    vref = np.full_like(t, 0.9)
    f = write(tmp_path, ["time", "bs", "vin", "u1", "u2", "vref", "p1"],
              [t, bs, vin, u1, u2, vref, p1])
    assert meas.main(["density", f, "--skip", "5", "--cycles", "20", "--u2", "u2"]) == 0
    figs = dict(l.split(" = ") for l in capsys.readouterr().out.strip().splitlines())
    assert float(figs["u1_start_fs"]) == pytest.approx(0.05, abs=1e-9)
    assert float(figs["u2_start_fs"]) == pytest.approx(-0.10, abs=1e-9)
    assert meas.main(["density", f, "--skip", "5", "--cycles", "20", "--u2", "nope"]) == 2


def test_density_stuck_bitstream_fails(tmp_path, capsys):
    t = np.arange(0, 230 * T, 1e-9)
    p1 = clock(t, [20e-9 + k * T for k in range(229)], [W] * 229)
    f = write(tmp_path, ["time", "bs", "vin", "vref", "p1"],
              [t, np.full_like(t, 1.8), np.zeros_like(t), np.full_like(t, 0.9), p1])
    assert meas.main(["density", f]) == 2
    assert "stuck" in capsys.readouterr().err


# ---------------------------------------------------------------- currents, power, start-up

def test_mean_over_cycles_known_average():
    t = np.arange(0, 12 * T, 0.05e-9)
    p1 = clock(t, [10e-9 + k * T for k in range(11)], [W] * 11)
    # 40 uA flat plus a 1 mA spike of 10 ns at each rise: +51.2 uA on average
    i = np.full_like(t, 40e-6)
    for k in range(11):
        i[(t >= 10e-9 + k * T) & (t < 20e-9 + k * T)] += 1e-3
    m = meas.mean_over_cycles(t, i, p1, 2, 5)
    assert m == pytest.approx(40e-6 + 1e-3 * 10e-9 / T, rel=2e-3)
    with pytest.raises(meas.MeasError, match="rising edges"):
        meas.mean_over_cycles(t, i, p1, 8, 5)


def spiky_record(n_cycles=12, spike_w=0.1e-9, peak=50e-3, base=40e-6):
    """A supply current as the simulator writes it: points 1 ns apart between
    the edges, and at 0.3 ns after each clock rise a triangular spike of
    `spike_w` at its base, drawn by three points only (narrower than any
    uniform grid of the window). Returns t, i, p1 and the charge of a spike."""
    coarse = np.arange(0, n_cycles * T, 1e-9)
    rises = [10e-9 + k * T for k in range(n_cycles - 1)]
    spikes = [r + 0.3e-9 + 0.37e-9 * (k % 3) for k, r in enumerate(rises)]
    extra = []
    for s in spikes:
        extra += [s - spike_w / 2, s, s + spike_w / 2]
        coarse = coarse[np.abs(coarse - s) > spike_w]     # the spike's own points only
    # the clock's edges as the simulator resolves them
    for r in rises:
        extra += [r - 0.25e-9, r + 0.25e-9, r + W - 0.25e-9, r + W + 0.25e-9]
    t = np.unique(np.concatenate((coarse, extra)))
    i = np.full_like(t, base)
    for s in spikes:
        i[np.isclose(t, s, rtol=0, atol=1e-15)] += peak
    p1 = clock(t, rises, [W] * len(rises))
    return t, i, p1, 0.5 * peak * spike_w


def test_mean_over_cycles_spikes_narrower_than_any_grid():
    # 200 cycles, as in `whole`: a uniform grid of 20 001 points is 1.95 ns
    # apart, twenty times the spikes' width
    t, i, p1, q = spiky_record(n_cycles=204)
    rises = [r for r, _ in meas.clock_pulses(t, p1)]
    m = meas.mean_over_cycles(t, i, p1, 2, 200)
    expect = 40e-6 + 200 * q / (rises[202] - rises[2])   # 40 uA + 12.8 uA
    assert m == pytest.approx(expect, rel=1e-6)
    # the spikes are a quarter of the mean: a factor of 2 on them is far outside
    assert m - 40e-6 == pytest.approx(12.8e-6, rel=1e-2)
    # resampling onto 20 001 uniform points, as before, misses them by far
    grid = np.linspace(rises[2], rises[202], 20001)
    old = np.trapezoid(np.interp(grid, t, i), grid) / (rises[202] - rises[2])
    assert abs(old - expect) > 0.1 * (expect - 40e-6)


def test_window_mean_interpolates_only_the_ends():
    # uneven points on a ramp y = t (in ns): the mean over [a, b] is (a + b) / 2
    t = np.array([0.0, 0.7, 1.0, 3.2, 3.3, 8.0, 10.0]) * 1e-9
    y = t * 1e9
    assert meas.window_mean(t, y, 0.5e-9, 9.1e-9) == pytest.approx(4.8, rel=1e-12)
    # a step between two points: the mean weighs each side by its time
    y2 = np.where(t < 3.25e-9, 0.0, 2.0)
    # (y jumps between 3.2 and 3.3 ns: trapezoid on those points)
    expect = (2.0 * (8.0 - 3.3) + 1.0 * 0.1) / (8.0 - 1.0)
    assert meas.window_mean(t, y2, 1.0e-9, 8.0e-9) == pytest.approx(expect, rel=1e-12)


def test_window_mean_outside_or_empty_fails():
    t = np.linspace(0, 10e-9, 11)
    y = np.ones_like(t)
    with pytest.raises(meas.MeasError, match="outside"):
        meas.window_mean(t, y, 1e-9, 11e-9)
    with pytest.raises(meas.MeasError, match="empty window"):
        meas.window_mean(t, y, 5e-9, 5e-9)


def test_current_command_on_spiky_record(tmp_path, capsys):
    t, i, p1, q = spiky_record()
    f = write(tmp_path, ["time", "ivddp", "p1"], [t, i, p1])
    assert meas.main(["current", f, "--signal", "ivddp", "--skip", "2", "--cycles", "5",
                      "--name", "iinv_ua"]) == 0
    out = capsys.readouterr().out
    val = float(out.split(" = ")[1])
    assert val == pytest.approx(40 + 5 * q / (5 * T) * 1e6, rel=2e-3)


T0 = 0.1e-6               # the supply's 10 % point in startup_record
WIN = 26 * T              # an end window of the startup measurement


def startup_record(stop, tau=3e-6, level=0.9, step=0.2):
    """A start-up as the bench sees it: P1 every cycle from 1 us, the supply ramping
    over the first microsecond, the common mode approaching `level` from `step` below
    with time constant tau from the supply's 10 % point."""
    t = np.arange(0, stop, 1e-9)
    n = int((stop - 1e-6) / T)
    p1 = clock(t, [1e-6 + k * T for k in range(n)], [W] * n)
    vdd = np.clip(t / 1e-6, 0, 1) * 1.8
    vcm = level - step * np.exp(-np.maximum(t - T0, 0) / tau)
    return t, vcm, p1, vdd


def run_startup(t, vcm, p1, vdd, band=5e-3):
    return meas.startup(t, vcm, p1, vdd, band, 26, 3, 1e-3, 5e-6)


def test_startup_fast_settling_known():
    # 200 mV with tau = 3 us: within 5 mV after 3 us ln(40) = 11.07 us, rising or
    # falling; a band twice as wide reads 3 us ln(20) = 8.99 us
    t, vcm, p1, vdd = startup_record(40e-6)
    expect = 3e-6 * math.log(0.2 / 5e-3)
    for v in (vcm, 1.8 - vcm):
        st, level, spread = run_startup(t, v, p1, vdd)
        assert st == pytest.approx(expect, abs=T)
        assert spread < 0.2e-3
    assert level == pytest.approx(0.9, abs=1e-5)
    st = run_startup(t, vcm, p1, vdd, band=10e-3)[0]
    assert st == pytest.approx(3e-6 * math.log(0.2 / 10e-3), abs=T)


def test_startup_reads_the_end_of_phase_1():
    # the figure is the first fall of P1 (less 0.5 ns) after the exponential enters the
    # band, from the supply's 10 % point: a rise read instead is W or T - W away
    t, vcm, p1, vdd = startup_record(40e-6)
    enter = T0 + 3e-6 * math.log(0.2 / 5e-3)
    k = math.ceil((enter + 0.5e-9 - 1e-6 - W) / T)
    assert run_startup(t, vcm, p1, vdd)[0] == pytest.approx(1e-6 + k * T + W - T0, abs=2e-9)


def test_startup_slow_settling_cut_short_fails():
    # tau = 20 us settles at 20 us ln(40) = 73.8 us; cut at 28 us it is 51 mV off and
    # its window means move by about 13 mV: no figure, either direction
    t, vcm, p1, vdd = startup_record(28e-6, tau=20e-6)
    for v in (vcm, 1.8 - vcm):
        with pytest.raises(meas.MeasError, match="not converged"):
            run_startup(t, v, p1, vdd)


def test_startup_slow_settling_run_long_enough():
    # at 100 us the windows still spread 1.02 mV; at 130 us 0.23 mV, the last one
    # 0.35 mV short of the level: it enters the band about that end between
    # 20 us ln(200/5.35) and 20 us ln(200/5), within a cycle
    t, vcm, p1, vdd = startup_record(100e-6, tau=20e-6)
    with pytest.raises(meas.MeasError, match="spread 1.02"):
        run_startup(t, vcm, p1, vdd)
    t, vcm, p1, vdd = startup_record(130e-6, tau=20e-6)
    st, level, spread = run_startup(t, vcm, p1, vdd)
    assert 20e-6 * math.log(0.2 / 5.35e-3) - T <= st <= 20e-6 * math.log(0.2 / 5e-3) + T
    assert spread < 0.3e-3 and level == pytest.approx(0.89965, abs=0.02e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_startup_steady_drift(sign):
    # a level that goes on moving 0.6 mV a window, under 1 mV from one window to the
    # next, spreads 1.2 mV over three and fails; 0.45 mV a window passes
    t, vcm, p1, vdd = startup_record(60e-6)
    for rate, ok in ((0.6e-3, False), (0.45e-3, True)):
        v = vcm + sign * rate / WIN * np.maximum(t - 15e-6, 0)
        if ok:
            assert run_startup(t, v, p1, vdd)[2] == pytest.approx(2 * rate, abs=0.01e-3)
        else:
            with pytest.raises(meas.MeasError, match="spread 1.20"):
                run_startup(t, v, p1, vdd)


@pytest.mark.parametrize("where", [0, 1, 2])
@pytest.mark.parametrize("sign", [1, -1])
def test_startup_one_window_off_fails(where, sign):
    # any one of the three end windows 1.2 mV off the other two, either sign
    t, vcm, p1, vdd = startup_record(40e-6)
    lo = t[-1] - (3 - where) * WIN
    v = vcm + sign * 1.2e-3 * ((t > lo) & (t <= lo + WIN))
    with pytest.raises(meas.MeasError, match="not converged"):
        run_startup(t, v, p1, vdd)


def test_startup_ripple_around_level():
    # a settled common mode that ripples +-1.5 mV with the bit pattern: the end holds,
    # and the time is that of the exponential with the ripple on it
    t, vcm, p1, vdd = startup_record(40e-6)
    ripple = 1.5e-3 * np.sign(np.sin(2 * np.pi * (t - 1e-6 + T / 4) / (6 * T)))
    st = run_startup(t, vcm + ripple, p1, vdd)[0]
    lo = 3e-6 * math.log(0.2 / 6.5e-3)
    hi = 3e-6 * math.log(0.2 / 3.5e-3)
    assert lo - T <= st <= hi + T


def test_startup_margin_before_the_end():
    # settled at 1 us, then a 7 mV excursion of two cycles: 4 us before the end it
    # leaves the figure too little margin, though the window means hold; 6 us before
    # the end it does not
    t, vcm, p1, vdd = startup_record(40e-6, tau=0.2e-6)
    for before, ok in ((4e-6, False), (6e-6, True)):
        v = vcm + 7e-3 * ((t > t[-1] - before) & (t < t[-1] - before + 2 * T))
        if ok:
            st = run_startup(t, v, p1, vdd)[0]
            assert st == pytest.approx(40e-6 - before + 2 * T - T0, abs=T)
        else:
            with pytest.raises(meas.MeasError, match="margin"):
                run_startup(t, v, p1, vdd)


def test_startup_missing_end_fails():
    # a record too short for three end windows, or reaching back to the ramp; phase
    # ends that stop before the record does; no supply ramp
    t, vcm, p1, vdd = startup_record(14e-6)
    with pytest.raises(meas.MeasError, match="shorter"):
        run_startup(t, vcm, p1, vdd)
    t, vcm, p1, vdd = startup_record(40e-6)
    with pytest.raises(meas.MeasError, match="before the supply"):
        run_startup(t, vcm, p1, np.where(t > 30e-6, 1.8, 0.0))
    stopped = np.where(t > 40e-6 - WIN / 2, 0.0, p1)
    with pytest.raises(meas.MeasError, match="phase ends"):
        run_startup(t, vcm, stopped, vdd)
    with pytest.raises(meas.MeasError, match="never ramps"):
        run_startup(t, vcm, p1, np.zeros_like(t))


def test_converged_end_in_any_order():
    for means in ([0.9, 0.9012, 0.9005], [0.9012, 0.9, 0.9005], [0.9005, 0.9012, 0.9]):
        with pytest.raises(meas.MeasError, match="spread 1.20"):
            meas.converged_end(means, 1e-3)
    for means in ([0.9, 0.9008, 0.9004], [0.9008, 0.9004, 0.9]):
        assert meas.converged_end(means, 1e-3) == pytest.approx(0.8e-3)
    with pytest.raises(meas.MeasError, match="too few"):
        meas.converged_end([0.9], 1e-3)


def test_startup_command_line(tmp_path, capsys):
    t, vcm, p1, vdd = startup_record(40e-6)
    f = write(tmp_path, ["time", "vcm", "p1", "vddv"], [t, vcm, p1, vdd])
    assert meas.main(["startup", f, "--supply", "vddv"]) == 0
    got = dict(ln.split(" = ") for ln in capsys.readouterr().out.splitlines())
    assert float(got["settle_us"]) == pytest.approx(11.07, abs=0.2)
    assert float(got["end_us"]) == pytest.approx(40.0, abs=0.01)
    assert float(got["end_level_v"]) == pytest.approx(0.9, abs=1e-5)
    assert float(got["end_spread_mv"]) < 0.2
    assert meas.main(["startup", f, "--supply", "vdd"]) == 2
    t, vcm, p1, vdd = startup_record(28e-6, tau=20e-6)
    g = write(tmp_path, ["time", "vcm", "p1", "vddv"], [t, vcm, p1, vdd], name="slow.txt")
    capsys.readouterr()
    assert meas.main(["startup", g, "--supply", "vddv"]) == 2
    assert capsys.readouterr().out == ""
    with open(f) as src:
        lines = src.read().splitlines()
    cut = tmp_path / "cut.txt"
    cut.write_text("\n".join(lines[:-1] + [lines[-1][:20]]) + "\n")
    assert meas.main(["startup", str(cut), "--supply", "vddv"]) == 2


# ---------------------------------------------------------------- trim

def test_trim_code_known_and_clipped():
    assert meas.trim_code(40.0, 40.0) == 8
    assert meas.trim_code(36.0, 40.0) == 8 + 4        # 11.1 % low: 4.44 steps up
    assert meas.trim_code(44.0, 40.0) == 8 - 4        # 9.1 % high: 3.64 steps down
    assert meas.trim_code(20.0, 40.0) == 15           # clipped at the top
    assert meas.trim_code(80.0, 40.0) == 0            # and at the bottom
    with pytest.raises(meas.MeasError, match="no bias"):
        meas.trim_code(0.0, 40.0)


@pytest.mark.parametrize("vals", [[38.0, 45.0], [45.0, 38.0], [35.0, 42.0], [42.0, 35.0]])
def test_worst_err_both_orders(vals):
    far = max(vals, key=lambda v: abs(v - 40.0))
    assert meas.worst(vals, 40.0) == far
    assert meas.worst_err_pct(vals, 40.0) == pytest.approx(abs(far - 40) / 40 * 100)
