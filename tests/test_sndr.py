"""Tests of the SNDR and dynamic-range measurement (tools/sndr.py).

Signals with known answers: a coherent tone with seeded white noise of known
variance, a tone with a harmonic at a known level, a component just outside
the tone's +-2 bins and one just inside, a component beyond the 20 kHz band,
a DC offset; the non-coherent tone of review R6, which must read below 65 dB;
missing, empty, garbled and short bitstreams, which must fail.
"""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
TOOLS = os.path.join(os.path.dirname(HERE), "tools")
sys.path.insert(0, TOOLS)
import sndr  # noqa: E402

FS = sndr.FS_HZ
N = sndr.N_RECORD
A6 = 10.0 ** (-6.0 / 20.0)          # -6 dBFS
n = np.arange(N)


def tone(amp=A6, f=sndr.TONE_HZ, nn=N, phase=0.3):
    return amp * np.sin(2 * np.pi * f * np.arange(nn) / FS + phase)


def analytic_sndr(amp, sigma, counted_bins=None):
    """A^2/2 over white noise s^2 in the 20 kHz band (2*20 kHz/fs of it)."""
    band = 2.0 * sndr.BAND_HZ / FS if counted_bins is None else 2.0 * counted_bins / N
    return 10 * math.log10((amp ** 2 / 2) / (sigma ** 2 * band))


def test_record_geometry():
    # 13 periods of 1 kHz at 5.12 MHz; the tone in bin 13, the band edge bin 260
    assert N == 66560 and N * sndr.TONE_HZ / FS == 13.0
    r = sndr.sndr(tone() + 1e-6 * np.random.default_rng(0).standard_normal(N))
    assert r["tone_bin"] == 13 and r["band_bin"] == 260
    # bins 3..260 less the tone's 11..15
    assert r["counted"] == 258 - 5


def test_tone_and_white_noise_read_analytic_sndr():
    # -6 dBFS sine plus seeded white noise set for 70 dB over the 20 kHz band
    target = 70.0
    sigma = math.sqrt((A6 ** 2 / 2) / 10 ** (target / 10) / (2 * sndr.BAND_HZ / FS))
    assert analytic_sndr(A6, sigma) == pytest.approx(target)
    reads = []
    for seed in range(8):
        y = tone() + sigma * np.random.default_rng(seed).standard_normal(N)
        reads.append(sndr.sndr(y)["sndr_db"])
    reads = np.array(reads)
    # the mean of eight seeds within 0.3 dB of the analytic figure (the counted
    # bins are 253 of 260: white noise reads 0.12 dB above the full band's)
    assert abs(reads.mean() - target) < 0.3
    assert abs(reads.mean() - analytic_sndr(A6, sigma, 253)) < 0.3
    assert np.all(np.abs(reads - target) < 1.0)
    # twice the noise power reads 3 dB lower
    y2 = tone() + math.sqrt(2) * sigma * np.random.default_rng(0).standard_normal(N)
    y1 = tone() + sigma * np.random.default_rng(0).standard_normal(N)
    assert sndr.sndr(y1)["sndr_db"] - sndr.sndr(y2)["sndr_db"] == pytest.approx(3.0103, abs=1e-3)


def test_third_harmonic_counted_as_distortion():
    # a tone and its third harmonic at -70 dBc: reads 70 dB
    h = 10 ** (-70 / 20) * A6
    y = tone() + h * np.sin(2 * np.pi * 3 * sndr.TONE_HZ * n / FS + 1.1)
    assert sndr.sndr(y)["sndr_db"] == pytest.approx(70.0, abs=0.01)
    # and at -80 dBc reads 80 dB: the figure follows the harmonic's level
    y = tone() + h / math.sqrt(10) * np.sin(2 * np.pi * 3 * sndr.TONE_HZ * n / FS)
    assert sndr.sndr(y)["sndr_db"] == pytest.approx(80.0, abs=0.01)


def test_bins_beside_the_tone_and_band_edge():
    fbin = FS / N
    small = 1e-3 * A6                    # -60 dBc
    # A component under the Hann window fills its bin and the two beside it
    # (powers 1, 1/4, 1/4 of the lobe's 1.5). 4 bins from the tone: all noise
    y4 = tone() + small * np.sin(2 * np.pi * 17 * fbin * n / FS)
    assert sndr.sndr(y4)["sndr_db"] == pytest.approx(60.0, abs=0.01)
    y4b = tone() + small * np.sin(2 * np.pi * 9 * fbin * n / FS)
    assert sndr.sndr(y4b)["sndr_db"] == pytest.approx(60.0, abs=0.01)
    # 3 bins from the tone: its side bin nearest the tone lies in the tone's
    # +-2, so 5/6 of it is noise: 60 + 10 log10(6/5) = 60.79 dB
    part = 60.0 + 10 * math.log10(6 / 5)
    y3 = tone() + small * np.sin(2 * np.pi * 16 * fbin * n / FS)
    assert sndr.sndr(y3)["sndr_db"] == pytest.approx(part, abs=0.01)
    y3b = tone() + small * np.sin(2 * np.pi * 10 * fbin * n / FS)
    assert sndr.sndr(y3b)["sndr_db"] == pytest.approx(part, abs=0.01)
    floor = 1e-6 * np.random.default_rng(1).standard_normal(N)
    # 1 bin from the tone: all signal; 2 bins: 1/6 of it noise (60 + 10 log10 6)
    y1 = tone() + small * np.sin(2 * np.pi * 14 * fbin * n / FS) + floor
    assert sndr.sndr(y1)["sndr_db"] > 100.0
    y2 = tone() + small * np.sin(2 * np.pi * 15 * fbin * n / FS)
    assert sndr.sndr(y2)["sndr_db"] == pytest.approx(60.0 + 10 * math.log10(6), abs=0.01)
    # inside the band edge (bin 256) counted in full; at the edge (bin 260,
    # 20 kHz) 5/6 of it (its upper side bin lies beyond); beyond it (bin 264) not
    yi = tone() + small * np.sin(2 * np.pi * 256 * fbin * n / FS) + floor
    assert sndr.sndr(yi)["sndr_db"] == pytest.approx(60.0, abs=0.05)
    ye = tone() + small * np.sin(2 * np.pi * 260 * fbin * n / FS) + floor
    assert sndr.sndr(ye)["sndr_db"] == pytest.approx(part, abs=0.05)
    yo = tone() + 0.1 * np.sin(2 * np.pi * 264 * fbin * n / FS) + floor
    assert sndr.sndr(yo)["sndr_db"] > 100.0


def test_dc_excluded():
    sigma = 1e-4
    y = tone() + sigma * np.random.default_rng(3).standard_normal(N)
    base = sndr.sndr(y)["sndr_db"]
    assert sndr.sndr(y + 0.2)["sndr_db"] == pytest.approx(base, abs=0.01)
    # a -60 dBc component at bin 4 is past DC's bins and their lobe: counted
    yb = tone() + 1e-3 * A6 * np.sin(2 * np.pi * 4 * (FS / N) * n / FS)
    assert sndr.sndr(yb)["sndr_db"] == pytest.approx(60.0, abs=0.01)


def test_non_coherent_tone_reads_below_65_db():
    # review R6: 1 kHz in 2^16 samples sits at 12.8 bins; the leakage beyond
    # +-2 bins counts as noise, so even a perfect tone reads low
    m = 2 ** 16
    y = tone(nn=m) + 1e-7 * np.random.default_rng(0).standard_normal(m)
    r = sndr.sndr(y)
    assert r["tone_bin"] == 13
    assert r["sndr_db"] < 65.0
    # the same tone, coherent over 66 560 samples, reads far higher
    y = tone() + 1e-7 * np.random.default_rng(0).standard_normal(N)
    assert sndr.sndr(y)["sndr_db"] > 120.0


def test_read_bits_maps_one_to_plus(tmp_path):
    p = tmp_path / "b.txt"
    p.write_text("1\n0\n1\n1\n")
    assert list(sndr.read_bits(p)) == [1.0, -1.0, 1.0, 1.0]


@pytest.mark.parametrize("text", ["", "1\n0\n2\n", "1\n0\n\n1\n", "1\n0 1\n", "1\nx\n", "1\n-1\n"])
def test_garbled_or_empty_bitstream_fails(tmp_path, text):
    p = tmp_path / "b.txt"
    p.write_text(text)
    with pytest.raises(sndr.SndrError):
        sndr.read_bits(p)


def test_missing_bitstream_fails(tmp_path):
    with pytest.raises(sndr.SndrError):
        sndr.read_bits(tmp_path / "none.txt")


def test_short_record_fails():
    with pytest.raises(sndr.SndrError):
        sndr.record(np.ones(sndr.DROP + N - 1))
    assert sndr.record(np.arange(sndr.DROP + N + 5.0))[0] == sndr.DROP


def test_no_noise_or_nan_fails():
    with pytest.raises(sndr.SndrError):
        sndr.sndr(np.zeros(N))
    y = tone()
    y[5] = np.nan
    with pytest.raises(sndr.SndrError):
        sndr.sndr(y)


def test_command_line(tmp_path):
    # an ideal loop's bitstream reads a figure; a garbled one exits 2 with none
    sys.path.insert(0, HERE)
    import ideal_loop
    x = tone(amp=A6, nn=sndr.DROP + N, phase=0.0)
    bits = np.zeros(x.size, dtype=int)
    u1 = u2 = 0.0
    for k in range(x.size):
        v = 1.0 if u2 >= 0 else -1.0
        bits[k] = v > 0
        u1, u2 = u1 + ideal_loop.A1 * (x[k] - v), u2 + ideal_loop.A2 * (u1 - ideal_loop.C * v)
    p = tmp_path / "bits.txt"
    p.write_text("".join(f"{b}\n" for b in bits))
    r = subprocess.run([sys.executable, os.path.join(TOOLS, "sndr.py"), str(p)],
                       capture_output=True, text=True)
    assert r.returncode == 0
    value = float(r.stdout.split("=")[1])
    assert 83.0 < value < 87.0
    p.write_text("1\n0\nz\n")
    r = subprocess.run([sys.executable, os.path.join(TOOLS, "sndr.py"), str(p)],
                       capture_output=True, text=True)
    assert r.returncode == 2 and r.stdout == ""


def test_dr_unit_slope_fit():
    assert sndr.dr([-70, -60], [20, 30]) == pytest.approx(90.0)
    # unequal readings, both orders: the mean of SNDR - level
    assert sndr.dr([-70, -60], [21, 29]) == pytest.approx(90.0)
    assert sndr.dr([-60, -70], [29, 21]) == pytest.approx(90.0)
    assert sndr.dr([-70, -40], [10, 40]) == pytest.approx(80.0)


@pytest.mark.parametrize("lv,sd", [([-60], [30]), ([-60, -50], [30]),
                                   ([-60, float("nan")], [30, 40]), ([-60, 5], [30, 95])])
def test_dr_bad_input_fails(lv, sd):
    with pytest.raises(sndr.SndrError):
        sndr.dr(lv, sd)


def test_seed_summary_least_mean_spread_in_both_orders():
    reads = [84.44, 84.32, 83.25]
    for order in (reads, reads[::-1], [84.32, 83.25, 84.44]):
        s = sndr.seed_summary(order)
        assert s["least"] == 83.25
        assert s["mean"] == pytest.approx(np.mean(reads))
        assert s["spread"] == pytest.approx(84.44 - 83.25)
        assert s["sd"] == pytest.approx(np.std(reads, ddof=1))
        assert s["count"] == 3
    for bad in ([], [84.0, float("nan")], [[84.0, 83.0]]):
        with pytest.raises(sndr.SndrError):
            sndr.seed_summary(bad)


def test_signal_and_noise_power_known_answer():
    # a sine of amplitude A reads A^2/2; white noise of variance s^2 reads s^2 in
    # the counted share of the band, 2 * 253 / N of it (mean of eight seeds)
    sigma = 1e-4
    reads = []
    for seed in range(8):
        r = sndr.sndr(tone() + sigma * np.random.default_rng(seed).standard_normal(N))
        assert r["signal_power"] == pytest.approx(A6 ** 2 / 2, rel=1e-3)
        reads.append(r["noise_power"])
    assert np.mean(reads) / (sigma ** 2 * 2 * 253 / N) == pytest.approx(1.0, abs=0.06)
    r = sndr.sndr(2 * tone() + sigma * np.random.default_rng(0).standard_normal(N))
    assert r["signal_power"] == pytest.approx(4 * A6 ** 2 / 2, rel=1e-3)


def test_harmonic_dbc_known_answer():
    # tone in bin 5 of 4096 (6.25 kHz), its second at -75 dBc and its third at -62
    n4 = 4096
    k = np.arange(n4)
    f0 = 6250.0
    y = (A6 * np.sin(2 * np.pi * f0 * k / FS + 0.2)
         + A6 * 10 ** (-75 / 20) * np.sin(2 * np.pi * 2 * f0 * k / FS + 1.0)
         + A6 * 10 ** (-62 / 20) * np.sin(2 * np.pi * 3 * f0 * k / FS - 0.4))
    assert sndr.harmonic_dbc(y, f0, 2) == pytest.approx(-75.0, abs=0.01)
    assert sndr.harmonic_dbc(y, f0, 3) == pytest.approx(-62.0, abs=0.01)
    assert sndr.harmonic_dbc(tone(nn=n4, f=f0), f0, 2) < -200
    with pytest.raises(sndr.SndrError):
        sndr.harmonic_dbc(y, f0, 500)
    with pytest.raises(sndr.SndrError):
        sndr.harmonic_dbc(y, f0, 1)
