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
  python3 tools/model_run.py model   --params PARAMS [--seed N]
      the model bench: sndr at -6 dBFS, then dr. Prints  sndr_db = ...  and
      dr_db = ...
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
TIMEOUT_S = 600          # one vvp run; a run past it fails


class RunError(Exception):
    """A model run that cannot be made."""


class Model:
    """The model compiled once; run() drives one input and returns the bits."""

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
        self.sim = os.path.join(self.dir, "sim.vvp")
        self.count = 0
        r = subprocess.run(["iverilog", "-g2012", "-o", self.sim] + SOURCES,
                           capture_output=True, text=True)
        if r.returncode != 0 or not os.path.isfile(self.sim):
            raise RunError("iverilog failed:\n" + r.stdout + r.stderr)

    def run(self, mode, amp, cycles, freq=None, u1_0=0.0, u2_0=0.0, flicker=None):
        self.count += 1
        out = os.path.join(self.dir, f"bits_{self.count}.txt")
        args = ["vvp", "-n", self.sim, f"+params={self.params}", f"+seed={self.seed}",
                f"+mode={mode}", f"+amp={amp:.17g}", f"+cycles={int(cycles)}",
                f"+out={out}", f"+u1_0={u1_0:.17g}", f"+u2_0={u2_0:.17g}"]
        if freq is not None:
            args.append(f"+freq={freq:.17g}")
        if flicker is not None:
            args.append(f"+flicker={os.path.abspath(flicker)}")
        try:
            r = subprocess.run(args, capture_output=True, text=True, timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired as exc:
            raise RunError(f"vvp ran past {TIMEOUT_S} s") from exc
        text = r.stdout + r.stderr
        bad = [l for l in text.splitlines()
               if l.lstrip().upper().startswith(("FATAL", "ERROR", "WARNING"))]
        if r.returncode != 0 or bad:
            raise RunError("the model stopped:\n" + text.strip())
        bits = meas.read_bits(out)
        if bits.size != int(cycles):
            raise RunError(f"bitstream holds {bits.size} decisions, {cycles} were run")
        return bits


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
            s = tone_sndr(model, SNDR_LEVEL_DBFS)
            d = dynamic_range(model, lines.append)
            lines += [f"sndr_db = {s:.3f}", f"dr_db = {d:.3f}"]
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
