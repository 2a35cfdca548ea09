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

    python3 tools/bench_times.py build/signoff/sahdsm build/signoff/int1 \
        --load build/load/signoff.txt

prints a table per configuration with its subtotal, then the total over all of
them in bench core-minutes, and the machine's load while those runs ran. The
load record is what `make signoff` samples from /proc/loadavg as it runs: a
line `# cores N`, then one line a sample, `EPOCH LOAD1 LOAD5 LOAD15
RUNNING/TOTAL LASTPID`. The record must span the runs (its first sample no
later than the first run's start, its last no earlier than the last run's end,
each within two sampling intervals); the samples inside the runs' span give the
1-minute load's mean and peak, beside the cores. /proc/loadavg counts the whole
machine, the runs' own simulations too: a mean near the cores is a machine that
the sign-off alone kept busy. Fails when a folder named holds no bench run, and
when the load record is missing, garbled or does not span the runs.
"""

import argparse
import os
import re
import statistics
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


def run_span(folder):
    """Start and end of one run folder, epoch seconds: its log's creation and its
    newest file."""
    names = [n for n in os.listdir(folder) if os.path.isfile(os.path.join(folder, n))]
    logs = [os.path.join(folder, n) for n in LOG_FILES if n in names]
    if not logs:
        raise ValueError(f"{folder}: no run.log or command.log")
    start = birth_time(logs[0])
    if start is None:
        raise ValueError(f"{folder}: the file system keeps no birth time for {logs[0]}")
    end = max(os.path.getmtime(os.path.join(folder, n)) for n in names)
    return start, end


def run_seconds(folder):
    start, end = run_span(folder)
    return end - start


# files the sign-off writes for a run, before it starts or as it runs
RUN_FILES = LOG_FILES + ("run.log.cmd", "command.log.cmd", "run.sp", "cells.spice")


def is_run(folder):
    return any(os.path.isfile(os.path.join(folder, n)) for n in RUN_FILES)


def _subdirs(folder):
    return [n for n in sorted(os.listdir(folder)) if os.path.isdir(os.path.join(folder, n))]


def collect_spec(spec, prefix="", spans=None):
    """{(prefix + bench, corner): (seconds, runs)} for every run under a spec
    folder; the samples of a corner (CORNER_sample_N) are summed under
    `CORNER samples`. Each run's (start, end) is appended to `spans` if given."""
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
            for r in runs:
                start, end = run_span(r)
                sec += end - start
                if spans is not None:
                    spans.append((start, end))
            times[key] = (sec, n + len(runs))
    return times


def collect(out, spans=None):
    """{(bench, corner): (seconds, runs)} for every run of one configuration:
    its benches under out/spec and its planted faults' runs under
    out/faults/NAME/run/spec (bench named NAME/BENCH)."""
    spec = os.path.join(out, "spec")
    if not os.path.isdir(spec):
        raise ValueError(f"{out}: no spec folder (no signoff run there)")
    times = collect_spec(spec, spans=spans)
    faults = os.path.join(out, "faults")
    if os.path.isdir(faults):
        for name in _subdirs(faults):
            fspec = os.path.join(faults, name, "run", "spec")
            if os.path.isdir(fspec):
                times.update(collect_spec(fspec, prefix=f"{name}/", spans=spans))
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


# ---------------------------------------------------------------- LOAD

def read_load(path):
    """(cores, [(epoch, load1, running)]) from a load record."""
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise ValueError(f"cannot read the load record {path}: {e.strerror}")
    return read_load_lines(lines, path)


def read_load_lines(lines, path):
    lines = [ln.strip() for ln in lines if ln.strip()]
    if not lines:
        raise ValueError(f"the load record {path} is empty")
    head = re.fullmatch(r"# cores (\d+)", lines[0])
    if not head or int(head.group(1)) < 1:
        raise ValueError(f"{path}: the first line is not '# cores N'")
    samples = []
    for k, ln in enumerate(lines[1:], start=2):
        m = re.fullmatch(r"(\d+(?:\.\d+)?) (\d+\.\d+) (\d+\.\d+) (\d+\.\d+) (\d+)/(\d+) (\d+)", ln)
        if not m:
            raise ValueError(f"{path}:{k}: not a load sample: {ln[:60]!r}")
        samples.append((float(m.group(1)), float(m.group(2)), int(m.group(5))))
    if len(samples) < 2:
        raise ValueError(f"{path}: {len(samples)} load sample(s), need two")
    # the closing sample may share the last periodic sample's second
    if any(b[0] < a[0] for a, b in zip(samples, samples[1:])):
        raise ValueError(f"{path}: sample times go back")
    if samples[-1][0] <= samples[0][0]:
        raise ValueError(f"{path}: the samples span no time")
    return int(head.group(1)), samples


def load_during(cores, samples, spans):
    """Mean and peak 1-minute load and mean running count over the runs' span.

    The record must reach from the first run's start to the last run's end, within
    two sampling intervals at either end."""
    if not spans:
        raise ValueError("no run to state the load of")
    first = min(s for s, _ in spans)
    last = max(e for _, e in spans)
    step = statistics.median(b[0] - a[0] for a, b in zip(samples, samples[1:]))
    if samples[0][0] > first + 2 * step or samples[-1][0] < last - 2 * step:
        raise ValueError(f"the load record ({samples[0][0]:.0f} to {samples[-1][0]:.0f}) "
                         f"does not span the runs ({first:.0f} to {last:.0f})")
    inside = [s for s in samples if first <= s[0] <= last]
    if not inside:
        raise ValueError("no load sample falls inside the runs' span")
    loads = [s[1] for s in inside]
    return {"cores": cores, "samples": len(inside), "mean": sum(loads) / len(loads),
            "peak": max(loads), "running": sum(s[2] for s in inside) / len(inside),
            "minutes": (last - first) / 60}


def load_line(load):
    return (f"machine load over the runs' {load['minutes']:.1f} minutes: 1-minute load mean "
            f"{load['mean']:.2f}, peak {load['peak']:.2f} on {load['cores']} cores "
            f"(mean {load['mean'] / load['cores']:.2f} a core, {load['running']:.1f} running "
            f"on average; {load['samples']} sample{'s' if load['samples'] != 1 else ''} "
            "of /proc/loadavg)")


def main(argv):
    ap = argparse.ArgumentParser(description="bench core-minutes and the machine's load")
    ap.add_argument("outs", nargs="+", metavar="OUT_FOLDER")
    ap.add_argument("--load", required=True, metavar="RECORD")
    try:
        a = ap.parse_args(argv[1:])
    except SystemExit:
        return 2
    lines, total, spans = [], 0.0, []
    try:
        for out in a.outs:
            part, sec = table(out, collect(out, spans))
            lines += part
            total += sec
        cores, samples = read_load(a.load)
        load = load_during(cores, samples, spans)
    except (ValueError, OSError) as e:
        print(f"bench_times: {e}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    print(f"{'all configurations (bench core-minutes)':<58} {total/60:8.1f}")
    print(load_line(load))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
