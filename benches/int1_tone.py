#!/usr/bin/env python3
"""int1_tone: int1's own error on a 1 kHz, -6 dBFS tone, whole modulator on transistors.

    python3 benches/int1_tone.py [--segments 8] [--lead 80] [--cycles 160] [--reltol R]

A command bench of benches/model_check.toml, outside CI. The tone's 5120-cycle period
is cut into SEGMENTS segments, each run from the corner's stored state at x = 0 with
LEAD cycles of the tone before its CYCLES measured ones, all at the trim code that the
part holds (predicted from one run at code 8, 1.8 V and 27 C, as `trim` predicts it).
The segments run side by side, one ngspice process each on one thread, each in its own
folder. tools/int1_error.py then fits int1's charge cycle by cycle and prints its error's
second and third harmonics. R sets ngspice's reltol; "default" leaves ngspice's own
(1e-3). Exits non-zero when a run or the measurement fails.
"""

import argparse
import os
import re
import subprocess
import sys

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import int1_error  # noqa: E402
import meas  # noqa: E402
import model_params as mp  # noqa: E402
import trim  # noqa: E402

TCLK = 195.3125e-9
PERIOD = 5120           # clock cycles in one period of the 1 kHz tone
TRIM_TT = ".param b0 = 0 b1 = 0 b2 = 0 b3 = 1\n"


def segment_body(k, segments, lead, cycles, code, state, reltol, layout):
    start = k * PERIOD // segments - lead
    phase = 360.0 * ((start % PERIOD) / PERIOD)
    bits = [(code >> j) & 1 for j in range(4)]
    tstop = 5e-9 + (lead + cycles + 1) * TCLK
    subs = [(".param ph = 0\n", f".param ph = {phase:.9g}\n"),
            (".param tstop = 20u\n", f".param tstop = {tstop:.9g}\n"),
            (TRIM_TT, ".param " + " ".join(f"b{j} = {bits[j]}" for j in range(4)) + "\n")]
    body = mp.deck_body("benches/int1_tone.sp", subs=subs, layout=layout) + f".include {state}\n"
    if reltol != "default":
        body = f".options reltol={reltol}\n" + body
    return body


def run_segments(folder, bodies):
    """Every segment's deck in its own folder, the ngspice runs side by side."""
    procs = []
    for k, body in enumerate(bodies):
        d = os.path.join(folder, f"seg{k}")
        os.makedirs(d, exist_ok=True)
        path = os.path.join(d, "int1_tone.sp")
        with open(path, "w") as f:
            f.write(f"* int1_tone segment {k}\n.include {mp.env('SIGNOFF_HEADER')}\n"
                    f".include {mp.env('SIGNOFF_NETLIST')}\n{body}.end\n")
        log = open(os.path.join(d, "int1_tone.log"), "w")
        procs.append((d, log, subprocess.Popen(["ngspice", "-b", path], cwd=d, stdout=log,
                                               stderr=subprocess.STDOUT)))
    failed = []
    for d, log, p in procs:
        rc = p.wait()
        log.close()
        with open(os.path.join(d, "int1_tone.log")) as f:
            text = f.read()
        if rc != 0 or re.search(r"^Error", text, re.M):
            failed.append(d)
    if failed:
        raise mp.ParamError(f"ngspice failed in {', '.join(failed)}")
    return [os.path.join(d, "int1_tone.txt") for d, _, _ in procs]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--segments", type=int, default=8)
    ap.add_argument("--lead", type=int, default=80)
    ap.add_argument("--cycles", type=int, default=160)
    ap.add_argument("--reltol", default="1e-5")
    a = ap.parse_args(argv)
    try:
        folder = mp.env("SIGNOFF_DIR")
        corner = mp.env("SIGNOFF_CORNER")
        vref = float(mp.env("SIGNOFF_VREF"))
        state = trim.STATE.format(corner)
        if not os.path.exists(state):
            raise mp.ParamError(f"no stored state for {corner} ({state})")
        with open(mp.env("SIGNOFF_NETLIST")) as f:
            layout = mp.extracted(f.read())
        i8 = trim.run(8, 1.8, 27, "code8_27c", trim.STATE.format("tt"), trim.SETTLE_NEAR)
        code = meas.trim_code(sum(i8) / 2, trim.INOM_UA)
        bodies = [segment_body(k, a.segments, a.lead, a.cycles, code, state, a.reltol, layout)
                  for k in range(a.segments)]
        tables = run_segments(folder, bodies)
        segs = [int1_error.cycles(meas.read_wrdata(p), vref) for p in tables]
        r = int1_error.harmonics(segs, a.lead)
    except (mp.ParamError, meas.MeasError, int1_error.ToneError, OSError) as e:
        print(f"int1_tone: {e}", file=sys.stderr)
        return 2
    print(f"# {corner}, trim code {code}, reltol {a.reltol}, {a.segments} segments of "
          f"{a.lead} + {a.cycles} cycles, int1 {'extracted' if layout else 'schematic'}")
    meas.emit("code", code)
    for name in ("hd2_dbc", "hd3_dbc", "rest_ppm", "se_dbc", "a1", "cycles"):
        meas.emit(name, r[name])
    return 0


if __name__ == "__main__":
    sys.exit(main())
