"""Tests of tools/bench_times.py: known times from files with set modification
times, samples summed, and a missing or empty folder failing."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import bench_times  # noqa: E402


def make_run(folder, start, end, extra=()):
    os.makedirs(folder)
    for name, t in [("run.sp", start), ("run.log", end)] + list(extra):
        p = os.path.join(folder, name)
        open(p, "w").close()
        os.utime(p, (t, t))


def test_known_times(tmp_path):
    out = tmp_path / "out"
    make_run(out / "spec" / "whole" / "tt", 1000.0, 1000.0 + 600.0,
             extra=[("whole.txt", 1000.0 + 590.0)])
    make_run(out / "spec" / "whole" / "ss_cold", 2000.0, 2000.0 + 120.0)
    t = bench_times.collect(str(out))
    assert t[("whole", "tt")] == (pytest.approx(600.0), 1)
    assert t[("whole", "ss_cold")] == (pytest.approx(120.0), 1)


def test_newest_file_is_the_end_in_either_order(tmp_path):
    out = tmp_path / "out"
    make_run(out / "spec" / "b" / "tt", 0.0, 50.0, extra=[("late.txt", 80.0)])
    make_run(out / "spec" / "c" / "tt", 0.0, 80.0, extra=[("early.txt", 50.0)])
    t = bench_times.collect(str(out))
    assert t[("b", "tt")][0] == pytest.approx(80.0)
    assert t[("c", "tt")][0] == pytest.approx(80.0)


def test_samples_are_summed(tmp_path):
    out = tmp_path / "out"
    make_run(out / "spec" / "trim" / "tt" / "1", 0.0, 30.0)
    make_run(out / "spec" / "trim" / "tt" / "2", 100.0, 160.0)
    t = bench_times.collect(str(out))
    assert t[("trim", "tt")] == (pytest.approx(90.0), 2)


def test_missing_or_empty_fails(tmp_path, capsys):
    assert bench_times.main(["x", str(tmp_path / "nothing")]) == 2
    (tmp_path / "out" / "spec").mkdir(parents=True)
    assert bench_times.main(["x", str(tmp_path / "out")]) == 2
    assert "no bench run" in capsys.readouterr().err


def test_run_without_start_file_fails(tmp_path):
    d = tmp_path / "out" / "spec" / "b" / "tt"
    d.mkdir(parents=True)
    (d / "run.log").write_text("")
    with pytest.raises(ValueError):
        bench_times.collect(str(tmp_path / "out"))
