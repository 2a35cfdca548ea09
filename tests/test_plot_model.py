"""Tests of the model plots' own arithmetic (tools/plot_model.py); drawing needs
matplotlib and is not run here."""

import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "tools"))
import plot_model  # noqa: E402
import sndr  # noqa: E402


def test_spectrum_db_full_scale_sine_sums_to_0_db():
    n = 4096
    k = np.arange(n)
    for amp, want in ((1.0, 0.0), (0.5, -6.0206)):
        p = 10 ** (plot_model.spectrum_db(amp * np.sin(2 * np.pi * 5 * k / n + 0.4)) / 10)
        assert 10 * np.log10(p[3:8].sum()) == pytest.approx(want, abs=1e-6)


def test_read_columns_keeps_the_record_order(tmp_path):
    f = tmp_path / "m.txt"
    f.write_text("10\n11\n00\n")
    assert plot_model.read_columns(str(f)).tolist() == [[1, 1, -1], [-1, 1, -1]]
    for text in ("10\n1\n", "10\n12\n", ""):
        f.write_text(text)
        with pytest.raises(sndr.SndrError):
            plot_model.read_columns(str(f))
