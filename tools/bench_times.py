#!/usr/bin/env python3
"""Each bench's wall time per corner from `signoff run`, over one or more
configurations, with the planted faults' runs (review R4).

A run leaves one folder per bench, corner and mismatch sample under
OUT/spec/BENCH/CORNER/ (a sample: OUT/spec/BENCH/CORNER_sample_N/), holding the
deck it ran (run.sp, or the command's files for a command bench), its log
(run.log or command.log) and what the run wrote. A planted fault reruns its row
in a copy of the project, with its own run under
OUT/faults/NAME/run/spec/BENCH/CORNER/; those runs are listed as bench
`NAME/BENCH` and counted too.

A run's time is from the creation (birth time) of its log to the newest file in
its folder. The sign-off writes the deck, the cells and the `.cmd` line before a
run waits for a free core, and creates the log only once the run has one, so a
run that queued behind others would read its wait as well from those files'
times. A folder with no log, or a file system that keeps no birth time, fails.
Samples of one corner are summed (the core time they took, each simulation
being one thread) and their count printed.

    python3 tools/bench_times.py build/signoff/sahdsm build/signoff/int1

prints a table per configuration with its subtotal, then the total over all of
them in bench core-minutes. Fails when a folder named holds no bench run.
"""

import os
import re
import subprocess
import sys

LOG_FILES = ("run.log", "command.log")


def birth_time(path):
    """Creation time of a file in seconds, from stat's birth time; None where
    the file system keeps none."""
    out = subprocess.run(["stat", "--format=%W", path], capture_output=True, text=True)
    if out.returncode != 0:
        raise ValueError(f"stat failed on {path}: {out.stderr.strip()}")
    value = out.stdout.strip()
    if not value.isdigit() or int(value) == 0:
        return None
    return float(value)


def run_seconds(folder):
    """Time of one run folder in seconds: from its log's creation to its newest file."""
    names = [n for n in os.listdir(folder) if os.path.isfile(os.path.join(folder, n))]
    logs = [os.path.join(folder, n) for n in LOG_FILES if n in names]
    if not logs:
        raise ValueError(f"{folder}: no run.log or command.log")
    start = birth_time(logs[0])
    if start is None:
        raise ValueError(f"{folder}: the file system keeps no birth time for {logs[0]}")
    end = max(os.path.getmtime(os.path.join(folder, n)) for n in names)
    return end - start


# files the sign-off writes for a run, before it starts or as it runs
RUN_FILES = LOG_FILES + ("run.log.cmd", "command.log.cmd", "run.sp", "cells.spice")


def is_run(folder):
    return any(os.path.isfile(os.path.join(folder, n)) for n in RUN_FILES)


def _subdirs(folder):
    return [n for n in sorted(os.listdir(folder)) if os.path.isdir(os.path.join(folder, n))]


def collect_spec(spec, prefix=""):
    """{(prefix + bench, corner): (seconds, runs)} for every run under a spec
    folder; the samples of a corner (CORNER_sample_N) are summed under
    `CORNER samples`."""
    times = {}
    for bench in _subdirs(spec):
        bdir = os.path.join(spec, bench)
        for corner in _subdirs(bdir):
            cdir = os.path.join(bdir, corner)
            runs = [cdir] if is_run(cdir) else [
                os.path.join(cdir, s) for s in _subdirs(cdir) if is_run(os.path.join(cdir, s))]
            if not runs:
                continue
            m = re.fullmatch(r"(.+)_sample_\d+", corner)
            key = (prefix + bench, f"{m.group(1)} samples" if m else corner)
            sec, n = times.get(key, (0.0, 0))
            times[key] = (sec + sum(run_seconds(r) for r in runs), n + len(runs))
    return times


def collect(out):
    """{(bench, corner): (seconds, runs)} for every run of one configuration:
    its benches under out/spec and its planted faults' runs under
    out/faults/NAME/run/spec (bench named NAME/BENCH)."""
    spec = os.path.join(out, "spec")
    if not os.path.isdir(spec):
        raise ValueError(f"{out}: no spec folder (no signoff run there)")
    times = collect_spec(spec)
    faults = os.path.join(out, "faults")
    if os.path.isdir(faults):
        for name in _subdirs(faults):
            fspec = os.path.join(faults, name, "run", "spec")
            if os.path.isdir(fspec):
                times.update(collect_spec(fspec, prefix=f"{name}/"))
    if not times:
        raise ValueError(f"{out}: no bench run found")
    return times


def table(out, times):
    """Lines of one configuration's table and its subtotal in seconds."""
    lines = [f"== {out}", f"{'bench':<40} {'corner':<12} {'runs':>4} {'minutes':>8}"]
    total = 0.0
    for (bench, corner), (sec, n) in sorted(times.items()):
        total += sec
        lines.append(f"{bench:<40} {corner:<12} {n:>4} {sec/60:8.1f}")
    lines.append(f"{'subtotal (core-minutes)':<58} {total/60:8.1f}")
    return lines, total


def main(argv):
    if len(argv) < 2:
        print("usage: bench_times.py OUT_FOLDER [OUT_FOLDER ...]", file=sys.stderr)
        return 2
    lines, total = [], 0.0
    try:
        for out in argv[1:]:
            part, sec = table(out, collect(out))
            lines += part
            total += sec
    except (ValueError, OSError) as e:
        print(f"bench_times: {e}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    print(f"{'all configurations (bench core-minutes)':<58} {total/60:8.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
