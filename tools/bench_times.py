#!/usr/bin/env python3
"""Each bench's wall time per corner from a `signoff run` (review R4).

A run leaves one folder per bench, corner and mismatch sample under
OUT/spec/BENCH/CORNER[/SAMPLE]/, holding the deck it ran (run.sp, or the
command's log for a command bench) and what the run wrote. A run's wall time
is read from the files' modification times: from the earliest file the sign-off
wrote before starting (run.log.cmd, run.sp, cells.spice) to the newest file in
the folder. Samples of one bench and corner are summed (the core time they
took) and their count printed.

    python3 tools/bench_times.py build/signoff/sahdsm

Fails when the folder holds no bench run.
"""

import os
import sys

START_FILES = ("run.log.cmd", "run.sp", "cells.spice")


def run_seconds(folder):
    """Wall time of one run folder in seconds."""
    names = [n for n in os.listdir(folder) if os.path.isfile(os.path.join(folder, n))]
    starts = [os.path.getmtime(os.path.join(folder, n)) for n in names if n in START_FILES]
    if not starts:
        raise ValueError(f"{folder}: no run.sp, run.log.cmd or cells.spice")
    end = max(os.path.getmtime(os.path.join(folder, n)) for n in names)
    return end - min(starts)


def is_run(folder):
    return any(os.path.isfile(os.path.join(folder, n)) for n in START_FILES)


def collect(out):
    """{(bench, corner): (seconds, runs)} for every run under out/spec."""
    spec = os.path.join(out, "spec")
    if not os.path.isdir(spec):
        raise ValueError(f"{out}: no spec folder (no signoff run there)")
    times = {}
    for bench in sorted(os.listdir(spec)):
        bdir = os.path.join(spec, bench)
        if not os.path.isdir(bdir):
            continue
        for corner in sorted(os.listdir(bdir)):
            cdir = os.path.join(bdir, corner)
            if not os.path.isdir(cdir):
                continue
            runs = [cdir] if is_run(cdir) else [
                os.path.join(cdir, s) for s in sorted(os.listdir(cdir))
                if os.path.isdir(os.path.join(cdir, s)) and is_run(os.path.join(cdir, s))]
            if not runs:
                continue
            times[(bench, corner)] = (sum(run_seconds(r) for r in runs), len(runs))
    if not times:
        raise ValueError(f"{out}: no bench run found")
    return times


def main(argv):
    if len(argv) != 2:
        print("usage: bench_times.py OUT_FOLDER", file=sys.stderr)
        return 2
    try:
        times = collect(argv[1])
    except (ValueError, OSError) as e:
        print(f"bench_times: {e}", file=sys.stderr)
        return 2
    print(f"{'bench':<14} {'corner':<12} {'runs':>4} {'minutes':>8}")
    total = 0.0
    for (bench, corner), (sec, n) in sorted(times.items()):
        total += sec
        print(f"{bench:<14} {corner:<12} {n:>4} {sec/60:8.1f}")
    print(f"{'all runs (core-minutes)':<32} {total/60:8.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
