import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
sys.path.insert(0, HERE)
import dc_transfer as dc  # noqa: E402
import ideal_loop  # noqa: E402
import meas  # noqa: E402

T = 195.3125e-9


def loop(x, n, gain_err=0.0, offset=0.0, u1=0.0, u2=0.0):
    """The ideal loop whose integrator sees (1 + gain_err) x + offset."""
    return ideal_loop.run((1.0 + gain_err) * x + offset, n, u1, u2)


# ---------------------------------------------------------------- ESTIMATES

def test_corrected_estimate_is_exact_where_the_density_is_not():
    bits, u1 = loop(0.25, 240)
    for start in (1, 3, 20):
        d = np.mean(bits[start:start + 200])
        assert dc.corrected_estimate(bits, u1, start, 200) == pytest.approx(0.25, abs=1e-12)
        assert abs((2 * d - 1) - 0.25) <= 0.011
    bits, u1 = loop(-0.5, 240, gain_err=0.005, offset=0.002)
    assert dc.corrected_estimate(bits, u1, 20, 200) == pytest.approx(-0.5 * 1.005 + 0.002,
                                                                     abs=1e-12)


def test_fit_known_gain_and_offset_in_both_orders():
    points = []
    for x in (-0.5, 0.0, 0.5):
        bits, u1 = loop(x, 240, gain_err=0.005, offset=-0.002)
        points.append((x, dc.corrected_estimate(bits, u1, 20, 200)))
    for p in (points, points[::-1]):
        gain, offset, residual = dc.fit(p)
        assert gain == pytest.approx(0.5, abs=1e-9)
        assert offset == pytest.approx(-0.2, abs=1e-9)
        assert residual == pytest.approx(0.0, abs=1e-9)
    assert dc.main(["fit"] + [f"--point={x!r}:{y!r}" for x, y in points]) == 0
    # a bow in the middle shows as the residual, not as gain
    gain, offset, residual = dc.fit([(-0.5, -0.5), (0.0, 0.003), (0.5, 0.5)])
    assert gain == pytest.approx(0.0, abs=1e-9)
    assert offset == pytest.approx(0.1, abs=1e-9)
    assert residual == pytest.approx(0.2, abs=1e-9)


def test_fit_bad_points_fail():
    with pytest.raises(meas.MeasError, match="two inputs"):
        dc.fit([(0.5, 0.5)])
    with pytest.raises(meas.MeasError, match="too little"):
        dc.fit([(0.5, 0.5), (0.5, 0.51)])
    with pytest.raises(meas.MeasError, match="not finite"):
        dc.fit([(0.5, float("nan")), (-0.5, -0.5)])
    with pytest.raises(meas.MeasError, match="not X:ESTIMATE"):
        dc.parse_point("0.5")
    assert dc.main(["fit", "--point=0.5:0.5", "--point=-0.5:abc"]) == 2


def test_estimate_bad_window_fails():
    bits, u1 = loop(0.0, 50)
    with pytest.raises(meas.MeasError, match="outside"):
        dc.corrected_estimate(bits, u1, 20, 200)
    with pytest.raises(meas.MeasError, match="after the window"):
        dc.corrected_estimate(bits, u1[:50], 0, 50)
    with pytest.raises(meas.MeasError, match="0 or 1"):
        dc.corrected_estimate(bits * 2, u1, 0, 20)


# ---------------------------------------------------------------- RECORDS

def whole_record(path, x, n, gain_err=0.0, offset=0.0, vref=0.9):
    """A record as `whole` writes it: the decision latched at each rise of phase 1
    and u1 moving in phase 2, both read before phase 1 falls."""
    bits, u1 = loop(x, n, gain_err, offset)
    rows = []
    for k in range(n):
        t0 = 5e-9 + k * T
        for dt, p1 in ((0.0, 0.0), (1e-9, 1.8), (90e-9, 1.8), (91e-9, 0.0), (100e-9, 0.0)):
            uk = u1[k] if dt < 100e-9 else u1[k + 1]
            bit = bits[k] if dt >= 1e-9 else (bits[k - 1] if k else 0)
            rows.append((t0 + dt, 1.8 * bit, x * vref, uk * vref, vref, p1))
    with open(path, "w") as f:
        f.write("time bsig vin u1 vrefi p1\n")
        for r in rows:
            f.write(" ".join(f"{v:.12e}" for v in r) + "\n")
    return str(path)


def test_record_point_known_answer(tmp_path, capsys):
    rec = whole_record(tmp_path / "w.txt", -0.5, 240, gain_err=0.005, offset=0.002)
    x, est, d = dc.record_point(meas.read_wrdata(rec), 20, 200)
    assert x == pytest.approx(-0.5, abs=1e-12)
    assert est == pytest.approx(-0.5 * 1.005 + 0.002, abs=1e-9)
    assert 0 < d < 0.5
    assert dc.main(["point", rec]) == 0
    figs = dict(l.split(" = ") for l in capsys.readouterr().out.splitlines())
    assert float(figs["corrected_fs"]) == pytest.approx(-0.5005, abs=1e-6)


def test_record_point_bad_records_fail(tmp_path):
    rec = whole_record(tmp_path / "w.txt", 0.0, 60)
    with pytest.raises(meas.MeasError, match="window needs"):
        dc.record_point(meas.read_wrdata(rec), 20, 200)
    text = open(rec).read().replace(" u1 ", " u9 ")
    (tmp_path / "x.txt").write_text(text)
    with pytest.raises(meas.MeasError, match="no column 'u1'"):
        dc.record_point(meas.read_wrdata(str(tmp_path / "x.txt")), 2, 20)
    assert dc.main(["point", str(tmp_path / "none.txt")]) == 2
    # a bitstream that never moves
    lines = open(rec).read().splitlines()
    stuck = [lines[0]] + [" ".join(["0.0" if k == 1 else v for k, v in enumerate(l.split())])
                          for l in lines[1:]]
    (tmp_path / "s.txt").write_text("\n".join(stuck) + "\n")
    with pytest.raises(meas.MeasError, match="stuck"):
        dc.record_point(meas.read_wrdata(str(tmp_path / "s.txt")), 2, 20)
