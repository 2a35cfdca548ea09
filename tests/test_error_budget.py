"""Tests of tools/error_budget.py: its arithmetic on known answers, its reading of a
parameter file (garbled or missing input fails), the runs it builds, and one end-to-end
run of the model (Icarus) whose white-noise term must read what its parameter puts in
the band by formula."""

import math
import os
import shutil
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import error_budget as eb  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def write(tmp_path, text, name="p.params"):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def ideal_text(**over):
    with open(os.path.join(CASES, "model_ideal.params")) as f:
        lines = f.read().splitlines()
    out = []
    for ln in lines:
        k = ln.split()[0] if ln.strip() and not ln.startswith("#") else None
        out.append(f"{k} {over.pop(k)}" if k in over else ln)
    return "\n".join(out) + "\n"


# ---------------------------------------------------------------- reading

def test_reads_the_projects_parameter_files():
    p = eb.read_params(os.path.join(CASES, "model_nonideal.params"))
    assert p["g1_n"] == 3 and p["g1_e_2"] == -0.036 and p["cmp_hyst_v"] == 0.004


@pytest.mark.parametrize("text, what", [
    ("a1 0.25 0.5\n", "not `name value`"),
    ("a1 abc\n", "not a number"),
    ("a1 nan\n", "not finite"),
])
def test_garbled_lines_fail(tmp_path, text, what):
    with pytest.raises(eb.BudgetError, match=what):
        eb.read_params(write(tmp_path, ideal_text() + text))


def test_missing_repeated_unknown_and_bad_curve_fail(tmp_path):
    with pytest.raises(eb.BudgetError, match="cannot read"):
        eb.read_params(str(tmp_path / "none.params"))
    with pytest.raises(eb.BudgetError, match="missing vref_v"):
        eb.read_params(write(tmp_path, "# nothing but a comment\n"))
    text = ideal_text()
    with pytest.raises(eb.BudgetError, match="missing s1_err"):
        eb.read_params(write(tmp_path, "\n".join(l for l in text.splitlines()
                                                  if not l.startswith("s1_err"))))
    with pytest.raises(eb.BudgetError, match="given twice"):
        eb.read_params(write(tmp_path, text + "a1 0.25\n"))
    with pytest.raises(eb.BudgetError, match="unknown name g1_u_2"):
        eb.read_params(write(tmp_path, text + "g1_u_2 3\n"))
    with pytest.raises(eb.BudgetError, match="g1_n"):
        eb.read_params(write(tmp_path, ideal_text(g1_n="2.5")))


# ---------------------------------------------------------------- arithmetic

def test_settling_rule_and_trim_current():
    assert eb.trim_current(40.0, 1.25) == pytest.approx(39.5)
    assert eb.settle_eps(1e-4, 40.0, 40.0) == pytest.approx(1e-4)
    # half the current: ln(error) halves (1e-2), not doubles (1e-8)
    assert eb.settle_eps(1e-4, 20.0, 40.0) == pytest.approx(1e-2)
    # less current settles worse, more current better
    assert eb.settle_eps(1e-4, 39.5, 40.0) > 1e-4 > eb.settle_eps(1e-4, 40.5, 40.0)
    with pytest.raises(eb.BudgetError):
        eb.trim_current(40.0, 100.0)


def test_error_power_and_db_below_signal():
    # a reading of 80 dB at -6 dBFS: error power 10^(-8.6) of a full-scale sine
    assert eb.error_power([-6.0], [80.0]) == pytest.approx(10 ** -8.6)
    assert eb.db_below_signal(10 ** -8.6) == pytest.approx(80.0)
    # equal error power at two levels: the mean is that power, whatever the order
    a = eb.error_power([-7.0, -5.0], [79.0, 81.0])
    b = eb.error_power([-5.0, -7.0], [81.0, 79.0])
    assert a == pytest.approx(b) == pytest.approx(10 ** -8.6)
    assert eb.db_below_signal(0.0) is None and eb.db_below_signal(-1e-9) is None
    with pytest.raises(eb.BudgetError):
        eb.error_power([-6.0], [])


def test_paired_term_both_orders():
    base = [1.0e-9, 1.2e-9, 0.9e-9]
    term = [2.0e-9, 2.2e-9, 1.9e-9]          # exactly 1e-9 more under each seed
    mean, sem = eb.paired_term(term, base)
    assert mean == pytest.approx(1e-9) and sem == pytest.approx(0.0, abs=1e-20)
    assert eb.term_text(mean, sem).startswith("84.0")   # -6 dBFS - 10 log10(1e-9) = -6 + 90
    mean, sem = eb.paired_term(base, term)    # swapped: the term takes power away
    assert mean == pytest.approx(-1e-9)
    assert eb.term_text(mean, sem).startswith("not resolved")
    # a difference inside its spread is not resolved, and gives a bound only
    mean, sem = eb.paired_term([1.1e-9, 0.9e-9], [1.0e-9, 1.0e-9])
    assert eb.term_text(mean, sem).startswith("not resolved: below")
    with pytest.raises(eb.BudgetError):
        eb.paired_term([1.0], [1.0, 2.0])


def test_white_and_flicker_formulas():
    # 89.33 uV a sample, VREF 0.9 V, -6 dBFS: A^2/2 = (0.9 * 10^-0.3)^2 / 2 = 0.10174 V^2;
    # noise in the 253 counted bins of 66 560: s^2 * 2 * 253 / 66560 = 6.066e-11 V^2
    assert eb.counted_bins().size == 253
    assert eb.white_formula_db(89.33e-6, 0.9) == pytest.approx(92.25, abs=0.02)
    # twice the rms: 6.02 dB less
    assert eb.white_formula_db(2 * 89.33e-6, 0.9) == pytest.approx(92.25 - 6.02, abs=0.03)
    assert eb.white_formula_db(0.0, 0.9) is None
    k = np.sum(1.0 / eb.counted_bins())
    assert eb.flicker_formula_db(1e-12, 0.9) == pytest.approx(
        10 * math.log10(0.10174 / (1e-12 * k)), abs=0.01)


def test_configurations_turn_on_one_term_each(tmp_path):
    p = eb.read_params(os.path.join(CASES, "model_nonideal.params"))
    p["n1_white_v"] = 1e-4
    cfg = {n: (q, base) for n, _, q, base in eb.configurations(p, [1.25])}
    ideal = cfg["ideal"][0]
    assert ideal["s1_err"] == 0 and ideal["n1_white_v"] == 0 and ideal["g2_gain_db"] == 200
    assert ideal["a1"] == p["a1"] and ideal["i1_ua"] == ideal["s1_i_ua"] == p["s1_i_ua"]
    kt, base = cfg["kT/C"]
    assert base == "ideal" and kt["n1_white_v"] == 1e-4 and kt["s1_err"] == 0
    g, base = cfg["gain"]
    assert base == "dithered" and g["g1_n"] == 3 and g["g1_e_2"] == -0.036
    assert g["n1_white_v"] == 1e-4 and g["cmp_offset_v"] == 0 and g["s1_err"] == 0
    s, _ = cfg["settling"]
    assert (s["s1_err"], s["i1_ua"]) == (0.01, 30) and s["g1_n"] == 2
    d, base = cfg["distortion"]
    assert base == "dithered" and (d["d1_x2"], d["d1_x3"]) == (0.002, -0.008) and d["s1_err"] == 0
    assert cfg["ideal"][0]["d1_x3"] == 0 and g["d1_x2"] == 0
    c, _ = cfg["comparator"]
    assert (c["cmp_offset_v"], c["cmp_hyst_v"]) == (0.01, 0.004) and c["g2_gain_db"] == 200
    t, base = cfg["trim 1.25 %"]
    assert base == "settling" and t["i1_ua"] == pytest.approx(40 * 0.9875)
    assert cfg["all"][0] == p
    # each written file is read back by the same rules as the model's
    eb.write_params(g, str(tmp_path / "g.params"))
    assert eb.read_params(str(tmp_path / "g.params")) == g


# ---------------------------------------------------------------- the program

def test_missing_or_garbled_file_exits_2(tmp_path, capsys):
    assert eb.main([str(tmp_path / "none.params")]) == 2
    assert eb.main([write(tmp_path, "a1 x\n")]) == 2
    out = capsys.readouterr()
    assert "|" not in out.out


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus (CI installs it)")
def test_white_term_reads_its_formula(tmp_path):
    # white noise 40 dB below the signal's bins' worth: the term must read its formula
    # within 1 dB (a factor of 2 in rms is 6 dB), well above the runs' spread
    s = 0.9 * 10 ** (-6 / 20) / math.sqrt(2) / 10 ** (70 / 20) / math.sqrt(2 * 253 / 66560)
    path = write(tmp_path, ideal_text(n1_white_v=f"{s:.6g}"))
    p, rows = eb.run_budget(path, seeds=(1, 2), levels=(-6.0,), residuals_pct=(),
                            build=str(tmp_path / "b"), log=lambda s: None)
    by = {r["name"]: r for r in rows}
    mean, sem = eb.paired_term(by["kT/C"]["powers"], by["ideal"]["powers"])
    assert eb.white_formula_db(s, 0.9) == pytest.approx(70.0, abs=0.01)
    assert eb.db_below_signal(mean) == pytest.approx(70.0, abs=1.0)
    assert by["kT/C"]["sndr_db"] == pytest.approx(70.0, abs=1.0)
    lines = eb.table(p, rows, path, (1, 2), (-6.0,))
    assert any(l.startswith("| kT/C") and "| 70.0 |" in l for l in lines)
