#!/usr/bin/env python3
"""Run the real-number model of sahdsm (model/sahdsm_model.sv) in Icarus.

Each call compiles the model and its bench (model/tb_model.sv) once with
`iverilog -g2012`, into a fresh folder under BUILD (default ./build/model_run
under the caller's working folder), runs `vvp` once per input, and prints its
figures as `name = number`; lines that start with '#' are detail, not figures.
Every figure comes from the parameter file given (the model's interface:
one `name value` a line, SI units) and the seed.

Command lines (PARAMS is a parameter file; --seed N seeds every noise
generator, default 1; --build DIR sets the build folder):

  python3 tools/model_run.py sndr    --params PARAMS [--seed N] [--level -6]
                                     [--keep-bits FILE]
      a 1 kHz tone at LEVEL dBFS (amplitude 10^(LEVEL/20) of VREF), exactly
      coherent: 1024 start-up samples dropped, then 66 560 samples (13
      periods) measured by tools/sndr.py (Hann window, tone +-2 bins and DC
      excluded, 20 kHz brick wall). Prints  sndr_db = ...  ; --keep-bits
      copies the whole bitstream (start-up included) to FILE.
  python3 tools/model_run.py dr      --params PARAMS [--seed N]
      the same tone at -70, -60, -50 and -40 dBFS; DR is the level below
      0 dBFS where the unit-slope line through those SNDR readings reaches
      0 dB: dr_db = mean(SNDR_i - level_i). Prints each reading as a '#'
      line, then  dr_db = ...
  python3 tools/model_run.py density --params PARAMS --x X [--u1-0 R] [--u2-0 R]
                                     [--cycles 200] [--seed N]
      a DC input X (of VREF) from the start state u1_0, u2_0 (normalised to
      VREF, applied at reset) for CYCLES decisions, the first on u2_0. Prints
      model_density = d   (the fraction of ones, 0 .. 1)
      model_mean_v = 2 d - 1   (the mean feedback, in FS: compare with X)
  python3 tools/model_run.py model   --params PARAMS [--seeds 1-8]
      the model bench: for each seed, sndr at -6 dBFS and dr, every record in one
      simulator call. Prints each seed's readings as a '#' line, then the least
      over the seeds with their mean and spread (largest less least):
      sndr_db, sndr_mean_db, sndr_spread_db, dr_db, dr_mean_db, dr_spread_db.
  python3 tools/model_run.py sweep   --params PARAMS [--seed N]
                                     [--levels=-100:0:5] [--csv FILE]
      SNDR against level (first:last:step dBFS, or a comma list, written
      with "=" as it starts with a minus sign), for the
      records outside CI; prints '# level sndr' lines and writes a CSV.
  python3 tools/model_run.py flicker --params PARAMS --cycles N --out FILE [--seed N]
      writes the model's int1 input noise w1 of each cycle (V, differential:
      flicker and white) to FILE, for the test of the flicker's density
      (run with n1_white_v = 0).

A run that cannot be made (no iverilog or vvp, a compile error, the model's
$fatal on its parameter file, a missing or short bitstream, a measurement
error) prints the reason on stderr and exits with status 2, printing no
figure.
"""

import argparse
import math
import os
import shutil
import subprocess
import sys
import tempfile
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import sndr as meas  # noqa: E402

SOURCES = [os.path.join(ROOT, "model", "sahdsm_model.sv"),
           os.path.join(ROOT, "model", "tb_model.sv")]
SNDR_LEVEL_DBFS = -6.0
TIMEOUT_S = 600          # one vvp run of one record; a run past it fails
MODEL_SEEDS = "1-8"      # the model bench's fixed seeds


class RunError(Exception):
    """A model run that cannot be made."""


class Model:
    """The model compiled once a record count; run() and run_many() drive inputs and
    return the bits, steps() applies the loop's equations to given states."""

    def __init__(self, params, seed=1, build=None):
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise RunError(f"{tool} is not installed")
        self.params = os.path.abspath(params)
        if not os.path.isfile(self.params):
            raise RunError(f"no parameter file {params}")
        self.seed = int(seed)
        root = build or os.path.join(os.getcwd(), "build", "model_run")
        os.makedirs(root, exist_ok=True)
        self.dir = tempfile.mkdtemp(prefix="run_", dir=root)
        self.count = 0
        self.sims = {}
        self.sim(1)

    def sim(self, records):
        if records not in self.sims:
            path = os.path.join(self.dir, f"sim_{records}.vvp")
            r = subprocess.run(["iverilog", "-g2012", f"-Ptb_model.RECORDS={records}",
                                "-o", path] + SOURCES, capture_output=True, text=True)
            if r.returncode != 0 or not os.path.isfile(path):
                raise RunError("iverilog failed:\n" + r.stdout + r.stderr)
            self.sims[records] = path
        return self.sims[records]

    def vvp(self, records, args):
        cmd = ["vvp", "-n", self.sim(records), f"+params={self.params}"] + args
        try:
            r = subprocess.run(cmd, capture_output=True, text=True,
                               timeout=TIMEOUT_S * records)
        except subprocess.TimeoutExpired as exc:
            raise RunError(f"vvp ran past {TIMEOUT_S * records} s") from exc
        text = r.stdout + r.stderr
        bad = [l for l in text.splitlines()
               if l.lstrip().upper().startswith(("FATAL", "ERROR", "WARNING"))]
        if r.returncode != 0 or bad:
            raise RunError("the model stopped:\n" + text.strip())

    def run(self, mode, amp, cycles, freq=None, u1_0=0.0, u2_0=0.0, flicker=None):
        """One record at this model's seed: +-1 a decision."""
        return self.run_many(mode, [amp], [self.seed], cycles, freq, u1_0, u2_0, flicker)[0]

    def run_many(self, mode, amps, seeds, cycles, freq=None, u1_0=0.0, u2_0=0.0,
                 flicker=None):
        """One record a pair (amps[k], seeds[k]), all in one simulator call: an array
        of shape (records, cycles), +-1 a decision."""
        if len(amps) != len(seeds) or not amps:
            raise RunError("give one seed for each amplitude")
        records = len(amps)
        self.count += 1
        out = os.path.join(self.dir, f"bits_{self.count}.txt")
        args = [f"+mode={mode}", f"+cycles={int(cycles)}", f"+out={out}",
                f"+u1_0={u1_0:.17g}", f"+u2_0={u2_0:.17g}"]
        args += [f"+amp{k}={a:.17g}" for k, a in enumerate(amps)]
        args += [f"+seed{k}={int(s)}" for k, s in enumerate(seeds)]
        if freq is not None:
            args.append(f"+freq={freq:.17g}")
        if flicker is not None:
            args.append(f"+flicker={os.path.abspath(flicker)}")
        self.vvp(records, args)
        bits = read_records(out, records)
        if bits.shape[1] != int(cycles):
            raise RunError(f"the record holds {bits.shape[1]} decisions, {cycles} were run")
        return bits

    def steps(self, u1, u2, x, v):
        """The loop's equations, without noise, applied to each given state and
        decision: (u1 next, u2 next, the model's own decision on u2), normalised."""
        rows = np.column_stack([u1, u2, x, v]).astype(float)
        if rows.ndim != 2 or rows.shape[0] == 0 or not np.all(np.isfinite(rows)):
            raise RunError("steps need finite u1, u2, x and v of one length")
        if not np.all(np.abs(rows[:, 3]) == 1.0):
            raise RunError("a decision v is not +1 or -1")
        self.count += 1
        src = os.path.join(self.dir, f"steps_in_{self.count}.txt")
        out = os.path.join(self.dir, f"steps_out_{self.count}.txt")
        np.savetxt(src, rows, fmt="%.17e")
        self.vvp(1, ["+mode=step", f"+in={src}", f"+out={out}", "+amp0=0"])
        try:
            got = np.loadtxt(out, ndmin=2)
        except (OSError, ValueError) as exc:
            raise RunError(f"cannot read the steps' output {out}: {exc}") from exc
        if got.shape != (rows.shape[0], 3):
            raise RunError(f"the steps' output holds {got.shape}, expected "
                           f"({rows.shape[0]}, 3)")
        return got[:, 0], got[:, 1], got[:, 2]


def read_records(path, records):
    """The testbench's record file: one line a cycle, one 0/1 a record, the last
    record first. Returns +-1 in an array of shape (records, cycles)."""
    try:
        with open(path, "rb") as f:
            text = f.read()
    except OSError as exc:
        raise RunError(f"cannot read the record file {path}: {exc}") from exc
    lines = text.split()
    if not lines:
        raise RunError(f"the record file {path} is empty")
    if any(len(l) != records for l in lines):
        raise RunError(f"the record file {path}: a line is not {records} decisions")
    a = np.frombuffer(b"".join(lines), dtype=np.uint8).reshape(len(lines), records)
    if not np.all((a == ord("0")) | (a == ord("1"))):
        raise RunError(f"the record file {path}: a decision is not 0 or 1")
    return np.where(a[:, ::-1].T == ord("1"), 1.0, -1.0)


def tone_sndr(model, level_dbfs, keep=None):
    """SNDR (dB) of the model bench's 1 kHz tone at level_dbfs."""
    bits = model.run("tone", 10.0 ** (level_dbfs / 20.0), meas.DROP + meas.N_RECORD,
                     freq=meas.TONE_HZ)
    if keep:
        os.makedirs(os.path.dirname(os.path.abspath(keep)), exist_ok=True)
        with open(keep, "w") as f:
            f.write("".join("1\n" if b > 0 else "0\n" for b in bits))
    return meas.sndr(meas.record(bits))["sndr_db"]


def dynamic_range(model, out=print):
    readings = []
    for lv in meas.DR_LEVELS_DBFS:
        s = tone_sndr(model, lv)
        readings.append(s)
        out(f"# sndr at {lv:g} dBFS = {s:.3f} dB")
    return meas.dr(meas.DR_LEVELS_DBFS, readings)


def seed_figures(model, seeds, out=print):
    """SNDR at -6 dBFS and DR of each seed, every record in one simulator call.
    Returns (sndr_db, dr_db), one reading a seed in the order of seeds."""
    levels = [SNDR_LEVEL_DBFS] + list(meas.DR_LEVELS_DBFS)
    pairs = [(lv, s) for lv in levels for s in seeds]
    bits = model.run_many("tone", [10.0 ** (lv / 20.0) for lv, _ in pairs],
                          [s for _, s in pairs], meas.DROP + meas.N_RECORD,
                          freq=meas.TONE_HZ)
    reading = {pair: meas.sndr(meas.record(b))["sndr_db"] for pair, b in zip(pairs, bits)}
    sndrs, drs = [], []
    for s in seeds:
        sndrs.append(reading[(SNDR_LEVEL_DBFS, s)])
        drs.append(meas.dr(meas.DR_LEVELS_DBFS,
                           [reading[(lv, s)] for lv in meas.DR_LEVELS_DBFS]))
        out(f"# seed {s}: sndr {sndrs[-1]:.3f} dB, dr {drs[-1]:.3f} dB ("
            + ", ".join(f"{reading[(lv, s)]:.2f}" for lv in meas.DR_LEVELS_DBFS)
            + f" dB at {', '.join(f'{lv:g}' for lv in meas.DR_LEVELS_DBFS)} dBFS)")
    return sndrs, drs


def parse_seeds(text):
    """Seeds as a range "1-8" or a list "1,4,7"."""
    try:
        if "-" in text:
            a, b = (int(t) for t in text.split("-"))
            seeds = list(range(a, b + 1))
        else:
            seeds = [int(t) for t in text.split(",")]
    except ValueError as exc:
        raise RunError(f"bad seeds {text!r}") from exc
    if not seeds or len(set(seeds)) != len(seeds) or min(seeds) < 1:
        raise RunError(f"bad seeds {text!r}: give distinct seeds from 1 up")
    return seeds


def parse_levels(text):
    if ":" in text:
        a, b, c = (float(t) for t in text.split(":"))
        if c <= 0 or b < a:
            raise RunError(f"bad level range {text}")
        n = int(math.floor((b - a) / c + 1e-9)) + 1
        return [a + i * c for i in range(n)]
    return [float(t) for t in text.split(",") if t.strip()]


def main(argv=None):
    ap = argparse.ArgumentParser(description="Run the real-number model of sahdsm.")
    ap.add_argument("mode", choices=["sndr", "dr", "density", "model", "sweep", "flicker"])
    ap.add_argument("--params", required=True)
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--seeds", default=MODEL_SEEDS)
    ap.add_argument("--build", default=None)
    ap.add_argument("--level", type=float, default=SNDR_LEVEL_DBFS)
    ap.add_argument("--x", type=float, default=None)
    ap.add_argument("--u1-0", dest="u1_0", type=float, default=0.0)
    ap.add_argument("--u2-0", dest="u2_0", type=float, default=0.0)
    ap.add_argument("--cycles", type=int, default=200)
    ap.add_argument("--levels", default="-100:0:5")
    ap.add_argument("--csv", default=None)
    ap.add_argument("--out", default=None)
    ap.add_argument("--keep-bits", dest="keep_bits", default=None)
    a = ap.parse_args(argv)
    t0 = time.time()
    try:
        if a.mode == "density" and a.x is None:
            raise RunError("density needs --x")
        if a.mode == "flicker" and a.out is None:
            raise RunError("flicker needs --out")
        if a.cycles < 1:
            raise RunError("--cycles must be at least 1")
        model = Model(a.params, a.seed, a.build)
        lines = []
        if a.mode == "sndr":
            lines.append(f"sndr_db = {tone_sndr(model, a.level, a.keep_bits):.3f}")
        elif a.mode == "dr":
            lines.append(f"dr_db = {dynamic_range(model, lines.append):.3f}")
        elif a.mode == "model":
            sndrs, drs = seed_figures(model, parse_seeds(a.seeds), lines.append)
            for name, values in (("sndr", sndrs), ("dr", drs)):
                least = meas.seed_summary(values)
                lines += [f"{name}_db = {least['least']:.3f}",
                          f"{name}_mean_db = {least['mean']:.3f}",
                          f"{name}_spread_db = {least['spread']:.3f}"]
        elif a.mode == "density":
            bits = model.run("dc", a.x, a.cycles, u1_0=a.u1_0, u2_0=a.u2_0)
            d = float(np.mean(bits > 0))
            lines += [f"model_density = {d:.6f}", f"model_mean_v = {2 * d - 1:.6f}"]
        elif a.mode == "sweep":
            rows = []
            for lv in parse_levels(a.levels):
                s = tone_sndr(model, lv)
                rows.append((lv, s))
                lines.append(f"# {lv:g} {s:.3f}")
            if a.csv:
                os.makedirs(os.path.dirname(os.path.abspath(a.csv)), exist_ok=True)
                with open(a.csv, "w") as f:
                    f.write(f"# SNDR against level, model, params {a.params}, seed {a.seed}\n")
                    f.write("level_dbfs,sndr_db\n")
                    for lv, s in rows:
                        f.write(f"{lv:g},{s:.3f}\n")
        elif a.mode == "flicker":
            model.run("dc", 0.0, a.cycles, flicker=a.out)
    except (RunError, meas.SndrError) as exc:
        print(f"model_run: {exc}", file=sys.stderr)
        return 2
    for line in lines:
        print(line)
    print(f"# model_run {a.mode}: {time.time() - t0:.1f} s, build {model.dir}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
