"""Tests of tools/bench_times.py: known times from files with set modification
times, samples summed, and a missing or empty folder failing."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import bench_times  # noqa: E402


BIRTHS = {}
REAL_BIRTH = bench_times.birth_time


@pytest.fixture(autouse=True)
def fake_birth(monkeypatch):
    """Birth times cannot be set: the tests give each log's birth by hand."""
    BIRTHS.clear()
    monkeypatch.setattr(bench_times, "birth_time", lambda p: BIRTHS.get(os.path.realpath(p)))


def make_run(folder, start, end, extra=(), log="run.log", queued=0.0):
    """A run folder: deck and .cmd line written `queued` seconds before the run
    starts, its log created at `start` and last written at `end`."""
    os.makedirs(folder)
    for name, t in [("run.sp", start - queued), (log + ".cmd", start - queued),
                    (log, end)] + list(extra):
        p = os.path.join(folder, name)
        open(p, "w").close()
        os.utime(p, (t, t))
    BIRTHS[os.path.realpath(os.path.join(folder, log))] = start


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


def test_run_without_log_fails(tmp_path):
    d = tmp_path / "out" / "spec" / "b" / "tt"
    d.mkdir(parents=True)
    (d / "run.sp").write_text("")
    with pytest.raises(ValueError, match="no run.log"):
        bench_times.collect(str(tmp_path / "out"))


def test_queued_run_counts_from_its_log(tmp_path):
    # deck and .cmd written 300 s before a core was free: the run took 60 s
    out = tmp_path / "out"
    make_run(out / "spec" / "trim" / "tt_sample_2", 1000.0, 1060.0, log="command.log",
             queued=300.0)
    assert bench_times.collect(str(out))[("trim", "tt samples")][0] == pytest.approx(60.0)


def test_no_birth_time_fails(tmp_path):
    out = tmp_path / "out"
    make_run(out / "spec" / "whole" / "tt", 0.0, 600.0)
    BIRTHS.clear()
    with pytest.raises(ValueError, match="birth time"):
        bench_times.collect(str(out))


def test_birth_time_of_a_real_file(tmp_path):
    # the real stat: a file just written was born within a minute of now, or the
    # file system keeps none (None)
    import time
    p = tmp_path / "f"
    p.write_text("x")
    b = REAL_BIRTH(str(p))
    assert b is None or abs(b - time.time()) < 60
    with pytest.raises(ValueError, match="stat failed"):
        REAL_BIRTH(str(tmp_path / "missing"))


def test_faults_are_collected(tmp_path):
    out = tmp_path / "out"
    make_run(out / "spec" / "int1_cm" / "tt", 0.0, 60.0)
    make_run(out / "faults" / "cmfb" / "run" / "spec" / "int1_cm" / "tt", 100.0, 130.0)
    make_run(out / "faults" / "cmfb" / "run" / "spec" / "int1_cm" / "ff_hot", 200.0, 245.0)
    t = bench_times.collect(str(out))
    assert t[("int1_cm", "tt")][0] == pytest.approx(60.0)
    assert t[("cmfb/int1_cm", "tt")][0] == pytest.approx(30.0)
    assert t[("cmfb/int1_cm", "ff_hot")][0] == pytest.approx(45.0)


def test_command_bench_log(tmp_path):
    d = tmp_path / "out" / "spec" / "trim" / "tt"
    make_run(d, 2.0, 10.0, log="command.log")
    assert bench_times.collect(str(tmp_path / "out"))[("trim", "tt")][0] == pytest.approx(8.0)


def test_total_over_two_configurations(tmp_path, capsys):
    a, b = tmp_path / "a", tmp_path / "b"
    make_run(a / "spec" / "whole" / "tt", 0.0, 600.0)          # 10 min
    make_run(b / "spec" / "int1_row" / "tt", 0.0, 120.0)       # 2 min
    make_run(b / "faults" / "f" / "run" / "spec" / "int1_row" / "tt", 0.0, 180.0)  # 3 min
    assert bench_times.main(["x", str(a), str(b)]) == 0
    out = capsys.readouterr().out.splitlines()
    subtotals = [float(l.split()[-1]) for l in out if l.startswith("subtotal")]
    assert subtotals == [pytest.approx(10.0), pytest.approx(5.0)]
    assert out[-1].startswith("all configurations")
    assert float(out[-1].split()[-1]) == pytest.approx(15.0)
    # either order gives the same total
    assert bench_times.main(["x", str(b), str(a)]) == 0
    assert float(capsys.readouterr().out.splitlines()[-1].split()[-1]) == pytest.approx(15.0)


def test_one_missing_configuration_fails(tmp_path, capsys):
    a = tmp_path / "a"
    make_run(a / "spec" / "whole" / "tt", 0.0, 600.0)
    assert bench_times.main(["x", str(a), str(tmp_path / "int1")]) == 2
    assert "no spec folder" in capsys.readouterr().err


def test_corner_samples_are_summed(tmp_path):
    out = tmp_path / "out"
    make_run(out / "spec" / "trim" / "tt", 0.0, 40.0)
    make_run(out / "spec" / "trim" / "tt_sample_1", 0.0, 30.0)
    make_run(out / "spec" / "trim" / "tt_sample_10", 100.0, 160.0)
    t = bench_times.collect(str(out))
    assert t[("trim", "tt")] == (pytest.approx(40.0), 1)
    assert t[("trim", "tt samples")] == (pytest.approx(90.0), 2)
