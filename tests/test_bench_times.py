"""Tests of tools/bench_times.py: known times from files with set modification
times, samples summed, the machine's load over the runs, and a missing or empty
folder or a missing, garbled or short load record failing."""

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


def write_load(path, times, loads, cores=8, running=None):
    """A load record as `make signoff` writes it."""
    with open(path, "w") as f:
        f.write(f"# cores {cores}\n")
        for k, (t, l) in enumerate(zip(times, loads)):
            r = running[k] if running else 3
            f.write(f"{t:.0f} {l:.2f} {l:.2f} {l:.2f} {r}/240 {1000 + k}\n")
    return str(path)


def test_missing_or_empty_fails(tmp_path, capsys):
    load = write_load(tmp_path / "load.txt", [0, 15], [1.0, 1.0])
    assert bench_times.main(["x", str(tmp_path / "nothing"), "--load", load]) == 2
    (tmp_path / "out" / "spec").mkdir(parents=True)
    assert bench_times.main(["x", str(tmp_path / "out"), "--load", load]) == 2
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
    load = write_load(tmp_path / "load.txt", range(0, 601, 15), [4.0] * 41)
    assert bench_times.main(["x", str(a), str(b), "--load", load]) == 0
    out = capsys.readouterr().out.splitlines()
    subtotals = [float(l.split()[-1]) for l in out if l.startswith("subtotal")]
    assert subtotals == [pytest.approx(10.0), pytest.approx(5.0)]
    assert out[-2].startswith("all configurations")
    assert float(out[-2].split()[-1]) == pytest.approx(15.0)
    assert out[-1].startswith("machine load over the runs' 10.0 minutes: 1-minute load mean 4.00")
    # either order gives the same total
    assert bench_times.main(["x", str(b), str(a), "--load", load]) == 0
    assert float(capsys.readouterr().out.splitlines()[-2].split()[-1]) == pytest.approx(15.0)


def test_one_missing_configuration_fails(tmp_path, capsys):
    a = tmp_path / "a"
    make_run(a / "spec" / "whole" / "tt", 0.0, 600.0)
    load = write_load(tmp_path / "load.txt", range(0, 601, 15), [4.0] * 41)
    assert bench_times.main(["x", str(a), str(tmp_path / "int1"), "--load", load]) == 2
    assert "no spec folder" in capsys.readouterr().err


def test_corner_samples_are_summed(tmp_path):
    out = tmp_path / "out"
    make_run(out / "spec" / "trim" / "tt", 0.0, 40.0)
    make_run(out / "spec" / "trim" / "tt_sample_1", 0.0, 30.0)
    make_run(out / "spec" / "trim" / "tt_sample_10", 100.0, 160.0)
    t = bench_times.collect(str(out))
    assert t[("trim", "tt")] == (pytest.approx(40.0), 1)
    assert t[("trim", "tt samples")] == (pytest.approx(90.0), 2)


# ---------------------------------------------------------------- load

def test_load_known_mean_and_peak_in_both_orders():
    # runs from 100 to 400 s; samples outside that span do not count
    spans = [(100.0, 250.0), (200.0, 400.0)]
    times = [90, 100, 200, 300, 400, 410]
    for loads in ([50.0, 2.0, 4.0, 6.0, 8.0, 50.0], [50.0, 8.0, 6.0, 4.0, 2.0, 50.0]):
        got = bench_times.load_during(8, list(zip(times, loads, [3, 1, 2, 3, 6, 9])), spans)
        assert got["mean"] == pytest.approx(5.0)
        assert got["peak"] == pytest.approx(8.0)
        assert got["samples"] == 4
        assert got["running"] == pytest.approx(3.0)
        assert got["minutes"] == pytest.approx(5.0)
    line = bench_times.load_line(got)
    assert "mean 5.00, peak 8.00 on 8 cores (mean 0.62 a core" in line


def test_load_record_must_span_the_runs():
    samples = [(t, 1.0, 1) for t in range(0, 301, 15)]
    assert bench_times.load_during(2, samples, [(20.0, 290.0)])["samples"] > 0
    # starts too late, ends too early: more than two intervals off
    with pytest.raises(ValueError, match="does not span"):
        bench_times.load_during(2, samples, [(-40.0, 290.0)])
    with pytest.raises(ValueError, match="does not span"):
        bench_times.load_during(2, samples, [(20.0, 340.0)])
    with pytest.raises(ValueError, match="no run"):
        bench_times.load_during(2, samples, [])


def test_load_record_missing_or_garbled_fails(tmp_path, capsys):
    out = tmp_path / "out"
    make_run(out / "spec" / "whole" / "tt", 0.0, 600.0)
    assert bench_times.main(["x", str(out), "--load", str(tmp_path / "none.txt")]) == 2
    assert "cannot read the load record" in capsys.readouterr().err
    assert bench_times.main(["x", str(out)]) == 2
    p = tmp_path / "load.txt"
    good = write_load(p, range(0, 601, 15), [3.0] * 41)
    text = open(good).read()
    for bad, why in ((text.replace("# cores 8\n", ""), "cores N"),
                     (text.replace("# cores 8", "# cores 0"), "cores N"),
                     (text.replace(" 3.00 3.00 3.00 3/240", " 3.00 3.00 3/240", 1), "not a load sample"),
                     (text + "615 nan nan nan 1/2 3\n", "not a load sample"),
                     ("# cores 8\n15 1.00 1.00 1.00 1/2 3\n", "need two"),
                     ("", "empty")):
        p.write_text(bad)
        with pytest.raises(ValueError, match=why):
            bench_times.read_load(str(p))
    p.write_text("# cores 8\n30 1.00 1.00 1.00 1/2 3\n15 1.00 1.00 1.00 1/2 3\n")
    with pytest.raises(ValueError, match="go back"):
        bench_times.read_load(str(p))
    p.write_text("# cores 8\n15 1.00 1.00 1.00 1/2 3\n15 1.00 1.00 1.00 1/2 3\n")
    with pytest.raises(ValueError, match="span no time"):
        bench_times.read_load(str(p))
    # the closing sample in the same second as the last periodic one
    p.write_text("# cores 8\n0 1.00 1.00 1.00 1/2 3\n15 2.00 1.00 1.00 1/2 3\n"
                 "15 2.00 1.00 1.00 1/2 3\n")
    assert len(bench_times.read_load(str(p))[1]) == 3


def test_load_record_of_this_machine():
    # the sampler's own line: date +%s and /proc/loadavg
    import time
    with open("/proc/loadavg") as f:
        line = f.read().strip()
    cores, samples = bench_times.read_load_lines(
        ["# cores 2", f"{int(time.time())} {line}", f"{int(time.time()) + 15} {line}"], "sample")
    assert cores == 2 and len(samples) == 2
