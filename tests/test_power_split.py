import os
import re
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "tools"))
import meas  # noqa: E402
import power_split as ps  # noqa: E402

T = 195.3125e-9

TOP = """* a made-up top
.subckt sahdsm_core VDD VSS VREF IN OUT VDDP VDDN
xa IN mid VDD VSS amp
xb mid VREF OUT VDDP VDDN
+ VSS VDD dac
.ends sahdsm_core
"""
CELLS = {"amp": ".subckt amp IN OUT VDD VSS\n.ends\n",
         "dac": ".subckt dac IN VREF OUT VDDP VDDN VSS VDD\n.ends\n"}


def cells(tmp_path, cells=CELLS):
    for name, text in cells.items():
        (tmp_path / f"{name}.spice").write_text(text)
    return str(tmp_path)


# ---------------------------------------------------------------- NETLIST

def test_every_supply_pin_gets_its_own_meter(tmp_path):
    inst, meters = ps.metered_core(TOP, cells(tmp_path))
    assert inst == ["xa IN mid vdd_xa_vdd VSS amp",
                    "xb mid vref_xb_vref OUT vddp_xb_vddp vddn_xb_vddn VSS vdd_xb_vdd dac"]
    assert meters == [("xa_vdd", "vdd", "vdd_xa_vdd"), ("xb_vref", "vref", "vref_xb_vref"),
                      ("xb_vddp", "vdd", "vddp_xb_vddp"), ("xb_vddn", "vdd", "vddn_xb_vddn"),
                      ("xb_vdd", "vdd", "vdd_xb_vdd")]
    text = ps.deck_text(inst, meters, "43.5u")
    for m, src, node in meters:
        assert f"vam_{m} {src} {node} 0" in text
        assert f".ic v(xdut.xcore.{node})={{{src}}}" in text
        assert f"let p_{m} = i(v.xdut.xcore.vam_{m}) * {'vddv' if src == 'vdd' else 'vrefv'}" in text
    assert re.search(r"^wrdata power_blocks.txt p1 vddv vrefv idd iref p_xa_vdd .*p_xb_vdd$",
                     text, re.M)
    assert "tran 0.2n 43.5u 0 5n uic" in text


def test_the_real_core_keeps_no_supply_unmetered():
    with open(os.path.join(ROOT, "spice", "sahdsm.spice")) as f:
        inst, meters = ps.metered_core(f.read(), os.path.join(ROOT, "spice"))
    assert {m for m, _, _ in meters} >= {"xclk_vdd", "xbias_vdd", "xbias_vref", "xint1_vdd",
                                         "xint1_vddp", "xint1_vddn", "xint1_vref",
                                         "xint2_vdd", "xint2_vref", "xcomp_vdd", "xdsel_vdd"}
    for line in inst:
        assert not {"vdd", "vref", "vddp", "vddn"} & {n.lower() for n in line.split()[1:-1]}


def test_bad_netlists_fail(tmp_path):
    d = cells(tmp_path)
    with pytest.raises(ps.SplitError, match="2 ports"):
        ps.metered_core(TOP, cells(tmp_path, {"amp": ".subckt amp IN VDD\n.ends\n"}))
    with pytest.raises(ps.SplitError, match="no block instance"):
        ps.metered_core(TOP.replace("xa IN", "m1 IN"), d)
    with pytest.raises(ps.SplitError, match="cannot read"):
        ps.metered_core(TOP.replace(" amp\n", " nocell\n"), d)
    with pytest.raises(ps.SplitError, match="no .ends"):
        ps.metered_core(TOP.replace(".ends sahdsm_core\n", ""), d)
    with pytest.raises(ps.SplitError, match="no .subckt sahdsm_core"):
        ps.metered_core("* nothing\n", d)
    with pytest.raises(ps.SplitError, match="no port vddn"):
        ps.metered_core(TOP.replace(" VDDP VDDN\nxa", " VDDP\nxa"), d)


# ---------------------------------------------------------------- MEASUREMENT

def record(path, n=12, spikes=True):
    """p_a a steady 10 uW; p_b 2 uW with a 0.1 ns spike of 1 mW at each rise of p1
    (0.1 ns x 1 mW / 195.3 ns = 0.512 uW more); the sources carry their sum."""
    t = [0.0]
    for k in range(n):
        r = 5e-9 + k * T
        t += [r - 0.05e-9, r, r + 0.05e-9, r + 0.1e-9, r + 0.15e-9, r + 95e-9, r + 96e-9]
    t = np.array(t)
    p1 = np.zeros_like(t)
    for k in range(n):
        r = 5e-9 + k * T
        p1[(t >= r) & (t < r + 96e-9)] = 1.8
    pa = np.full_like(t, 10e-6)
    pb = np.full_like(t, 2e-6)
    if spikes:
        for k in range(n):
            r = 5e-9 + k * T
            pb[(t >= r) & (t <= r + 0.1e-9)] = 1e-3
    vdd = np.full_like(t, 1.8)
    vref = np.full_like(t, 0.9)
    idd = (pa + pb) / 1.8
    iref = np.zeros_like(t)
    with open(path, "w") as f:
        f.write("time p1 vddv vrefv idd iref p_a p_b\n")
        for row in zip(t, p1, vdd, vref, idd, iref, pa, pb):
            f.write(" ".join(f"{v:.12e}" for v in row) + "\n")
    return str(path)


def test_split_known_means(tmp_path, capsys):
    rec = record(tmp_path / "r.txt")
    blocks, total, sources = ps.split(meas.read_wrdata(rec), "p1", 2, 8)
    assert blocks["a"] == pytest.approx(10e-6, rel=1e-9)
    # the trapezoid on the record's points: a 0.1 ns plateau with 0.05 ns ramps each side
    assert blocks["b"] == pytest.approx(2e-6 + (1e-3 - 2e-6) * 0.15e-9 / T, rel=1e-6)
    assert total == pytest.approx(blocks["a"] + blocks["b"])
    assert sources == pytest.approx(total, rel=1e-9)
    assert ps.main([rec, "--skip", "2", "--cycles", "8"]) == 0
    figs = dict(l.split(" = ") for l in capsys.readouterr().out.splitlines())
    assert float(figs["a_uw"]) == pytest.approx(10.0)
    assert float(figs["sum_uw"]) == pytest.approx(float(figs["power_uw"]))


def test_split_bad_records_fail(tmp_path):
    rec = record(tmp_path / "r.txt")
    with pytest.raises(meas.MeasError, match="rising edges"):
        ps.split(meas.read_wrdata(rec), "p1", 2, 20)
    text = open(rec).read()
    (tmp_path / "x.txt").write_text(text.replace(" p_a p_b", " q_a q_b"))
    with pytest.raises(meas.MeasError, match="no p_"):
        ps.split(meas.read_wrdata(str(tmp_path / "x.txt")), "p1", 2, 8)
    (tmp_path / "y.txt").write_text(text.replace(" idd ", " ixx "))
    with pytest.raises(meas.MeasError, match="no column 'idd'"):
        ps.split(meas.read_wrdata(str(tmp_path / "y.txt")), "p1", 2, 8)
    assert ps.main([str(tmp_path / "none.txt"), "--skip", "2", "--cycles", "8"]) == 2
