"""Tests of the real-number model (model/sahdsm_model.sv) through its runner.

They need Icarus (iverilog, vvp): without it they fail, never skip. Parameter
files are in tests/cases/model_*.params. What they show:
  * the loop's equations: with every non-ideal term on (no noise), the model's
    bitstream equals the interface's equations written out here in Python,
    decision for decision, and so does the ideal file at DC;
  * SNDR of the ideal file at -6 dBFS within 2 dB of the plan's 85 dB, and
    lower with 40 dB of flat gain in both integrators (the plan: 83.4 to 83.8);
    a gain curve falling with swing shows its third harmonic (review case 1);
  * density at +0.25 FS over 200 cycles within 1.25 % of it (review R5), and a
    start state taken over from the loop at a later cycle continues it;
  * seeds: the same seed gives the same bitstream, another seed another one;
  * int1 white noise of a known rms reads its SNDR; the flicker generator's
    density against n1_flicker_v2/f in two bands of the audio band;
  * a missing, doubled, unknown or garbled parameter stops the model.
"""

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
sys.path.insert(0, HERE)
import model_run  # noqa: E402
import sndr  # noqa: E402

IDEAL = os.path.join(CASES, "model_ideal.params")
GAIN40 = os.path.join(CASES, "model_gain40.params")
NONIDEAL = os.path.join(CASES, "model_nonideal.params")
NOISE = os.path.join(CASES, "model_noise.params")
FS = sndr.FS_HZ


def read_params(path):
    p = {}
    for line in open(path):
        line = line.split("#")[0].split()
        if line:
            p[line[0]] = float(line[1])
    return p


def write_params(path, p):
    with open(path, "w") as f:
        for k, v in p.items():
            f.write(f"{k} {v!r}\n")


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    return str(tmp_path_factory.mktemp("model"))


def model(params, build, seed=1):
    return model_run.Model(params, seed, build)


def reference_loop(p, x, u1=0.0, u2=0.0):
    """The interface's loop equations, noise off, in the model's order of operations."""
    vref = p["vref_v"]
    eps1 = 0.0 if p["s1_err"] == 0 else math.exp((p["i1_ua"] / p["s1_i_ua"]) * math.log(p["s1_err"]))
    k2 = 1.0 - p["a2"] / math.pow(10.0, p["g2_gain_db"] / 20.0)
    gn = int(p["g1_n"])
    gu = [p[f"g1_u_{k}"] for k in range(gn)]
    ge = [p[f"g1_e_{k}"] for k in range(gn)]

    def g1(u):
        if u <= gu[0]:
            return ge[0]
        if u >= gu[-1]:
            return ge[-1]
        lo = max(k for k in range(gn - 1) if gu[k] <= u)
        hi = lo + 1
        return ge[lo] + (ge[hi] - ge[lo]) * (u - gu[lo]) / (gu[hi] - gu[lo])

    a1, a2, c2, s2 = p["a1"], p["a2"], p["c2"], p["s2_err"]
    last = False
    bits = np.zeros(len(x), dtype=int)
    for n, xn in enumerate(x):
        thr = p["cmp_offset_v"] + (-1.0 if last else 1.0) * p["cmp_hyst_v"] / 2.0
        v = 1.0 if vref * u2 >= thr else -1.0
        e1 = g1(u1 * vref) / vref
        d1 = p["d1_x2"] * xn * xn + p["d1_x3"] * xn * xn * xn
        u1, u2 = (u1 + a1 * (1.0 - eps1) * (xn + 0.0 - v) + a1 * e1 + a1 * d1,
                  u2 * k2 + a2 * (1.0 - s2) * (u1 + 0.0 - c2 * v))
        last = v > 0
        bits[n] = 1 if v > 0 else 0
    return bits


def sv_tone(amp, cycles, freq=sndr.TONE_HZ):
    # the bench's input, in its order of operations
    return [amp * math.sin(2.0 * math.pi * freq * n / FS) for n in range(cycles)]


# ---------------------------------------------------------------- equations

def test_every_term_matches_the_equations(build):
    cycles = 20000
    amp = 10 ** (-6 / 20)
    m = model(NONIDEAL, build)
    got = (m.run("tone", amp, cycles, freq=sndr.TONE_HZ) > 0).astype(int)
    want = reference_loop(read_params(NONIDEAL), sv_tone(amp, cycles))
    assert np.array_equal(got, want), f"first difference at cycle {np.argmax(got != want)}"
    # and the non-ideal terms move the bitstream away from the ideal loop's
    ideal = reference_loop(read_params(IDEAL), sv_tone(amp, cycles))
    assert np.count_nonzero(ideal != want) > 100


def test_ideal_file_at_dc_matches_the_equations(build):
    # The ideal file's int2 has 200 dB of gain, a leakage of 5e-11 a cycle; a
    # DC input of simple value puts u2 within that of 0 often (exactly 0 at
    # x = 0.25), so the plan's ideal loop without leakage (tests/ideal_loop.py)
    # parts from it after about 15 cycles at x = 0.3. Compared with the
    # equations with the leakage written out, decision for decision:
    m = model(IDEAL, build)
    p = read_params(IDEAL)
    for x in (0.25, 0.3, -0.3, 0.61):
        got = (m.run("dc", x, 400) > 0).astype(int)
        assert np.array_equal(got, reference_loop(p, [x] * 400)), x


@pytest.mark.parametrize("name,value,base", [
    ("cmp_offset_v", -0.01, {}), ("cmp_hyst_v", 0.02, {}), ("s1_err", 0.05, {}),
    ("i1_ua", 60.0, {"s1_err": 0.02}), ("g2_gain_db", 20.0, {}), ("c2", 0.4, {}),
    # a scale of u2 alone cannot move a single-bit decision: with an offset it can
    ("s2_err", 0.1, {"cmp_offset_v": 0.01}), ("d1_x2", 0.02, {}), ("d1_x3", -0.02, {})])
def test_each_term_alone_matches_the_equations(build, tmp_path, name, value, base):
    # one term at a time on the ideal file: a sign or a factor wrong in any
    # single term shows here
    p0 = read_params(IDEAL)
    p0.update(base)
    p = dict(p0)
    p[name] = value
    f = tmp_path / "p.params"
    write_params(f, p)
    cycles = 5000
    m = model(str(f), build)
    got = (m.run("tone", 0.5, cycles, freq=sndr.TONE_HZ) > 0).astype(int)
    want = reference_loop(p, sv_tone(0.5, cycles))
    assert np.array_equal(got, want), f"first difference at cycle {np.argmax(got != want)}"
    assert np.count_nonzero(want != reference_loop(p0, sv_tone(0.5, cycles))) > 0


# ---------------------------------------------------------------- SNDR

def test_ideal_sndr_near_the_plan(build):
    s = model_run.tone_sndr(model(IDEAL, build), -6.0)
    assert abs(s - 85.0) < 2.0, s


def power_mean_sndr(m, levels):
    reads = np.array([model_run.tone_sndr(m, lv) for lv in levels])
    return -10 * np.log10(np.mean(10 ** (-reads / 10))), reads


def test_gain_40_db_reads_lower(build):
    # A loop without noise reads by about +-1.5 dB with a 0.25 dB change of
    # level (its quantization error is tonal), so the comparison takes the
    # mean noise-to-signal ratio over five levels about -6 dBFS.
    levels = [-7.0, -6.5, -6.0, -5.5, -5.0]
    ideal, r_i = power_mean_sndr(model(IDEAL, build), levels)
    g40, r_g = power_mean_sndr(model(GAIN40, build), levels)
    assert g40 < ideal - 0.3, (ideal, g40, r_i, r_g)
    assert 82.5 < g40 < 84.5, (g40, r_g)      # the plan: 83.4 to 83.8 dB


def curve_params(e_of_u):
    """The ideal file with int1's curve e(u) on 33 points over +-0.9 V."""
    p = {k: v for k, v in read_params(IDEAL).items() if not k.startswith("g1_")}
    u = np.linspace(-0.9, 0.9, 33)
    p["g1_n"] = 33
    for i, uu in enumerate(u):
        p[f"g1_u_{i}"] = float(uu)
    for i, uu in enumerate(u):
        p[f"g1_e_{i}"] = float(e_of_u(uu))
    return p


def h3_dbc(y):
    """Third harmonic against the tone, both summed over their +-2 bins."""
    pw = np.abs(np.fft.rfft(y * sndr.hann(y.size))) ** 2
    k = int(round(sndr.TONE_HZ * y.size / FS))
    return 10 * np.log10(pw[3 * k - 2:3 * k + 3].sum() / pw[k - 2:k + 3].sum())


def test_gain_curve_third_harmonic_review_case_1(build, tmp_path):
    # doc/design_review.rst, case 1: incremental gain 50 dB at the centre
    # falling to 38 dB at +-0.3 V (e = -u/A0 - b u^3) leaves a third harmonic
    # near -73 dB that a constant gain of 38 dB cannot show. The model takes
    # the curve: its third harmonic reads above -80 dBc and its SNDR below
    # 78 dB; with the flat 38 dB the harmonic reads below -100 dBc and the
    # SNDR above 80 dB (runs at -6 dBFS: -75.0 / 73.4 dB and -118.7 / 84.1 dB)
    a0 = 10 ** (50 / 20)
    b = (10 ** (-38 / 20) - 1 / a0) / (3 * 0.3 ** 2)
    reads = {}
    for name, e in (("curve", lambda u: -u / a0 - b * u ** 3),
                    ("flat38", lambda u: -u * 10 ** (-38 / 20))):
        f = tmp_path / f"{name}.params"
        write_params(f, curve_params(e))
        bits = model(str(f), build).run("tone", 10 ** (-6 / 20), sndr.DROP + sndr.N_RECORD,
                                         freq=sndr.TONE_HZ)
        y = sndr.record(bits)
        reads[name] = (sndr.sndr(y)["sndr_db"], h3_dbc(y))
    assert reads["curve"][1] > -80.0 and reads["curve"][0] < 78.0, reads
    assert reads["flat38"][1] < -100.0 and reads["flat38"][0] > 80.0, reads


def test_int1_distortion_reads_its_third_harmonic(build, tmp_path):
    # e = k3 x^3 at int1's input passes the loop as the signal does (STF = z^-2):
    # a tone of amplitude A carries a third harmonic k3 A^3/4, -71.9 dBc for
    # k3 = 4e-3 at -6 dBFS; k3 twice as large reads 6 dB higher, and -k3 as k3.
    # The ideal loop's own third harmonic at -6 dBFS sits below -100 dBc.
    amp = 10 ** (-6 / 20)
    reads = {}
    for k3 in (4e-3, 8e-3, -4e-3):
        p = read_params(IDEAL)
        p["d1_x3"] = k3
        f = tmp_path / f"k3_{k3:g}.params"
        write_params(f, p)
        bits = model(str(f), build).run("tone", amp, sndr.DROP + sndr.N_RECORD, freq=sndr.TONE_HZ)
        reads[k3] = h3_dbc(sndr.record(bits))
    want = 20 * math.log10(4e-3 * amp ** 2 / 4)
    assert abs(reads[4e-3] - want) < 1.0, (want, reads)
    assert abs(reads[8e-3] - reads[4e-3] - 6.02) < 1.0, reads
    assert abs(reads[-4e-3] - reads[4e-3]) < 1.0, reads


def test_white_noise_of_known_rms_reads_its_sndr(build, tmp_path):
    # int1 white noise at the input, sigma a sample: in the band sigma^2*2*20k/fs;
    # set for 60 dB at -6 dBFS, far above the quantization's 85 dB
    amp = 10 ** (-6 / 20)
    sig = math.sqrt((amp ** 2 / 2) / 1e6 / (2 * sndr.BAND_HZ / FS))
    p = read_params(IDEAL)
    p["n1_white_v"] = sig * p["vref_v"]
    f = tmp_path / "w.params"
    write_params(f, p)
    reads = [model_run.tone_sndr(model(str(f), build, seed=s), -6.0) for s in (1, 2, 3)]
    assert abs(np.mean(reads) - 60.0) < 0.5, reads


# ---------------------------------------------------------------- density

def test_density_quarter_scale_r5(build):
    m = model(IDEAL, build)
    bits = m.run("dc", 0.25, 200)
    d = np.mean(bits > 0)
    assert abs((2 * d - 1) - 0.25) <= 0.0125
    out = subprocess.run([sys.executable, os.path.join(TOOLS, "model_run.py"), "density",
                          "--params", IDEAL, "--x", "0.25", "--cycles", "200",
                          "--build", build], capture_output=True, text=True)
    assert out.returncode == 0, out.stderr
    figs = dict(l.split(" = ") for l in out.stdout.splitlines() if not l.startswith("#"))
    assert float(figs["model_density"]) == pytest.approx(d)
    assert float(figs["model_mean_v"]) == pytest.approx(2 * d - 1)


def test_start_state_continues_the_loop(build):
    # the equations from rest for 300 cycles, then the model started from
    # their state at cycle 37 (state recorded in the equations' own order)
    p = read_params(IDEAL)
    x = -0.3
    bits = reference_loop(p, [x] * 300)
    k2 = 1.0 - p["a2"] / math.pow(10.0, p["g2_gain_db"] / 20.0)
    u1 = u2 = 0.0
    for k in range(37):
        v = 1.0 if p["vref_v"] * u2 >= 0.0 else -1.0
        u1, u2 = (u1 + p["a1"] * (1.0 - 0.0) * (x + 0.0 - v) + p["a1"] * 0.0,
                  u2 * k2 + p["a2"] * (1.0 - 0.0) * (u1 + 0.0 - p["c2"] * v))
    assert u1 != 0.0 and u2 != 0.0
    m = model(IDEAL, build)
    got = (m.run("dc", x, 263, u1_0=u1, u2_0=u2) > 0).astype(int)
    assert np.array_equal(got, bits[37:])
    # started from rest instead it reads otherwise: the start state is applied
    rest = (m.run("dc", x, 263) > 0).astype(int)
    assert not np.array_equal(rest, bits[37:])


# ---------------------------------------------------------------- noise

def test_seed_repeats_and_another_differs(build):
    b1 = model(NOISE, build, seed=7).run("dc", 0.1, 3000)
    b1again = model(NOISE, build, seed=7).run("dc", 0.1, 3000)
    b2 = model(NOISE, build, seed=8).run("dc", 0.1, 3000)
    assert np.array_equal(b1, b1again)
    assert not np.array_equal(b1, b2)


def welch_band_power(y, lo, hi, nseg=2 ** 16):
    """Power of y between lo and hi (Hz): Welch, Hann segments, half overlap."""
    w = sndr.hann(nseg)
    acc, m = 0.0, 0
    for s in range(0, y.size - nseg + 1, nseg // 2):
        seg = y[s:s + nseg] - y[s:s + nseg].mean()
        acc = acc + np.abs(np.fft.rfft(seg * w)) ** 2
        m += 1
    psd = acc / m * 2.0 / (FS * np.sum(w ** 2))      # one-sided, V^2/Hz
    f = np.fft.rfftfreq(nseg, 1.0 / FS)
    sel = (f >= lo) & (f < hi)
    return psd[sel].sum() * (f[1] - f[0])


def test_flicker_density_is_k_over_f(build, tmp_path):
    # 2^19 cycles of int1's input noise with the flicker alone (K =
    # n1_flicker_v2 = 1e-12 V^2, n1_white_v = 0), Welch with Hann segments of
    # 2^17 (39 Hz bins, half overlap); power in 312.5 Hz .. 2.5 kHz within
    # 1.2 dB of K ln 8, in 2.5 .. 20 kHz within 0.5 dB of K ln 8. The
    # tolerances are about 3.5 times the spread of one seed's reading: an
    # independent numpy copy of the ladder read, over 40 seeds, bias +0.05 /
    # +0.02 dB and spread 0.35 / 0.13 dB in these bands; the model itself,
    # over seeds 10 to 21, +0.03 / +0.07 dB and 0.28 / 0.11 dB. Below 312 Hz a
    # record this short reads too few bins; there the ladder's density rests
    # on its formula (within 0.15 dB of K/f over 20 Hz .. 20 kHz, the model's
    # header).
    p = read_params(IDEAL)
    K = 1e-12
    p["n1_flicker_v2"] = K
    f = tmp_path / "f.params"
    write_params(f, p)
    out = tmp_path / "flicker.txt"
    m = model(str(f), build, seed=3)
    m.run("dc", 0.0, 2 ** 19, flicker=str(out))
    y = np.loadtxt(out)
    assert y.size == 2 ** 19
    for lo, hi, tol in ((312.5, 2500.0, 1.2), (2500.0, 20000.0, 0.5)):
        ratio_db = 10 * math.log10(welch_band_power(y, lo, hi, nseg=2 ** 17)
                                   / (K * math.log(hi / lo)))
        assert abs(ratio_db) < tol, (lo, hi, ratio_db)


# ---------------------------------------------------------------- parameters

NAMES = list(read_params(IDEAL).keys())


@pytest.mark.parametrize("name", NAMES)
def test_missing_parameter_fails(build, tmp_path, name):
    p = read_params(IDEAL)
    del p[name]
    f = tmp_path / "p.params"
    write_params(f, p)
    m = model(str(f), build)
    with pytest.raises(model_run.RunError) as e:
        m.run("dc", 0.0, 10)
    assert "FATAL" in str(e.value)


@pytest.mark.parametrize("extra", ["a1 0.3\n", "a3 0.1\n", "a2 abc\n", "c2\n",
                                   "g1_u_5 0.1\n", "n2_white_v 0 1e-3\n"])
def test_garbled_parameter_file_fails(build, tmp_path, extra):
    f = tmp_path / "p.params"
    text = open(IDEAL).read()
    if extra.split()[0] in ("a2", "c2", "n2_white_v"):
        text = "\n".join(l for l in text.splitlines() if not l.startswith(extra.split()[0] + " "))
        text += "\n"
    f.write_text(text + extra)
    m = model(str(f), build)
    with pytest.raises(model_run.RunError):
        m.run("dc", 0.0, 10)


def test_curve_must_increase(build, tmp_path):
    p = read_params(IDEAL)
    p["g1_u_1"] = -1.8
    f = tmp_path / "p.params"
    write_params(f, p)
    with pytest.raises(model_run.RunError):
        model(str(f), build).run("dc", 0.0, 10)


def test_missing_parameter_file_fails(build, tmp_path):
    with pytest.raises(model_run.RunError):
        model(str(tmp_path / "none.params"), build)
    out = subprocess.run([sys.executable, os.path.join(TOOLS, "model_run.py"), "model",
                          "--params", str(tmp_path / "none.params"), "--build", build],
                         capture_output=True, text=True)
    assert out.returncode == 2 and "sndr_db" not in out.stdout


def run_cli(*args):
    return subprocess.run([sys.executable, os.path.join(TOOLS, "model_run.py")] + list(args),
                          capture_output=True, text=True)


def figures(stdout):
    return {k: float(v) for k, v in (l.split(" = ") for l in stdout.splitlines()
                                     if l and not l.startswith("#"))}


def test_command_line_model_mode(build):
    # the model bench's call: the least of the seeds with their mean and spread, every
    # seed in one simulator call; each seed reads as a run of its own reads it
    r = run_cli("model", "--params", NOISE, "--seeds", "2,5,3", "--build", build)
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    assert set(f) == {"sndr_db", "sndr_mean_db", "sndr_spread_db",
                      "dr_db", "dr_mean_db", "dr_spread_db"}
    seeds = {}
    for line in r.stdout.splitlines():
        if line.startswith("# seed "):
            head, rest = line[len("# seed "):].split(":", 1)
            parts = rest.split(",")
            seeds[int(head)] = (float(parts[0].split()[1]), float(parts[1].split()[1]))
    assert sorted(seeds) == [2, 3, 5]
    sndrs = [seeds[k][0] for k in (2, 5, 3)]
    drs = [seeds[k][1] for k in (2, 5, 3)]
    assert len(set(sndrs)) == 3, sndrs
    for name, values in (("sndr", sndrs), ("dr", drs)):
        assert f[f"{name}_db"] == pytest.approx(min(values), abs=1.5e-3)
        assert f[f"{name}_mean_db"] == pytest.approx(np.mean(values), abs=1.5e-3)
        assert f[f"{name}_spread_db"] == pytest.approx(max(values) - min(values), abs=3e-3)
    assert 80.0 < f["sndr_db"] < 86.0 and 85.0 < f["dr_db"] < 95.0
    alone = model(NOISE, build, seed=5)
    assert model_run.tone_sndr(alone, -6.0) == pytest.approx(seeds[5][0], abs=1e-3)
    assert model_run.dynamic_range(alone, lambda _: None) == pytest.approx(seeds[5][1], abs=1e-3)


def test_records_of_one_call_equal_separate_runs(build):
    m = model(NOISE, build)
    many = m.run_many("tone", [0.5, 0.1, 0.5], [4, 4, 9], 3000, freq=sndr.TONE_HZ)
    assert many.shape == (3, 3000)
    for k, (amp, seed) in enumerate(((0.5, 4), (0.1, 4), (0.5, 9))):
        alone = model(NOISE, build, seed=seed).run("tone", amp, 3000, freq=sndr.TONE_HZ)
        assert np.array_equal(many[k], alone), k
    assert not np.array_equal(many[0], many[2])


def test_garbled_record_file_fails(tmp_path):
    f = tmp_path / "r.txt"
    f.write_text("010\n011\n")
    assert model_run.read_records(str(f), 3).tolist() == [[-1, 1], [1, 1], [-1, -1]]
    for text in ("010\n01\n", "010\n012\n", ""):
        f.write_text(text)
        with pytest.raises(model_run.RunError):
            model_run.read_records(str(f), 3)
    with pytest.raises(model_run.RunError):
        model_run.read_records(str(tmp_path / "none.txt"), 3)


def test_seeds_parse():
    assert model_run.parse_seeds("1-8") == list(range(1, 9))
    assert model_run.parse_seeds("3,1") == [3, 1]
    for bad in ("", "0-3", "2,2", "a-b", "5-2"):
        with pytest.raises(model_run.RunError):
            model_run.parse_seeds(bad)


def test_command_line_sweep_writes_csv(build, tmp_path):
    csv = tmp_path / "r.csv"
    r = run_cli("sweep", "--params", IDEAL, "--levels=-40,-6", "--csv", str(csv), "--build", build)
    assert r.returncode == 0, r.stderr
    rows = [l.split(",") for l in csv.read_text().splitlines()[2:]]
    assert [float(a) for a, _ in rows] == [-40.0, -6.0]
    assert float(rows[1][1]) == pytest.approx(model_run.tone_sndr(model(IDEAL, build), -6.0), abs=1e-3)
